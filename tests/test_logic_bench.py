"""Sequencer logic bench figures."""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

LOG = """case hold_cycles 0
FAIL at 105.200 us in hold_cycles 0, after rising edge: hold 1 ready 0, model hold 0 (edge 7, hold_cycles 0)
2810 checks
failures = 3
sequencer_tb.sv:268: $finish called at 13505000000 (1ps)
"""


def test_count_is_read_from_its_own_line():
    assert logic_bench.read_count(LOG, "failures") == 3


def test_counts_of_both_views_add_up_in_either_order():
    assert logic_bench.total([0, 2]) == 2
    assert logic_bench.total([2, 0]) == 2
    assert logic_bench.total([3, 5]) == 8


@pytest.mark.parametrize("text", [
    "2810 checks\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count(text, "failures")


def test_other_figure_does_not_stand_in():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count("unknown_outputs = 0\n", "failures")


def test_no_run_has_no_total():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.total([])


def test_missing_netlist_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", tmp_path / "sequencer.v")
    assert logic_bench.main(["--out", str(tmp_path / "run")]) != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "missing" in output.err


def test_netlist_older_than_its_rtl_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "sequencer.v"
    netlist.write_text("module sequencer; endmodule\n")
    rtl_time = logic_bench.RTL.stat().st_mtime
    os.utime(netlist, (rtl_time - 60, rtl_time - 60))
    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    assert logic_bench.main(["--out", str(tmp_path / "run")]) != 0
    assert "older" in capsys.readouterr().err
