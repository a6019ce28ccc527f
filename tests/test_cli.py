#----------------------------------------------------------------------
# test_cli.py: command line exit codes and messages
#----------------------------------------------------------------------

from pathlib import Path

from embrik.__main__ import main

CASES = Path(__file__).parent / "cases"


def test_bad_description_exits_one(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    assert main(["build", str(CASES / "unknown_kit.yaml")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "nokit" in error
    assert not (tmp_path / "build").exists()


def test_plot_before_build_exits_one(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    good = Path(__file__).parent.parent / "cells" / "sky130" / "tswitch.yaml"
    assert main(["plot", str(good)]) == 1
    assert "is not built" in capsys.readouterr().err


SWITCHED = Path(__file__).parent.parent / "cells" / "sky130" / "amux4_switched.yaml"
DRAWN = Path(__file__).parent.parent / "cells" / "sky130" / "tswitch.yaml"


def test_build_out_writes_a_schematic_only_cell_there(capsys, tmp_path):
    assert main(["build", "--out", str(tmp_path / "study"), str(SWITCHED)]) == 0
    assert "schematic only" in capsys.readouterr().out
    folder = tmp_path / "study" / "sky130" / "amux4_switched"
    assert (folder / "amux4_switched.spice").is_file()
    assert not (folder / "amux4_switched.gds").exists()


def test_drawn_folders_leave_out_schematic_only_cells(capsys):
    assert main(["folder", "--drawn", str(SWITCHED), str(DRAWN)]) == 0
    captured = capsys.readouterr()
    assert captured.out.split() == ["build/sky130/tswitch"]
    assert "schematic only" in captured.err


def test_plot_names_a_schematic_only_cell(capsys):
    assert main(["plot", str(SWITCHED)]) == 0
    assert "schematic only" in capsys.readouterr().err


def test_drawn_folders_refuse_a_cell_without_a_builder(capsys, tmp_path):
    text = DRAWN.read_text().replace("cell:   tswitch", "cell:   nosuchcell")
    assert "nosuchcell" in text
    path = tmp_path / "nosuchcell.yaml"
    path.write_text(text)
    assert main(["folder", "--drawn", str(path)]) == 1
    assert "no builder for cell 'nosuchcell'" in capsys.readouterr().err
