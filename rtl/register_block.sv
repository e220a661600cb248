module register_block (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       write,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    output logic       enable,
    output logic       restart,
    output logic       band_override,
    output logic [2:0] override_band,
    output logic [2:0] beta_target,
    output logic [1:0] icp,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       vctrl_warning,
    input  logic       refok,
    input  logic [2:0] band,
    input  logic [3:0] state_code,
    input  logic [7:0] last_count
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] BETA    = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] ICP     = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;
    localparam logic [2:0] STATE   = 3'd5;
    localparam logic [2:0] COUNT   = 3'd6;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            restart       <= 1'b0;
            band_override <= 1'b0;
            override_band <= 3'd0;
            beta_target   <= 3'd2;
            icp           <= 2'd1;
        end else begin
            restart <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable        <= write_data[0];
                        band_override <= write_data[1];
                        restart       <= write_data[2];
                    end
                    BETA:    beta_target   <= write_data[2:0] > 3'd4 ? 3'd4 : write_data[2:0];
                    BAND:    override_band <= write_data[2:0];
                    ICP:     icp           <= write_data[1:0];
                    default: ;
                endcase
            end
        end
    end

    // reads, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL: read_data <= {5'd0, 1'b0, band_override, enable};
                BETA:    read_data <= {5'd0, beta_target};
                BAND:    read_data <= {5'd0, override_band};
                ICP:     read_data <= {6'd0, icp};
                STATUS:  read_data <= {1'b0, band, refok, vctrl_warning, cal_fail, locked};
                STATE:   read_data <= {4'd0, state_code};
                COUNT:   read_data <= last_count;
                default: read_data <= '0;
            endcase
        end
    end

endmodule
