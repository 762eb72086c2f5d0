// Reference watchdog in the div_clk domain. The reference domain flips ref_toggle every cycle, and
// each level of the toggle holds one of two three-stage thermometers clear while the other fills
// on div_clk edges, so a full thermometer means the toggle has stopped and stalled sets on the next
// edge, at most four div_clk edges after the first missing reference edge. We cannot raise a false
// alarm while div_clk stays below twice the reference rate (the 4.8 GHz VCO top gives 1.2 times),
// because one level lasts a reference period and holds at most two edges. Only the first stage can
// go metastable when its clear lets go, as in a reset synchroniser.
module kuslo_watchdog (
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic ref_toggle,
    input  logic ref_started,
    input  logic ref_acknowledge,
    output logic stalled
);

    logic       armed;
    logic       acknowledge_sync;
    logic       clear_high;
    logic       clear_low;
    logic [2:0] low_run;
    logic [2:0] high_run;
    logic       stopped;

    // level counters
    assign clear_high = ref_toggle || !div_rst_n;
    assign clear_low  = !ref_toggle || !div_rst_n;

    always_ff @(posedge div_clk or posedge clear_high) begin
        if (clear_high)
            low_run <= '0;
        else
            low_run <= {low_run[1:0], 1'b1};
    end

    always_ff @(posedge div_clk or posedge clear_low) begin
        if (clear_low)
            high_run <= '0;
        else
            high_run <= {high_run[1:0], 1'b1};
    end

    assign stopped = low_run[2] || high_run[2];

    // arming and acknowledge
    kuslo_sync #(.WIDTH(2)) input_sync (
        .clk      (div_clk),
        .rst_n    (div_rst_n),
        .data_in  ({ref_started, ref_acknowledge}),
        .data_out ({armed, acknowledge_sync})
    );

    // Stalled stays high until the reference domain has seen it, because it clears locked
    // asynchronously and locked must not come back before the reference domain drops its own flop.
    // Arming on a static flag set by the first reference cycle keeps a reference that has not
    // started since reset from being reported as lost. A sampled toggle would alias when div_clk
    // runs at exactly half the reference rate.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            stalled <= 1'b0;
        end else begin
            if (armed && stopped)
                stalled <= 1'b1;
            else if (acknowledge_sync)
                stalled <= 1'b0;
        end
    end

endmodule
