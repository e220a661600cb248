module count_window #(
    parameter int CYCLES = 32,
    parameter int GAP = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [7:0] edges,
    input  logic       flags_good,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       refok,
    input  logic       stall,
    output logic       done,
    output logic [7:0] count,
    output logic [5:0] flag_fails,
    output logic       vlow_all,
    output logic       vhigh_all,
    output logic       vlow_any,
    output logic       vhigh_any,
    output logic       refok_all,
    output logic       voided
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t phase;
    logic [$clog2(CYCLES+GAP+1)-1:0] cycle;
    logic [7:0] snapshot;
    logic [5:0] fails;
    logic low_all, high_all, low_any, high_any, ref_all, stalled, stall_late;

    logic [5:0] fails_next;
    logic low_all_next, high_all_next, low_any_next, high_any_next, ref_all_next, stalled_next;

    assign fails_next    = fails + {5'd0, !flags_good};
    assign low_all_next  = low_all && vlow;
    assign high_all_next = high_all && vhigh;
    assign low_any_next  = low_any || vlow;
    assign high_any_next = high_any || vhigh;
    assign ref_all_next  = ref_all && refok;
    assign stalled_next  = stalled || stall_late;

    // the edges that piled up during a stall reach the count one cycle after the stall event
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stall_late <= 1'b0;
        else
            stall_late <= stall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            cycle      <= '0;
            snapshot   <= '0;
            fails      <= '0;
            low_all    <= 1'b1;
            high_all   <= 1'b1;
            low_any    <= 1'b0;
            high_any   <= 1'b0;
            ref_all    <= 1'b1;
            stalled    <= 1'b0;
            done       <= 1'b0;
            count      <= '0;
            flag_fails <= '0;
            vlow_all   <= 1'b0;
            vhigh_all  <= 1'b0;
            vlow_any   <= 1'b0;
            vhigh_any  <= 1'b0;
            refok_all  <= 1'b0;
            voided     <= 1'b0;
        end else begin
            done <= 1'b0;

            if (!enable) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= SETTLE;
                cycle <= '0;
            end else begin
                case (phase)
                    IDLE: ;

                    // band or hold just changed, and the synchroniser still carries old edges
                    SETTLE: begin
                        if (cycle == GAP - 1) begin
                            phase    <= COUNT;
                            cycle    <= '0;
                            snapshot <= edges;
                            fails    <= '0;
                            low_all  <= 1'b1;
                            high_all <= 1'b1;
                            low_any  <= 1'b0;
                            high_any <= 1'b0;
                            ref_all  <= 1'b1;
                            stalled  <= 1'b0;
                        end else begin
                            cycle <= cycle + 1'b1;
                        end
                    end

                    COUNT: begin
                        if (cycle == CYCLES - 1) begin
                            done       <= 1'b1;
                            count      <= edges - snapshot;
                            flag_fails <= fails_next;
                            vlow_all   <= low_all_next;
                            vhigh_all  <= high_all_next;
                            vlow_any   <= low_any_next;
                            vhigh_any  <= high_any_next;
                            refok_all  <= ref_all_next;
                            voided     <= stalled_next || !ref_all_next;

                            // next window starts at once
                            cycle    <= '0;
                            snapshot <= edges;
                            fails    <= '0;
                            low_all  <= 1'b1;
                            high_all <= 1'b1;
                            low_any  <= 1'b0;
                            high_any <= 1'b0;
                            ref_all  <= 1'b1;
                            stalled  <= 1'b0;
                        end else begin
                            cycle    <= cycle + 1'b1;
                            fails    <= fails_next;
                            low_all  <= low_all_next;
                            high_all <= high_all_next;
                            low_any  <= low_any_next;
                            high_any <= high_any_next;
                            ref_all  <= ref_all_next;
                            stalled  <= stalled_next;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
