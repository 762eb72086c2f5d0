import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

BANK = """`timescale 1ns / 1fs
module t;
    logic enable = 1'b0;
    logic [3:0] band = 4'd3;
    real vctrl = 0.9;
    logic div_clk;
    int edges = 0;
    kuslo_bank bank (.enable, .band, .vctrl, .div_clk);
    always @(posedge div_clk) edges++;
    task automatic flat_table(input real ghz);
        for (int b = 0; b < 16; b++) begin
            bank.add_point(b, 0.4, ghz - 0.1);
            bank.add_point(b, 1.4, ghz + 0.1);
        end
    endtask
    initial begin
%s
        $display("edges %%0d", edges);
        $finish;
    end
endmodule
"""

PFD = """`timescale 1ns / 1fs
module t;
    logic ref_clk = 1'b0, div_clk = 1'b0;
    logic up, dn, up_late, dn_late;
    real up_ns = 0.0, dn_ns = 0.0, up_at, dn_at;
    kuslo_pfd pfd (.ref_clk, .div_clk, .up, .dn, .up_late, .dn_late);
    always @(posedge up) up_at = $realtime;
    always @(negedge up) up_ns += $realtime - up_at;
    always @(posedge dn) dn_at = $realtime;
    always @(negedge dn) dn_ns += $realtime - dn_at;
    initial begin
%s
        $display("up %%.4f dn %%.4f up_late %%0d dn_late %%0d", up_ns, dn_ns, up_late, dn_late);
        $finish;
    end
endmodule
"""

PUMP = """`timescale 1ns / 1fs
module t;
    logic up = 1'b0, dn = 1'b0, preset = 1'b0;
    real vctrl = 0.9;
    real current_a;
    kuslo_pump pump (.up, .dn, .preset, .vctrl, .current_a);
    initial begin
%s
        $display("current %%.4e", current_a);
        $finish;
    end
endmodule
"""

FILTER = """`timescale 1ns / 1fs
module t;
    real current_a = 0.0;
    logic preset = 1'b0;
    real vctrl;
    logic vctrl_high, vctrl_low;
    kuslo_filter filter (.current_a, .preset, .vctrl, .vctrl_high, .vctrl_low);
    initial begin
%s
        $display("vctrl %%.6f high %%0d low %%0d", vctrl, vctrl_high, vctrl_low);
        $finish;
    end
endmodule
"""

BENCHES = {"bank": BANK, "pfd": PFD, "pump": PUMP, "filter": FILTER}


def simulate(tmp_path, model, body):
    bench = tmp_path / "t.sv"
    bench.write_text(BENCHES[model] % body)
    target = tmp_path / "t.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "t", "-o", str(target),
                               str(ROOT / "rnm" / f"kuslo_{model}.sv"), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(target)], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    assert "$finish called" in done.stdout, done.stdout
    return done.stdout


def errors(text):
    return [line for line in text.splitlines() if line.startswith("ERROR: ")]


def figures(text, pattern):
    found = re.search(pattern, text)
    assert found, text
    return [float(value) for value in found.groups()]


# each assertion fires on a case built to break it
FIRING = [
    ("bank", "bank.add_point(16, 0.9, 4.0);", "table band 16 out of range"),
    ("bank", "for (int i = 0; i < 65; i++) bank.add_point(0, 0.01 * i, 4.0);", "table of band 0 is full"),
    ("bank", "bank.add_point(2, 0.9, -4.0);", "is not a frequency"),
    ("bank", "enable = 1'b1; #5;", "no table loaded for band 3"),
    ("bank", "flat_table(4.0); vctrl = 0.0 / 0.0; enable = 1'b1; #5;", "is not finite"),
    ("bank", "flat_table(4.0); band = 4'bx; enable = 1'b1; #5;", "band is unknown"),
    ("bank", "flat_table(4.0); bank.scale = -1.0; enable = 1'b1; #5;", "frequency -"),
    ("bank", 'bank.load("absent_table.txt");', "cannot open table"),
    ("bank", 'bank.load("short_table.txt");', "ends at row 1 of 3"),
    ("bank", "flat_table(4.0); enable = 1'b1; #5; bank.align(0.01);", "shorter than a step"),
    ("pfd", "pfd.reset_pulse_ns = 0.0; #1 ref_clk = 1; div_clk = 1; #5;", "reset pulse 0"),
    ("pump", "#1 up = 1; dn = 1; #2 up = 0; dn = 0; #1;", "up and dn both on for 2"),
    ("pump", "pump.icp_up_a = -1e-6; #1 up = 1; #1;", "pump: currents"),
    ("pump", "#1 up = 1'bx; #1;", "up or dn unknown"),
    ("filter", "filter.c2_f = 1e-16; #1 current_a = 1e-6; #1;", "is not small against"),
    ("filter", "#1 current_a = 1e-3; #200;", "outside the rails"),
]


