import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import icarus  # noqa: E402

IDEAL = {
    "pole": 0.97,
    "settle_fraction": 0.0,
    "ota_gain": 1000.0,
    "phase_step": 0.0,
    "top_ratio": 25.0,
    "exit_step_v": 0.0,
    "droop_per_cycle": 0.0,
    "volt_to_unit": 0.05,
    "sum_gain": 1.0,
}
SCHEDULE = {"reset": 4, "cal": 20, "hold": 6, "unit": 2, "window": 4}

# Built errors whose worst INL falls in one slot alone: slot 1 shows a spread that maps the elements wrongly
# below the calibrating one, slot 0 a measurement that leaves out the wrong element.
PATTERNS = {
    1: [0.004, -0.002, 0.001, 0.003, -0.004, 0.0, 0.002, -0.001],
    0: [-0.003, 0.004, 0.0, -0.002, 0.0, 0.002, 0.0, -0.004],
}


def ideal(**changes):
    return IDEAL | changes


def scenario(tmp_path, parameters, err0=0.01, **schedule):
    return icarus.run_scenario(parameters, tmp_path, **(SCHEDULE | schedule), err0=err0)


def signed_pct(r0, r1=0.0):
    """The bench's figure for elements delivering 1 + r0 and 1 + r1: unit (2 + r0 + r1) / 2, difference r0 - r1."""
    return 100 * (r0 - r1) / (1 + (r0 + r1) / 2)


def inl_pct_fs(units):
    levels = [sum(unit if bit < code else -unit for bit, unit in enumerate(units)) for code in range(8)]
    full_scale = levels[7] - levels[0]
    line = [levels[0] + full_scale * code / 7 for code in range(8)]
    return 100 * max(abs(level - point) for level, point in zip(levels, line)) / abs(full_scale)


def slot_inl(errors, mapping):
    return [inl_pct_fs([1 + errors[mapping(bit, slot)] for bit in range(7)]) for slot in range(8)]


# SCENARIO KNOWN ANSWERS
def test_ideal_loop_keeps_the_pole_to_the_power_of_the_cycles(tmp_path):
    figures = scenario(tmp_path, ideal())
    kept = 0.01 * 0.97 ** 20
    assert figures["residual0_pct"] == pytest.approx(100 * kept, rel=1e-7)
    assert figures["residual_signed_pct"] == pytest.approx(signed_pct(kept), rel=1e-7)


def test_shortfall_leaves_its_share_of_the_error(tmp_path):
    # settle fraction 0.01 and the finite-gain floor 25 x 0.4 / 1000 make a shortfall of 0.02
    parameters = ideal(pole=0.5, settle_fraction=0.01, phase_step=0.4)
    figures = scenario(tmp_path, parameters, cal=100)
    assert figures["residual0_pct"] == pytest.approx(100 * 0.01 * 0.02 / 1.02, rel=1e-7)


def test_both_signs(tmp_path):
    high = scenario(tmp_path / "high", ideal(), err0=0.01)
    low = scenario(tmp_path / "low", ideal(), err0=-0.01)
    assert high["residual0_pct"] > 0
    assert low["residual0_pct"] == pytest.approx(-high["residual0_pct"], rel=1e-9)
    assert low["residual_signed_pct"] == pytest.approx(signed_pct(-0.01 * 0.97 ** 20), rel=1e-7)
    assert high["residual_signed_pct"] == pytest.approx(signed_pct(0.01 * 0.97 ** 20), rel=1e-7)


def test_exit_step_and_droop_move_the_held_voltage(tmp_path):
    # After the exit step, V_OC droops by (1 + droop) in each cycle in use up to window a, the hold and the
    # two unit cycles included.
    step, droop, cycles, hold = 0.002, -1e-4, 20, 6
    parameters = ideal(pole=0.5, exit_step_v=step, droop_per_cycle=droop)
    trace = tmp_path / "trace.txt"
    figures = icarus.run_scenario(parameters, tmp_path, **SCHEDULE, err0=0.01, trace=trace)
    held = (0.01 / 0.05 * (1 - 0.5 ** cycles) + step) * (1 + droop) ** (hold + 2)
    assert figures["residual0_pct"] == pytest.approx(100 * (0.01 - 0.05 * held), rel=1e-6)
    rows = trace.read_text().splitlines()
    assert len(rows) == 1 + 4 + cycles + hold + 2 + 2 * 4


