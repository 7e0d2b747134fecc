#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path("benches/sequencer_tb.sv")
TOP = "sequencer_tb"
FAILURES = re.compile(r"failures = (\d+)")

# The bench runs about 20,000 cycles and ends by itself in a few seconds, so this only guards against a hang.
TIMEOUT_S = 300


class LogicError(Exception):
    pass


def failures(output):
    """The count from the bench's single failures line."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("failures")]
    if len(lines) != 1:
        raise LogicError(f"expected one failures line from the bench, found {len(lines)}")
    match = FAILURES.fullmatch(lines[0])
    if not match:
        raise LogicError(f"unreadable failures line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not finish within {TIMEOUT_S} s")
    except OSError as error:
        raise LogicError(f"{command[0]} could not be started: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    rtl = Path(argv[1]) if len(argv) > 1 else Path("rtl/sequencer.sv")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for source in (rtl, BENCH):
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(rtl), str(BENCH)], folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / "vvp.log")

    # The bench's messages go to stderr, so that signoff reads the count alone.
    count = failures(output)
    for line in output.splitlines():
        if line.startswith("FAIL") or line.startswith("further"):
            print(line, file=sys.stderr)
    print(f"failures = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
