// Start-up, band search and lock state machine on the reference clock. After every start it
// holds preset for 64 cycles, runs a four-bit successive approximation with 128-cycle count
// windows, then counts the band it ended on and its neighbour across 4 GHz in 320-cycle windows.
// The pair's joint count decides between them: the faster band is kept when the span from the
// first window's opening to the second one's close reads below its reference cycles. Preset then
// falls and the loop must lock within 512 cycles. A lost reference before lock starts again, and
// once locked, a long rail or late run (or a lost reference) drops lock and may start again.
module kuslo_sequencer (
    input  logic              clk,
    input  logic              rst_n,

    // control register
    input  logic              enable,
    input  logic              auto_recal,
    input  logic              manual_band,
    input  logic [3:0]        band_manual,
    input  logic              restart,

    // lock detector
    input  logic              lock_seen,
    input  logic              rail_lost,
    input  logic              late_lost,
    input  logic              ref_lost,
    output logic              detect_clear,

    // edge counter
    output logic              count_start,
    output logic              count_long,
    input  logic              count_done,
    input  logic [9:0]        count,
    input  logic signed [9:0] pair_error,

    // analog controls and status
    output logic              pll_en,
    output logic              preset,
    output logic [3:0]        band,
    output logic              locked,
    output logic              cal_done,
    output logic              cal_fail,
    output logic              lock_lost,
    output logic signed [7:0] count_error,
    output logic              count_error_long
);

    localparam logic [9:0] STARTUP_CYCLES = 10'd64;
    localparam logic [9:0] SETTLE_COUNT   = 10'd17;
    localparam logic [9:0] LOCK_TIMEOUT   = 10'd512;
    localparam logic [9:0] SHORT_TARGET   = 10'd128;
    localparam logic [9:0] LONG_TARGET    = 10'd320;
    localparam logic [9:0] MAX_ERROR      = 10'd4;

    typedef enum logic [3:0] {
        IDLE,
        STARTUP,
        SETTLE,
        MEASURE,
        DECIDE,
        ACQUIRE,
        LOCKED,
        HOLD,
        FAIL
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        FIRST,
        SECOND
    } phase_t;

    state_t      state;
    phase_t      phase;
    logic        enable_last;
    logic        manual_run;
    logic [9:0]  timer;
    logic [1:0]  trial_bit;
    logic [3:0]  search_band;
    logic [3:0]  candidate;
    logic [9:0]  candidate_error;
    logic        candidate_miss;
    logic        start_now;
    logic        lost;

    // registered at the end of each window
    logic        fast;
    logic [9:0]  error;
    logic        miss;

    logic [9:0]  target;
    logic signed [11:0] difference;
    logic signed [7:0]  saturated;
    logic [9:0]  long_error;
    logic [3:0]  decided;
    logic        neighbour_faster;
    logic        keep_faster;
    logic        keep_neighbour;
    logic        kept_miss;
    logic        calibrating;

    // starts and losses
    assign lost        = rail_lost || late_lost || ref_lost;
    assign calibrating = state == STARTUP || state == SETTLE || state == MEASURE || state == DECIDE ||
                         state == ACQUIRE;
    assign start_now   = enable && (!enable_last || restart || (state == LOCKED && lost && auto_recal) ||
                                    (calibrating && ref_lost));
    assign lock_lost = state == LOCKED && (rail_lost || late_lost);

    assign detect_clear = !(state == ACQUIRE || state == LOCKED);
    assign band         = search_band;

    // window results
    assign target     = count_long ? LONG_TARGET : SHORT_TARGET;
    assign difference = $signed({2'b00, count}) - $signed({2'b00, target});
    assign saturated  = difference > 12'sd127  ? 8'sd127  :
                        difference < -12'sd127 ? -8'sd127 : difference[7:0];
    assign long_error = count > LONG_TARGET ? count - LONG_TARGET : LONG_TARGET - count;

    // decisions, a cycle later
    assign decided = fast ? search_band : search_band & ~(4'b0001 << trial_bit);

    // A joint count of exactly its span falls back on the two windows' own errors, and then on the
    // slower band. Two bands read on the same side of 4 GHz never get there, because their pair
    // error then has the sign of both.
    assign neighbour_faster = search_band < candidate;
    assign keep_faster      = pair_error < 10'sd0 ||
                              (pair_error == 10'sd0 && (neighbour_faster ? error < candidate_error
                                                                         : candidate_error < error));
    assign keep_neighbour   = keep_faster == neighbour_faster;
    assign kept_miss        = keep_neighbour ? miss : candidate_miss;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            phase            <= SEARCH;
            enable_last      <= 1'b0;
            manual_run       <= 1'b0;
            timer            <= '0;
            trial_bit        <= 2'd3;
            search_band      <= '0;
            candidate        <= '0;
            candidate_error  <= '0;
            candidate_miss   <= 1'b0;
            fast             <= 1'b0;
            error            <= '0;
            miss             <= 1'b0;
            count_start      <= 1'b0;
            count_long       <= 1'b0;
            pll_en           <= 1'b0;
            preset           <= 1'b1;
            locked           <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            count_error      <= '0;
            count_error_long <= 1'b0;
        end else begin
            enable_last <= enable;
            count_start <= 1'b0;

            if (!enable) begin
                state  <= IDLE;
                pll_en <= 1'b0;
                preset <= 1'b1;
                locked <= 1'b0;

            end else if (start_now) begin
                // Fresh start, every count cleared. A manual run holds the band taken here, so a
                // BAND_MANUAL write waits for the next start instead of moving a locked loop.
                state            <= STARTUP;
                phase            <= SEARCH;
                timer            <= STARTUP_CYCLES - 1'b1;
                manual_run       <= manual_band;
                trial_bit        <= 2'd3;
                search_band      <= manual_band ? band_manual : 4'b1000;
                candidate        <= '0;
                candidate_error  <= '0;
                candidate_miss   <= 1'b0;
                fast             <= 1'b0;
                error            <= '0;
                miss             <= 1'b0;
                count_long       <= 1'b0;
                pll_en           <= 1'b1;
                preset           <= 1'b1;
                locked           <= 1'b0;
                cal_done         <= 1'b0;
                cal_fail         <= 1'b0;
                count_error      <= '0;
                count_error_long <= 1'b0;

            end else begin
                case (state)
                    STARTUP: begin
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else if (manual_run) begin
                            state    <= ACQUIRE;
                            preset   <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            state <= SETTLE;
                            timer <= SETTLE_COUNT;
                        end
                    end

                    // The counter's window opens three cycles before it takes start, which is two
                    // cycles after the timer runs out, so a count of 17 leaves exactly 16 cycles
                    // of settling after the band change.
                    SETTLE: begin
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            state       <= MEASURE;
                            count_start <= 1'b1;
                            count_long  <= phase != SEARCH;
                        end
                    end

                    // A search count of exactly 128 keeps the trial bit. The search then ends on a
                    // band whose next slower band has read below 128 and so lies under 4 GHz, and
                    // the 320-cycle pair holds the nearest band whenever no two bands lie within
                    // one search count (31.25 MHz) below 4 GHz. Dropping the bit on 128 can end
                    // the search two bands from the nearest one, which is then never counted.
                    MEASURE: begin
                        if (count_done) begin
                            state            <= DECIDE;
                            fast             <= count > target || (phase == SEARCH && count == target);
                            error            <= long_error;
                            miss             <= long_error > MAX_ERROR;
                            count_error      <= saturated;
                            count_error_long <= count_long;
                        end
                    end

                    DECIDE: begin
                        state <= SETTLE;
                        timer <= SETTLE_COUNT;

                        case (phase)
                            SEARCH: begin
                                if (trial_bit != 2'd0) begin
                                    search_band <= decided | (4'b0001 << (trial_bit - 1'b1));
                                    trial_bit   <= trial_bit - 1'b1;
                                end else begin
                                    search_band <= decided;
                                    phase       <= FIRST;
                                end
                            end

                            // the neighbour lies across 4 GHz, and never past band 0 or 15
                            FIRST: begin
                                candidate       <= search_band;
                                candidate_error <= error;
                                candidate_miss  <= miss;
                                phase           <= SECOND;
                                if (fast && search_band != 4'd15) begin
                                    search_band <= search_band + 1'b1;
                                end else if (!fast && search_band != 4'd0) begin
                                    search_band <= search_band - 1'b1;
                                end else begin
                                    cal_done <= 1'b1;
                                    if (miss) begin
                                        state    <= FAIL;
                                        cal_fail <= 1'b1;
                                    end else begin
                                        state  <= ACQUIRE;
                                        preset <= 1'b0;
                                        timer  <= '0;
                                    end
                                end
                            end

                            default: begin
                                cal_done <= 1'b1;
                                if (!keep_neighbour)
                                    search_band <= candidate;
                                if (kept_miss) begin
                                    state    <= FAIL;
                                    cal_fail <= 1'b1;
                                end else begin
                                    state  <= ACQUIRE;
                                    preset <= 1'b0;
                                    timer  <= '0;
                                end
                            end
                        endcase
                    end

                    ACQUIRE: begin
                        if (lock_seen) begin
                            state  <= LOCKED;
                            locked <= 1'b1;
                        end else if (timer == LOCK_TIMEOUT - 1'b1) begin
                            state    <= FAIL;
                            preset   <= 1'b1;
                            cal_fail <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // with auto_recal set, start_now has already taken a loss
                    LOCKED: begin
                        if (lost) begin
                            state  <= HOLD;
                            locked <= 1'b0;
                        end
                    end

                    // IDLE, HOLD and FAIL wait for enable or restart
                    default: ;
                endcase
            end
        end
    end

endmodule
