import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def windows(difference, unit=0.09, offset=0.0013, start=0.02, window=16):
    """Integrator samples of element_cal for a known charge difference (in units) and a shared offset,
    followed by the window length."""
    mid = start + 2 * unit + offset
    a = mid - 2 * unit + offset
    b = a + window * (difference * unit + offset)
    end = b + window * (-difference * unit + offset)
    return start, mid, a, b, end, window


SAMPLES = ["vint_unit", "vint_mid", "vint_a", "vint_b", "vint_end", "window_cycles"]


# RESIDUAL
@pytest.mark.parametrize("window", [16, 32])
@pytest.mark.parametrize("difference", [0.0003, -0.0003, 0.01, -0.0001])
def test_residual_known_answer(difference, window):
    assert measure.residual_pct(*windows(difference, window=window)) == pytest.approx(100 * difference, rel=1e-9)


def test_residual_reads_the_window_length():
    # samples of 32-cycle windows read with a 16-cycle length give twice the difference
    *samples, _ = windows(0.0003, window=32)
    assert measure.residual_pct(*samples, 16) == pytest.approx(0.06, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(*samples, 0)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(*samples, 15.5)


def test_residual_ignores_integrator_sign():
    *samples, window = windows(0.0003)
    assert measure.residual_pct(*[-value for value in samples], window) == pytest.approx(0.03, rel=1e-9)


def test_residual_figure_is_magnitude_and_keeps_sign_apart():
    values = dict(zip(SAMPLES, windows(-0.0002)))
    values |= {"voc_1": 0.1, "voc_2": 0.15, "voc_3": 0.175, "pole_cycles": 40}
    figures = measure.calibration(values)
    assert figures["residual_pct"] == pytest.approx(0.02)
    assert figures["residual_signed_pct"] == pytest.approx(-0.02)


def test_residual_without_unit_step_or_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(0.1, 0.1, 0.1, 0.2, 0.3, 16)
    values = dict(zip(SAMPLES, windows(0.0002)))
    del values["window_cycles"]
    with pytest.raises(measure.MeasureError):
        measure.residual(values)


# POLE
@pytest.mark.parametrize("final", [0.2, -0.2])
def test_pole_known_answer(final):
    p = 0.975
    first, second, third = (final * (1 - p ** n) for n in (20, 60, 100))
    assert measure.pole(first, second, third, 40) == pytest.approx(p, abs=1e-12)


def test_pole_rejects_samples_that_do_not_settle():
    with pytest.raises(measure.MeasureError):
        measure.pole(0.1, 0.2, 0.1, 40)
    with pytest.raises(measure.MeasureError):
        measure.pole(0.1, 0.1, 0.1, 40)


def test_pole_prediction_is_charge_ratio():
    assert measure.pole_predicted() == pytest.approx(1 - 27.0 / 999.0, abs=3e-4)


# KICK OF V_OC
@pytest.mark.parametrize("amplitude", [0.02, -0.02])
def test_kick_known_answer(amplitude):
    time = np.linspace(0, 50e-9, 5001)
    tau, step = 2e-9, time[2700]
    wave = 0.1 + np.where(time >= step, amplitude * np.exp(-(time - step) / tau), 0.0)
    peak, settle = measure.kick(time, wave, 25e-9, 47.5e-9)
    assert peak == pytest.approx(amplitude, rel=1e-3)
    assert settle == pytest.approx(2e-9 + tau * math.log(0.02 / 0.001), abs=2e-11)


@pytest.mark.parametrize("amplitude", [0.02, -0.02])
def test_kick_settling_is_interpolated_between_coarse_points(amplitude):
    # points 0.5 ns apart, as the maximum step leaves them in the tail
    time = np.arange(0, 50.01e-9, 0.5e-9)
    tau, step = 2e-9, 27.25e-9
    wave = 0.1 + np.where(time >= step, amplitude * np.exp(-(time - step) / tau), 0.0)
    peak, settle = measure.kick(time, wave, 25e-9, 47.5e-9)
    assert settle == pytest.approx(2.25e-9 + tau * math.log(0.02 / 0.001), abs=0.03e-9)


def test_kick_that_stays_in_the_band_settles_at_once():
    time = np.linspace(0, 50e-9, 501)
    peak, settle = measure.kick(time, 0.1 + 0.0002 * np.sin(time * 1e9), 25e-9, 47.5e-9)
    assert settle == 0.0 and abs(peak) < 0.0005


def test_kick_outside_the_run_fails():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.kick(time, np.zeros_like(time), 40e-9, 60e-9)


def test_element_cal_without_waveform_fails(tmp_path):
    values = dict(zip(SAMPLES, windows(0.0002)))
    values |= {"voc_1": 0.1, "voc_2": 0.15, "voc_3": 0.175, "pole_cycles": 40, "period_s": 50e-9, "settle_cycle": 258}
    with pytest.raises(measure.MeasureError):
        measure.element_cal(values, tmp_path)
    (tmp_path / "settle.txt").write_text("1e-9 0.1\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.element_cal(values, tmp_path)


# READING
def test_read_values_takes_ngspice_lines():
    text = "vint_a              =  1.234e-01 at=  1.95e-05\npole_cycles = 4.000000e+01\njunk line = x\n"
    assert measure.read_values(text) == {"vint_a": 0.1234, "pole_cycles": 40.0}


def test_missing_and_garbled_values_fail():
    values = measure.read_values((CASES / "element_cal_garbled.log").read_text())
    with pytest.raises(measure.MeasureError):
        measure.calibration(values)
    with pytest.raises(measure.MeasureError):
        measure.need({"a": math.nan}, "a")


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "element_cal", str(tmp_path / "absent.log")])


