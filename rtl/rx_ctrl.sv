// Trim, offset-loop and power-down register of juniper-rx, written from the link chip's register bus.
`timescale 1ns / 1ps

module rx_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [5:0] cfg_wdata,   // [2:0] trim code, [3] dcoc_en, [4] pd, [5] hl
    output logic [5:0] cfg_rdata,
    output logic [2:0] trim,
    output logic       dcoc_en,
    output logic       pd,
    output logic       hl
);

    localparam logic [2:0] TRIM_RESET = 3'd4;

    // RESET SYNCHRONIZER
    // rst_n is asserted at once and released on the second rising edge after it rises. The clock
    // tree reaches the register later than rst_n does, so a raw release near an edge could still
    // let that edge take a write.
    logic rst_meta;
    logic rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // REGISTER
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            trim    <= TRIM_RESET;
            dcoc_en <= 1'b1;
            pd      <= 1'b0;
            hl      <= 1'b0;
        end else if (cfg_we) begin
            trim    <= cfg_wdata[2:0];
            dcoc_en <= cfg_wdata[3];
            pd      <= cfg_wdata[4];
            hl      <= cfg_wdata[5];
        end
    end

    assign cfg_rdata = {hl, pd, dcoc_en, trim};

endmodule