# START-UP
@pytest.mark.parametrize("worst_slot", sorted(PATTERNS))
def test_inl_of_a_known_pattern(tmp_path, worst_slot):
    errors = PATTERNS[worst_slot]
    right = slot_inl(errors, lambda bit, slot: bit if bit < slot else bit + 1)
    others = right[:worst_slot] + right[worst_slot + 1:]
    assert max(right) == right[worst_slot] > 1.03 * max(others)

    figures = icarus.run_startup(ideal(pole=1.0), tmp_path, seeds=2, errors=errors)
    assert figures["inl_pct_fs"] == pytest.approx(max(right), rel=1e-7)
    assert figures["residual_pct"] == pytest.approx(100 * max(map(abs, errors)), rel=1e-7)
    rows = figures["seeds_file"].read_text().splitlines()
    assert rows[0].split() == ["seed", "inl_pct_fs", "residual_pct"]
    assert [row.split()[0] for row in rows[1:]] == ["1000", "1001"]


def test_offsets_set_the_floor_of_a_settled_loop(tmp_path):
    # With no built error and a settled loop every element keeps its own offset, so the figures scale with
    # the group's sigma for the same draws.
    zero = [0.0] * 8
    one = icarus.run_startup(ideal(pole=0.5, offset_sh=1e-4), tmp_path / "one", seeds=3, errors=zero)
    two = icarus.run_startup(ideal(pole=0.5, offset_sh=2e-4), tmp_path / "two", seeds=3, errors=zero)
    assert 0 < one["residual_pct"] < 100 * 5e-4
    assert two["residual_pct"] == pytest.approx(2 * one["residual_pct"], rel=1e-6)
    assert two["inl_pct_fs"] == pytest.approx(2 * one["inl_pct_fs"], rel=1e-4)
    # a group measured with a sign is taken as it is, and the draws make it symmetric
    minus = icarus.run_startup(ideal(pole=0.5, offset_sh=-1e-4), tmp_path / "minus", seeds=3, errors=zero)
    assert minus["residual_pct"] == pytest.approx(one["residual_pct"], rel=1e-9)


@pytest.mark.parametrize("change", [
    ("count[COUNT_BITS-1]", "count[COUNT_BITS-2]"),
    ("({din_held, 1'b0} & above)", "({1'b0, din_held} & above)"),
], ids=["ready_a_round_early", "spread_above"])
def test_sequencer_faults_fail(tmp_path, monkeypatch, change):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    assert change[0] in text
    faulty = tmp_path / "sequencer.sv"
    faulty.write_text(text.replace(change[0], change[1]))
    monkeypatch.setattr(icarus, "SEQUENCER", faulty)
    with pytest.raises(icarus.ModelError):
        icarus.run_startup(ideal(), tmp_path / "run", seeds=1)


# PARAMETERS
def test_parameter_file_reads_back(tmp_path):
    parameters = ideal(droop_per_cycle=-3.1e-7, offset_s7=1.25e-5)
    path = icarus.write_parameters(tmp_path / "parameters.txt", parameters)
    assert icarus.read_parameters(path) == parameters
    assert path.read_text().splitlines()[0] == "pole 0.97"


@pytest.mark.parametrize("parameters", [
    {name: value for name, value in IDEAL.items() if name != "sum_gain"},
    ideal(pole="abc"),
    ideal(pole=math.nan),
    ideal(settle_fraction=math.inf),
    ideal(pole=0.0),
    ideal(pole=1.5),
    ideal(ota_gain=-600.0),
    ideal(offsetsh=1e-5),
], ids=["missing", "garbled", "nan", "infinite", "pole_zero", "pole_above_one", "negative_gain",
        "unknown"])
