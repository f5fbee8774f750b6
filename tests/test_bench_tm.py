# ------------------------------------------------------------------------------
# test_bench_tm.py: the test-mode prediction bench outside sign-off
# ------------------------------------------------------------------------------
import pytest

from golif import bench_tm, spice


def test_refuses_to_run_outside_a_command_bench(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        spice.command_bench()
    with pytest.raises(RuntimeError):
        bench_tm.main()


def test_deck_holds_the_levels_above_the_cells(tmp_path):
    text = bench_tm.deck("title", tmp_path / "header.spice", tmp_path / "cells.spice",
                         [".param sel_g=0 sel_m=1 tm=1 vdd_start={vdd}"], ["tran 10u 1m"])
    assert text.startswith("title\n")
    assert ".subckt golif_filter" in text and ".subckt golif_buf" in text
    assert ".subckt golif_ota" not in text
    assert "golif_ota.spice" not in text
    assert text.rstrip().endswith(".end")
