`timescale 1ns / 1ps

module reset_tb;

    logic       rst_n;
    logic       ref_log = 1'b0, div8 = 1'b0;
    logic       early = 1'b0, late = 1'b0, vlow = 1'b0, vhigh = 1'b0, refok = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_address = 3'd0;
    logic [7:0] reg_write_data = 8'd0;
    logic       ref_running = 1'b0, div8_running = 1'b0;

    logic [2:0] band;
    logic [3:0] inj;
    logic [1:0] icp;
    logic       hold, pd, rstb, clk78, locked, cal_fail;
    logic [7:0] reg_read_data;

    trellis_logic dut (
        .rst_n(rst_n), .REF_LOG(ref_log), .DIV8(div8), .EARLY(early), .LATE(late),
        .VLOW(vlow), .VHIGH(vhigh), .REFOK(refok),
        .BAND(band), .INJ(inj), .ICP(icp), .HOLD(hold), .PD(pd), .RSTB(rstb),
        .clk78(clk78), .reg_write(reg_write), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data),
        .locked(locked), .cal_fail(cal_fail)
    );

    always #3.2 if (ref_running) ref_log = !ref_log;
    always #6.1 if (div8_running) div8 = !div8;

    localparam int WIDTH = 3 + 4 + 2 + 1 + 1 + 1 + 1 + 8 + 1 + 1;

    logic [WIDTH-1:0] outputs, ever_unknown = '0;
    logic checking = 1'b0;
    int samples = 0;

    assign outputs = {band, inj, icp, hold, pd, rstb, clk78, reg_read_data, locked, cal_fail};

    // every output bit, every 100 ps while checking
    always #0.1 if (checking) begin
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i]))
                ever_unknown[i] = 1'b1;
    end

    initial begin
        // reset with no clock running
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;
        #20;

        // clocks under reset
        ref_running = 1'b1;
        div8_running = 1'b1;
        refok = 1'b1;
        #200;

        // release, then read every register
        rst_n = 1'b1;
        for (int a = 0; a < 8; a++) begin
            #25.6 reg_address = a[2:0];
        end
        #2000;

        // reset again in the middle of the band search
        rst_n = 1'b0;
        #50;
        ref_running = 1'b0;
        div8_running = 1'b0;
        #50;
        checking = 1'b0;

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
