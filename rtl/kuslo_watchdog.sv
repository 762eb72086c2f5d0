// Reference watchdog in the div_clk domain. The reference domain flips ref_toggle every cycle,
// and when four div_clk cycles in a row see no change, stalled rises. Stalled stays high until
// the reference domain acknowledges it, because it clears locked asynchronously and locked must
// not come back before the reference domain has dropped its own flop.
module kuslo_watchdog (
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic ref_toggle,
    input  logic ref_acknowledge,
    output logic stalled
);

    localparam logic [2:0] QUIET_LIMIT = 3'd4;

    logic       toggle_sync;
    logic       toggle_last;
    logic       acknowledge_sync;
    logic       changed;
    logic       armed;
    logic [2:0] quiet;

    kuslo_sync #(.WIDTH(2)) input_sync (
        .clk      (div_clk),
        .rst_n    (div_rst_n),
        .data_in  ({ref_toggle, ref_acknowledge}),
        .data_out ({toggle_sync, acknowledge_sync})
    );

    assign changed = toggle_sync != toggle_last;

    // Arm on the first change only, so that a reference that has not started since reset is not
    // reported as lost.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_last <= 1'b0;
            armed       <= 1'b0;
            quiet       <= '0;
            stalled     <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;

            if (changed) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (quiet != QUIET_LIMIT) begin
                quiet <= quiet + 1'b1;
            end

            if (armed && !changed && quiet == QUIET_LIMIT - 1'b1)
                stalled <= 1'b1;
            else if (changed && acknowledge_sync)
                stalled <= 1'b0;
        end
    end

endmodule
