#!/usr/bin/env python3
"""Figures of the Logeven benches, computed from what a deck printed or wrote.

Usage: measure.py BENCH [FILE]. FILE defaults to the run's own output in $SIGNOFF_DIR.
Each function takes plain numbers or arrays, so the tests can feed it known answers.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

# Geometry of element.spice and element_caps.spice, for the charge-ratio prediction of the pole.
# cap_mim_m3_1 counts 2 fF/um2 on (w + 0.15)(l + 0.15).
C_CAL_UM2 = (3.524 + 0.15) ** 2
C_HOLD_UM2 = (22.2 + 0.15) ** 2

FULL_SCALE = 14      # unit charges from code 0 to code 7
SETTLE_BAND = 0.010  # volts, for startup
KICK_BAND = 0.001    # volts of differential V_OC, for element_cal
SUPPLY_SETTLED = 0.95


class MeasureError(Exception):
    pass


# READING
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_values(text):
    """{name: value} of every 'name = number' line; a later line with the same name wins."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, columns):
    """The columns of an ngspice wrdata file: time, then one (time, value) pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# ELEMENT_CAL
def unit_step(vint_unit, vint_mid, vint_a):
    """The integrator's step for one unit charge: a cycle with both elements at +1 and one at -1 give four."""
    return ((vint_mid - vint_unit) - (vint_a - vint_mid)) / 4


def residual_pct(vint_unit, vint_mid, vint_a, vint_b, vint_end, window):
    """Signed charge difference of element 0 against its twin, in % of the unit charge.

    One cycle with both elements at +1 and one at -1 give four unit charges on C_INT. The two
    opposite-data windows of `window` cycles each differ by 2 window (q0 - q1), and whatever both
    share cancels.
    """
    if window < 1 or window != int(window):
        raise MeasureError(f"{window:g} cycles in a window")
    unit = unit_step(vint_unit, vint_mid, vint_a)
    if unit == 0:
        raise MeasureError("the unit cycles moved the integrator by nothing")
    difference = ((vint_b - vint_a) - (vint_end - vint_b)) / (2 * window)
    return 100 * difference / unit


def pole(first, second, third, cycles):
    """Per-sample pole from three samples of a first-order settling taken `cycles` apart."""
    before, after = second - first, third - second
    if before == 0 or after / before <= 0 or cycles <= 0:
        raise MeasureError(f"the samples {first}, {second}, {third} do not settle geometrically")
    return (after / before) ** (1 / cycles)


def pole_predicted():
    return 1 - C_CAL_UM2 / C_HOLD_UM2


def residual(values):
    signed = residual_pct(*need(values, "vint_unit", "vint_mid", "vint_a", "vint_b", "vint_end", "window_cycles"))
    return {"residual_pct": abs(signed), "residual_signed_pct": signed}


def loop_pole(values):
    return {"pole": pole(*need(values, "voc_1", "voc_2", "voc_3", "pole_cycles")), "pole_predicted": pole_predicted()}


def calibration(values):
    return residual(values) | loop_pole(values)


