# ------------------------------------------------------------------------------
# test_flow.py: reports of the control logic's OpenROAD flow
# ------------------------------------------------------------------------------
import subprocess
import sys

import pytest

from golif import flow

SLOW = """worst slack max 19999.17
setup_slack_ns = 19999.1719
hold_slack_ns = 0.2774
"""
FAST = """setup_slack_ns = 19999.6484
hold_slack_ns = 0.1179
"""

# detailed-route markers as check_drc writes them
ROUTE_REPORT = """violation type: Metal Spacing
\tsrcs: net:gap_count\\[0\\] net:VSS
\tbbox = (84.1450, 106.5750) - (84.2650, 106.7850) on Layer Metal1
violation type: Short
\tsrcs: inst:gap_count\\[0\\]$_DFF_PN0_ net:net18
\tbbox = (73.7750, 107.4150) - (73.8400, 107.6250) on Layer Metal1
"""


def lyrdb(multiplicities):
    items = "".join(f"""
 <item>
  <category>'M1.j'</category>
  <cell>golif_ctrl</cell>
  <multiplicity>{value}</multiplicity>
  <values><value>polygon: (0,0;0,140;140,140;140,0)</value></values>
 </item>""" for value in multiplicities)
    return f"""<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <top-cell>golif_ctrl</top-cell>
 <categories><category><name>M1.j</name></category></categories>
 <items>{items}
 </items>
</report-database>
"""


# ------------------------------------------------------------------------------
# timing
# ------------------------------------------------------------------------------
def test_worst_slack_takes_each_figure_from_its_own_corner():
    assert flow.worst_slack({"slow": SLOW, "fast": FAST}) == (19999.1719, 0.1179)


def test_worst_slack_in_both_orders():
    assert flow.worst_slack({"fast": FAST, "slow": SLOW}) == (19999.1719, 0.1179)
    negative = FAST.replace("hold_slack_ns = 0.1179", "hold_slack_ns = -0.0500")
    assert flow.worst_slack({"slow": SLOW, "fast": negative})[1] == -0.05
    assert flow.worst_slack({"slow": negative, "fast": SLOW})[1] == -0.05


@pytest.mark.parametrize("garbled", [
    FAST.replace("hold_slack_ns = 0.1179\n", ""),
    FAST.replace("0.1179", "INF?"),
    FAST.replace("0.1179", "inf"),
    FAST.replace("0.1179", "nan"),
    FAST + "hold_slack_ns = 0.2\n",
])
def test_garbled_timing_fails(garbled):
    with pytest.raises(ValueError):
        flow.worst_slack({"slow": SLOW, "fast": garbled})


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flow.worst_slack({})


# ------------------------------------------------------------------------------
# counts
# ------------------------------------------------------------------------------
def test_counts():
    assert flow.count("cells = 130\nantenna_violations = 2\n", "antenna_violations") == 2
    for text in ("antenna_violations = -1\n", "antenna_violations = 1.5\n", "cells = 130\n"):
        with pytest.raises(ValueError):
            flow.count(text, "antenna_violations")


def test_route_report(tmp_path):
    path = tmp_path / "drc.rpt"
    path.write_text(ROUTE_REPORT)
    assert flow.route_violations(path) == 2
    path.write_text("")
    assert flow.route_violations(path) == 0
    path.write_text("Metal Spacing at (84.1, 106.5)\n")
    with pytest.raises(ValueError):
        flow.route_violations(path)
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "missing.rpt")


def test_klayout_report(tmp_path):
    path = tmp_path / "full.lyrdb"
    path.write_text(lyrdb([1, 1, 3]))
    assert flow.klayout_violations(path) == 5
    path.write_text(lyrdb([]))
    assert flow.klayout_violations(path) == 0
    path.write_text(lyrdb([1]).replace(" <items>", "").replace(" </items>", ""))
    with pytest.raises(ValueError):
        flow.klayout_violations(path)
    path.write_text(lyrdb([1])[:200])
    with pytest.raises(ValueError):
        flow.klayout_violations(path)


def test_refuses_to_run_without_the_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(RuntimeError):
        flow.environment()


# ------------------------------------------------------------------------------
# KLayout run
# ------------------------------------------------------------------------------
class Finished:
    def __init__(self, returncode):
        self.returncode = returncode

    def wait(self, timeout=None):
        return self.returncode

    def kill(self):
        pass


