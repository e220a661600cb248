module trellis_logic (
    input  logic       rst_n,

    // from the analog core
    input  logic       REF_LOG,
    input  logic       DIV8,
    input  logic       EARLY,
    input  logic       LATE,
    input  logic       VLOW,
    input  logic       VHIGH,
    input  logic       REFOK,

    // to the analog core
    output logic [2:0] BAND,
    output logic [3:0] INJ,
    output logic [1:0] ICP,
    output logic       HOLD,
    output logic       PD,
    output logic       RSTB,

    // register port, clk78 domain
    output logic       clk78,
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    output logic       locked,
    output logic       cal_fail
);

    localparam int WINDOW_CYCLES = 32;

    logic rst_sync_n, div8_rst_n;

    // clk78, REF_LOG halved
    always_ff @(posedge REF_LOG or negedge rst_n) begin
        if (!rst_n)
            clk78 <= 1'b0;
        else
            clk78 <= !clk78;
    end

    reset_synchronizer clk78_reset (.clk(clk78), .rst_n(rst_n), .rst_sync_n(rst_sync_n));
    reset_synchronizer div8_reset (.clk(DIV8), .rst_n(rst_n), .rst_sync_n(div8_rst_n));

    // analog flags
    logic early, late, vlow, vhigh, refok;

    synchronizer #(.WIDTH(5)) flag_sync (
        .clk(clk78), .rst_n(rst_sync_n),
        .d({EARLY, LATE, VLOW, VHIGH, REFOK}), .q({early, late, vlow, vhigh, refok})
    );

    // DIV8 edges and the watchdog
    logic [7:0] edges;
    logic       heartbeat, inhibit, stall_toggle, stall_toggle_sync, stall_toggle_last, stall_event;
    logic       heartbeat_phase;

    frequency_counter counter (
        .div8(DIV8), .div8_rst_n(div8_rst_n), .clk(clk78), .rst_n(rst_sync_n), .edges(edges)
    );

    // heartbeat toggles every second cycle, so DIV8 at the clk78 rate still sees it change
    always_ff @(posedge clk78 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            heartbeat_phase <= 1'b0;
            heartbeat       <= 1'b0;
        end else begin
            heartbeat_phase <= !heartbeat_phase;
            if (heartbeat_phase)
                heartbeat <= !heartbeat;
        end
    end

    div8_watchdog watchdog (
        .div8(DIV8), .div8_rst_n(div8_rst_n), .heartbeat(heartbeat), .refok(REFOK),
        .inhibit(inhibit), .stall_toggle(stall_toggle)
    );

    synchronizer stall_sync (
        .clk(clk78), .rst_n(rst_sync_n), .d(stall_toggle), .q(stall_toggle_sync)
    );

    always_ff @(posedge clk78 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            stall_toggle_last <= 1'b0;
        else
            stall_toggle_last <= stall_toggle_sync;
    end

    assign stall_event = stall_toggle_sync != stall_toggle_last;

    // registers
    logic       enable, restart, band_override;
    logic [2:0] override_band, beta_target, band, beta;
    logic [1:0] icp;
    logic       locked_state, locked_read, vctrl_warning;
    logic [3:0] state_code;

    logic       window_start, window_enable, window_done;
    logic [7:0] window_count;
    logic [5:0] window_flag_fails;
    logic       window_vlow_all, window_vhigh_all, window_vlow_any, window_vhigh_any, window_refok_all;
    logic       window_void;

    register_block registers (
        .clk(clk78), .rst_n(rst_sync_n),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data),
        .read_data(reg_read_data),
        .enable(enable), .restart(restart), .band_override(band_override),
        .override_band(override_band), .beta_target(beta_target), .icp(icp),
        .locked(locked_read), .cal_fail(cal_fail), .vctrl_warning(vctrl_warning), .refok(refok),
        .band(band), .state_code(state_code), .last_count(window_count)
    );

    count_window #(.CYCLES(WINDOW_CYCLES)) window (
        .clk(clk78), .rst_n(rst_sync_n),
        .start(window_start), .enable(window_enable), .edges(edges),
        .flags_good(early && late), .vlow(vlow), .vhigh(vhigh), .refok(refok),
        .stall(stall_event), .done(window_done), .count(window_count),
        .flag_fails(window_flag_fails),
        .vlow_all(window_vlow_all), .vhigh_all(window_vhigh_all),
        .vlow_any(window_vlow_any), .vhigh_any(window_vhigh_any), .refok_all(window_refok_all),
        .voided(window_void)
    );

    sequencer #(.WINDOW_CYCLES(WINDOW_CYCLES)) control (
        .clk(clk78), .rst_n(rst_sync_n),
        .enable(enable), .restart(restart), .band_override(band_override),
        .override_band(override_band), .beta_target(beta_target), .stall_event(stall_event),
        .flags_good(early && late),
        .window_done(window_done), .window_count(window_count),
        .window_flag_fails(window_flag_fails),
        .window_vlow_all(window_vlow_all), .window_vhigh_all(window_vhigh_all),
        .window_vlow_any(window_vlow_any), .window_vhigh_any(window_vhigh_any),
        .window_refok_all(window_refok_all), .window_void(window_void),
        .window_start(window_start), .window_enable(window_enable),
        .band(band), .beta(beta), .hold(HOLD), .pd(PD), .rstb(RSTB),
        .locked(locked_state), .cal_fail(cal_fail), .vctrl_warning(vctrl_warning),
        .state_code(state_code)
    );

    // thermometer from a register, so the decode cannot glitch the mux selects
    logic [3:0] thermometer;

    always_ff @(posedge clk78 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            thermometer <= 4'b0000;
        end else begin
            case (beta)
                3'd0:    thermometer <= 4'b0000;
                3'd1:    thermometer <= 4'b0001;
                3'd2:    thermometer <= 4'b0011;
                3'd3:    thermometer <= 4'b0111;
                default: thermometer <= 4'b1111;
            endcase
        end
    end

    // the watchdog acts without clk78, which may be the clock that stopped

    assign BAND   = band;
    assign ICP    = icp;
    assign INJ    = inhibit ? 4'b0000 : thermometer;
    assign locked = locked_state && !inhibit;

    // inhibit comes from the DIV8 domain
    synchronizer locked_sync (.clk(clk78), .rst_n(rst_sync_n), .d(locked), .q(locked_read));

endmodule
