// Control logic of the Kuslo PLL. Every flop of the calibration, lock and register logic runs on
// ref_clk, while the div_clk edge counter and the reference watchdog run on div_clk and cross in
// Gray code and through two-flop synchronisers. Both domains leave reset through their own
// synchroniser, except the register block, which takes rst_n itself so that the bus works from the
// first reference edge. The watchdog clears locked without the reference, so that a stopped
// reference cannot leave it high.
module kuslo_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       up_late,
    input  logic       dn_late,
    input  logic       vctrl_high,
    input  logic       vctrl_low,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       pll_en,
    output logic       preset,
    output logic [3:0] band,
    output logic       locked,
    output logic       cal_fail
);

    logic       ref_rst_n;
    logic       div_rst_n;

    logic       up_late_sync;
    logic       dn_late_sync;
    logic       vctrl_high_sync;
    logic       vctrl_low_sync;

    logic       enable;
    logic       auto_recal;
    logic       manual_band;
    logic       restart;
    logic [3:0] band_manual;

    logic       lock_seen;
    logic       rail_lost;
    logic       late_lost;
    logic       detect_clear;

    logic       count_start;
    logic       count_long;
    logic       count_done;
    logic [9:0] count;
    logic signed [9:0] pair_error;

    logic       locked_ref;
    logic       cal_done;
    logic       cal_fail_ref;
    logic       lock_lost_event;
    logic [7:0] count_error;
    logic       count_error_long;

    logic       ref_toggle;
    logic       ref_started;
    logic       ref_stalled;
    logic       stalled_sync;
    logic       stalled_seen;
    logic       ref_lost_event;

    // Each domain releases rst_n through its own two flops, so no flop of the sequencer leaves
    // reset an edge before another. The registers take rst_n itself, because a write on the first
    // two edges would otherwise be lost. Unless written, they keep their reset values through the
    // release, and the sequencer first reads them two edges later.
    kuslo_reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .sync_rst_n (ref_rst_n)
    );

    kuslo_reset_sync div_reset (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .sync_rst_n (div_rst_n)
    );

    // asynchronous inputs
    kuslo_sync #(.WIDTH(4)) flag_sync (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .data_in  ({up_late, dn_late, vctrl_high, vctrl_low}),
        .data_out ({up_late_sync, dn_late_sync, vctrl_high_sync, vctrl_low_sync})
    );

    // reference watchdog
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_toggle   <= 1'b0;
            ref_started  <= 1'b0;
            stalled_seen <= 1'b0;
        end else begin
            ref_toggle   <= !ref_toggle;
            ref_started  <= 1'b1;
            stalled_seen <= stalled_sync;
        end
    end

    kuslo_watchdog watchdog (
        .div_clk         (div_clk),
        .div_rst_n       (div_rst_n),
        .ref_toggle      (ref_toggle),
        .ref_started     (ref_started),
        .ref_acknowledge (stalled_seen),
        .stalled         (ref_stalled)
    );

    kuslo_sync #(.WIDTH(1)) stalled_crossing (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .data_in  (ref_stalled),
        .data_out (stalled_sync)
    );

    assign ref_lost_event = stalled_sync && !stalled_seen;

    // registers
    kuslo_registers registers (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_write        (reg_write),
        .reg_rdata        (reg_rdata),
        .enable           (enable),
        .auto_recal       (auto_recal),
        .manual_band      (manual_band),
        .restart          (restart),
        .band_manual      (band_manual),
        .locked           (locked_ref),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail_ref),
        .lock_lost_event  (lock_lost_event),
        .ref_lost_event   (ref_lost_event),
        .ref_stalled      (ref_stalled),
        .band             (band),
        .count_long       (count_error_long),
        .count_error      (count_error)
    );

    // band search counter
    kuslo_edge_counter #(.WIDTH(10)) edge_counter (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .start       (count_start),
        .long_window (count_long),
        .done        (count_done),
        .count       (count),
        .pair_error  (pair_error)
    );

    // lock and loss of lock
    kuslo_lock_detect lock_detect (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .clear      (detect_clear),
        .up_late    (up_late_sync),
        .dn_late    (dn_late_sync),
        .vctrl_high (vctrl_high_sync),
        .vctrl_low  (vctrl_low_sync),
        .lock_seen  (lock_seen),
        .rail_lost  (rail_lost),
        .late_lost  (late_lost)
    );

    kuslo_sequencer sequencer (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .enable           (enable),
        .auto_recal       (auto_recal),
        .manual_band      (manual_band),
        .band_manual      (band_manual),
        .restart          (restart),
        .lock_seen        (lock_seen),
        .rail_lost        (rail_lost),
        .late_lost        (late_lost),
        .ref_lost         (ref_lost_event),
        .detect_clear     (detect_clear),
        .count_start      (count_start),
        .count_long       (count_long),
        .count_done       (count_done),
        .count            (count),
        .pair_error       (pair_error),
        .pll_en           (pll_en),
        .preset           (preset),
        .band             (band),
        .locked           (locked_ref),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail_ref),
        .lock_lost        (lock_lost_event),
        .count_error      (count_error),
        .count_error_long (count_error_long)
    );

    // outputs
    assign locked   = locked_ref && !ref_stalled;
    assign cal_fail = cal_fail_ref;

endmodule
