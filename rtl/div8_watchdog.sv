module div8_watchdog #(
    parameter int LIMIT = 16
) (
    input  logic div8,
    input  logic div8_rst_n,
    input  logic heartbeat,
    input  logic refok,
    output logic inhibit,
    output logic stall_toggle
);

    logic heartbeat_sync, heartbeat_last, refok_sync;
    logic [$clog2(LIMIT+1)-1:0] quiet;
    logic stalled;

    synchronizer #(.WIDTH(2)) input_sync (
        .clk(div8), .rst_n(div8_rst_n), .d({heartbeat, refok}), .q({heartbeat_sync, refok_sync})
    );

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            heartbeat_last <= 1'b0;
            quiet          <= '0;
        end else begin
            heartbeat_last <= heartbeat_sync;
            if (heartbeat_sync != heartbeat_last)
                quiet <= '0;
            else if (quiet != LIMIT[$bits(quiet)-1:0])
                quiet <= quiet + 1'b1;
        end
    end

    assign stalled = quiet == LIMIT[$bits(quiet)-1:0];

    // injection stays off until this domain has seen clk78 and the reference
    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            inhibit      <= 1'b1;
            stall_toggle <= 1'b0;
        end else begin
            inhibit <= stalled || !refok_sync;
            if ((stalled || !refok_sync) && !inhibit)
                stall_toggle <= !stall_toggle;
        end
    end

endmodule
