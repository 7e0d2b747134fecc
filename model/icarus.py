import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/elements.sv"
SEQUENCER = ROOT / "rtl/sequencer.sv"
STARTUP = ROOT / "model/startup_tb.sv"
SCENARIO = ROOT / "model/scenario_tb.sv"

IVERILOG = "iverilog"
VVP = "vvp"
COMPILE_TIMEOUT_S = 120
# 100 seeds of start-up take about 10 s in Icarus, so this only guards against a hang.
RUN_TIMEOUT_S = 600

ELEMENTS = 8
REQUIRED = ("pole", "settle_fraction", "ota_gain", "phase_step", "top_ratio", "exit_step_v",
            "droop_per_cycle", "volt_to_unit", "sum_gain")
GROUP = re.compile(r"offset_[A-Za-z0-9_]+")
FIGURE = re.compile(r"([a-z_0-9]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
TROUBLE = re.compile(r"^\s*(?:vvp\s+)?(?:error|fatal)\b|:\s*(?:error|fatal)\b", re.IGNORECASE)


class ModelError(Exception):
    pass


# PARAMETERS
def check_parameters(parameters):
    """The parameters as {name: float}, after the same checks that elements.sv makes on its file."""
    if not hasattr(parameters, "items"):
        raise ModelError(f"parameters must be a mapping of names to numbers, not {type(parameters).__name__}")
    checked = {}
    for name, value in parameters.items():
        if name not in REQUIRED and not (isinstance(name, str) and GROUP.fullmatch(name)):
            raise ModelError(f"unknown parameter {name!r}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelError(f"{name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value} is not finite")
        checked[name] = value

    missing = [name for name in REQUIRED if name not in checked]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    if not 0 < checked["pole"] <= 1:
        raise ModelError(f"pole {checked['pole']} is outside (0, 1]")
    if checked["ota_gain"] <= 0:
        raise ModelError(f"ota_gain {checked['ota_gain']} is not positive")
    if checked["volt_to_unit"] <= 0:
        raise ModelError(f"volt_to_unit {checked['volt_to_unit']} is not positive")
    if checked["sum_gain"] == 0:
        raise ModelError("sum_gain is zero")
    if checked["droop_per_cycle"] <= -1:
        raise ModelError(f"droop_per_cycle {checked['droop_per_cycle']} empties the hold capacitor in one cycle")
    shortfall = checked["settle_fraction"] + checked["top_ratio"] * checked["phase_step"] / checked["ota_gain"]
    if not 1 + shortfall > 0:
        raise ModelError(f"shortfall {shortfall} leaves no correction")
    return checked


def write_parameters(path, parameters):
    """One 'name value' line a parameter, values written so that they read back exactly."""
    checked = check_parameters(parameters)
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in checked.items()))
    return Path(path)


