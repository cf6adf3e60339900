import math

import pytest

import measure
from records import stepped, write
import pa

F0 = measure.F0
PERIOD = 1 / F0


def record(levels, state_ns=1.0, step_ps=0.37, phase=0.3, vce=None):
    """A pa.dat-like record: per state, an RF amplitude and a collector power, uneven time steps.

    The pa states come first, then full and zero again, which copy states 4 and 5. vce gives each
    state's peak of vce_any.
    """
    levels = list(levels) + list(levels[4:6])
    vce = vce or [1.2 + 0.01 * index for index in range(len(levels))]
    columns = {name: [] for name in ("time", "state", "rf", "pcc", "pdd", "vbase", "vce_any", *pa.WAY_COLUMNS)}
    time, index = 0.0, 0
    end = state_ns * 1e-9 * len(levels)
    while time < end:
        index = min(int(time / (state_ns * 1e-9)), len(levels) - 1)
        amplitude, collector = levels[index]
        columns["time"].append(time)
        columns["state"].append(float(index))
        columns["rf"].append(amplitude * math.cos(2 * math.pi * F0 * time + phase))
        columns["pcc"].append(collector)
        columns["pdd"].append(0.02)
        columns["vbase"].append(0.95 + 0.001 * index)
        columns["vce_any"].append(vce[index] - 0.1 * (1 + math.cos(2 * math.pi * F0 * time)))
        for way in pa.WAYS:
            add_way(columns, way, time)
        time += step_ps * 1e-12 * (1.3 if len(columns["time"]) % 2 else 0.7)
    return columns


# per way: tail current, fundamental share of 2/pi of it, and tuning offset from antiphase
WAY_CURRENT = {1: 0.026, 2: 0.048, 3: 0.029, 4: 0.015}
WAY_SHARE = {1: 0.9, 2: 0.6, 3: 0.8, 4: 1.0}
WAY_TUNING_DEG = {1: 20.0, 2: -20.0, 3: 40.0, 4: 0.0}


def add_way(columns, way, time):
    omega_t = 2 * math.pi * F0 * time
    current = WAY_CURRENT[way]
    amplitude = WAY_SHARE[way] * 2 / math.pi * current
    columns[f"icp{way}"].append(current / 2 + amplitude * math.cos(omega_t))
    columns[f"icn{way}"].append(current / 2 - amplitude * math.cos(omega_t))
    columns[f"primary{way}"].append(-0.8 * math.cos(omega_t + math.radians(WAY_TUNING_DEG[way])))
    columns[f"base{way}"].append(0.05 * way * math.sin(omega_t))
    columns[f"trough{way}"].append(0.4 + 0.01 * way * math.cos(omega_t))
    columns[f"vce{way}"].append(1.2 + 0.02 * way * math.cos(omega_t))
    columns[f"mid{way}"].append(0.2 - 0.03 * way * math.cos(omega_t))


def test_fundamental_of_known_sine():
    columns = record([(0.7, 0.1)], state_ns=1.0)
    amplitude, phase = measure.fundamental(columns["time"], columns["rf"], *measure.window(0.9e-9, 17))
    assert amplitude == pytest.approx(0.7, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=2e-3)


def test_power_of_half_volt_into_fifty_ohm():
    assert measure.power_dbm(0.5) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert measure.power_dbm(1.0) - measure.power_dbm(0.5) == pytest.approx(6.0206, abs=1e-3)


