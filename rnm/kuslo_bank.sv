// Switched bank and VCO with the divide-by-32, from a measured tuning table
`timescale 1ns / 1fs

module kuslo_bank #(
    parameter real STEP_NS = 0.1,
    parameter int  POINTS  = 64
) (
    input  logic       enable,
    input  logic [3:0] band,
    input  real        vctrl,
    output logic       div_clk
);

    // tuning table, rows sorted by vctrl within each band
    real table_v [0:16*POINTS-1];
    real table_f [0:16*POINTS-1];
    int  rows [0:15];

    // scenario knobs
    real scale = 1.0;
    real offset_ghz = 0.0;
    real band_offset_ghz [0:15];
    real drift_ghz_per_us = 0.0;
    real drift_start_ns = 0.0;
    real drift_stop_ns = 0.0;

    real frequency_ghz = 0.0;
    real phase = 0.0;  // VCO cycles into the divider period, rising edge at 0

    initial begin
        div_clk = 1'b0;
        clear();
    end

    task automatic clear();
        for (int b = 0; b < 16; b++) begin
            rows[b] = 0;
            band_offset_ghz[b] = 0.0;
        end
    endtask

    task automatic add_point(input int b, input real v, input real f);
        int i;
        assert (b >= 0 && b < 16) else begin
            $error("bank: table band %0d out of range", b);
            return;
        end
        assert (rows[b] < POINTS) else begin
            $error("bank: table of band %0d is full at %0d rows", b, POINTS);
            return;
        end
        assert (f > 0.0 && f < 100.0) else $error("bank: band %0d frequency %g GHz is not a frequency", b, f);

        // insertion keeps the rows of a band sorted
        i = rows[b];
        while (i > 0 && table_v[b*POINTS + i - 1] > v) begin
            table_v[b*POINTS + i] = table_v[b*POINTS + i - 1];
            table_f[b*POINTS + i] = table_f[b*POINTS + i - 1];
            i--;
        end
        table_v[b*POINTS + i] = v;
        table_f[b*POINTS + i] = f;
        rows[b]++;
    endtask

    // Plain text: the number of rows, then one "band vctrl_v frequency_ghz" a line
    task automatic load(input string path);
        int file, count, b, got;
        real v, f;
        file = $fopen(path, "r");
        assert (file != 0) else begin
            $error("bank: cannot open table %s", path);
            return;
        end
        clear();
        got = $fscanf(file, "%d", count);
        assert (got == 1 && count > 0) else $error("bank: table %s has no row count", path);
        for (int row = 0; row < count; row++) begin
            got = $fscanf(file, "%d %f %f", b, v, f);
            assert (got == 3) else begin
                $error("bank: table %s ends at row %0d of %0d", path, row, count);
                break;
            end
            add_point(b, v, f);
        end
        $fclose(file);
    endtask

    // Table frequency, linear in vctrl and held flat past the table's ends
    function automatic real table_frequency(input int b, input real v);
        int base, last;
        assert (b >= 0 && b < 16) else begin
            $error("bank: band %0d out of range", b);
            return 0.0;
        end
        assert (rows[b] > 0) else begin
            $error("bank: no table loaded for band %0d", b);
            return 0.0;
        end
        assert (v == v && v > -1e3 && v < 1e3) else begin
            $error("bank: vctrl %g is not finite", v);
            return 0.0;
        end
        base = b * POINTS;
        last = base + rows[b] - 1;
        if (v <= table_v[base]) return table_f[base];
        if (v >= table_v[last]) return table_f[last];
        for (int i = base; i < last; i++)
            if (v <= table_v[i+1])
                return table_f[i] + (table_f[i+1] - table_f[i]) * (v - table_v[i]) / (table_v[i+1] - table_v[i]);
        return table_f[last];
    endfunction

    function automatic real frequency(input int b, input real v);
        real f;
        f = table_frequency(b, v) * scale + offset_ghz + band_offset_ghz[b];
        if (drift_ghz_per_us != 0.0 && $realtime > drift_start_ns)
            f += drift_ghz_per_us * 1e-3 * (($realtime < drift_stop_ns ? $realtime : drift_stop_ns) - drift_start_ns);
        return f;
    endfunction

    // Holds the divider low and gives its next rising edge delay_ns from now. It takes effect at
    // the next step, so that no edge scheduled from the old phase is still pending.
    real align_at_ns = -1.0;

    task automatic align(input real delay_ns);
        assert (delay_ns > STEP_NS) else $error("bank: align by %g ns is shorter than a step", delay_ns);
        align_at_ns = $realtime + delay_ns;
    endtask

    // Phase integration. Edges inside a step are placed at the time the phase crosses its threshold.
    real next;

    always #(STEP_NS) begin
        if (enable !== 1'b1) begin
            frequency_ghz = 0.0;
        end else begin
            assert ((^band) !== 1'bx) else $error("bank: band is unknown");
            frequency_ghz = (^band) === 1'bx ? 0.0 : frequency(band, vctrl);
            assert (frequency_ghz > 0.0) else $error("bank: frequency %g GHz in band %0d", frequency_ghz, band);
            if (frequency_ghz <= 0.0) frequency_ghz = 1e-3;

            // a negative phase holds the output low until it crosses zero
            if (align_at_ns >= 0.0) begin
                phase = -frequency_ghz * (align_at_ns - $realtime);
                div_clk = 1'b0;
                align_at_ns = -1.0;
            end

            next = phase + frequency_ghz * STEP_NS;
            if (phase < 0.0 && next >= 0.0)
                div_clk <= #(-phase / frequency_ghz) 1'b1;
            if (phase < 16.0 && next >= 16.0)
                div_clk <= #((16.0 - phase) / frequency_ghz) 1'b0;
            if (next >= 32.0) begin
                div_clk <= #((32.0 - phase) / frequency_ghz) 1'b1;
                next -= 32.0;
            end
            phase = next;
        end
    end

endmodule
