module sequencer #(
    parameter int BIAS_WAIT_CYCLES = 24,
    // VCTRL leaves power-down near 0.15 V, and HOLD brings it to VMID with a time constant of
    // 80 ns at ss_hot (model/params/ss_hot.json). With 16 cycles the logic bench's cases on the
    // ss_hot fit picked another band or locked after 5 us; doc/design_notes.rst gives the runs.
    parameter int HOLD_SETTLE_CYCLES = 20,
    parameter int WINDOW_CYCLES = 32,
    parameter int ACQUIRE_WINDOWS = 8,
    parameter int FLAG_RUN = 32,
    parameter int FLAG_FAILS_LOSS = 4,
    // Each beta code is held until the detector error has fallen to 1/e of the excursion that
    // the step into it caused at ss_hot, the slowest corner: 0.40, 1.12, 2.00, 3.09 and 3.21 us
    // (model/loop.py through benches/logic.py --settling, on model/params/ss_hot.json).
    parameter int DWELL_CYCLES_0 = 32,
    parameter int DWELL_CYCLES_1 = 88,
    parameter int DWELL_CYCLES_2 = 157,
    parameter int DWELL_CYCLES_3 = 242,
    parameter int DWELL_CYCLES_4 = 252
) (
    input  logic       clk,
    input  logic       rst_n,

    // controls
    input  logic       enable,
    input  logic       restart,
    input  logic       band_override,
    input  logic [2:0] override_band,
    input  logic [2:0] beta_target,
    input  logic       stall_event,

    // EARLY and LATE both high, synchronised
    input  logic       flags_good,

    // count window
    input  logic       window_done,
    input  logic [7:0] window_count,
    input  logic [5:0] window_flag_fails,
    input  logic       window_vlow_all,
    input  logic       window_vhigh_all,
    input  logic       window_vlow_any,
    input  logic       window_vhigh_any,
    input  logic       window_refok_all,
    input  logic       window_void,
    output logic       window_start,
    output logic       window_enable,

    // analog controls
    output logic [2:0] band,
    output logic [2:0] beta,
    output logic       hold,
    output logic       pd,
    output logic       rstb,

    // status
    output logic       locked,
    output logic       cal_fail,
    output logic       vctrl_warning,
    output logic [3:0] state_code
);

    localparam int TARGET = 2 * WINDOW_CYCLES;

    typedef enum logic [3:0] {
        OFF, BIAS_WAIT, HOLD_SETTLE, SEARCH, CHECK, ACQUIRE, RAMP, RUN, FAIL
    } state_t;

    state_t state;
    logic [8:0] timer;
    logic       search_next;
    logic [1:0] step;
    logic [2:0] result;
    logic [2:0] known_band;
    logic [7:0] known_count;
    logic [3:0] windows;
    logic       previous_count_ok;
    logic [5:0] flag_streak;
    logic       losses;
    logic [1:0] searches;
    logic       neighbour_tried;
    logic [1:0] beta_blank;

    // window figures
    logic [7:0] error;
    logic       count_ok, count_off, count_slow, edge_flag, flags_lost, pinned_outward, lost;

    assign error      = window_count >= TARGET[7:0] ? window_count - TARGET[7:0]
                                                    : TARGET[7:0] - window_count;
    assign count_ok   = error <= 8'd1;
    assign count_off  = error >= 8'd2;
    assign count_slow = window_count < TARGET[7:0];
    assign edge_flag  = window_vlow_all || window_vhigh_all;
    assign flags_lost = window_flag_fails >= FLAG_FAILS_LOSS[5:0] && beta_blank == 2'd0;
    assign lost       = count_off || flags_lost || !window_refok_all || (beta != 3'd0 && edge_flag);

    // an end band whose flag holds on the side with no band beyond it
    assign pinned_outward = (band == 3'd0 && window_vlow_all) || (band == 3'd7 && window_vhigh_all);

    // search figures
    logic       trial_slow;
    logic [2:0] trial_result;
    logic [7:0] known_error, measured_error;

    assign trial_slow     = window_count <= TARGET[7:0];
    assign trial_result   = trial_slow ? band : result;
    assign known_error    = known_count >= TARGET[7:0] ? known_count - TARGET[7:0]
                                                       : TARGET[7:0] - known_count;
    assign measured_error = error;

    // a tie goes to the upper band
    logic take_measured;

    assign take_measured = measured_error < known_error
                           || (measured_error == known_error && band > known_band);

    // neighbour on the flagged side
    logic go_up, neighbour_ok;
    logic [2:0] neighbour;

    assign go_up        = window_vhigh_any || (!window_vlow_any && count_slow);
    assign neighbour    = go_up ? band + 3'd1 : band - 3'd1;
    assign neighbour_ok = !band_override && !neighbour_tried && (go_up ? band != 3'd7 : band != 3'd0);

    logic       beta_is_target;
    logic [2:0] beta_next;
    logic [8:0] dwell;

    assign beta_is_target = beta == beta_target;
    assign beta_next      = beta_target > beta ? beta + 3'd1 : beta - 3'd1;

    always_comb begin
        case (beta_next)
            3'd0:    dwell = DWELL_CYCLES_0[8:0] - 9'd1;
            3'd1:    dwell = DWELL_CYCLES_1[8:0] - 9'd1;
            3'd2:    dwell = DWELL_CYCLES_2[8:0] - 9'd1;
            3'd3:    dwell = DWELL_CYCLES_3[8:0] - 9'd1;
            default: dwell = DWELL_CYCLES_4[8:0] - 9'd1;
        endcase
    end

    assign pd            = state == OFF;
    assign rstb          = !(state == OFF || state == BIAS_WAIT);
    assign hold          = !(state == ACQUIRE || state == RAMP || state == RUN);
    assign window_enable = state == SEARCH || state == CHECK || state == ACQUIRE
                           || state == RAMP || state == RUN;
    assign state_code    = state;

    task automatic enter_search();
        state           <= SEARCH;
        step            <= 2'd2;
        result          <= 3'd0;
        band            <= 3'd4;
        window_start    <= 1'b1;
        losses          <= 1'b0;
        neighbour_tried <= 1'b0;
        searches        <= searches + 2'd1;
    endtask

    task automatic enter_acquire();
        state             <= ACQUIRE;
        window_start      <= 1'b1;
        windows           <= '0;
        previous_count_ok <= 1'b0;
        flag_streak       <= '0;
        beta              <= '0;
        locked            <= 1'b0;
    endtask

    task automatic enter_settle(input logic then_search);
        state       <= HOLD_SETTLE;
        timer       <= '0;
        search_next <= then_search;
        beta        <= '0;
        locked      <= 1'b0;
    endtask

    task automatic lose_lock();
        beta   <= '0;
        locked <= 1'b0;
        if (!losses) begin
            losses <= 1'b1;
            enter_acquire();
        end else if (band_override) begin
            enter_settle(1'b0);
        end else begin
            enter_settle(1'b1);
        end
    endtask

    // acquire gives up on a band: neighbour first, then a fresh search, then cal_fail
    task automatic give_up_band();
        if (neighbour_ok) begin
            band            <= neighbour;
            neighbour_tried <= 1'b1;
            enter_settle(1'b0);
        end else if (band_override || searches == 2'd2) begin
            state <= FAIL;
        end else begin
            enter_settle(1'b1);
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= OFF;
            timer             <= '0;
            search_next       <= 1'b1;
            step              <= '0;
            result            <= '0;
            known_band        <= '0;
            known_count       <= '0;
            windows           <= '0;
            previous_count_ok <= 1'b0;
            flag_streak       <= '0;
            losses            <= 1'b0;
            searches          <= '0;
            neighbour_tried   <= 1'b0;
            beta_blank        <= '0;
            window_start      <= 1'b0;
            band              <= '0;
            beta              <= '0;
            locked            <= 1'b0;
            cal_fail          <= 1'b0;
            vctrl_warning     <= 1'b0;
        end else begin
            window_start <= 1'b0;

            // a beta step moves the phase by beta times the offset on purpose, so the window
            // that holds it and the next one do not judge the phase flags
            if (window_done && beta_blank != 2'd0)
                beta_blank <= beta_blank - 2'd1;

            if (flags_good && flag_streak != FLAG_RUN[5:0])
                flag_streak <= flag_streak + 6'd1;
            else if (!flags_good)
                flag_streak <= '0;

            if (!(state == ACQUIRE || state == RAMP || state == RUN))
                vctrl_warning <= 1'b0;
            else if (window_done)
                vctrl_warning <= window_vlow_any || window_vhigh_any;

            if (!enable) begin
                state    <= OFF;
                beta     <= '0;
                locked   <= 1'b0;
                cal_fail <= 1'b0;
            end else if (restart) begin
                state           <= BIAS_WAIT;
                timer           <= '0;
                search_next     <= 1'b1;
                searches        <= '0;
                losses          <= 1'b0;
                neighbour_tried <= 1'b0;
                beta            <= '0;
                locked          <= 1'b0;
                cal_fail        <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state       <= BIAS_WAIT;
                        timer       <= '0;
                        search_next <= 1'b1;
                        searches    <= '0;
                        cal_fail    <= 1'b0;
                    end

                    BIAS_WAIT: begin
                        timer <= timer + 9'd1;
                        if (timer == BIAS_WAIT_CYCLES[8:0] - 9'd1)
                            enter_settle(search_next);
                    end

                    HOLD_SETTLE: begin
                        timer <= timer + 9'd1;
                        if (timer == HOLD_SETTLE_CYCLES[8:0] - 9'd1) begin
                            if (band_override) begin
                                band <= override_band;
                                enter_acquire();
                            end else if (search_next) begin
                                enter_search();
                            end else begin
                                enter_acquire();
                            end
                        end
                    end

                    // A window that clk78 stalled through or that lost REFOK is repeated as it
                    // stands, because the edges that piled up meanwhile can wrap the count.

                    // binary steps: keep each bit whose band still counts at or under the target
                    SEARCH: if (window_done && window_void) begin
                        window_start <= 1'b1;
                    end else if (window_done) begin
                        result <= trial_result;
                        if (step == 2'd0) begin
                            known_band  <= band;
                            known_count <= window_count;
                            if (trial_slow && band == 3'd7) begin
                                enter_acquire();
                            end else begin
                                band         <= trial_slow ? band + 3'd1 : band - 3'd1;
                                state        <= CHECK;
                                window_start <= 1'b1;
                            end
                        end else begin
                            step         <= step - 2'd1;
                            band         <= trial_result | (3'd1 << (step - 2'd1));
                            window_start <= 1'b1;
                        end
                    end

                    // The nearer of the last trial and its neighbour is acquired however far off
                    // its count lies, because the gain moves fourfold over the corners and a count
                    // cannot tell whether the window reaches the target.
                    CHECK: if (window_done && window_void) begin
                        window_start <= 1'b1;
                    end else if (window_done) begin
                        if (!take_measured)
                            band <= known_band;
                        enter_acquire();
                    end

                    ACQUIRE: if (window_done && window_void) begin
                        window_start      <= 1'b1;
                        previous_count_ok <= 1'b0;
                    end else if (window_done) begin
                        windows           <= windows + 4'd1;
                        previous_count_ok <= count_ok;
                        if (count_ok && previous_count_ok && flag_streak == FLAG_RUN[5:0]
                            && !edge_flag) begin
                            locked          <= 1'b1;
                            searches        <= '0;
                            neighbour_tried <= 1'b0;
                            state           <= RAMP;
                            timer           <= '0;
                        end else if (windows != 4'd0 && pinned_outward) begin
                            state <= FAIL;
                        end else if (windows == ACQUIRE_WINDOWS[3:0] - 4'd1
                                     || (edge_flag && windows != 4'd0)) begin
                            give_up_band();
                        end
                    end

                    // one code, then a dwell; lock that holds a window forgives an earlier loss
                    RAMP: begin
                        if (stall_event || (window_done && lost)) begin
                            lose_lock();
                        end else begin
                            if (window_done)
                                losses <= 1'b0;
                            if (timer == 9'd0) begin
                                if (beta_is_target) begin
                                    state <= RUN;
                                end else begin
                                    beta       <= beta_next;
                                    beta_blank <= 2'd2;
                                    timer      <= dwell;
                                end
                            end else begin
                                timer <= timer - 9'd1;
                            end
                        end
                    end

                    RUN: begin
                        if (stall_event || (window_done && lost)) begin
                            lose_lock();
                        end else begin
                            if (window_done)
                                losses <= 1'b0;
                            if (!beta_is_target) begin
                                state <= RAMP;
                                timer <= '0;
                            end
                        end
                    end

                    FAIL: begin
                        cal_fail <= 1'b1;
                        beta     <= '0;
                        locked   <= 1'b0;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
