"""The sign-off's Newton count: every ngspice log counted once, a missing count an error."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import newton_count  # noqa: E402

NGSPICE = "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * run at tt, 1.8 v, 27 c\n\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_last_total_of_each_run_is_summed(tmp_path):
    write(str(tmp_path / "spec/hold/tt/run.log"), NGSPICE + "Total iterations = 100\nTotal iterations = 250\n")
    write(str(tmp_path / "spec/model/tt_sample_1/ratio_node_end/run.log"), NGSPICE + "Total iterations = 30\n")
    write(str(tmp_path / "cells/node_mid_core/netgen.log"), "Circuit 1 contains 12 devices\n")
    assert newton_count.folder_count(str(tmp_path)) == (2, 280)


def test_run_without_count_fails(tmp_path, capsys):
    write(str(tmp_path / "spec/hold/tt/run.log"), NGSPICE + "Total iterations = 100\n")
    write(str(tmp_path / "spec/thd/tt/run.log"), NGSPICE + "hold_error_pct = 0.1\n")
    assert newton_count.main([str(tmp_path)]) == 1
    assert "printed no iteration count" in capsys.readouterr().err


def test_folder_without_ngspice_fails(tmp_path):
    write(str(tmp_path / "drc/main.log"), "no errors\n")
    with pytest.raises(newton_count.CountError):
        newton_count.folder_count(str(tmp_path))
    with pytest.raises(newton_count.CountError):
        newton_count.folder_count(str(tmp_path / "absent"))


def test_total_over_folders(tmp_path, capsys):
    write(str(tmp_path / "a/spec/x/tt/run.log"), NGSPICE + "Total iterations = 7\n")
    write(str(tmp_path / "b/spec/y/tt/run.log"), NGSPICE + "Total iterations = 5\n")
    assert newton_count.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "newton: 12 iterations in 2 ngspice runs"
