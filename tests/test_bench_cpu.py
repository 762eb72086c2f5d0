"""CI's CPU table: bench runs are the folders under spec/, and a run without a CPU figure fails."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "bench_cpu.py"


def run(root):
    return subprocess.run([sys.executable, str(TOOL), str(root)], capture_output=True, text=True)


def bench(folder, text, log="command.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_rows_and_fault_reruns_add_up(tmp_path):
    bench(tmp_path / "spec" / "vco" / "typ", "cpu_s = 10.0\n")
    bench(tmp_path / "spec" / "pfd" / "slow", "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 1.5\n", "run.log")
    bench(tmp_path / "faults" / "short" / "run" / "spec" / "pfd" / "fast", "cpu_s = 4.0\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "bench CPU of" in result.stdout and ": 18 s in 3 runs" in result.stdout


def test_a_faults_own_log_and_the_flows_log_are_not_bench_runs(tmp_path):
    bench(tmp_path / "spec" / "flow" / "typ", "cpu_s = 300\n")
    bench(tmp_path / "spec" / "flow" / "typ" / "flow", "openroad says\n", "run.log")
    bench(tmp_path / "faults" / "short", "signoff's rerun\n", "run.log")
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "in 1 runs" in result.stdout


def test_a_bench_run_without_its_cpu_fails(tmp_path):
    bench(tmp_path / "spec" / "vco" / "typ", "cpu_s = 10.0\n")
    bench(tmp_path / "spec" / "loop" / "fast", "crashed\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "not reported" in result.stdout


def test_no_bench_runs_fails(tmp_path):
    assert run(tmp_path).returncode == 1