def test_command_line_reads_a_run_folder(capsys, tmp_path):
    log = (CASES / "element_cal_known.log").read_text()
    (tmp_path / "run.log").write_text(log + "period_s = 5e-08\nsettle_cycle = 10\n")
    time = np.linspace(0, 600e-9, 60001)
    wave = 0.05 + np.where(time >= 530e-9, -0.004 * np.exp(-(time - 530e-9) / 1e-9), 0.0)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, wave]))
    measure.main(["measure.py", "element_cal", str(tmp_path)])
    printed = measure.read_values(capsys.readouterr().out)
    assert printed["residual_pct"] == pytest.approx(0.03, rel=1e-6)
    assert printed["pole"] == pytest.approx(0.975, rel=1e-6)
    assert printed["kick_mv"] == pytest.approx(-4, rel=1e-3)
    assert printed["settle_ns"] == pytest.approx(5 + math.log(4), abs=0.02)


def test_element_step_reads_pole_and_settling_without_windows(capsys, tmp_path):
    known = measure.read_values((CASES / "element_cal_known.log").read_text())
    lines = [f"{name} = {known[name]}" for name in ("voc_1", "voc_2", "voc_3", "pole_cycles")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\nperiod_s = 5e-08\nsettle_cycle = 10\n")
    time = np.linspace(0, 600e-9, 60001)
    wave = 0.05 + np.where(time >= 530e-9, 0.002 * np.exp(-(time - 530e-9) / 2e-9), 0.0)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, wave]))
    measure.main(["measure.py", "element_step", str(tmp_path)])
    printed = measure.read_values(capsys.readouterr().out)
    assert "residual_pct" not in printed
    assert printed["pole"] == pytest.approx(0.975, rel=1e-6)
    assert printed["kick_mv"] == pytest.approx(2, rel=1e-3)
    assert printed["settle_ns"] == pytest.approx(5 + 2 * math.log(2), abs=0.02)


def test_element_step_without_pole_samples_or_waveform_fails(tmp_path):
    values = {"voc_1": 0.1, "voc_2": 0.15, "pole_cycles": 40, "period_s": 50e-9, "settle_cycle": 10}
    time = np.linspace(0, 600e-9, 601)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(measure.MeasureError):
        measure.element_step(values, tmp_path)
    (tmp_path / "settle.txt").write_text("1e-9 0.1\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.element_step(values | {"voc_3": 0.175}, tmp_path)


# INL
def dac_charges(error, codes):
    """Charge of each code when element 0, used for every code above 0, is off by error units."""
    return [(2 * code - 7) + (error if code >= 1 else -error) for code in codes]


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_inl_known_answer(error):
    codes = [2, 7, 0, 6, 1, 5, 2, 4, 3, 3, 4]
    expected = 100 * 2 * abs(error) * 6 / 7 / (14 + 2 * error)
    assert measure.inl_pct_fs(codes, dac_charges(error, codes)) == pytest.approx(expected, rel=1e-9)


def test_inl_of_ideal_dac_is_zero():
    codes = list(range(8))
    assert measure.inl_pct_fs(codes, [2 * code - 7 for code in codes]) == pytest.approx(0, abs=1e-12)


def test_inl_needs_every_code():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct_fs([0, 7, 3], [-7, 7, -1])


def test_cycle_charges_and_samples():
    time = np.linspace(0, 10, 101)
    wave = np.floor(time)
    held = measure.samples(time, wave, [0, 1, 2, 3], 0.5)
    assert list(measure.cycle_charges(held)) == [1, 1, 1]
    with pytest.raises(measure.MeasureError):
        measure.samples(time, wave, [9, 10], 0.5)


# RIPPLE
def test_ripple_known_answer_both_orders():
    clean = np.array([1.0, -1.0, 1.0, -1.0])
    rippled = clean + np.array([0, 0.0014, -0.0007, 0])
    assert measure.ripple_pct_fs(clean, rippled, 1.0) == pytest.approx(0.01)
    assert measure.ripple_pct_fs(rippled, clean, 1.0) == pytest.approx(0.01)


# STARTUP
def test_settle_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    supply = np.clip(time / 5e-6, 0, 1) * 1.8
    fast = 0.9 * (1 - np.exp(-time / 0.5e-6))
    slow = 0.9 + 0.1 * np.exp(-np.clip(time - 5e-6, 0, None) / 1e-6) * (time > 5e-6)
    reached = 0.95 * 5e-6
    expected = (5e-6 + 1e-6 * math.log(10) - reached) * 1e6
    assert measure.settle_us(time, supply, 1.8, [fast, slow]) == pytest.approx(expected, abs=2e-3)
    assert measure.settle_us(time, supply, 1.8, [slow, fast]) == pytest.approx(expected, abs=2e-3)


def test_settle_fails_when_still_moving_or_no_supply():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, np.full(11, 1.8), 1.8, [time * 1e5])
    with pytest.raises(measure.MeasureError):
        measure.settle_us(time, np.zeros(11), 1.8, [np.zeros(11)])