def test_bad_parameters(tmp_path, parameters):
    with pytest.raises(icarus.ModelError):
        icarus.run_scenario(parameters, tmp_path, **SCHEDULE, err0=0.01)
    assert not (tmp_path / "scenario_tb.vvp").exists()


@pytest.mark.parametrize("text", ["pole abc\n", "pole 0.97\npole 0.97\n", "pole 0.97 1\n"])
def test_bad_parameter_file(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text + "".join(f"{name} {value}\n" for name, value in IDEAL.items() if name != "pole"))
    with pytest.raises(icarus.ModelError):
        icarus.read_parameters(path)


# The Python checks are bypassed here, so that the bench's own reading of the file is what fails.
@pytest.mark.parametrize("change", [
    ("sum_gain 1.0", ""),
    ("pole 0.97", "pole abc"),
    ("pole 0.97", "pole inf"),
    ("settle_fraction 0.0", "settle_fraction 1e999"),
    ("pole 0.97", "pole 0.97\npole 0.97"),
    ("pole 0.97", "pole 0.97 1"),
    ("pole 0.97", "pole 1.5"),
    ("ota_gain 1000.0", "ota_gain 0"),
    ("top_ratio 25.0", "top_ratio 25.0\noffsetsh 1e-5"),
], ids=["missing", "garbled", "inf", "overflow", "repeated", "extra_field", "pole", "gain", "unknown"])
def test_bench_refuses_a_bad_file(tmp_path, monkeypatch, change):
    good = "".join(f"{name} {value!r}\n" for name, value in IDEAL.items())
    assert change[0] + "\n" in good
    bad = good.replace(change[0] + "\n", change[1] + "\n" if change[1] else "")

    def write(path, parameters):
        Path(path).write_text(bad)
        return Path(path)

    monkeypatch.setattr(icarus, "write_parameters", write)
    with pytest.raises(icarus.ModelError):
        icarus.run_scenario(IDEAL, tmp_path, **SCHEDULE, err0=0.01)
    with pytest.raises(icarus.ModelError):
        icarus.run_startup(IDEAL, tmp_path, seeds=1)


# FIGURES
@pytest.mark.parametrize("output", [
    "",
    "residual0_pct = 0.1\n",
    "residual0_pct = 0.1\nresidual0_pct = 0.1\n",
    "residual0_pct = abc\n",
    "residual0_pct = nan\n",
    "residual0_pct = 1e999\n",
])
def test_figure_lines(output):
    with pytest.raises(icarus.ModelError):
        icarus.figures(output, ("residual0_pct", "residual_signed_pct"))


def test_figures_among_other_lines():
    output = "residual_signed_pct = -0.5\nresidual0_pct = 1.5e-3\nscenario_tb.sv:130: $finish called\n"
    assert icarus.figures(output, ("residual0_pct", "residual_signed_pct")) == \
        {"residual0_pct": 1.5e-3, "residual_signed_pct": -0.5}


# TOOLS
def test_no_icarus_on_the_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(icarus.ModelError, match="not found"):
        icarus.run_scenario(IDEAL, tmp_path, **SCHEDULE, err0=0.01)


def test_missing_compiler(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "IVERILOG", "iverilog-not-installed")
    with pytest.raises(icarus.ModelError, match="iverilog-not-installed"):
        icarus.run_startup(IDEAL, tmp_path, seeds=1)


def test_bench_that_does_not_end(tmp_path, monkeypatch):
    hung = tmp_path / "scenario_tb.sv"
    hung.write_text("module scenario_tb;\n    logic tick = 1'b0;\n    always #1 tick = ~tick;\nendmodule\n")
    monkeypatch.setattr(icarus, "SCENARIO", hung)
    monkeypatch.setattr(icarus, "RUN_TIMEOUT_S", 2)
    with pytest.raises(icarus.ModelError, match="did not finish"):
        icarus.run_scenario(IDEAL, tmp_path / "run", **SCHEDULE, err0=0.01)