def klayout_run(tmp_path, returncode, multiplicities=None, log="Total DRC Run time: 80 s\n"):
    (tmp_path / "klayout").mkdir()
    (tmp_path / "klayout_drc.log").write_text(log)
    if multiplicities is not None:
        (tmp_path / "klayout" / "6_final_golif_ctrl_full.lyrdb").write_text(lyrdb(multiplicities))
    handle = open(tmp_path / "unused.log", "w")
    return flow.klayout_result(Finished(returncode), handle, tmp_path)


def test_klayout_clean(tmp_path):
    assert klayout_run(tmp_path, 0, []) == 0


def test_klayout_markers(tmp_path):
    assert klayout_run(tmp_path, 1, [2, 1]) == 3


@pytest.mark.parametrize("returncode, multiplicities, log", [
    (0, None, "Total DRC Run time: 80 s\n"),
    (0, [], "Traceback (most recent call last):\n"),
    (1, [], "Total DRC Run time: 80 s\n"),
    (0, [1], "Total DRC Run time: 80 s\n"),
    (2, [], "Total DRC Run time: 80 s\n"),
])
def test_klayout_failures(tmp_path, returncode, multiplicities, log):
    with pytest.raises((RuntimeError, ValueError)):
        klayout_run(tmp_path, returncode, multiplicities, log)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def test_clear_removes_a_previous_run(tmp_path):
    for name in ("orfs/results", "klayout"):
        (tmp_path / name).mkdir(parents=True)
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "antennas.rpt").write_text("")
    flow.clear(tmp_path)
    assert list(tmp_path.iterdir()) == []


def bench(tmp_path, makefile):
    """The bench as signoff runs it, on a stand-in flow."""
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    environment = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(home), "PDK_ROOT": str(tmp_path),
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    return subprocess.run([sys.executable, "-m", "golif.flow"], cwd=flow.ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_failed_flow_fails_the_bench(tmp_path):
    done = bench(tmp_path, "all:\n\texit 2\n")
    assert done.returncode == 1
    assert "error: make" in done.stdout
    assert "setup_slack_ns" not in done.stdout


def test_flow_without_a_layout_fails_the_bench(tmp_path):
    done = bench(tmp_path, "all:\n\ttrue\n")
    assert done.returncode == 1
    assert "6_final.odb" in done.stdout
    assert "violations" not in done.stdout


# ------------------------------------------------------------------------------
# equivalence
# ------------------------------------------------------------------------------
NETLIST = """module golif_ctrl (clk, rst_n);
 input clk;
 input rst_n;
 wire _008_;
 wire \\gap_count[0] ;
 sg13g2_dfrbpq_1 \\gap_count[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_008_),
    .Q(\\gap_count[0] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \\gap_count[2]$_DFF_PN1_  (.RESET_B(rst_n),
    .D(\\gap_count[0] ),
    .Q(_008_),
    .CLK(clk));
endmodule
"""

PROOF = """18. Executing EQUIV_STATUS pass.
Found 38 $equiv cells in equiv:
  Of those cells 38 are proven and 0 are unproven.
  Equivalence successfully proven!
"""


def test_inverted_register_gets_its_name_back():
    text = flow.named_registers(NETLIST)
    assert " (* keep *) wire \\gap_count[2] ;\n assign \\gap_count[2] = ~_008_ ;\nendmodule" in text
    assert "\\gap_count[0] ;\n assign" not in text


def test_named_register_clash_fails():
    with pytest.raises(ValueError):
        flow.named_registers(NETLIST.replace(" wire _008_;", " wire \\gap_count[2] ;"))
    with pytest.raises(ValueError):
        flow.named_registers(NETLIST.replace(".Q(_008_)", ".Q()"))
    with pytest.raises(ValueError):
        flow.named_registers(NETLIST.replace("endmodule", ""))


def test_proof():
    assert flow.proven_points(PROOF) == 38


@pytest.mark.parametrize("failed", [
    PROOF.replace("38 are proven and 0", "36 are proven and 2").replace("  Equivalence successfully proven!\n", ""),
    PROOF.replace("38 are proven and 0", "36 are proven and 2"),
    PROOF.replace("38 are proven", "0 are proven"),
    PROOF.replace("  Equivalence successfully proven!\n", ""),
    PROOF + PROOF,
    "",
])
def test_unclosed_proof_fails(failed):
    with pytest.raises(ValueError):
        flow.proven_points(failed)