# EXIT
def exit_values(last_cal, steps_mv):
    """Measures of the exit bench for V_OC in the last calibration cycle and known steps after it."""
    values = {"voc_last_cal": last_cal, "use_cycles": len(steps_mv)}
    values |= {f"voc_use_{cycle}": last_cal + step / 1000 for cycle, step in enumerate(steps_mv, 1)}
    return values


@pytest.mark.parametrize("last_cal", [0.18, -0.18])
@pytest.mark.parametrize("sign", [1, -1])
def test_exit_step_known_answer(last_cal, sign):
    figures = measure.exit_step(exit_values(last_cal, [sign * 0.4, sign * 0.43, sign * 0.41, sign * 0.42]))
    assert figures["exit_step_mv"] == pytest.approx(0.43, rel=1e-6)
    assert figures["exit_signed_mv"] == pytest.approx(sign * 0.43, rel=1e-6)


def test_exit_step_takes_the_largest_magnitude():
    figures = measure.exit_step(exit_values(0.2, [0.3, -1.5, 0.2, 0.1]))
    assert figures["exit_step_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["exit_signed_mv"] == pytest.approx(-1.5, rel=1e-6)


def test_exit_step_without_every_use_cycle_fails():
    values = exit_values(0.2, [0.3, 0.3, 0.3, 0.3])
    del values["voc_use_3"]
    with pytest.raises(measure.MeasureError):
        measure.exit_step(values)
    with pytest.raises(measure.MeasureError):
        measure.exit_step(exit_values(0.2, []))


def test_exit_command_line_fails_on_garbled_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("voc_last_cal = 1.8e-01\nvoc_use_1 = 1.803e-01\nvoc_use_2 = failed\nuse_cycles = 2\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "exit", str(log)])
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "exit", str(tmp_path / "absent.log")])


def test_exit_command_line_prints_the_step(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("voc_last_cal = 1.8e-01\nvoc_use_1 = 1.7925e-01\nvoc_use_2 = 1.7930e-01\nuse_cycles = 2\n")
    measure.main(["measure.py", "exit", str(log)])
    printed = measure.read_values(capsys.readouterr().out)
    assert printed["exit_step_mv"] == pytest.approx(0.75, rel=1e-4)
    assert printed["exit_signed_mv"] == pytest.approx(-0.75, rel=1e-4)


# HOLD AND RANGE
def test_droop_and_correction():
    assert measure.droop_mv(0.2, 0.1985) == pytest.approx(1.5)
    assert measure.droop_mv(0.1985, 0.2) == pytest.approx(1.5)
    assert measure.correction_pct(3.0, -1.6) == pytest.approx(1.4)
    assert measure.correction_pct(-3.0, 1.2) == pytest.approx(1.8)


@pytest.mark.parametrize("high, low", [(-0.016, 0.012), (0.012, -0.016)])
def test_correction_range_takes_the_smaller_direction(high, low):
    values = {"built_pct": 3.0}
    for side, difference in (("high", high), ("low", low)):
        values |= {f"{side}_{name}": sample for name, sample in zip(["unit", "mid", "a", "b", "end"], windows(difference))}
    values["window_cycles"] = 16
    figures = measure.correction_range(values)
    assert figures["corr_pct"] == pytest.approx(1.4, rel=1e-9)
    assert sorted([figures["corr_high_pct"], figures["corr_low_pct"]]) == pytest.approx([1.4, 1.8])
    del values["window_cycles"]
    with pytest.raises(measure.MeasureError):
        measure.correction_range(values)
