module frequency_counter (
    input  logic       div8,
    input  logic       div8_rst_n,
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] edges
);

    logic [7:0] rise_count, fall_count;
    logic [7:0] rise_gray, fall_gray;
    logic [7:0] rise_gray_sync, fall_gray_sync;

    // both edges of DIV8, so 32 clk78 cycles give 64 counts at 625 MHz
    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= rise_count + 8'd1;
            rise_gray  <= (rise_count + 8'd1) ^ ((rise_count + 8'd1) >> 1);
        end
    end

    always_ff @(negedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            fall_count <= '0;
            fall_gray  <= '0;
        end else begin
            fall_count <= fall_count + 8'd1;
            fall_gray  <= (fall_count + 8'd1) ^ ((fall_count + 8'd1) >> 1);
        end
    end

    synchronizer #(.WIDTH(8)) rise_sync (
        .clk(clk), .rst_n(rst_n), .d(rise_gray), .q(rise_gray_sync)
    );

    synchronizer #(.WIDTH(8)) fall_sync (
        .clk(clk), .rst_n(rst_n), .d(fall_gray), .q(fall_gray_sync)
    );

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edges <= '0;
        else
            edges <= gray_to_binary(rise_gray_sync) + gray_to_binary(fall_gray_sync);
    end

endmodule