def read_parameters(path):
    """{name: value} of a parameter file, refusing what elements.sv would refuse."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    parameters = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path} line {number} is not a name and a number: {line!r}")
        name, text = fields
        if name in parameters:
            raise ModelError(f"{path} line {number}: {name} given twice")
        try:
            parameters[name] = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text!r} is not a number") from None
    return check_parameters(parameters)


# RUNNING
def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} not found on PATH")
    return found


def run(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(command[0]).name} did not finish within {timeout} s") from None
    except OSError as error:
        raise ModelError(f"{command[0]} could not be started: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return output


def simulate(top, sources, folder, plusargs):
    """Compile the sources with top as root, run it with the plusargs and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    compiler, runner = tool(IVERILOG), tool(VVP)

    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run([compiler, "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        folder / f"{top}.iverilog.log", COMPILE_TIMEOUT_S)
    output = run([runner, "-n", str(image), *plusargs], folder / f"{top}.log", RUN_TIMEOUT_S)

    # $error and $fatal, and vvp's own errors, all print a line with one of these words
    for line in output.splitlines():
        if TROUBLE.search(line):
            raise ModelError(f"{top}: {line.strip()}")
    return output


def figures(output, names):
    """{name: value} of the 'name = value' lines, each of which must be printed exactly once."""
    values = {}
    for name in names:
        lines = [line.strip() for line in output.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise ModelError(f"expected one {name} line, found {len(lines)}")
        match = FIGURE.fullmatch(lines[0])
        if not match:
            raise ModelError(f"unreadable line: {lines[0]!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        values[name] = value
    return values


# BENCHES
def run_startup(parameters, folder, seeds=100, errors=None):
    """Worst INL and element residual over the seeds, after start-up calibration through the sequencer.

    errors fixes the eight built errors (units of Q_u) in place of the random draws, for known answers.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(seeds, bool) or not isinstance(seeds, numbers.Integral) or seeds < 1:
        raise ModelError(f"{seeds!r} seeds")
    seeds = int(seeds)
    parameter_file = write_parameters(folder / "startup_parameters.txt", parameters)
    seeds_file = folder / "startup_seeds.txt"
    seeds_file.unlink(missing_ok=True)
    plusargs = [f"+parameters={parameter_file}", f"+seeds={seeds}", f"+seeds_file={seeds_file}"]

    if errors is not None:
        if len(errors) != ELEMENTS or not all(isinstance(error, numbers.Real) and not isinstance(error, bool)
                                              and math.isfinite(error) for error in errors):
            raise ModelError(f"errors needs {ELEMENTS} finite numbers, got {errors!r}")
        errors = [float(error) for error in errors]
        errors_file = folder / "startup_errors.txt"
        errors_file.write_text("".join(f"{error!r}\n" for error in errors))
        plusargs.append(f"+errors={errors_file}")

    output = simulate("startup_tb", [MODEL, SEQUENCER, STARTUP], folder, plusargs)
    values = figures(output, ("seeds", "inl_pct_fs", "residual_pct"))
    if values["seeds"] != seeds:
        raise ModelError(f"the bench ran {values['seeds']:g} seeds of {seeds}")
    rows = seeds_file.read_text().splitlines() if seeds_file.is_file() else []
    if len(rows) != seeds + 1:
        raise ModelError(f"{seeds_file} holds {len(rows) - 1} seeds of {seeds}")
    return {"inl_pct_fs": values["inl_pct_fs"], "residual_pct": values["residual_pct"], "seeds": seeds,
            "seeds_file": seeds_file}


def run_scenario(parameters, folder, reset, cal, hold, unit, window, err0, trace=None):
    """Signed residual of element 0 against its twin, read as the transistor bench reads it.

    reset, cal, hold, unit and window are cycle counts of the schedule; trace names a file for a per-cycle
    table of V_OC and residual of both elements.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, count in (("reset", reset), ("cal", cal), ("hold", hold), ("unit", unit), ("window", window)):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
            raise ModelError(f"{name} = {count!r} is not a cycle count")
    if isinstance(err0, bool) or not isinstance(err0, numbers.Real) or not math.isfinite(err0):
        raise ModelError(f"err0 = {err0!r} is not a finite number")
    parameter_file = write_parameters(folder / "scenario_parameters.txt", parameters)
    plusargs = [f"+parameters={parameter_file}", f"+reset={int(reset)}", f"+cal={int(cal)}", f"+hold={int(hold)}",
                f"+unit={int(unit)}",
                f"+window={int(window)}", f"+err0={float(err0)!r}"]
    if trace is not None:
        trace = Path(trace).resolve()
        trace.unlink(missing_ok=True)
        plusargs.append(f"+trace={trace}")

    output = simulate("scenario_tb", [MODEL, SCENARIO], folder, plusargs)
    values = figures(output, ("residual_signed_pct", "residual0_pct"))
    if trace is not None and not trace.is_file():
        raise ModelError(f"the bench wrote no trace to {trace}")
    return {**values, "trace": trace}
