#!/usr/bin/env python3
"""Runs the hold or ripple deck with its fixed pair errors set on the element that signoff simulates.

Usage: fixed_pairs.py BENCH [DECK], as the command of a signoff bench with cell = "element".
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import mismatch  # noqa: E402

# ngspice reports an alter on a missing device and a failed measure as "Error:" and still exits 0, and its
# progress output can put the message in the middle of a line.
FAILED = re.compile(r"(?<![a-z])error:|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def with_root(path, folder):
    """The file, or a copy in the run's folder with $ROOT written out, since ngspice does not expand it in a
    d_cosim model's arguments (the sequencer's)."""
    text = path.read_text()
    if "$ROOT" not in text:
        return path
    copy = folder / path.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return copy


def run_deck(deck, header, netlist, include, folder):
    """The deck as signoff would run it: its title, the corner's header and the element's netlist, the
    deck's own lines with their includes made absolute, and the header's parameters again at the end so
    that they override the deck's defaults (leak_side)."""
    title, *body = deck.read_text().splitlines()
    header_lines = header.read_text().splitlines()
    overrides = [line for line in header_lines if line.lower().startswith(".param ")]
    lines = [title, f".include {header}", f".include {netlist}"]
    # Signoff gives a command the element alone, so the standard cells that the benches use come from the kit
    # whose models the header includes.
    kits = [line.split()[1].split("/libs.tech/")[0] for line in header_lines
            if line.lower().startswith(".include ") and "/libs.tech/" in line]
    if kits:
        lines.append(f".include {kits[0]}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for line in body:
        words = line.split()
        card = words[0].lower() if words else ""
        if card in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("\"'")
            if Path(name).name == include.name:
                target = include
            else:
                target = with_root((deck.parent / name).resolve(), folder)
            line = f".include {target}"
        elif card == ".end":
            lines += overrides
            overrides = []
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines + overrides) + "\n"


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in mismatch.INCLUDES:
        sys.exit(__doc__)
    bench = arguments[0]
    deck = Path(arguments[1]).resolve() if len(arguments) > 1 else ROOT / "benches" / f"{bench}.sp"
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])

    # PAIR ERRORS
    try:
        mismatch.write_includes(folder, [bench], netlist)
    except mismatch.NetlistError as error:
        sys.exit(f"fixed_pairs.py: {error}")
    include = folder / f"mismatch_{bench}.inc"

    # SIMULATION
    (folder / "run.sp").write_text(run_deck(deck, header, netlist, include, folder))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    print(text, end="")
    if result.returncode or FAILED.search(text):
        sys.exit(f"fixed_pairs.py: ngspice failed on {folder / 'run.sp'}, see run.log")

    # FIGURES
    try:
        measure.main(["measure.py", bench, str(folder)])
    except measure.MeasureError as error:
        sys.exit(f"fixed_pairs.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
