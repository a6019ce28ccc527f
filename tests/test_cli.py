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
