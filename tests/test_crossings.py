# ------------------------------------------------------------------------------
# test_crossings.py: figures of the crossing-corner runs
# ------------------------------------------------------------------------------
from golif import crossings


def test_summary_line_figures():
    line = "ota ff_1v08_70c: gm_ns_normal=6.2808, gm_ratio=16.332, offset_mv_normal=-1.5555, tiny=2.5e-3"
    found = crossings.figures(line)
    assert found == {"gm_ns_normal": (6.2808, 6.2808), "gm_ratio": (16.332, 16.332),
                     "offset_mv_normal": (-1.5555, -1.5555), "tiny": (2.5e-3, 2.5e-3)}


def test_a_figure_printed_more_than_once_is_a_range():
    # signoff sim summarises a figure printed several times as low..high
    found = crossings.figures("bias_loop typ: pm_deg=66.1..71.4, gain=467.31..1037.1")
    assert found == {"pm_deg": (66.1, 71.4), "gain": (467.31, 1037.1)}
    assert crossings.judged(found["pm_deg"], (60.0, None)) == "66.1 to 71.4"
    assert crossings.judged((58.0, 71.4), (60.0, None)).endswith("(missed)")


def test_failed_run_gives_no_figure():
    assert crossings.figures("op_check slow_cold: ngspice: Timestep too small; see run.log") == {}


def test_bounds_in_both_directions():
    assert crossings.judged((61.0, 61.0), (60.0, None)) == "61"
    assert crossings.judged((59.0, 59.0), (60.0, None)).endswith("(missed)")
    assert crossings.judged((4.0, 4.0), (None, 5.0)) == "4"
    assert crossings.judged((6.0, 6.0), (None, 5.0)).endswith("(missed)")
    assert crossings.judged((-2.5, -2.5), (-2.0, 2.0)).endswith("(missed)")


def test_report_lists_failures_and_misses():
    results = [("ac_marr", "ss_cap_bcs", "cmd", {"fc_hz": (24.0, 24.0)}, None),
               ("leakage", "ff_cap_wcs", "cmd", None, "Timestep too small"),
               ("buffer_loop", "ss_1v08_0c", "cmd", {"pm_deg": (75.0, 75.0)}, None)]
    text, misses = crossings.report(results)
    assert len(misses) == 2
    assert "fc_hz 24 (missed)" in text and "run failed: Timestep too small" in text


def test_figures_past_the_summary_line_come_from_the_logs(tmp_path):
    # signoff sim's summary line ends in "and N more", so the run logs are read too
    folder = tmp_path / "spec" / "bias_mirror" / "ss_1v08_0c"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: x\nratio_err_pct = -0.439477\ncompliance_pct = 0.22727\n"
                                    "note = text\nratio_err_pct = 0.5\n")
    found = crossings.logged(tmp_path)
    assert found == {"ratio_err_pct": (-0.439477, 0.5), "compliance_pct": (0.22727, 0.22727)}
