// Run lengths of clean, rail and late cycles
module kuslo_lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic up_late,
    input  logic dn_late,
    input  logic vctrl_high,
    input  logic vctrl_low,
    output logic lock_seen,
    output logic rail_lost,
    output logic late_lost
);

    localparam logic [6:0] CLEAN_CYCLES = 7'd64;
    localparam logic [5:0] RAIL_CYCLES  = 6'd32;
    localparam logic [2:0] LATE_CYCLES  = 3'd4;

    logic       late;
    logic       rail;
    logic [6:0] clean_run;
    logic [5:0] rail_run;
    logic [2:0] late_run;

    assign late = up_late || dn_late;
    assign rail = vctrl_high || vctrl_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_run <= '0;
            rail_run  <= '0;
            late_run  <= '0;
        end else if (clear) begin
            clean_run <= '0;
            rail_run  <= '0;
            late_run  <= '0;
        end else begin
            if (late || rail)
                clean_run <= '0;
            else if (clean_run != CLEAN_CYCLES)
                clean_run <= clean_run + 1'b1;

            if (!rail)
                rail_run <= '0;
            else if (rail_run != RAIL_CYCLES)
                rail_run <= rail_run + 1'b1;

            if (!late)
                late_run <= '0;
            else if (late_run != LATE_CYCLES)
                late_run <= late_run + 1'b1;
        end
    end

    assign lock_seen = clean_run == CLEAN_CYCLES;
    assign rail_lost = rail_run == RAIL_CYCLES;
    assign late_lost = late_run == LATE_CYCLES;

endmodule
