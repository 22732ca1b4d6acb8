// Trim and offset-loop enable register of juniper-rx, written from the link chip's register bus.
`timescale 1ns / 1ps

module rx_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [3:0] cfg_wdata,   // [2:0] trim code, [3] dcoc_en
    output logic [3:0] cfg_rdata,
    output logic [2:0] trim,
    output logic       dcoc_en
);

    localparam logic [2:0] TRIM_RESET = 3'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= TRIM_RESET;
            dcoc_en <= 1'b1;
        end else if (cfg_we) begin
            trim    <= cfg_wdata[2:0];
            dcoc_en <= cfg_wdata[3];
        end
    end

    assign cfg_rdata = {dcoc_en, trim};

endmodule
