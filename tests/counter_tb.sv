// Testbench of the div_clk edge counter with its Gray crossing, two windows a run
`timescale 1ns/1fs
module counter_tb;

    localparam int MAX_RISES = 2000;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       ref_rst_n;
    logic       div_rst_n;
    logic       start   = 1'b0;
    logic       long_window = 1'b0;
    logic       done;
    logic [9:0] count;
    logic signed [9:0] pair_error;

    // div_clk periods and the first rising edge in fs, switch time in ns
    longint first_period;
    longint second_period;
    longint phase;
    real    switch_time;
    int     first_start;
    int     second_start;
    int     last_cycle;
    int     long_run;

    assign ref_rst_n = rst_n;
    kuslo_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .sync_rst_n(div_rst_n));

    kuslo_edge_counter #(.WIDTH(10)) dut (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .start       (start),
        .long_window (long_window),
        .done        (done),
        .count       (count),
        .pair_error  (pair_error)
    );

    // reference rising edges at 4 + 8 (n - 1) ns
    always #4.0 ref_clk = !ref_clk;

    // Each rising edge is placed one period after the last, at the period in force before the switch.
    initial begin
        longint rise;
        longint period;
        if (!$value$plusargs("first_period=%d", first_period) ||
            !$value$plusargs("second_period=%d", second_period) ||
            !$value$plusargs("phase=%d", phase) ||
            !$value$plusargs("switch_time=%f", switch_time) ||
            !$value$plusargs("first_start=%d", first_start) ||
            !$value$plusargs("second_start=%d", second_start) ||
            !$value$plusargs("last_cycle=%d", last_cycle) ||
            !$value$plusargs("long=%d", long_run))
            $fatal(1, "counter_tb: missing plusarg");
        rise = phase;
        for (int n = 0; n < MAX_RISES; n++) begin
            #(rise / 1.0e6 - $realtime) div_clk = 1'b1;
            period = (rise / 1.0e6 < switch_time) ? first_period : second_period;
            #(period / 2.0e6) div_clk = 1'b0;
            rise = rise + period;
        end
    end

    // The reset is released before the first reference edge, so that cycle n ends at edge n. Start
    // is high between edges n and n + 1 for n = first_start and second_start.
    initial begin
        #0.5 rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
        for (int cycle = 1; cycle <= last_cycle; cycle++) begin
            @(posedge ref_clk);
            #1.0;
            if (done) $display("counter_tb: count %0d pair %0d", count, pair_error);
            start       = cycle == first_start || cycle == second_start;
            long_window = long_run != 0;
        end
        $display("counter_tb: finished");
        $finish;
    end

endmodule