def test_pa_figures_from_known_states():
    full = 1.0
    lowest, low, high = (full * 10 ** (level / 20) for level in (-14.5, -12.5, -10.5))
    columns = record([(0.005, 0.002), (lowest, 0.04), (low, 0.05), (high, 0.06), (full, 0.1), (0.0, 0.002)])
    result = pa.figures(columns)
    assert result["pout_full_dbm"] == pytest.approx(measure.power_dbm(full), abs=0.01)
    assert result["lo_feedthrough_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.02)
    assert result["eff_full_pct"] == pytest.approx(100 * (full ** 2 / 100) / 0.1, rel=2e-3)
    eff_low = 100 * (low ** 2 / 100) / 0.05
    eff_high = 100 * (high ** 2 / 100) / 0.06
    assert result["eff_backoff_pct"] == pytest.approx(0.5 * (eff_low + eff_high), rel=5e-3)
    assert result["power_full_mw"] == pytest.approx(120, rel=1e-6)
    assert result["min_step_db"] == pytest.approx(2.0, abs=0.02)
    assert result["vbase_shift_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("peaks", [(1.5, 1.3), (1.3, 1.5)])
def test_vce_peak_of_each_skew_order(peaks):
    vce = [1.1] * 8
    vce[4], vce[6] = peaks
    columns = record([(0.005, 0.002), (0.2, 0.04), (0.3, 0.05), (0.4, 0.06), (1.0, 0.1), (0.0, 0.002)], vce=vce)
    result = pa.figures(columns)
    assert result["vce_peak_order_a_v"] == pytest.approx(peaks[0], abs=1e-3)
    assert result["vce_peak_order_b_v"] == pytest.approx(peaks[1], abs=1e-3)
    assert result["vce_state4_v"] == pytest.approx(peaks[0], abs=1e-3)
    assert result["vce_state2_v"] == pytest.approx(1.1, abs=1e-3)


def test_repeated_steps_missing_fail():
    columns = record([(0.005, 0.002), (0.2, 0.04), (0.3, 0.05), (0.4, 0.06), (1.0, 0.1), (0.0, 0.002)])
    keep = [index for index, state in enumerate(columns["state"]) if state < 6.5]
    for name in columns:
        columns[name] = [columns[name][index] for index in keep]
    with pytest.raises(measure.MeasureError):
        pa.figures(columns)


def test_way_figures_from_known_currents():
    columns = record([(0.005, 0.002), (0.2, 0.04), (0.3, 0.05), (0.4, 0.06), (1.0, 0.1), (0.0, 0.002)])
    result = pa.figures(columns)
    for way in pa.WAYS:
        assert result[f"way{way}_current_ma"] == pytest.approx(1e3 * WAY_CURRENT[way], rel=2e-3)
        assert result[f"way{way}_fundamental_pct"] == pytest.approx(100 * WAY_SHARE[way], rel=3e-3)
        assert result[f"way{way}_tuning_deg"] == pytest.approx(WAY_TUNING_DEG[way], abs=0.3)
        assert result[f"way{way}_base_swing_mv"] == pytest.approx(50 * way, rel=3e-3)
        assert result[f"way{way}_primary_swing_v"] == pytest.approx(0.8, rel=3e-3)
        assert result[f"way{way}_trough_bias_v"] == pytest.approx(0.4 + 0.01 * way, abs=1e-4)
        assert result[f"way{way}_vce_steady_v"] == pytest.approx(1.2 + 0.02 * way, abs=1e-4)
        assert result[f"way{way}_tail_vds_min_v"] == pytest.approx(0.2 - 0.03 * way, abs=1e-4)


def test_tuning_sign_and_wrap():
    assert measure.load_phase_deg(math.pi + 0.2, 0.0) == pytest.approx(math.degrees(0.2))
    assert measure.load_phase_deg(0.0, math.pi + 0.2) == pytest.approx(-math.degrees(0.2))
    assert measure.load_phase_deg(-math.pi + 0.1, 0.0) == pytest.approx(math.degrees(0.1))


def test_fundamental_fraction_needs_current():
    assert measure.fundamental_fraction_pct(2 / math.pi * 0.01, 0.01) == pytest.approx(100)
    assert measure.fundamental_fraction_pct(1 / math.pi * 0.01, 0.01) == pytest.approx(50)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_fraction_pct(0.001, 0.0)


def test_extreme_picks_inside_window_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [9.0, 1.0, 3.0, 2.0, -9.0]
    assert measure.extreme(time, values, 0.5, 3.5, max) == 3.0
    assert measure.extreme(time, values, 0.5, 3.5, min) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.extreme(time, values, 5.0, 6.0, max)


def test_backoff_not_bracketed_gives_no_value():
    full = 1.0
    columns = record([(0.005, 0.002), (0.4, 0.04), (0.5, 0.05), (0.6, 0.06), (full, 0.1), (0.0, 0.002)])
    assert "eff_backoff_pct" not in pa.figures(columns)


def test_states_in_wrong_order_show_a_fall():
    columns = record([(0.005, 0.002), (0.2, 0.04), (0.3, 0.06), (0.25, 0.05), (1.0, 0.1), (0.0, 0.002)])
    assert pa.figures(columns)["min_step_db"] < 0


def test_interpolation_either_order():
    forward = measure.interpolate_at([(-12.0, 10.0), (-10.0, 14.0)], -11.5)
    backward = measure.interpolate_at([(-10.0, 14.0), (-12.0, 10.0)], -11.5)
    assert forward == backward == pytest.approx(11.0)
    assert measure.min_step([1.0, 3.0, 2.5]) == pytest.approx(-0.5)
    assert measure.min_step([1.0, 2.5, 3.0]) == pytest.approx(0.5)
    assert measure.min_step([3.0, 2.5, 1.0]) == pytest.approx(-1.5)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "pa.dat", ["state"])
    columns = record([(0.1, 0.01)])
    write(tmp_path / "pa.dat", columns)
    text = (tmp_path / "pa.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "bad.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "bad.dat", ["state"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "pa.dat", ["nosuch"])


def test_truncated_record_fails():
    columns = record([(0.005, 0.002), (0.2, 0.04), (0.3, 0.05), (0.4, 0.06)])
    with pytest.raises(measure.MeasureError):
        pa.figures(columns)
    short = {name: values[:40] for name, values in record([(0.1, 0.01)]).items()}
    with pytest.raises(measure.MeasureError):
        measure.fundamental(short["time"], short["rf"], *measure.window(short["time"][-1], 17))


def vcc_record(levels):
    return stepped(levels, "icc", lambda time: 0.004 * math.sin(2 * 2 * math.pi * F0 * time), 0.8)


@pytest.mark.parametrize("levels", [(0.010, 0.0133, 0.0163, 0.0163, 0.0181), (0.010, 0.0128, 0.0128, 0.0150, 0.0168)])
def test_vcc_steps_pick_the_dead_way(levels):
    import vcc_step
    result = vcc_step.figures(vcc_record(levels))
    steps = [1e3 * (after - before) for before, after in zip(levels, levels[1:])]
    for way, step in enumerate(steps, start=1):
        assert result[f"vcc_step_way{way}_ma"] == pytest.approx(step, abs=0.01)
    assert result["vcc_step_min_ma"] == pytest.approx(min(steps), abs=0.01)
    assert result["vcc_step_min_ma"] == pytest.approx(0.0, abs=0.01)


def test_vcc_steps_missing_state_fails():
    import vcc_step
    with pytest.raises(measure.MeasureError):
        vcc_step.figures(vcc_record((0.010, 0.0133, 0.0163)))
