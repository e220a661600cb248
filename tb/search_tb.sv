`timescale 1ns / 1ps

module search_tb;

    logic       rst_n = 1'b0;
    logic       ref_log = 1'b0, div8 = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_address = 3'd0;
    logic [7:0] reg_write_data = 8'd0;

    logic [2:0] band;
    logic [3:0] inj;
    logic [1:0] icp;
    logic       hold, pd, rstb, clk78, locked, cal_fail;
    logic [7:0] reg_read_data;

    trellis_logic dut (
        .rst_n(rst_n), .REF_LOG(ref_log), .DIV8(div8), .EARLY(1'b0), .LATE(1'b0),
        .VLOW(1'b0), .VHIGH(1'b0), .REFOK(1'b1),
        .BAND(band), .INJ(inj), .ICP(icp), .HOLD(hold), .PD(pd), .RSTB(rstb),
        .clk78(clk78), .reg_write(reg_write), .reg_address(reg_address),
        .reg_write_data(reg_write_data), .reg_read_data(reg_read_data),
        .locked(locked), .cal_fail(cal_fail)
    );

    // DIV8 toggles every four periods of the ring at the band's frequency
    real half_period [0:7];
    real mhz [0:7];

    always #3.2 ref_log = !ref_log;

    // BAND is unknown until the first clock edges of reset
    real half;

    initial begin
        for (int b = 0; b < 8; b++)
            half_period[b] = 6.4;
        forever begin
            half = $isunknown(band) ? 6.4 : half_period[band];
            #(half) div8 = !div8;
        end
    end

    string path;
    int    file, found, index;
    time   start;

    initial begin
        if (!$value$plusargs("tables=%s", path)) begin
            $display("search_tb: no +tables=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("search_tb: cannot open %s", path);
            $finish;
        end

        // one table of eight band frequencies in MHz a line
        index = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%f %f %f %f %f %f %f %f\n", mhz[0], mhz[1], mhz[2], mhz[3],
                            mhz[4], mhz[5], mhz[6], mhz[7]);
            if (found != 8) begin
                $display("search_tb: table %0d unreadable", index);
                $finish;
            end
            for (int b = 0; b < 8; b++)
                half_period[b] = 4.0e3 / mhz[b];

            rst_n = 1'b0;
            #50 rst_n = 1'b1;
            start = $time;

            // the search ends when HOLD falls to acquire its band
            #100;
            while (hold && !cal_fail && $time - start < 10000)
                #10;
            if (!hold)
                $display("pick %0d %0d", index, band);
            else
                $display("no pick %0d", index);
            index++;
        end
        $display("tables %0d", index);
        $finish;
    end

endmodule
