// Charge pump: up and down currents into vctrl, steered off by preset
`timescale 1ns / 1fs

module kuslo_pump (
    input  logic up,
    input  logic dn,
    input  logic preset,
    input  real  vctrl,
    output real  current_a
);

    real icp_up_a = 330e-6;
    real icp_dn_a = 330e-6;
    real reset_pulse_ns = 0.272;
    real overlap_margin_ns = 0.1;
    real vdd = 1.8;

    // The current falls to zero over the last headroom_v before each rail, where the pump's
    // output devices leave saturation.
    real headroom_v = 0.25;

    real both_since_ns = -1.0;

    initial current_a = 0.0;

    function automatic real share(input real room);
        if (room >= headroom_v) return 1.0;
        if (room <= 0.0) return 0.0;
        return room / headroom_v;
    endfunction

    always @(up or dn) begin
        assert (icp_up_a >= 0.0 && icp_up_a < 1e-2 && icp_dn_a >= 0.0 && icp_dn_a < 1e-2)
            else $error("pump: currents %g A up and %g A down", icp_up_a, icp_dn_a);
        assert ($realtime == 0.0 || (^{up, dn}) !== 1'bx) else $error("pump: up or dn unknown");

        // up and down together only for the PFD's reset pulse
        if (up === 1'b1 && dn === 1'b1) begin
            if (both_since_ns < 0.0) both_since_ns = $realtime;
        end else if (both_since_ns >= 0.0) begin
            assert ($realtime - both_since_ns <= reset_pulse_ns + overlap_margin_ns)
                else $error("pump: up and dn both on for %g ns", $realtime - both_since_ns);
            both_since_ns = -1.0;
        end
    end

    always @(up or dn or preset or vctrl) begin
        if (preset !== 1'b0)
            current_a = 0.0;
        else
            current_a = (up === 1'b1 ? icp_up_a * share(vdd - vctrl) : 0.0)
                      - (dn === 1'b1 ? icp_dn_a * share(vctrl) : 0.0);
    end

endmodule
