// rx_ctrl for d_cosim, its register bus and outputs gathered into one input and one output vector.
`timescale 1ns / 1ps

// d_cosim groups ports by direction and vlnggen reorders them, so every pin rides in one of two vectors
// whose bit order is fixed here. The first node of a vector in the deck is its most significant bit.
module rx_ctrl_cosim (
    input  logic [8:0]  bus,        // clk, rst_n, cfg_we, cfg_wdata[5:0]
    output logic [11:0] pins        // cfg_rdata[5:0], trim[2:0], dcoc_en, pd, hl
);

    rx_ctrl ctrl (
        .clk(bus[8]), .rst_n(bus[7]), .cfg_we(bus[6]), .cfg_wdata(bus[5:0]),
        .cfg_rdata(pins[11:6]), .trim(pins[5:3]), .dcoc_en(pins[2]), .pd(pins[1]), .hl(pins[0])
    );

endmodule
