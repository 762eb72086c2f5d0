// Tri-state PFD with its reset pulse and the late-phase flags
`timescale 1ns / 1fs

module kuslo_pfd (
    input  logic ref_clk,
    input  logic div_clk,
    output logic up,
    output logic dn,
    output logic up_late,
    output logic dn_late
);

    real reset_pulse_ns = 0.272;
    real late_window_pulses = 2.5;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        up_late = 1'b0;
        dn_late = 1'b0;
    end

    always @(posedge ref_clk) up = 1'b1;
    always @(posedge div_clk) dn = 1'b1;

    // both on: reset after the pulse
    always @(posedge up or posedge dn)
        if (up && dn) begin
            assert (reset_pulse_ns > 0.0) else $error("pfd: reset pulse %g ns", reset_pulse_ns);
            #(reset_pulse_ns);
            up = 1'b0;
            dn = 1'b0;
        end

    // Each flag samples its own output a window after its own edge, and holds until the next one
    always @(posedge ref_clk) begin
        #(late_window_pulses * reset_pulse_ns);
        up_late = up;
    end

    always @(posedge div_clk) begin
        #(late_window_pulses * reset_pulse_ns);
        dn_late = dn;
    end

endmodule
