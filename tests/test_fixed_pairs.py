import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fixed_pairs  # noqa: E402


def write_run(tmp_path):
    benches = tmp_path / "benches"
    (benches / "stim").mkdir(parents=True)
    (benches / "rig.inc").write_text("vdd vdd 0 {vdd}\n")
    (benches / "cosim.inc").write_text('.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]\n')
    deck = benches / "hold.sp"
    deck.write_text("Title line\n.include rig.inc\n.include cosim.inc\n.param leak_side=1\n"
                    ".include stim/mismatch_hold.inc\n.tran 1n 10n\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt leak_side=-1.0\n.include /kit/sky130A/libs.tech/combined/models_fet.spice\n"
                      ".param vdd=1.8\n.param leak_side=-1.0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = fixed_pairs.run_deck(deck, header, tmp_path / "cells.spice", folder / "mismatch_hold.inc", folder)
    return text.splitlines(), benches, folder


def test_deck_keeps_its_title_and_gets_the_header_and_netlist(tmp_path):
    lines, _, _ = write_run(tmp_path)
    assert lines[:4] == ["Title line", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                         ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def test_includes_are_absolute_and_the_pair_errors_are_the_run_own(tmp_path):
    lines, benches, folder = write_run(tmp_path)
    assert f".include {benches / 'rig.inc'}" in lines
    assert f".include {folder / 'mismatch_hold.inc'}" in lines
    assert not any("stim/mismatch_hold.inc" in line for line in lines)


def test_parameters_override_the_deck_defaults(tmp_path):
    lines, _, _ = write_run(tmp_path)
    assert lines.index(".param leak_side=-1.0") > lines.index(".param leak_side=1")
    assert lines[-1] == ".end"


def test_root_is_written_out_for_the_cosimulator(tmp_path):
    lines, _, folder = write_run(tmp_path)
    assert f".include {folder / 'cosim.inc'}" in lines
    assert f'sim_args=["{fixed_pairs.ROOT}/build/seq.vvp"]' in (folder / "cosim.inc").read_text()


def test_an_alter_on_a_missing_device_fails_the_run():
    log = (" Reference value :  0.00000e+00Error: no such device or model name "
           "m.xe0.xel.xota.xm1.msky130_fd_pr__pfet_01v8_lvt\n")
    assert fixed_pairs.FAILED.search(log)
    assert not fixed_pairs.FAILED.search("voc_hold_end        =  1.59712e-01\nngspice-45 done\n")