def kick(time, wave, start, end, band=KICK_BAND):
    """Largest departure of wave from its value at end, between start and end, and the time from start
    until the wave last leaves the band around that value (0 if it never does).

    The exit from the band is interpolated between the simulator's points, which lie up to the maximum
    step apart in the slow tail.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"the window {start:g} to {end:g} s is not inside the run")
    final = np.interp(end, time, wave)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    departure = np.interp(points, time, wave) - final
    peak = departure[np.argmax(np.abs(departure))]
    outside = np.nonzero(np.abs(departure) > band)[0]
    if not len(outside):
        return peak, 0.0
    last = outside[-1]
    edge = np.sign(departure[last]) * band
    fraction = (departure[last] - edge) / (departure[last] - departure[last + 1])
    return peak, points[last] + fraction * (points[last + 1] - points[last]) - start


def element_step(values, folder):
    """Pole, and the kick of V_OC in phase 2 of a calibration cycle near the end of the run.

    The kick is taken from the clock's falling edge, which starts phase 2 after the non-overlap gap,
    to the end-of-phase-2 sample at 0.95 T that the pole also uses.
    """
    period, cycle = need(values, "period_s", "settle_cycle")
    time, (voc,) = read_table(folder / "settle.txt", 1)
    peak, settle = kick(time, voc, (cycle + 0.5) * period, (cycle + 0.95) * period)
    return loop_pole(values) | {"kick_mv": 1000 * peak, "settle_ns": 1e9 * settle}


def element_cal(values, folder):
    """Residual against the twin, with the pole and the settling of element_step."""
    return residual(values) | element_step(values, folder)


# CYCLE CHARGES
def samples(time, wave, starts, offset):
    """wave at each cycle start plus offset, linearly interpolated."""
    points = np.asarray(starts, float) + offset
    if len(points) == 0 or points[0] < time[0] or points[-1] > time[-1]:
        raise MeasureError("a sample falls outside the run")
    return np.interp(points, time, wave)


def cycle_charges(held):
    """Charge of each cycle in volts on C_INT: the step between consecutive held samples."""
    return np.diff(np.asarray(held, float))


def inl_pct_fs(codes, charges):
    """INL against the line through the averages of codes 0 and 7, in % of full scale."""
    codes, charges = np.asarray(codes), np.asarray(charges, float)
    if len(codes) != len(charges):
        raise MeasureError("codes and charges differ in length")
    present = sorted(set(codes.tolist()))
    if present != list(range(8)):
        raise MeasureError(f"the sequence holds codes {present}, not 0 to 7")
    mean = np.array([charges[codes == code].mean() for code in range(8)])
    line = mean[0] + (mean[7] - mean[0]) * np.arange(8) / 7
    full_scale = mean[7] - mean[0]
    if full_scale == 0:
        raise MeasureError("codes 0 and 7 deliver the same charge")
    return 100 * np.max(np.abs(mean - line)) / abs(full_scale)


def ripple_pct_fs(clean, rippled, unit):
    """Largest change of a cycle's charge under supply ripple, in % of full scale (14 units)."""
    clean, rippled = np.asarray(clean, float), np.asarray(rippled, float)
    if clean.shape != rippled.shape or unit == 0:
        raise MeasureError("the two runs have different cycle counts, or no unit charge")
    return 100 * np.max(np.abs(rippled - clean)) / abs(FULL_SCALE * unit)


