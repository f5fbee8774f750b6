# ------------------------------------------------------------------------------
# test_bench_logic.py: control logic testbench driver
# ------------------------------------------------------------------------------
import re

import pytest

from golif import bench_logic

KNOWN = """FAIL short at 1200 ns: valid_o (dut 1001, model 1000)
cycles = 156189
checks = 312370
failures = 3
unknown_outputs = 7
/work/bench/logic/golif_ctrl_tb.sv:380: $finish called at 3904712500000 (1ps)
"""


def test_known_output():
    assert bench_logic.parse(KNOWN) == {"failures": 3, "unknown_outputs": 7}


def test_clean_output_reads_zero():
    text = KNOWN.replace("failures = 3", "failures = 0").replace("unknown_outputs = 7", "unknown_outputs = 0")
    assert bench_logic.parse(text) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("garbled", [
    KNOWN.replace("failures = 3\n", ""),
    KNOWN.replace("unknown_outputs = 7\n", ""),
    KNOWN.replace("failures = 3", "failures = x"),
    KNOWN.replace("unknown_outputs = 7", "unknown_outputs = -7"),
    KNOWN.replace("failures = 3", "failures = 3.5"),
    KNOWN + "failures = 0\n",
    "",
])
def test_garbled_output_fails(garbled):
    with pytest.raises(ValueError):
        bench_logic.parse(garbled)


def test_refuses_to_run_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        bench_logic.main([])


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module golif_ctrl_tb; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(RuntimeError):
        bench_logic.simulate(tmp_path / "run", [str(broken)])


def test_bench_that_stops_early_fails(tmp_path):
    early = tmp_path / "early.sv"
    early.write_text("module golif_ctrl_tb; initial $display(\"failures = 0\\nunknown_outputs = 0\"); endmodule\n")
    with pytest.raises(RuntimeError):
        bench_logic.simulate(tmp_path / "run", [str(early)])


def parameter(path, name):
    text = (bench_logic.ROOT / path).read_text()
    found = re.findall(rf"(?:parameter|localparam) int\s+{name}\s*=\s*([\d_]+)\s*[,;)]", text)
    assert found, f"{name} not found in {path}"
    return {int(value.replace("_", "")) for value in found}


def test_bench_counts_the_logic_default():
    settle_ms = parameter("rtl/golif_ctrl.sv", "SETTLE_MS")
    clock_hz = parameter("rtl/golif_ctrl.sv", "CLOCK_MAX_HZ")
    assert len(settle_ms) == 1 and len(clock_hz) == 1
    assert parameter("bench/logic/golif_ctrl_tb.sv", "SETTLE_MS") == settle_ms
    assert parameter("bench/logic/golif_ctrl_tb.sv", "CLOCK_MAX_HZ") == clock_hz
    cycles = settle_ms.pop() * clock_hz.pop() // 1000
    assert parameter("bench/logic/golif_ctrl_model.sv", "SETTLE") == {cycles}
