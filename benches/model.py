#!/usr/bin/env python3
"""Model bench: block runs on transistors at the corner, then the real-number model of the eight elements.

Usage: model.py, as the command of a signoff bench with cell = "element". It prints the model's figures
(inl_pct_fs, residual_pct, agree_pct), the parameters that it took from the transistors, and the
transistor scenario's own residual.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches"), str(ROOT / "model")]
import fixed_pairs  # noqa: E402
import icarus  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import stimulus  # noqa: E402

SCENARIO = ROOT / "benches" / "model_scenario.sp"
PAIRS = ROOT / "benches" / "model_pairs.sp"
# The switches that toggle on the integrator island in every calibration cycle. OTA_CAL's inner pairs are left
# out: they move V_OC at reset by several mV, which a run this short does not separate from a packet per cycle
# (note: the model's parameters and scenario).
GROUPS = ("cf_p1", "sh", "s7")
SIGMAS = mismatch.SIGMAS

# NETWORK
# cap_mim_m3_1 counts 2 fF/um2 on (w + 0.15)(l + 0.15); C_DAC, C_CAL (element_caps) and C_REF (calref) with
# the 8 fF top-plate wire of the rig make up the top-plate network on the calibration input
MIM_F_UM2 = 2e-15
TOP_WIRE_F = 8e-15
VREF = 0.9

TIMEOUT_S = 3600  # a hung ngspice run


class ModelBenchError(Exception):
    pass


def mim_f(w, l):
    return MIM_F_UM2 * (w + 0.15) * (l + 0.15)


def capacitor_sizes(path, names):
    """w and l of the named cap_mim_m3_1 instances, with every err parameter at 0."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            fields = dict(word.split("=", 1) for word in words[3:] if "=" in word)
            try:
                w, l = (mismatch.evaluate(fields[key].strip("{}'\""), {"err": 0.0}, path) for key in ("w", "l"))
            except (KeyError, mismatch.NetlistError) as error:
                raise ModelBenchError(f"{path}: can't read the size of {words[0]}: {error}") from None
            sizes[words[0]] = (w, l)
    missing = set(names) - set(sizes)
    if missing:
        raise ModelBenchError(f"{path}: no {', '.join(sorted(missing))}")
    return sizes


def network(spice=ROOT / "spice"):
    """C_DAC, C_CAL, C_INT and the top-plate network C_top of one side, in farads."""
    caps = capacitor_sizes(Path(spice) / "element_caps.spice", ("xdacp", "xcalp"))
    reference = capacitor_sizes(Path(spice) / "calref.spice", ("xrefp",))
    integrator = capacitor_sizes(Path(spice) / "sumamp.spice", ("xcip",))
    c_dac, c_cal, c_ref, c_int = (mim_f(*sizes) for sizes in
                                  (caps["xdacp"], caps["xcalp"], reference["xrefp"], integrator["xcip"]))
    return {"c_dac": c_dac, "c_cal": c_cal, "c_int": c_int, "c_top": c_dac + c_cal + c_ref + TOP_WIRE_F}


# BLOCK MEASURES
def tail_limit(first, second, third, ratio):
    """Where a tail sampled at three equal steps ends, for a tail that shrinks by ratio each step."""
    if not 0 < ratio < 1:
        raise ModelBenchError(f"a tail that shrinks by {ratio:g} a step does not settle")
    return third + (third - second) * ratio / (1 - ratio)


def tail_ratio(first, second, third):
    before, after = second - first, third - second
    if before == 0:
        raise ModelBenchError("the tail does not move")
    return after / before


def slope(high, low, v_high, v_low):
    """Change of a quantity per volt of V_OC between the two elements' last calibration cycles."""
    if v_high == v_low:
        raise ModelBenchError("both elements ended their calibration at the same V_OC")
    return (high - low) / (v_high - v_low)


def calibration_causes(values, top_ratio):
    """The settling fraction, OTA_CAL's gain and the output's step between the phases, from the last
    calibration cycle of element 0 (built high, V_OC near its correction) and its twin (V_OC near zero).

    The calibration input's tail over the end of phase 2 takes element 0's time constant for both, because
    the twin's tail is small. What is still unsettled at the sample is lost to the reset, on the whole
    top-plate network; its part that follows V_OC is the settling fraction.
    """
    v0_ph1, v0, in0, x0a, x0b, x0c, v1_ph1, v1, in1, x1a, x1b, x1c = measure.need(
        values, "voc0_ph1", "voc0_ph2", "in0_ph1", "x0_a", "x0_b", "x0_c",
        "voc1_ph1", "voc1_ph2", "in1_ph1", "x1_a", "x1_b", "x1_c")
    ratio = tail_ratio(x0a, x0b, x0c)
    unsettled0 = x0c - tail_limit(x0a, x0b, x0c, ratio)
    unsettled1 = x1c - tail_limit(x1a, x1b, x1c, ratio)
    gain_slope = slope(in0, in1, v0_ph1, v1_ph1)
    if gain_slope <= 0:
        raise ModelBenchError(f"OTA_CAL's standing input moves by {gain_slope:g} per volt of V_OC")
    return {"settle_fraction": -top_ratio * slope(unsettled0, unsettled1, v0, v1),
            "ota_gain": 1 / gain_slope,
            "phase_step": slope(v0 - v0_ph1, v1 - v1_ph1, v0, v1),
            "tail_ratio": ratio}


