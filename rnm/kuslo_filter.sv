// Loop filter (R and C1 in series, C2 in shunt) with the preset and the vctrl window comparator
`timescale 1ns / 1fs

module kuslo_filter #(
    parameter real STEP_NS = 0.1
) (
    input  real  current_a,
    input  logic preset,
    output real  vctrl,
    output logic vctrl_high,
    output logic vctrl_low
);

    real r_ohm = 9.4e3;
    real c1_f = 24e-12;
    real c2_f = 1.6e-12;
    real preset_tau_ns = 50.0;
    real vdd = 1.8;
    real rail_margin_v = 0.05;

    real v_c1;
    real held_a = 0.0;
    real last_ns = 0.0;

    initial begin
        vctrl = 0.0;
        v_c1 = 0.0;
        vctrl_high = 1'b0;
        vctrl_low = 1'b1;
    end

    // Smallest time constant of the network, preset included
    function automatic real fastest_tau_ns();
        real tau;
        tau = 1e9 * r_ohm * c1_f * c2_f / (c1_f + c2_f);
        if (preset === 1'b1 && preset_tau_ns < tau) tau = preset_tau_ns;
        return tau;
    endfunction

    // Forward Euler from last_ns to now with the current held since then
    task automatic advance();
        real span, h, through_r, v_mid;
        span = $realtime - last_ns;
        last_ns = $realtime;
        assert (STEP_NS < 0.1 * fastest_tau_ns())
            else $error("filter: step %g ns is not small against the %g ns time constant", STEP_NS, fastest_tau_ns());
        v_mid = vdd / 2.0;
        while (span > 0.0) begin
            h = span < STEP_NS ? span : STEP_NS;
            span -= h;
            through_r = (vctrl - v_c1) / r_ohm;
            vctrl += 1e-9 * h * (held_a - through_r) / c2_f;
            v_c1 += 1e-9 * h * through_r / c1_f;
            if (preset === 1'b1) begin
                vctrl += h * (v_mid - vctrl) / preset_tau_ns;
                v_c1 += h * (v_mid - v_c1) / preset_tau_ns;
            end
        end
        assert (vctrl == vctrl && vctrl > -rail_margin_v && vctrl < vdd + rail_margin_v)
            else $error("filter: vctrl %g V outside the rails", vctrl);
        vctrl_high = vctrl > 0.75 * vdd;
        vctrl_low = vctrl < 0.25 * vdd;
    endtask

    always @(current_a or preset) begin
        advance();
        held_a = current_a;
    end

    always #(STEP_NS) advance();

endmodule
