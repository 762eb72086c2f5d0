import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset.py"
DRIVER = "    assign cal_fail = cal_fail_ref;\n"


def run_bench(tmp_path, rtl=ROOT / "rtl", testbench=None):
    command = [sys.executable, str(BENCH), "--rtl", str(rtl), "--out", str(tmp_path / "run")]
    if testbench is not None:
        command += ["--testbench", str(testbench)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figure(result):
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def rtl_copy(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    return copy


def test_tools_present():
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is missing"


def test_rtl_has_no_unknown_outputs(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 0


# an output left undriven in a copy
def test_undriven_output_is_counted(tmp_path):
    copy = rtl_copy(tmp_path)
    top = copy / "kuslo_ctrl.sv"
    text = top.read_text()
    assert text.count(DRIVER) == 1
    top.write_text(text.replace(DRIVER, ""))
    result = run_bench(tmp_path, rtl=copy)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 1
    assert "unknown: cal_fail" in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = rtl_copy(tmp_path)
    top = copy / "kuslo_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", "", 1))
    result = run_bench(tmp_path, rtl=copy)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_bench(tmp_path, rtl=empty)
    assert result.returncode != 0
    assert "no SystemVerilog sources" in result.stderr


def test_silent_testbench_fails(tmp_path):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module reset_tb;\n    kuslo_ctrl dut ();\n    initial $finish;\nendmodule\n")
    result = run_bench(tmp_path, testbench=silent)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_unfinished_testbench_fails(tmp_path):
    source = (ROOT / "benches" / "reset_tb.sv").read_text()
    assert source.count('$display("reset_tb: finished");') == 1
    unfinished = tmp_path / "unfinished_tb.sv"
    unfinished.write_text(source.replace('$display("reset_tb: finished");', ""))
    result = run_bench(tmp_path, testbench=unfinished)
    assert result.returncode != 0
    assert "did not finish" in result.stderr


# The reference domain leaves reset through two flops: pll_en rises on the third reference edge
# after rst_n, wherever the release falls within the cycle.
RELEASE = """`timescale 1ns / 1ps
module t;
    logic ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
    logic [7:0] reg_rdata;
    logic pll_en, preset, locked, cal_fail;
    logic [3:0] band;
    int edges = 0;
    kuslo_ctrl dut (.ref_clk, .rst_n, .div_clk, .up_late(1'b0), .dn_late(1'b0), .vctrl_high(1'b0),
                    .vctrl_low(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0), .reg_write(1'b0), .reg_rdata,
                    .pll_en, .preset, .band, .locked, .cal_fail);
    always #4.0 ref_clk = !ref_clk;
    always #3.99 div_clk = !div_clk;
    initial begin
        #(44.0 + %(offset)f) rst_n = 1'b1;
        while (pll_en !== 1'b1 && edges < 10) begin
            @(posedge ref_clk);
            edges++;
            #0.5;
        end
        $display("edges %%0d", edges);
        $finish;
    end
endmodule
"""


def release_edges(tmp_path, offset, rtl=ROOT / "rtl"):
    bench = tmp_path / "t.sv"
    bench.write_text(RELEASE % {"offset": offset})
    image = tmp_path / "t.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "t", "-o", str(image), str(bench),
                               *map(str, sorted(Path(rtl).glob("*.sv")))], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"^edges (\d+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    return int(found[0])


# reference edges at 4, 12, ... ns, so 44 is an edge and the offsets land just before, on and after it
@pytest.mark.parametrize("offset", [-3.9, -0.01, 0.01, 2.0, 3.9])
def test_reference_domain_leaves_reset_through_two_flops(tmp_path, offset):
    assert release_edges(tmp_path, offset) == 3


def test_unsynchronised_release_is_seen(tmp_path):
    copy = rtl_copy(tmp_path)
    top = copy / "kuslo_ctrl.sv"
    text = top.read_text()
    assert text.count(".sync_rst_n (ref_rst_n)") == 1
    top.write_text(text.replace(".sync_rst_n (ref_rst_n)", ".sync_rst_n ()").replace(
        "    logic       ref_rst_n;\n", "    logic       ref_rst_n;\n    assign ref_rst_n = rst_n;\n"))
    assert release_edges(tmp_path, 2.0, rtl=copy) == 1
