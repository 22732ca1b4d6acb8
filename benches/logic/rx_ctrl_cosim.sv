// rx_ctrl for d_cosim, its register bus and outputs gathered into one input and one output vector.
`timescale 1ns / 1ps

// d_cosim groups ports by direction and vlnggen reorders them, so every pin rides in one of two vectors
// whose bit order is fixed here. The first node of a vector in the deck is its most significant bit.
module rx_ctrl_cosim (
    input  logic [6:0] bus,         // clk, rst_n, cfg_we, cfg_wdata[3:0]
    output logic [7:0] pins         // cfg_rdata[3:0], trim[2:0], dcoc_en
);

    rx_ctrl ctrl (
        .clk(bus[6]), .rst_n(bus[5]), .cfg_we(bus[4]), .cfg_wdata(bus[3:0]),
        .cfg_rdata(pins[7:4]), .trim(pins[3:1]), .dcoc_en(pins[0])
    );

endmodule
