#!/usr/bin/env python3
"""Writes the npn13G2 and sg13_lv MOS design tables under build/tables; the sign-off bench `tables` runs it at tt."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^.*(\bError\b|\berror:|[Tt]imestep too small|aborted|no such vector|Could not find).*$", re.M)

TEMPERATURES = (-20, 27, 85)
EMITTER_AREA_UM2 = 0.96 * 0.12
PROBE_HZ = 5e9

NPN_DECK = """npn13G2 table at {temp} C
.include {header}
.include {netlist}
.temp {temp}
vb b 0 dc 0.7 ac 1
vc c 0 dc {vce}
xq c b 0 0 npn13G2 Nx=1 selft=0
.control
let vbe = 0.70
while vbe < 1.0001
  alter vb dc = vbe
  ac lin 1 {probe} {probe}
  let ib = i(vb)
  let ic = i(vc)
  let h21 = mag(ic/ib)
  echo "row vbe=$&vbe ic=$&@q.xq.qnpn13g2[ic] gm=$&@q.xq.qnpn13g2[gm] h21=$&h21"
  let vbe = vbe + 0.01
end
.endc
.end
"""

MOS_DECK = """{device} table at L = {length}
.include {header}
.include {netlist}
.temp 27
vg g 0 dc 0 ac 1
vd d 0 dc {vds}
xm d g 0 0 {device} w=1u l={length} ad=0.34p as=0.34p pd=2.68u ps=2.68u
.control
let vgs = 0.10
while vgs < 1.2001
  alter vg dc = {sign}vgs
  ac lin 1 {probe} {probe}
  let id = abs(@n.xm.n{device}[ids])
  let gm = abs(@n.xm.n{device}[gm])
  let cgg = abs(imag(i(vg)))/(2*pi*{probe})
  echo "row vgs=$&vgs id=$&id gm=$&gm cgg=$&cgg"
  let vgs = vgs + 0.025
end
.endc
.end
"""


class TableError(RuntimeError):
    pass


def run(deck, folder):
    """One ngspice run in its own folder; any ngspice error is raised."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise TableError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        raise TableError(f"{path}: ngspice failed ({failed[0].strip() if failed else 'exit ' + str(result.returncode)})")
    return log


def rows(log):
    for line in log.splitlines():
        if line.startswith("row "):
            yield {key: float(value) for key, value in (item.split("=") for item in line.split()[1:])}


def npn_table(folder, header, vce):
    table = []
    for temp in TEMPERATURES:
        log = run(NPN_DECK.format(temp=temp, header=header, netlist=os.environ["SIGNOFF_NETLIST"], vce=vce, probe=PROBE_HZ), folder / f"npn_{temp}")
        for row in rows(log):
            table.append({
                "temp_c": temp, "vbe_v": round(row["vbe"], 3), "ic_ma": row["ic"] * 1e3, "gm_ms": row["gm"] * 1e3,
                "jc_ma_um2": row["ic"] * 1e3 / EMITTER_AREA_UM2, "ft_ghz": row["h21"] * PROBE_HZ / 1e9,
            })
    return table


def mos_table(folder, header, device, lengths, vds):
    sign = "-" if "pmos" in device else ""
    table = []
    for length in lengths:
        deck = MOS_DECK.format(device=device, length=length, header=header, netlist=os.environ["SIGNOFF_NETLIST"], vds=f"{sign}{vds}", sign=sign, probe=PROBE_HZ)
        for row in rows(run(deck, folder / f"{device}_{length}")):
            if row["id"] <= 0 or row["gm"] <= 0:
                continue
            gm_id = row["gm"] / row["id"]
            table.append({
                "l_um": float(length.rstrip("u")), "vgs_v": round(row["vgs"], 3), "id_ua_per_um": row["id"] * 1e6,
                "gm_id_per_v": gm_id, "ft_ghz": row["gm"] / (2 * math.pi * row["cgg"]) / 1e9, "vdsat_v": 2 / gm_id,
            })
    return table


def write(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def summary(npn, nmos):
    lines = ["npn13G2, Nx=1, Vce 0.6 V: peak fT and its current"]
    for temp in TEMPERATURES:
        best = max((row for row in npn if row["temp_c"] == temp), key=lambda row: row["ft_ghz"])
        lines.append(f"  {temp:>4} C: fT {best['ft_ghz']:.0f} GHz at Ic {best['ic_ma']:.2f} mA, Vbe {best['vbe_v']:.2f} V")
    lines.append("sg13_lv_nmos, Vds 0.3 V: gm/ID 10 /V")
    for length in sorted({row["l_um"] for row in nmos}):
        near = min((row for row in nmos if row["l_um"] == length), key=lambda row: abs(row["gm_id_per_v"] - 10))
        lines.append(f"  L {length} um: {near['id_ua_per_um']:.1f} uA/um, fT {near['ft_ghz']:.0f} GHz, Vgs {near['vgs_v']:.2f} V")
    return "\n".join(lines) + "\n"


def main():
    header, work = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_DIR")
    if not header or not work or not os.environ.get("SIGNOFF_NETLIST"):
        sys.exit("device_tables: run it as the sign-off bench `tables` (make tables), which sets SIGNOFF_HEADER and SIGNOFF_DIR")
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        sys.exit(f"device_tables: the tables are taken at tt, not {os.environ.get('SIGNOFF_CORNER')}")
    runs = Path(work)
    try:
        npn = npn_table(runs, header, vce=0.6)
        nmos = mos_table(runs, header, "sg13_lv_nmos", ["0.13u", "0.2u", "0.5u"], vds=0.3)
        pmos = mos_table(runs, header, "sg13_lv_pmos", ["0.13u", "0.2u", "0.5u"], vds=0.3)
    except TableError as error:
        sys.exit(f"device_tables: {error}")
    if not npn or not nmos or not pmos:
        sys.exit("device_tables: a table came out empty")
    folder = ROOT / "build" / "tables"
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "npn13G2.csv", npn)
    write(folder / "sg13_lv_nmos.csv", nmos)
    write(folder / "sg13_lv_pmos.csv", pmos)
    text = summary(npn, nmos)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    print(f"table_rows = {len(npn) + len(nmos) + len(pmos)}")


if __name__ == "__main__":
    main()
