import math

import pytest

import lo_zero
import measure

F0 = measure.F0


def record(phases_deg, leakage_v=0.0125, span_ns=1.5, step_ps=1.0):
    """A lo_zero.dat-like record: way k's base at phases_deg[k - 1] of 0.3 V, its primary at a tenth of
    that, and RFOUT at leakage_v."""
    columns = {name: [] for name in ["time", "rf", *(f"{kind}{way}" for kind in ("base", "primary") for way in range(1, 5))]}
    time, sample = 0.0, 0
    while time <= span_ns * 1e-9:
        omega_t = 2 * math.pi * F0 * time
        columns["time"].append(time)
        columns["rf"].append(leakage_v * math.cos(omega_t + 0.3))
        for way, phase in enumerate(phases_deg, start=1):
            base = 0.3 * math.cos(omega_t + math.radians(phase))
            columns[f"base{way}"].append(base)
            columns[f"primary{way}"].append(0.1 * base)
        sample += 1
        time += step_ps * 1e-12 * (1.3 if sample % 2 else 0.7)
    return columns


def test_designed_phases_read_zero_error():
    result = lo_zero.figures(record((20.0, 110.0, 200.0, 290.0)))
    assert result["lo_phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["way4_phase_deg"] == pytest.approx(270.0, abs=0.05)
    assert result["lo_leakage_dbm"] == pytest.approx(10 * math.log10(0.0125 ** 2 / 100 / 1e-3), abs=0.01)
    assert result["feedthrough_worst_db"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("phases, way2_error", [
    ((0.0, 100.0, 188.0, 276.0), 10.0),
    ((350.0, 65.0, 170.0, 260.0), -15.0),
    ((0.0, 260.0, 180.0, 270.0), 170.0),
    ((0.0, 280.0, 180.0, 270.0), -170.0),
])
def test_errors_wrap_across_zero(phases, way2_error):
    result = lo_zero.figures(record(phases))
    assert result["way2_phase_error_deg"] == pytest.approx(way2_error, abs=0.05)
    assert result["lo_phase_error_deg"] == pytest.approx(abs(way2_error), abs=0.05)