def droop_per_cycle(start, change, cycles):
    """Relative change of V_OC per cycle in use."""
    if cycles <= 0 or start == 0 or (start + change) / start <= 0:
        raise ModelBenchError(f"no droop from V_OC {start:g} by {change:g} over {cycles:g} cycles")
    return ((start + change) / start) ** (1 / cycles) - 1


def pair_offset(first, last, cycles, pole, volt_to_unit):
    """One sigma residual offset of a switch group, in units of Q_u.

    first and last are the differences of V_OC between a run with the group 3 sigma apart and one without,
    after the first and after `cycles` calibration cycles from reset. After k cycles the difference is
    settled (1 - p^k) + start p^k, where start is what the group moved at reset, so the two samples give
    settled, how far the loop would settle away. The element then delivers the opposite of that in use.
    """
    if not 0 < pole < 1 or cycles < 2:
        raise ModelBenchError(f"pole {pole:g} over {cycles:g} cycles")
    settled_v = (last * pole - first * pole ** cycles) / (pole - pole ** cycles)
    return -volt_to_unit * settled_v / SIGMAS


# RUNS
def run_ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelBenchError(f"ngspice on {deck}: {error}") from None
    output = log.read_text(errors="replace")
    if result.returncode or fixed_pairs.FAILED.search(output):
        raise ModelBenchError(f"ngspice failed on {deck}, see {log}")
    return measure.read_values(output)


def with_parameter(text, name, value):
    """The deck with name set to value after every other definition."""
    head, end, tail = text.rpartition("\n.end")
    if not end:
        raise ModelBenchError("the deck has no .end")
    return f"{head}\n.param {name}={value}{end}{tail}"


def transistor_runs(folder, header, netlist):
    scenario = run_ngspice(fixed_pairs.run_deck(SCENARIO, header, netlist, folder / "none.inc", folder),
                           folder / "scenario", "scenario")
    groups = folder / "model_groups.inc"
    try:
        mismatch.write_element_groups(groups, netlist, GROUPS)
    except mismatch.NetlistError as error:
        raise ModelBenchError(str(error)) from None
    base = fixed_pairs.run_deck(PAIRS, header, netlist, groups, folder)
    pairs = {"none": run_ngspice(base, folder / "pairs", "none")}
    for group in GROUPS:
        pairs[group] = run_ngspice(with_parameter(base, f"pair_{group}", 1), folder / "pairs", group)
    return scenario, pairs


def integrator_gain(step, caps):
    """Charge that the summing integrator collects for one unit charge: a unit moves the integrator's
    differential output by Q_u / C_INT at infinite gain."""
    if step == 0:
        raise ModelBenchError("the unit cycles moved the integrator by nothing")
    return abs(step) * caps["c_int"] / (2 * VREF * caps["c_dac"])


def parameters(scenario, pairs, caps):
    volt_to_unit = caps["c_cal"] / (2 * VREF * caps["c_dac"])
    top_ratio = caps["c_top"] / caps["c_cal"]
    pole = measure.pole(*measure.need(scenario, "voc_1", "voc_2", "voc_3", "pole_cycles"))
    causes = calibration_causes(scenario, top_ratio)
    last_cal, *use = measure.need(scenario, "voc0_ph2", *(f"voc0_use_{cycle}" for cycle in range(1, 5)))
    steps = measure.exit_steps_mv(last_cal, use) / 1000
    exit_step = steps[-1]
    droop = droop_per_cycle(*measure.need(scenario, "voc0_droop_first", "voc0_droop", "droop_cycles"))
    unit = measure.unit_step(*measure.need(scenario, "vint_unit", "vint_mid", "vint_a"))
    result = {"pole": pole, "settle_fraction": causes["settle_fraction"], "ota_gain": causes["ota_gain"],
              "phase_step": causes["phase_step"], "top_ratio": top_ratio, "exit_step_v": exit_step,
              "droop_per_cycle": droop, "volt_to_unit": volt_to_unit,
              "sum_gain": integrator_gain(unit, caps)}
    first, last, cycles = measure.need(pairs["none"], "voc_first", "voc_last", "pair_cycles")
    for group in GROUPS:
        group_first, group_last = measure.need(pairs[group], "voc_first", "voc_last")
        result[f"offset_{group}"] = pair_offset(group_first - first, group_last - last, cycles, pole, volt_to_unit)
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise ModelBenchError(f"{error.args[0]} is not set; run this as a signoff command") from None

    # TRANSISTORS
    scenario, pairs = transistor_runs(folder, header, netlist)
    transistor = measure.residual_pct(*measure.need(
        scenario, "vint_unit", "vint_mid", "vint_a", "vint_b", "vint_end", "window_cycles"))
    model_parameters = parameters(scenario, pairs, network())

    # MODEL
    schedule = {"reset": stimulus.RESET, "cal": stimulus.MODEL_CAL, "hold": stimulus.MODEL_HOLD,
                "unit": stimulus.UNIT, "window": stimulus.MODEL_WINDOW, "err0": 0.01}
    try:
        agreement = icarus.run_scenario(model_parameters, folder / "model_scenario", **schedule,
                                        trace=folder / "model_scenario" / "trace.txt")
        startup = icarus.run_startup(model_parameters, folder / "model_startup")
    except icarus.ModelError as error:
        raise ModelBenchError(str(error)) from None

    figures = {**model_parameters,
               "transistor_residual_pct": transistor,
               "model_scenario_residual_pct": agreement["residual_signed_pct"],
               "agree_pct": abs(agreement["residual_signed_pct"] - transistor),
               "inl_pct_fs": startup["inl_pct_fs"],
               "residual_pct": startup["residual_pct"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