@pytest.mark.parametrize("model, body, message", FIRING, ids=[case[2] for case in FIRING])
def test_assertion_fires(tmp_path, model, body, message):
    (tmp_path / "short_table.txt").write_text("3\n0 0.9 4.0\n")
    found = errors(simulate(tmp_path, model, body))
    assert any(message in line for line in found), found


# good cases with known answers, no assertion
def test_bank_divides_interpolated_frequency(tmp_path):
    # band 3 at 4.05 GHz (vctrl 1.15 V between 3.9 and 4.1 GHz): 101.25 div_clk edges in 800 ns
    text = simulate(tmp_path, "bank", "flat_table(4.0); vctrl = 1.15; enable = 1'b1; #800;")
    assert errors(text) == []
    (edges,) = figures(text, r"edges (\d+)")
    assert 101 <= edges <= 102


def test_bank_holds_table_ends_and_offsets(tmp_path):
    body = ("flat_table(4.0); bank.band_offset_ghz[3] = 0.05;"
            "$display(\"low %f high %f mid %f\", bank.frequency(3, 0.0), bank.frequency(3, 1.8), bank.frequency(3, 0.65));")
    text = simulate(tmp_path, "bank", body)
    assert errors(text) == []
    low, high, mid = figures(text, r"low (\S+) high (\S+) mid (\S+)")
    assert (low, high) == pytest.approx((3.95, 4.15), abs=1e-9)
    assert mid == pytest.approx(4.0, abs=1e-9)


def test_bank_align_places_next_edge(tmp_path):
    body = ("flat_table(4.0); enable = 1'b1; #20.05; bank.align(6.5); @(posedge div_clk);"
            "$display(\"edge at %f\", $realtime);")
    text = simulate(tmp_path, "bank", body)
    assert errors(text) == []
    (at,) = figures(text, r"edge at (\S+)")
    assert at == pytest.approx(26.55, abs=1e-3)


@pytest.mark.parametrize("ref_first", [True, False])
def test_pfd_error_in_both_orders(tmp_path, ref_first):
    first, second = ("ref_clk", "div_clk") if ref_first else ("div_clk", "ref_clk")
    text = simulate(tmp_path, "pfd", f"#1 {first} = 1; #2 {second} = 1; #5;")
    assert errors(text) == []
    up, dn, up_late, dn_late = figures(text, r"up (\S+) dn (\S+) up_late (\d) dn_late (\d)")
    leading, trailing = (up, dn) if ref_first else (dn, up)
    assert leading == pytest.approx(2.272, abs=1e-6)
    assert trailing == pytest.approx(0.272, abs=1e-6)
    assert (up_late, dn_late) == ((1, 0) if ref_first else (0, 1))


def test_pfd_small_error_sets_no_flag(tmp_path):
    text = simulate(tmp_path, "pfd", "#1 ref_clk = 1; #0.3 div_clk = 1; #5;")
    up, dn, up_late, dn_late = figures(text, r"up (\S+) dn (\S+) up_late (\d) dn_late (\d)")
    assert (up_late, dn_late) == (0, 0)
    assert up == pytest.approx(0.572, abs=1e-6)


def test_pump_reset_pulse_and_headroom(tmp_path):
    text = simulate(tmp_path, "pump", "#1 up = 1; dn = 1; #0.272 up = 0; dn = 0; #1 up = 1; #1;")
    assert errors(text) == []
    assert figures(text, r"current (\S+)")[0] == pytest.approx(330e-6, rel=1e-9)
    text = simulate(tmp_path, "pump", "vctrl = 1.7; #1 up = 1; #1;")
    assert figures(text, r"current (\S+)")[0] == pytest.approx(330e-6 * 0.4, rel=1e-6)
    text = simulate(tmp_path, "pump", "#1 dn = 1; #1;")
    assert figures(text, r"current (\S+)")[0] == pytest.approx(-330e-6, rel=1e-9)
    text = simulate(tmp_path, "pump", "preset = 1; #1 up = 1; #1;")
    assert figures(text, r"current (\S+)")[0] == 0.0


def test_filter_charge_and_preset(tmp_path):
    # 1 pC into C1 + C2 = 25.6 pF settles at 39.06 mV
    text = simulate(tmp_path, "filter", "#1 current_a = 100e-6; #10 current_a = 0.0; #1500;")
    assert errors(text) == []
    vctrl, high, low = figures(text, r"vctrl (\S+) high (\d) low (\d)")
    assert vctrl == pytest.approx(1e-12 / 25.6e-12, rel=2e-3)
    assert (high, low) == (0, 1)

    text = simulate(tmp_path, "filter", "preset = 1; #600; preset = 0; #10;")
    vctrl, high, low = figures(text, r"vctrl (\S+) high (\d) low (\d)")
    assert vctrl == pytest.approx(0.9, abs=1e-3)
    assert (high, low) == (0, 0)
