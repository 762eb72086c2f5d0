// Self-checking bench of kuslo_ctrl around the real-number bank, PFD, pump and filter
`timescale 1ns / 1fs

module logic_tb;

    localparam real REF_NS = 8.0;
    localparam real TARGET_GHZ = 4.0;
    localparam int  CASE_CYCLES = 3000;

    // clocks
    logic bench_clk = 1'b0;
    logic ref_clk = 1'b0;
    logic ref_running = 1'b1;

    always #(REF_NS / 2.0) bench_clk = ~bench_clk;
    always @(bench_clk) if (ref_running) ref_clk = bench_clk;

    // device under test and its models
    logic       rst_n;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic       pll_en, preset, locked, cal_fail;
    logic [3:0] band;
    logic       div_clk, up, dn, up_late, dn_late, vctrl_high, vctrl_low;
    real        vctrl, current_a;

    kuslo_ctrl dut (
        .ref_clk, .rst_n, .div_clk, .up_late, .dn_late, .vctrl_high, .vctrl_low,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .pll_en, .preset, .band, .locked, .cal_fail
    );

    kuslo_bank bank (.enable(pll_en), .band, .vctrl, .div_clk);
    kuslo_pfd pfd (.ref_clk, .div_clk, .up, .dn, .up_late, .dn_late);
    kuslo_pump pump (.up, .dn, .preset, .vctrl, .current_a);
    kuslo_filter filter (.current_a, .preset, .vctrl, .vctrl_high, .vctrl_low);

    // bookkeeping
    int  failures = 0;
    int  scenario_failures = 0;
    int  scenarios = 0;
    real vdd = 1.8;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("check failed: %s", what);
            failures++;
            scenario_failures++;
        end
    endtask

    // Watchdog alarms while the reference runs, and the div_clk rates met
    int  false_alarms = 0;
    real fastest_div_ns = 1e9;
    real slowest_div_ns = 0.0;
    real div_edge_ns = -1.0;

    always @(posedge dut.ref_stalled) if (ref_running) false_alarms++;

    always @(posedge div_clk) begin
        if (div_edge_ns >= 0.0 && $realtime - div_edge_ns < 4.0 * REF_NS) begin
            if ($realtime - div_edge_ns < fastest_div_ns) fastest_div_ns = $realtime - div_edge_ns;
            if ($realtime - div_edge_ns > slowest_div_ns) slowest_div_ns = $realtime - div_edge_ns;
        end
        div_edge_ns = $realtime;
    end

    always @(negedge pll_en) div_edge_ns = -1.0;

    task automatic begin_scenario(input int number, input string name);
        scenario_failures = 0;
        false_alarms = 0;
        fastest_div_ns = 1e9;
        slowest_div_ns = 0.0;
        $display("scenario %0d begin: %s", number, name);
    endtask

    task automatic end_scenario(input int number);
        $display("  div_clk from %.2f to %.2f times the reference rate, %0d watchdog alarms with the reference running",
                 slowest_div_ns > 0.0 ? REF_NS / slowest_div_ns : 0.0, REF_NS / fastest_div_ns, false_alarms);
        check(false_alarms == 0, $sformatf("%0d watchdog alarms with the reference running", false_alarms));
        scenarios++;
        $display("scenario %0d end: failures %0d", number, scenario_failures);
    endtask

    // Monitors, cleared at every start
    int  cycle = 0;
    int  locked_count = 0;
    int  longest_rail_lock = 0;
    int  rail_lock = 0;
    int  band_changes = 0;
    logic [15:0] bands_seen = 16'd0;
    int  preset_rises = 0;
    int  rises_after_unlock = 0;
    logic locked_seen;
    logic [3:0] band_history [0:127];
    logic [3:0] last_counted = 4'd0;
    real preset_fall_ns = -1.0;
    real locked_rise_ns = -1.0;
    real release_ns = 0.0;
    real release_offset_ns = 0.0;
    bit  align_on_release = 1'b0;
    logic [3:0] band_seen;
    logic preset_seen;

    task automatic clear_monitors();
        locked_count = 0;
        longest_rail_lock = 0;
        rail_lock = 0;
        band_changes = 0;
        bands_seen = 16'd0;
        preset_rises = 0;
        rises_after_unlock = 0;
        preset_fall_ns = -1.0;
        locked_rise_ns = -1.0;
    endtask

    always @(posedge bench_clk) begin
        cycle++;
        band_history[cycle % 128] = band;
        if (band !== band_seen) band_changes++;
        if ((^band) !== 1'bx) bands_seen[band] = 1'b1;
        band_seen = band;
        if (locked !== 1'b1 && locked_seen === 1'b1) rises_after_unlock = 0;
        locked_seen = locked;
        if (preset === 1'b1 && preset_seen === 1'b0) begin
            preset_rises++;
            rises_after_unlock++;
        end
        preset_seen = preset;
        if (locked === 1'b1) locked_count++;
        rail_lock = (locked === 1'b1 && (vctrl_high || vctrl_low)) ? rail_lock + 1 : 0;
        if (rail_lock > longest_rail_lock) longest_rail_lock = rail_lock;
    end

    // COUNT's register after each window while preset is high, with the band that the window
    // counted. It is read inside the design, because the bus takes a cycle and would lose the last
    // window to the fall of preset. The band changes a cycle after COUNT, so the counted band is
    // the one held at the change. A window that repeats the previous value (or the reset value 0
    // first) leaves no entry.
    bit   watch_count = 1'b0;
    int   window_band [0:15];
    int   window_count [0:15];
    int   windows = 0;
    logic [7:0] count_before;

    always @(negedge bench_clk) begin
        if (watch_count && rst_n === 1'b1 && preset === 1'b1 && dut.count_error !== count_before && windows < 16) begin
            window_band[windows] = band;
            window_count[windows] = $signed(dut.count_error);
            windows++;
        end
        count_before = dut.count_error;
    end

    // The band that the last 320-cycle window counted is the one held 100 cycles before preset falls
    always @(negedge preset) begin
        preset_fall_ns = $realtime;
        last_counted = band_history[(cycle + 28) % 128];
        if (align_on_release) release_at_phase();
    end

    // First PFD comparison after release: the PFD is cleared after the next reference edge, and
    // the first div_clk edge comes release_offset_ns after the reference edge that follows.
    task automatic release_at_phase();
        real to_edge;
        to_edge = REF_NS - since_reference_edge();
        bank.align(to_edge + REF_NS + release_offset_ns);
        #(to_edge + 0.01);
        pfd.up = 1'b0;
        pfd.dn = 1'b0;
    endtask

    // rising reference edges come at REF_NS / 2 plus whole periods
    function automatic real since_reference_edge();
        real from_first;
        from_first = $realtime - REF_NS / 2.0;
        return from_first - REF_NS * $floor(from_first / REF_NS);
    endfunction

    always @(posedge locked) if (locked_rise_ns < 0.0) locked_rise_ns = $realtime;

    // register bus
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge bench_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge bench_clk);
        reg_write = 1'b0;
    endtask

    // reg_rdata follows the address taken at a rising edge
    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        reg_addr = address;
        @(posedge bench_clk);
        #0.5;
        data = reg_rdata;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge bench_clk);
    endtask

    // models back to the architecture's values and a cold loop
    task automatic defaults();
        bank.scale = 1.0;
        bank.offset_ghz = 0.0;
        bank.drift_ghz_per_us = 0.0;
        for (int b = 0; b < 16; b++) bank.band_offset_ghz[b] = 0.0;
        pfd.reset_pulse_ns = 0.272;
        pump.reset_pulse_ns = 0.272;
        pump.icp_up_a = 330e-6;
        pump.icp_dn_a = 330e-6;
        pump.vdd = vdd;
        filter.r_ohm = 9.4e3;
        filter.c1_f = 24e-12;
        filter.c2_f = 1.6e-12;
        filter.preset_tau_ns = 50.0;
        filter.vdd = vdd;
        align_on_release = 1'b0;
        ref_running = 1'b1;
    endtask

    // Reset held for 4 cycles with the loop filter discharged, released offset_ns after a bench edge
    task automatic power_on(input real offset_ns);
        rst_n = 1'b0;
        reg_write = 1'b0;
        filter.vctrl = 0.0;
        filter.v_c1 = 0.0;
        wait_cycles(4);
        clear_monitors();
        #(offset_ns);
        rst_n = 1'b1;
        release_ns = $realtime;
    endtask

    // Writes auto_recal once the reset synchroniser has let go
    task automatic set_auto_recal(input bit on);
        logic [7:0] value;
        wait_cycles(8);
        write_register(3'd0, on ? 8'h03 : 8'h01);
        read_register(3'd0, value);
        check(value[1] == on, $sformatf("CONTROL reads 0x%02h after writing auto_recal %0d", value, on));
    endtask

    // Waits until locked or cal_fail, or count cycles
    task automatic wait_outcome(input int count);
        for (int i = 0; i < count && locked !== 1'b1 && cal_fail !== 1'b1; i++) @(posedge bench_clk);
    endtask

    task automatic wait_unlocked(input int count);
        for (int i = 0; i < count && locked === 1'b1; i++) @(posedge bench_clk);
    endtask

    task automatic wait_preset_fall(input int count);
        for (int i = 0; i < count && preset_fall_ns < 0.0 && cal_fail !== 1'b1; i++) @(posedge bench_clk);
    endtask

    function automatic real lock_time_us();
        return locked_rise_ns < 0.0 ? -1.0 : 1e-3 * (locked_rise_ns - release_ns);
    endfunction

    // Expected band from the table alone: nearest 4 GHz at vmid, the slower on a tie
    function automatic int nearest_band();
        real error, best;
        int  keep;
        best = 1e9;
        keep = -1;
        for (int b = 0; b < 16; b++) begin
            error = bank.frequency(b, vdd / 2.0) - TARGET_GHZ;
            if (error < 0.0) error = -error;
            if (error <= best) begin
                best = error;
                keep = b;
            end
        end
        return keep;
    endfunction

    // The calibration promises the nearest band at vmid, or one no more than a 256-cycle count
    // (15.625 MHz) farther from 4 GHz.
    localparam real COUNT_GHZ = TARGET_GHZ / 256.0;

    function automatic real band_error_ghz(input int b);
        real error;
        error = bank.frequency(b, vdd / 2.0) - TARGET_GHZ;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic real excess_ghz(input int kept, input int nearest);
        return band_error_ghz(kept) - band_error_ghz(nearest);
    endfunction

    function automatic bit acceptable_band(input int kept, input int nearest);
        if (kept == nearest) return 1'b1;
        if (kept < 0 || kept > 15) return 1'b0;
        return excess_ghz(kept, nearest) <= COUNT_GHZ;
    endfunction

    // expected COUNT for a band counted at vmid over a window
    task automatic check_count(input int counted, input int window, input string label);
        logic [7:0] band_register, count_register;
        real edges;
        int  low, high, value;
        read_register(3'd3, band_register);
        read_register(3'd4, count_register);
        edges = window * bank.frequency(counted, vdd / 2.0) / TARGET_GHZ;
        low = $rtoi($floor(edges)) - window - 1;
        high = $rtoi($ceil(edges)) - window + 1;
        if (low > 127) low = 127;
        if (low < -127) low = -127;
        if (high > 127) high = 127;
        if (high < -127) high = -127;
        value = $signed(count_register);
        $display("  %s: BAND 0x%02h, COUNT %0d, band %0d counted %.2f edges in %0d", label, band_register, value,
                 counted, edges, window);
        check(band_register[7] == (window == 320), $sformatf("%s: BAND bit 7 is %0d after a %0d-cycle window",
                                                              label, band_register[7], window));
        check(value >= low && value <= high, $sformatf("%s: COUNT %0d, expected %0d to %0d", label, value, low, high));
    endtask

    // One cold start, to locked or cal_fail
    task automatic cold_start(input real offset_ns, output int kept, output bit got_lock, output bit got_fail);
        power_on(offset_ns);
        wait_outcome(CASE_CYCLES);
        kept = band;
        got_lock = locked === 1'b1;
        got_fail = cal_fail === 1'b1;
    endtask

    task automatic expect_lock(input string label, input real offset_ns);
        int    kept, expected;
        bit    got_lock, got_fail;
        string note;
        expected = nearest_band();
        cold_start(offset_ns, kept, got_lock, got_fail);
        note = kept != expected && acceptable_band(kept, expected) ? ", within one count" : "";
        $display("  %s: band %0d (nearest %0d%s), locked %0d, cal_fail %0d, lock time %.2f us", label, kept, expected,
                 note, got_lock, got_fail, lock_time_us());
        check(got_lock && !got_fail, $sformatf("%s: no lock", label));
        check(acceptable_band(kept, expected), $sformatf("%s: band %0d, the table's nearest is %0d", label, kept,
                                                         expected));
    endtask

    // Synthetic bank: band b at vmid is at_band0_ghz - b * step_ghz, linear in vctrl
    task automatic uniform_bank(input real at_band0_ghz, input real step_ghz, input real slope_ghz_per_v);
        bank.clear();
        for (int b = 0; b < 16; b++) begin
            bank.add_point(b, 0.4, at_band0_ghz - b * step_ghz - 0.5 * slope_ghz_per_v);
            bank.add_point(b, 1.4, at_band0_ghz - b * step_ghz + 0.5 * slope_ghz_per_v);
        end
    endtask

    string tables [0:2];
    string corners [0:2];

    // 1. cold start on the measured tables, the divider's start phase stepped over its period
    localparam int START_PHASES = 16;

    real largest_excess_mhz = -1.0;
    real longest_lock_us = -1.0;

    task automatic scenario_corners();
        int    kept, expected;
        bit    got_lock, got_fail;
        real   excess_mhz, phase;
        begin_scenario(1, $sformatf("cold start on each corner's bank table at %0d start phases", START_PHASES));
        foreach (corners[i]) begin
            for (int start = 0; start < START_PHASES; start++) begin
                vdd = i == 0 ? 1.8 : (i == 1 ? 1.71 : 1.89);
                defaults();
                bank.load(tables[i]);
                phase = 32.0 * start / START_PHASES;
                bank.phase = phase;
                expected = nearest_band();
                cold_start(1.3, kept, got_lock, got_fail);
                excess_mhz = 1e3 * excess_ghz(kept, expected);
                $display("  %s at %.2f V, start phase %.1f: band %0d (nearest %0d, %.2f MHz farther), locked %0d, cal_fail %0d, lock time %.2f us",
                         corners[i], vdd, phase, kept, expected, excess_mhz, got_lock, got_fail, lock_time_us());
                check(got_lock && !got_fail, $sformatf("%s phase %0d: no lock", corners[i], start));
                check(acceptable_band(kept, expected), $sformatf("%s phase %0d: band %0d is %.2f MHz farther than band %0d",
                                                                 corners[i], start, kept, excess_mhz, expected));
                if (excess_mhz > largest_excess_mhz) largest_excess_mhz = excess_mhz;
                if (got_lock && lock_time_us() > longest_lock_us) longest_lock_us = lock_time_us();
            end
        end
        vdd = 1.8;
        $display("  largest excess over the nearest band %.3f MHz, longest lock %.3f us", largest_excess_mhz,
                 longest_lock_us);
        end_scenario(1);
    endtask

    // 2. a bank that cannot reach 4 GHz
    task automatic scenario_unreachable();
        int  kept;
        bit  got_lock, got_fail;
        real scale;
        begin_scenario(2, "bank that cannot reach 4 GHz");

        // whole bank 12% slow, then 12% fast
        for (int i = 0; i < 2; i++) begin
            scale = i == 0 ? 0.88 : 1.12;
            defaults();
            bank.load(tables[0]);
            bank.scale = scale;
            cold_start(2.1, kept, got_lock, got_fail);
            wait_cycles(1000);
            $display("  typ table scaled by %.2f: band %0d, cal_fail %0d, cycles locked %0d, preset %0d", scale,
                     kept, cal_fail, locked_count, preset);
            check(cal_fail === 1'b1, $sformatf("scale %.2f: no cal_fail", scale));
            check(locked_count == 0, $sformatf("scale %.2f: locked was asserted", scale));
            check(preset === 1'b1, $sformatf("scale %.2f: preset fell after cal_fail", scale));
        end
        end_scenario(2);
    endtask

    // 3. band 0 reaching 3.999 GHz only at the top of the control range
    task automatic scenario_short_band();
        logic [7:0] status;
        begin_scenario(3, "band 0 1 MHz short of 4 GHz at the top of the control range");
        for (int auto_recal = 1; auto_recal >= 0; auto_recal--) begin
            defaults();
            uniform_bank(3.970, 0.050, 0.058);
            power_on(0.7);
            set_auto_recal(auto_recal);
            wait_cycles(CASE_CYCLES);
            read_register(3'd2, status);
            $display("  auto_recal %0d: STATUS 0x%02h, band %0d, cycles locked %0d, longest lock at a rail %0d, preset rises %0d",
                     auto_recal, status, band, locked_count, longest_rail_lock, preset_rises);
            check(locked !== 1'b1, $sformatf("auto_recal %0d: locked at the end", auto_recal));
            check(longest_rail_lock <= 40, $sformatf("auto_recal %0d: locked for %0d cycles with vctrl outside its window",
                                                     auto_recal, longest_rail_lock));
            check(status[2] || status[3], $sformatf("auto_recal %0d: neither cal_fail nor lock_lost", auto_recal));
            if (status[3] && !status[2])
                check(auto_recal ? rises_after_unlock > 0 : rises_after_unlock == 0,
                      $sformatf("auto_recal %0d: %0d recalibrations after lock_lost", auto_recal, rises_after_unlock));
        end
        end_scenario(3);
    endtask

    // 4. a bank that drifts past the end of the range after lock
    task automatic scenario_drift();
        logic [7:0] status;
        int  kept, changes, waited;
        begin_scenario(4, "bank drifting past the end of the range after lock");
        for (int auto_recal = 1; auto_recal >= 0; auto_recal--) begin
            defaults();
            bank.load(tables[0]);
            power_on(3.3);
            set_auto_recal(auto_recal);
            wait_outcome(CASE_CYCLES);
            kept = band;
            check(locked === 1'b1, $sformatf("auto_recal %0d: no first lock", auto_recal));

            // 200 MHz down over 2 us
            wait_cycles(100);
            clear_monitors();
            bank.drift_start_ns = $realtime;
            bank.drift_stop_ns = $realtime + 2000.0;
            bank.drift_ghz_per_us = -0.1;
            waited = 0;
            for (int i = 0; i < CASE_CYCLES && locked === 1'b1; i++) begin
                @(posedge bench_clk);
                waited++;
            end
            read_register(3'd2, status);
            changes = band_changes;
            $display("  auto_recal %0d: locked in band %0d, lock lost %0d cycles into the drift, STATUS 0x%02h",
                     auto_recal, kept, waited, status);
            check(locked !== 1'b1, $sformatf("auto_recal %0d: still locked after the drift", auto_recal));
            check(status[3] === 1'b1, $sformatf("auto_recal %0d: lock_lost not set", auto_recal));

            wait_outcome(CASE_CYCLES);
            wait_cycles(200);
            $display("  auto_recal %0d: then band %0d, locked %0d, preset rises %0d, band changes %0d",
                     auto_recal, band, locked, preset_rises, band_changes);
            if (auto_recal) begin
                check(preset_rises > 0, "auto_recal 1: calibration did not restart");
                check(locked === 1'b1, "auto_recal 1: no lock after recalibration");
                check(band != kept, "auto_recal 1: recalibration kept the old band");
            end else begin
                check(preset_rises == 0 && band_changes == changes, "auto_recal 0: calibration restarted");
                check(locked !== 1'b1, "auto_recal 0: locked again without a restart");
            end

            // lock_lost is sticky and cleared by writing 1
            read_register(3'd2, status);
            check(status[3] === 1'b1, $sformatf("auto_recal %0d: lock_lost did not stick", auto_recal));
            write_register(3'd2, 8'h08);
            read_register(3'd2, status);
            check(status[3] === 1'b0, $sformatf("auto_recal %0d: lock_lost not cleared by writing 1", auto_recal));
        end
        end_scenario(4);
    endtask

    // 5. bands 8 and 7 both reading 129 in a 128-cycle window
    task automatic scenario_tie();
        int    kept;
        bit    got_lock, got_fail;
        bit    band_8_high, bands_paired;
        string reads;
        begin_scenario(5, "bands 8 and 7 at 4.008 and 4.058 GHz, and an exact tie");

        // Eight VCO start phases move the count windows over the divider period. Band 8 reads 128
        // or 129 in the search and keeps its bit, so the search ends on it. Band 7 is then counted
        // against it in the 320-cycle windows whenever band 8 reads exactly 320.
        band_8_high = 1'b0;
        bands_paired = 1'b0;
        for (int start = 0; start < 8; start++) begin
            defaults();
            uniform_bank(4.408, 0.050, 0.190);
            bank.phase = 4.0 * start;
            reg_addr = 3'd4;
            windows = 0;
            watch_count = 1'b1;
            cold_start(1.3, kept, got_lock, got_fail);
            watch_count = 1'b0;
            reads = "";
            for (int w = 0; w < windows; w++) begin
                reads = {reads, $sformatf(" %0d:%0d", window_band[w], window_count[w])};
                if (w == 0 && window_band[w] == 8 && window_count[w] == 1) band_8_high = 1'b1;
                if (w > 0 && ((window_band[w] == 7 && window_band[w-1] == 8) || (window_band[w] == 8 && window_band[w-1] == 7)))
                    bands_paired = 1'b1;
            end
            $display("  start phase %0d cycles: band %0d, locked %0d, band:COUNT after each window%s", 4 * start, kept,
                     got_lock, reads);
            check(got_lock && kept == 8, $sformatf("start phase %0d: band %0d, locked %0d", 4 * start, kept, got_lock));
        end
        check(band_8_high, "no start phase had band 8 reading 129 in the search");
        check(bands_paired, "no start phase counted bands 7 and 8 one after the other");

        // 4 GHz midway between bands 7 and 8, so either may be kept. Band 7 reads exactly 129 in
        // the search, so the search ends on it and the pair is always counted.
        defaults();
        uniform_bank(4.03125 + 7.0 * 0.0625, 0.0625, 0.190);
        cold_start(1.1, kept, got_lock, got_fail);
        $display("  tie at 4.03125 and 3.96875 GHz: band %0d, locked %0d", kept, got_lock);
        check(kept == 7 || kept == 8, $sformatf("tie: band %0d kept, 7 or 8 expected", kept));
        check(got_lock, "tie: no lock");
        end_scenario(5);
    endtask

    // 6. 4 GHz at each of the 17 positions among the bands
    task automatic scenario_positions();
        int  kept, expected;
        bit  got_lock, got_fail;
        real faster;
        begin_scenario(6, "4 GHz at each of the 17 positions, unequal neighbour errors in both orders");
        for (int position = 0; position <= 16; position++) begin
            for (int order = 0; order < 2; order++) begin
                if ((position == 0 || position == 16) && order == 1) continue;
                defaults();
                if (position == 0)
                    faster = TARGET_GHZ - 0.015 + 0.050;
                else if (position == 16)
                    faster = TARGET_GHZ + 0.015;
                else
                    faster = TARGET_GHZ + (order == 0 ? 0.012 : 0.038);
                // band position-1 sits at faster
                uniform_bank(faster + (position - 1) * 0.050, 0.050, 0.190);
                expected = nearest_band();
                power_on(0.9 + 0.37 * position);
                wait_preset_fall(CASE_CYCLES);
                kept = band;
                $display("  position %0d, band %0d at %.3f GHz: kept %0d (nearest %0d), cal_fail %0d", position,
                         position - 1, faster, kept, expected, cal_fail);
                check(cal_fail !== 1'b1 && preset_fall_ns > 0.0, $sformatf("position %0d order %0d: calibration failed",
                                                                            position, order));
                check(acceptable_band(kept, expected), $sformatf("position %0d order %0d: band %0d kept, %0d is nearest",
                                                                 position, order, kept, expected));
            end
        end
        end_scenario(6);
    endtask

    // 7. release phase over +-8 ns on a band 30 MHz low at vmid
    task automatic scenario_release_phase();
        int  kept;
        bit  got_lock, got_fail;
        begin_scenario(7, "release phase swept over -7.8 to +7.8 ns");
        for (int step = -4; step <= 4; step++) begin
            defaults();
            uniform_bank(3.970 + 8.0 * 0.070, 0.070, 0.190);
            align_on_release = 1'b1;

            // A full 8 ns would put the div_clk edge on the neighbouring reference edge
            release_offset_ns = step == -4 ? -7.8 : (step == 4 ? 7.8 : 2.0 * step);
            cold_start(0.5, kept, got_lock, got_fail);
            $display("  first div_clk edge %+.1f ns from the reference: band %0d, locked %0d, cal_fail %0d, lock time %.2f us",
                     release_offset_ns, kept, got_lock, got_fail, lock_time_us());
            check(got_lock && !got_fail, $sformatf("release %+.1f ns: no lock", release_offset_ns));
            check(kept == 8, $sformatf("release %+.1f ns: band %0d kept", release_offset_ns, kept));
        end
        end_scenario(7);
    endtask

    // 8. reset and restart during a search, registers and COUNT
    task automatic scenario_registers();
        logic [7:0] value;
        int  kept, expected;
        bit  got_lock, got_fail;
        begin_scenario(8, "reset and restart during a search, registers and COUNT");

        // Reset values, read once reset has let go, because the read register is held at 0 in
        // reset. Band 8 at 4.2 GHz reads 134 in the first window, and band 12 sits at 4 GHz.
        defaults();
        uniform_bank(4.2 + 8.0 * 0.05, 0.05, 0.190);
        expected = nearest_band();
        rst_n = 1'b0;
        wait_cycles(3);
        read_register(3'd0, value);
        check(value == 8'h00, $sformatf("CONTROL reads 0x%02h in reset", value));
        check(locked === 1'b0 && cal_fail === 1'b0, "locked or cal_fail in reset");
        rst_n = 1'b1;
        wait_cycles(2);
        read_register(3'd0, value);
        check(value[3:0] == 4'b0011, $sformatf("CONTROL reads 0x%02h after reset", value));
        read_register(3'd1, value);
        check(value[3:0] == 4'd0, $sformatf("BAND_MANUAL reads 0x%02h after reset", value));
        read_register(3'd2, value);
        check(value[4:0] == 5'd0, $sformatf("STATUS reads 0x%02h after reset", value));

        // read during the second search window, after the first one (band 8, 128 cycles)
        power_on(0.4);
        wait_cycles(300);
        check_count(8, 128, "first search window");

        // reset in the middle of the search
        wait_cycles(50);
        expect_lock("reset during the search", 1.7);
        check_count(last_counted, 320, "after calibration");

        // restart in the middle of the search
        power_on(0.2);
        wait_cycles(400);
        clear_monitors();
        release_ns = $realtime;
        write_register(3'd0, 8'h0b);
        read_register(3'd0, value);
        check(value[3] == 1'b0, "CONTROL restart bit reads 1");
        wait_outcome(CASE_CYCLES);
        $display("  restart during the search: band %0d, locked %0d, lock time %.2f us", band, locked, lock_time_us());
        check(locked === 1'b1 && acceptable_band(band, expected), $sformatf("restart: band %0d, locked %0d", band,
                                                                             locked));
        check_count(last_counted, 320, "after restart");
        read_register(3'd2, value);
        check(value[1:0] == 2'b11, $sformatf("STATUS 0x%02h in lock, locked and cal_done expected", value));

        // BAND_MANUAL holds four bits
        write_register(3'd1, 8'hf0 | (expected + 1));
        read_register(3'd1, value);
        check(value == (expected + 1), $sformatf("BAND_MANUAL reads 0x%02h", value));

        // manual band: no search
        kept = band;
        clear_monitors();
        release_ns = $realtime;
        write_register(3'd0, 8'h0f);
        wait_unlocked(8);
        check(locked !== 1'b1, "manual band: restart left locked high");
        wait_outcome(CASE_CYCLES);
        read_register(3'd0, value);
        check(value[3:0] == 4'b0111, $sformatf("CONTROL reads 0x%02h with manual_band", value));
        $display("  manual band %0d: band %0d, locked %0d, bands on the output 0x%04h", expected + 1, band, locked,
                 bands_seen);
        check(locked === 1'b1 && band == expected + 1, "manual band: no lock in BAND_MANUAL");
        check((bands_seen & ~((16'd1 << kept) | (16'd1 << (expected + 1)))) == 16'd0,
              $sformatf("manual band: bands 0x%04h on the output, a search ran", bands_seen));

        // enable low and back
        write_register(3'd0, 8'h02);
        wait_cycles(20);
        check(locked !== 1'b1 && pll_en !== 1'b1, "enable low: still locked or pll_en high");
        read_register(3'd0, value);
        check(value[3:0] == 4'b0010, $sformatf("CONTROL reads 0x%02h with enable low", value));
        clear_monitors();
        release_ns = $realtime;
        write_register(3'd0, 8'h03);
        wait_outcome(CASE_CYCLES);
        check(locked === 1'b1 && acceptable_band(band, expected), $sformatf("enable rising: band %0d, locked %0d",
                                                                             band, locked));

        // saturated COUNT, both signs
        defaults();
        bank.load(tables[0]);
        bank.scale = 0.4;
        cold_start(0.8, kept, got_lock, got_fail);
        check(got_fail, "slow bank: no cal_fail");
        check_count(last_counted_or(kept), 320, "slow bank");
        read_register(3'd2, value);
        check(value[2] == 1'b1 && value[0] == 1'b0, $sformatf("slow bank: STATUS 0x%02h", value));
        bank.scale = 2.0;
        cold_start(0.8, kept, got_lock, got_fail);
        check(got_fail, "fast bank: no cal_fail");
        check_count(last_counted_or(kept), 320, "fast bank");
        end_scenario(8);
    endtask

    // After cal_fail preset never falls, so the last band counted is the one on the output
    function automatic int last_counted_or(input int kept);
        return preset_fall_ns < 0.0 ? kept : last_counted;
    endfunction

    // 9. reference stopped after lock
    task automatic scenario_reference_stop();
        logic [7:0] status;
        int  edges, kept;
        bit  got_lock, got_fail;
        begin_scenario(9, "reference stopped after lock");
        defaults();
        bank.load(tables[0]);
        cold_start(2.5, kept, got_lock, got_fail);
        check(got_lock, "no lock before the reference stops");
        wait_cycles(50);

        // Stop low after a rising edge, then count div_clk edges from the first missing one. Locked
        // falls in the same time step as the edge that clears it, so it is looked at 0.1 ns later.
        @(negedge bench_clk);
        ref_running = 1'b0;
        @(posedge bench_clk);
        edges = 0;
        for (int i = 0; i < 64 && locked === 1'b1; i++) begin
            @(posedge div_clk);
            edges++;
            #0.1;
        end
        $display("  locked fell %0d div_clk edges after the first missing reference edge", edges);
        check(locked === 1'b0, "locked still high 64 div_clk cycles after the reference stopped");
        check(edges <= 4, $sformatf("locked fell after %0d div_clk edges, 4 allowed", edges));
        repeat (64) @(posedge div_clk);
        check(locked === 1'b0, "locked rose again without a reference");

        ref_running = 1'b1;
        wait_cycles(8);
        read_register(3'd2, status);
        $display("  STATUS 0x%02h after the reference returned", status);
        check(status[4] === 1'b1, "ref_lost not set");
        write_register(3'd2, 8'h10);
        read_register(3'd2, status);
        check(status[4] === 1'b0, "ref_lost not cleared by writing 1");
        end_scenario(9);
    endtask

    // 10. a search count of exactly 128
    task automatic scenario_search_128();
        int    kept, expected, missed, exact;
        string reads;
        begin_scenario(10, "band search with a count of exactly 128, 64 VCO start phases");

        // Band 6 at 4.029 GHz reads 128 or 129 in the search, and band 7 at 3.989 GHz is nearest
        missed = 0;
        exact = 0;
        for (int start = 0; start < 64; start++) begin
            defaults();
            uniform_bank(4.269, 0.040, 0.190);
            expected = nearest_band();
            bank.phase = 0.5 * start;
            reg_addr = 3'd4;
            windows = 0;
            watch_count = 1'b1;
            power_on(1.3);
            wait_preset_fall(CASE_CYCLES);
            watch_count = 1'b0;
            kept = band;
            for (int w = 0; w < windows && w < 4; w++) if (window_band[w] == 6 && window_count[w] == 0) exact++;
            if (kept != expected || cal_fail === 1'b1) begin
                missed++;
                reads = "";
                for (int w = 0; w < windows; w++) reads = {reads, $sformatf(" %0d:%0d", window_band[w], window_count[w])};
                $display("  start phase %.1f cycles: band %0d, cal_fail %0d, band:COUNT after each window%s", 0.5 * start,
                         kept, cal_fail, reads);
            end
            check(cal_fail !== 1'b1 && preset_fall_ns > 0.0 && kept == expected,
                  $sformatf("start phase %.1f: band %0d kept, %0d is nearest", 0.5 * start, kept, expected));
        end
        $display("  nearest band %0d kept in %0d of 64 start phases, band 6 read 128 in the search in %0d", expected,
                 64 - missed, exact);
        check(expected == 7, $sformatf("the table puts band %0d nearest, 7 expected", expected));
        check(exact > 0, "band 6 never read 128 in the search");
        end_scenario(10);
    endtask

    // Bands and errors of the 320-cycle windows, read while done is high
    int   long_windows = 0;
    int   long_band [0:3];
    int   long_error [0:3];
    int   long_pair [0:3];
    int   starts = 0;

    always @(negedge ref_clk) begin
        if (dut.count_done === 1'b1 && dut.count_long === 1'b1 && long_windows < 4) begin
            long_band[long_windows] = band;
            long_error[long_windows] = $signed({1'b0, dut.count}) - 320;
            long_pair[long_windows] = dut.pair_error;
            long_windows++;
        end
        if (dut.ref_rst_n === 1'b1 && dut.sequencer.start_now === 1'b1) starts++;
    end

    function automatic string long_reads();
        string reads;
        reads = "";
        for (int w = 0; w < long_windows; w++)
            reads = {reads, $sformatf(" %0d:%0d", long_band[w], long_error[w]), w > 0 ? $sformatf(" (pair %0d)", long_pair[w]) : ""};
        return reads;
    endfunction

    // 11. two bands under 31 MHz apart on one side of 4 GHz
    task automatic scenario_same_side();
        int  kept;
        bit  got_lock, got_fail;
        int  below_pairs, above_pairs;
        begin_scenario(11, "two adjacent bands 14 and 15 MHz apart, both below and both above 4 GHz");

        // Band 8 at 3.994 and band 9 at 3.980 GHz. Both lie within a search count below 4 GHz, so
        // the search can end on band 9 and the pair is then counted below the target.
        below_pairs = 0;
        for (int start = 0; start < START_PHASES; start++) begin
            defaults();
            uniform_bank(3.994 + 8.0 * 0.050, 0.050, 0.190);
            bank.band_offset_ghz[9] = 0.036;
            bank.phase = 32.0 * start / START_PHASES;
            long_windows = 0;
            cold_start(0.6, kept, got_lock, got_fail);
            if (long_windows >= 2 && long_band[0] == 9 && long_band[1] == 8 && long_error[0] < 0 && long_error[1] < 0)
                below_pairs++;
            $display("  below, start phase %.1f: band %0d, locked %0d, band:error of each 320-cycle window%s", 32.0 * start / START_PHASES,
                     kept, got_lock, long_reads());
            check(got_lock && kept == 8, $sformatf("below, phase %0d: band %0d, locked %0d", start, kept, got_lock));
        end
        check(below_pairs > 0, "bands 9 and 8 were never counted together below 4 GHz");

        // Band 8 at 4.005 and band 9 at 3.990 GHz during the search, both 15 MHz higher after it
        above_pairs = 0;
        for (int start = 0; start < START_PHASES; start++) begin
            defaults();
            uniform_bank(4.005 + 8.0 * 0.050, 0.050, 0.190);
            bank.band_offset_ghz[9] = 0.035;
            bank.phase = 32.0 * start / START_PHASES;
            long_windows = 0;
            fork
                cold_start(0.6, kept, got_lock, got_fail);
                begin
                    repeat (4) @(posedge dut.count_done);
                    bank.offset_ghz = 0.015;
                end
            join
            if (long_windows >= 2 && long_error[0] > 0 && long_error[1] > 0) above_pairs++;
            $display("  above, start phase %.1f: band %0d, locked %0d, band:error of each 320-cycle window%s", 32.0 * start / START_PHASES,
                     kept, got_lock, long_reads());
            check(got_lock && kept == 9, $sformatf("above, phase %0d: band %0d, locked %0d", start, kept, got_lock));
        end
        check(above_pairs > 0, "no pair was counted above 4 GHz");
        $display("  pairs counted below %0d and above %0d times", below_pairs, above_pairs);
        end_scenario(11);
    endtask

    // 12. reference stopped for 500 ns in the search and in the final comparison
    task automatic scenario_dropout();
        logic [7:0] status;
        int  expected, stalls;
        begin_scenario(12, "reference stopped for 500 ns during the search and during the final comparison");
        defaults();
        bank.load(tables[0]);
        expected = nearest_band();
        starts = 0;
        stalls = 0;
        power_on(2.7);
        fork
            begin
                repeat (2) @(posedge dut.count_done);
                stop_reference(500.0);
                if (dut.ref_stalled === 1'b1) stalls++;
                @(posedge dut.count_long);
                wait_cycles(100);
                stop_reference(500.0);
                if (dut.ref_stalled === 1'b1) stalls++;
            end
            wait_outcome(3 * CASE_CYCLES);
        join
        wait_outcome(3 * CASE_CYCLES);
        read_register(3'd2, status);
        $display("  band %0d (nearest %0d), locked %0d, cal_fail %0d, %0d starts, STATUS 0x%02h", band, expected, locked,
                 cal_fail, starts, status);
        check(stalls == 2, $sformatf("the watchdog saw %0d of the 2 stops", stalls));
        check(starts == 3, $sformatf("%0d starts, power-on and one after each stop expected", starts));
        check(locked === 1'b1 && cal_fail !== 1'b1, "no lock after the stops");
        check(acceptable_band(band, expected), $sformatf("band %0d kept, %0d is nearest", band, expected));
        check(status[4] === 1'b1, "ref_lost not set");
        end_scenario(12);
    endtask

    // Stops the reference low after a rising edge, and runs it again after stop_ns
    task automatic stop_reference(input real stop_ns);
        @(negedge bench_clk);
        ref_running = 1'b0;
        #(stop_ns);
        @(negedge bench_clk);
        ref_running = 1'b1;
    endtask

    // 13. CONTROL written on each of the first five reference edges after reset
    task automatic scenario_early_write();
        logic [7:0] value;
        int  kept;
        begin_scenario(13, "CONTROL written on each of the first five reference edges after reset");

        // Clearing auto_recal shows in the first loss of lock, which must then start nothing
        for (int edge_number = 1; edge_number <= 5; edge_number++) begin
            defaults();
            bank.load(tables[0]);
            power_on(1.3);
            for (int i = 1; i < edge_number; i++) begin
                read_register(3'd0, value);
                check(value == 8'h03, $sformatf("edge %0d: CONTROL reads 0x%02h on edge %0d, 0x03 expected",
                                                edge_number, value, i));
            end
            write_register(3'd0, 8'h01);
            read_register(3'd0, value);
            check(value == 8'h01, $sformatf("edge %0d: CONTROL reads 0x%02h after writing 0x01", edge_number, value));
            wait_outcome(CASE_CYCLES);
            kept = band;
            check(locked === 1'b1, $sformatf("edge %0d: no lock", edge_number));

            // 200 MHz down at once, so the loop loses lock within a few cycles
            wait_cycles(50);
            clear_monitors();
            bank.offset_ghz = -0.2;
            wait_unlocked(CASE_CYCLES);
            wait_cycles(1000);
            read_register(3'd2, value);
            $display("  CONTROL 0x01 on edge %0d: STATUS 0x%02h after the step, band %0d then %0d, preset rises %0d",
                     edge_number, value, kept, band, preset_rises);
            check(value[3] === 1'b1 && locked !== 1'b1, $sformatf("edge %0d: lock not lost", edge_number));
            check(preset_rises == 0 && band == kept, $sformatf("edge %0d: recalibrated with auto_recal clear",
                                                               edge_number));
        end

        // A restart on the first two edges merges with the start that follows the synchroniser,
        // and one on the third edge starts the sequence again a cycle after it began.
        for (int edge_number = 1; edge_number <= 3; edge_number++) begin
            defaults();
            bank.load(tables[0]);
            starts = 0;
            power_on(1.3);
            wait_cycles(edge_number - 1);
            write_register(3'd0, 8'h0b);
            wait_outcome(CASE_CYCLES);
            read_register(3'd0, value);
            $display("  restart on edge %0d: %0d starts, CONTROL 0x%02h, band %0d, locked %0d", edge_number, starts,
                     value, band, locked);
            check(starts == (edge_number < 3 ? 1 : 2), $sformatf("restart on edge %0d: %0d starts", edge_number,
                                                                  starts));
            check(value == 8'h03 && locked === 1'b1 && acceptable_band(band, nearest_band()),
                  $sformatf("restart on edge %0d: CONTROL 0x%02h, band %0d, locked %0d", edge_number, value, band,
                            locked));
        end
        end_scenario(13);
    endtask

    // Cycles within count in which band is not the given one or locked is low
    task automatic hold_band(input int count, input int expected, output int moved, output int unlocked);
        moved = 0;
        unlocked = 0;
        for (int i = 0; i < count; i++) begin
            @(posedge bench_clk);
            #0.5;
            if (band != expected) moved++;
            if (locked !== 1'b1) unlocked++;
        end
    endtask

    // 14. BAND_MANUAL written while locked on a manual band
    task automatic scenario_manual_write();
        logic [7:0] value, band_register;
        int  manual, written, moved, unlocked;
        begin_scenario(14, "BAND_MANUAL written while locked on a manual band");
        defaults();
        bank.load(tables[0]);
        manual = nearest_band();
        power_on(1.3);
        wait_cycles(8);
        write_register(3'd1, manual);
        write_register(3'd0, 8'h0f);
        wait_outcome(CASE_CYCLES);
        check(locked === 1'b1 && band == manual, $sformatf("band %0d, locked %0d on manual band %0d", band, locked,
                                                          manual));

        // three bands away, then one, and neither may move the locked loop
        wait_cycles(50);
        clear_monitors();
        for (int step = 3; step >= 1; step -= 2) begin
            written = manual + step;
            write_register(3'd1, written);
            hold_band(200, manual, moved, unlocked);
            read_register(3'd1, value);
            read_register(3'd3, band_register);
            $display("  BAND_MANUAL %0d written while locked on %0d: band moved for %0d cycles, unlocked for %0d, BAND 0x%02h",
                     written, manual, moved, unlocked, band_register);
            check(moved == 0 && unlocked == 0, $sformatf("BAND_MANUAL %0d: band moved for %0d cycles, unlocked for %0d",
                                                         written, moved, unlocked));
            check(value == written && band_register[3:0] == manual,
                  $sformatf("BAND_MANUAL %0d: BAND_MANUAL reads 0x%02h, BAND 0x%02h", written, value, band_register));
        end
        check(preset_rises == 0, $sformatf("%0d starts after BAND_MANUAL writes alone", preset_rises));

        // A restart takes the last value written, and locked falls with the change
        clear_monitors();
        release_ns = $realtime;
        write_register(3'd0, 8'h0f);
        wait_cycles(1);
        #0.5;
        check(band == written && locked === 1'b0 && preset === 1'b1,
              $sformatf("restart: band %0d, locked %0d, preset %0d on the edge after the write", band, locked, preset));
        wait_outcome(CASE_CYCLES);
        $display("  restart: band %0d, locked %0d, bands on the output 0x%04h, lock time %.2f us", band, locked,
                 bands_seen, lock_time_us());
        check(locked === 1'b1 && band == written && (bands_seen & ~((16'd1 << manual) | (16'd1 << written))) == 16'd0,
              $sformatf("restart: band %0d, locked %0d, bands 0x%04h", band, locked, bands_seen));

        // an automatic recalibration after the reference stops takes a new value too
        write_register(3'd1, manual);
        hold_band(50, written, moved, unlocked);
        check(moved == 0 && unlocked == 0, $sformatf("BAND_MANUAL %0d: band moved for %0d cycles, unlocked for %0d",
                                                     manual, moved, unlocked));
        clear_monitors();
        stop_reference(500.0);
        wait_outcome(CASE_CYCLES);
        read_register(3'd2, value);
        $display("  recalibration after the reference stopped: band %0d, locked %0d, STATUS 0x%02h", band, locked,
                 value);
        check(preset_rises == 1 && locked === 1'b1 && band == manual,
              $sformatf("recalibration: %0d starts, band %0d, locked %0d", preset_rises, band, locked));
        end_scenario(14);
    endtask

    // Single cold start for the model bench, parameters from plusargs
    task automatic run_cold_start();
        string path;
        real value;
        int  kept;
        bit  got_lock, got_fail;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "cold start: no +table");
        if ($value$plusargs("vdd=%f", value)) vdd = value;
        defaults();
        bank.load(path);
        if ($value$plusargs("icp_up_a=%f", value)) pump.icp_up_a = value;
        if ($value$plusargs("icp_dn_a=%f", value)) pump.icp_dn_a = value;
        if ($value$plusargs("reset_pulse_ns=%f", value)) begin
            pump.reset_pulse_ns = value;
            pfd.reset_pulse_ns = value;
        end
        if ($value$plusargs("r_ohm=%f", value)) filter.r_ohm = value;
        if ($value$plusargs("c1_f=%f", value)) filter.c1_f = value;
        if ($value$plusargs("c2_f=%f", value)) filter.c2_f = value;
        if ($value$plusargs("preset_tau_ns=%f", value)) filter.preset_tau_ns = value;
        cold_start(1.3, kept, got_lock, got_fail);
        $display("cold start: lock_time_us %.4f band %0d locked %0d cal_fail %0d", lock_time_us(), kept, got_lock,
                 got_fail);
    endtask

    // A wait on a stopped div_clk would never end, so the run is bounded in simulated time
    initial begin
        #(5.0e6);
        $fatal(1, "logic bench: 5 ms of simulated time without finishing");
    end

    string path;

    initial begin
        rst_n = 1'b0;
        if ($test$plusargs("cold")) begin
            run_cold_start();
        end else begin
            corners[0] = "typ";
            corners[1] = "slow";
            corners[2] = "fast";
            if (!$value$plusargs("table_typ=%s", path)) $fatal(1, "no +table_typ");
            tables[0] = path;
            if (!$value$plusargs("table_slow=%s", path)) $fatal(1, "no +table_slow");
            tables[1] = path;
            if (!$value$plusargs("table_fast=%s", path)) $fatal(1, "no +table_fast");
            tables[2] = path;
            scenario_corners();
            scenario_unreachable();
            scenario_short_band();
            scenario_drift();
            scenario_tie();
            scenario_positions();
            scenario_release_phase();
            scenario_registers();
            scenario_reference_stop();
            scenario_search_128();
            scenario_same_side();
            scenario_dropout();
            scenario_early_write();
            scenario_manual_write();
            $display("figure kept_excess_mhz %.4f", largest_excess_mhz);
            $display("figure lock_time_max_us %.4f", longest_lock_us);
            $display("logic bench done: failures %0d scenarios %0d", failures, scenarios);
        end
        $finish;
    end

endmodule