# STARTUP
def settle_us(time, supply, target, waves, band=SETTLE_BAND):
    """Time from the supply reaching 95% of target until every wave stays within band of its final value."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    above = np.nonzero(supply >= SUPPLY_SETTLED * target)[0]
    if len(above) == 0:
        raise MeasureError("the supply never reaches 95%")
    start, last = time[above[0]], time[above[0]]
    for wave in waves:
        wave = np.asarray(wave, float)
        outside = np.nonzero(np.abs(wave - wave[-1]) > band)[0]
        if len(outside):
            last = max(last, time[outside[-1] + 1])
    # The final value is only trusted when the waves sat still for the last fifth of the run.
    if last > time[0] + 0.8 * (time[-1] - time[0]):
        raise MeasureError("a wave is still moving near the end of the run")
    return (last - start) * 1e6


# HOLD
def droop_mv(before, after):
    return 1000 * abs(after - before)


# EXIT
def exit_steps_mv(last_cal, use):
    """Step of V_OC in each use cycle from its value in the last calibration cycle, in mV."""
    return 1000 * (np.asarray(use, float) - last_cal)


# RANGE
def correction_pct(built_pct, residual):
    """Correction reached by an element built further off than the range, from what remains of its error."""
    return abs(built_pct) - abs(residual)


def read_log(path):
    try:
        return read_values(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def hold(values):
    return {"droop_mv": droop_mv(*need(values, "voc_last_cal", "voc_hold_end"))}


def exit_step(values):
    """The largest step over the use cycles, as a magnitude for the row and with its sign."""
    count, = need(values, "use_cycles")
    if count < 1 or count != int(count):
        raise MeasureError(f"{count:g} use cycles")
    last_cal, *use = need(values, "voc_last_cal", *(f"voc_use_{cycle}" for cycle in range(1, int(count) + 1)))
    steps = exit_steps_mv(last_cal, use)
    worst = steps[np.argmax(np.abs(steps))]
    return {"exit_step_mv": abs(worst), "exit_signed_mv": worst}


def correction_range(values):
    built, window = need(values, "built_pct", "window_cycles")
    high = residual_pct(*need(values, "high_unit", "high_mid", "high_a", "high_b", "high_end"), window)
    low = residual_pct(*need(values, "low_unit", "low_mid", "low_a", "low_b", "low_end"), window)
    up, down = correction_pct(built, high), correction_pct(built, low)
    return {"corr_high_pct": up, "corr_low_pct": down, "corr_pct": min(up, down)}


def held_samples(folder, name, columns, period):
    """Cycle starts and the table of a run, with the count of whole cycles in it."""
    time, waves = read_table(folder / name, columns)
    cycles = int(np.floor(time[-1] / period + 1e-9))
    return time, waves, np.arange(cycles) * period


def dac(values, folder):
    import stimulus
    period, first, count = need(values, "period_s", "first_cycle", "cycles")
    time, (vint, idd), starts = held_samples(folder, "dac.txt", 2, period)
    first, count = int(first), int(count)
    # a code launched at cycle k is delivered in phase 2 of cycle k + 1
    charges = delivered(time, vint, starts, first, count, period)
    codes = stimulus.MEASURE
    if len(codes) != count or len(charges) != count:
        raise MeasureError(f"{len(charges)} measured cycles for {len(codes)} codes")
    window = (time >= starts[first]) & (time <= starts[first] + count * period)
    if window.sum() < 2:
        raise MeasureError("no supply samples in the measured slot")
    current = np.trapezoid(idd[window], time[window]) / (time[window][-1] - time[window][0])
    return {"inl_pct_fs": inl_pct_fs(codes, charges), "idd_ma": 1000 * current, "unit_v": unit_charge(codes, charges)}


def startup(values, folder):
    period, level = need(values, "period_s", "supply_v")
    time, (supply, cm_sum, cm_cal), starts = held_samples(folder, "startup.txt", 3, period)
    points = starts + 0.95 * period
    points = points[points <= time[-1]]
    waves = [np.interp(points, time, wave) for wave in (cm_sum, cm_cal)]
    return {"settle_us": settle_us(points, np.interp(points, time, supply), level, waves)}


def delivered(time, vint, starts, first, count, period):
    """Charge of the cycles that deliver the codes launched at cycles first .. first + count - 1."""
    held = samples(time, vint, starts[first + 1:first + count + 2], 0.4 * period)
    return cycle_charges(held)


def unit_charge(codes, charges):
    codes = np.asarray(codes)
    return (np.mean(charges[codes == 7]) - np.mean(charges[codes == 0])) / FULL_SCALE


def ripple(values, folder):
    import stimulus
    period, first, count = need(values, "period_s", "first_cycle", "cycles")
    time, waves, starts = held_samples(folder, "ripple.txt", 3, period)
    first, count = int(first), int(count)
    codes = stimulus.RIPPLE_CODES
    charges = [delivered(time, wave, starts, first, count, period) for wave in waves]
    if len(codes) != len(charges[0]):
        raise MeasureError(f"{len(charges[0])} measured cycles for {len(codes)} codes")
    unit = unit_charge(codes, charges[0])
    errors = [ripple_pct_fs(charges[0], copy, unit) for copy in charges[1:]]
    return {**{f"err_copy{index}_pct_fs": error for index, error in enumerate(errors, 1)}, "err_pct_fs": max(errors)}


BENCHES = {"residual": residual, "hold": hold, "exit": exit_step, "range": correction_range}
TABLES = {"element_cal": element_cal, "element_step": element_step, "dac": dac, "startup": startup, "ripple": ripple}


def main(argv):
    if len(argv) < 2 or argv[1] not in {**BENCHES, **TABLES}:
        raise MeasureError(f"usage: measure.py {{{'|'.join([*BENCHES, *TABLES])}}} [FOLDER or LOG]")
    bench = argv[1]
    place = Path(argv[2]) if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench in BENCHES:
        figures = BENCHES[bench](read_log(place if place.suffix == ".log" else place / "run.log"))
    else:
        figures = TABLES[bench](read_log(place / "run.log"), place)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
