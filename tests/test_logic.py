import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

HUNG_BENCH = """module sequencer_tb;
    logic tick = 1'b0;
    always #1 tick = ~tick;
endmodule
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the files that the command reads, with the working directory in it."""
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "rtl/sequencer.sv", tmp_path / "rtl")
    shutil.copy(ROOT / "benches/sequencer_tb.sv", tmp_path / "benches")
    shutil.copy(ROOT / "benches/logic.py", tmp_path / "benches")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def command():
    return subprocess.run([sys.executable, "benches/logic.py"], capture_output=True, text=True)


# PARSING
def test_reads_the_count_among_messages():
    output = "FAIL at 270.0 ns, 1 edges after reset: d 00001111\nfailures = 3\nsequencer_tb.sv:200: $finish called\n"
    assert logic.failures(output) == 3


@pytest.mark.parametrize("output", ["", "FAIL at 70.0 ns\n", "failures = 0\nfailures = 0\n"])
def test_needs_exactly_one_failures_line(output):
    with pytest.raises(logic.LogicError):
        logic.failures(output)


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 3x", "failures: 0", "failures = 1.5"])
def test_garbled_line(line):
    with pytest.raises(logic.LogicError):
        logic.failures(line + "\n")


# EXITS
def test_clean_copy_prints_the_count(project):
    result = command()
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_missing_bench(project):
    (project / "benches/sequencer_tb.sv").unlink()
    result = command()
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_rtl_that_does_not_compile(project):
    rtl = project / "rtl/sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = command()
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_that_does_not_end(project, monkeypatch):
    (project / "benches/sequencer_tb.sv").write_text(HUNG_BENCH)
    monkeypatch.setattr(logic, "TIMEOUT_S", 2)
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.main(["logic.py"])
