import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools"), str(ROOT / "model")]
import measure  # noqa: E402
import model  # noqa: E402


def exponential_tail(limit, amplitude, ratio):
    return [limit + amplitude * ratio ** step for step in range(3)]


# TAILS
def test_tail_limit_of_an_exponential():
    samples = exponential_tail(2e-6, -40e-6, 0.5)
    assert model.tail_ratio(*samples) == pytest.approx(0.5)
    assert model.tail_limit(*samples, 0.5) == pytest.approx(2e-6, abs=1e-12)


def test_tail_limit_rising_and_falling():
    rising = exponential_tail(1.0, -0.3, 0.25)
    falling = exponential_tail(1.0, 0.3, 0.25)
    assert model.tail_limit(*rising, 0.25) == pytest.approx(1.0)
    assert model.tail_limit(*falling, 0.25) == pytest.approx(1.0)


def test_tail_that_grows_or_stands_fails():
    with pytest.raises(model.ModelBenchError):
        model.tail_limit(0.0, 1.0, 3.0, 2.0)
    with pytest.raises(model.ModelBenchError):
        model.tail_ratio(1.0, 1.0, 1.0)


def test_slope_in_both_orders():
    assert model.slope(3.0, 1.0, 0.2, 0.0) == pytest.approx(10.0)
    assert model.slope(1.0, 3.0, 0.0, 0.2) == pytest.approx(10.0)
    with pytest.raises(model.ModelBenchError):
        model.slope(1.0, 2.0, 0.1, 0.1)


# CALIBRATION CAUSES
def causes_values(gain=800.0, lost=-25e-6, step=0.0005, v_high=0.19, v_low=0.01, ratio=0.5):
    """Two last calibration cycles: the top plates' unsettled part follows V_OC as lost / volt."""
    values = {}
    for index, voc in ((0, v_high), (1, v_low)):
        values[f"voc{index}_ph2"] = voc
        values[f"voc{index}_ph1"] = voc - step * voc
        values[f"in{index}_ph1"] = (voc - step * voc) / gain
        unsettled = lost * voc
        # settled part 1 uV, the unsettled part at the third sample equal to `unsettled`
        first = unsettled / ratio ** 2
        for tag, power in (("a", 0), ("b", 1), ("c", 2)):
            values[f"x{index}_{tag}"] = 1e-6 + first * ratio ** power
    return values


def test_causes_known_answer():
    causes = model.calibration_causes(causes_values(), top_ratio=20.0)
    assert causes["ota_gain"] == pytest.approx(800.0)
    assert causes["settle_fraction"] == pytest.approx(20.0 * 25e-6)
    assert causes["phase_step"] == pytest.approx(0.0005)
    assert causes["tail_ratio"] == pytest.approx(0.5)


def test_causes_sign_follows_the_tail():
    lagging = model.calibration_causes(causes_values(lost=-25e-6), top_ratio=20.0)
    leading = model.calibration_causes(causes_values(lost=25e-6), top_ratio=20.0)
    assert lagging["settle_fraction"] == pytest.approx(-leading["settle_fraction"])
    assert lagging["settle_fraction"] > 0


def test_causes_missing_value_fails():
    values = causes_values()
    del values["in1_ph1"]
    with pytest.raises(measure.MeasureError):
        model.calibration_causes(values, top_ratio=20.0)


def test_causes_gain_of_wrong_sign_fails():
    with pytest.raises(model.ModelBenchError):
        model.calibration_causes(causes_values(gain=-800.0), top_ratio=20.0)


# DROOP AND PAIRS
def test_droop_known_answer():
    assert model.droop_per_cycle(0.2, 0.2 * (0.999 ** 90 - 1), 90) == pytest.approx(-0.001)
    assert model.droop_per_cycle(0.2, 0.2 * (1.0005 ** 90 - 1), 90) == pytest.approx(0.0005)
    with pytest.raises(model.ModelBenchError):
        model.droop_per_cycle(0.0, 0.1, 90)
    with pytest.raises(model.ModelBenchError):
        model.droop_per_cycle(0.2, -0.3, 90)


def pair_difference(settled, start, pole, cycles):
    return settled * (1 - pole ** cycles) + start * pole ** cycles


def test_pair_offset_known_answer():
    # settles 1 mV away; 3 sigma of 1 mV at 0.05 / V is 0.005 % of Q_u, so 1 sigma is -0.05e-3 / 3
    pole, cycles = 0.97, 12
    first, last = (pair_difference(1e-3, 0.0, pole, k) for k in (1, cycles))
    offset = model.pair_offset(first, last, cycles, pole, 0.05)
    assert offset == pytest.approx(-0.05 * 1e-3 / 3)
    assert model.pair_offset(-first, -last, cycles, pole, 0.05) == pytest.approx(-offset)


def test_pair_offset_ignores_what_reset_moved():
    pole, cycles = 0.97, 12
    first, last = (pair_difference(-0.5e-3, 4e-3, pole, k) for k in (1, cycles))
    assert model.pair_offset(first, last, cycles, pole, 0.05) == pytest.approx(0.05 * 0.5e-3 / 3)


def test_pair_offset_bad_pole_fails():
    with pytest.raises(model.ModelBenchError):
        model.pair_offset(0.1, 0.2, 12, 1.0, 0.05)
    with pytest.raises(model.ModelBenchError):
        model.pair_offset(0.1, 0.2, 1, 0.97, 0.05)


# NETWORK
def test_network_from_the_netlists():
    caps = model.network()
    # 12.25 um and 3.674 um squares at 2 fF/um2: C_CAL is 0.09 C_DAC
    assert caps["c_cal"] / caps["c_dac"] == pytest.approx(0.09, rel=0.01)
    assert caps["c_top"] == pytest.approx(2 * caps["c_dac"] + caps["c_cal"] + 8e-15, rel=0.01)
    assert caps["c_int"] / caps["c_dac"] == pytest.approx(10.0, rel=0.01)


def test_capacitor_missing_or_garbled_fails(tmp_path):
    netlist = tmp_path / "caps.spice"
    netlist.write_text("xdacp tp bp sky130_fd_pr__cap_mim_m3_1 w=abc l=12.1\n")
    with pytest.raises(model.ModelBenchError):
        model.capacitor_sizes(netlist, ("xdacp",))
    with pytest.raises(model.ModelBenchError):
        model.capacitor_sizes(netlist, ("xcalp",))


def test_integrator_gain_known_answer():
    caps = {"c_dac": 300e-15, "c_int": 3e-12}
    # one unit, 2 x 0.9 V x 300 fF, on 3 pF moves the output by 0.18 V at infinite gain
    assert model.integrator_gain(0.18 * 0.99, caps) == pytest.approx(0.99)
    assert model.integrator_gain(-0.18, caps) == pytest.approx(1.0)
    with pytest.raises(model.ModelBenchError):
        model.integrator_gain(0.0, caps)


def test_parameter_after_every_definition():
    text = model.with_parameter("title\n.param pair_sh=0\n.end\n", "pair_sh", 1)
    assert text.index(".param pair_sh=1") > text.index(".param pair_sh=0")
    assert text.rstrip().endswith(".end")
    with pytest.raises(model.ModelBenchError):
        model.with_parameter("title\n", "pair_sh", 1)
