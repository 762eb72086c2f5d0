import re
import shutil
import subprocess
import sys
from pathlib import Path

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
