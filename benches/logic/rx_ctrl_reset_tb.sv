// Reset test of rx_ctrl: counts the output bits left unknown after reset, from power-up and from operation.
`timescale 1ns / 1ps

module rx_ctrl_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       cfg_we;
    logic [5:0] cfg_wdata;
    logic [5:0] cfg_rdata;
    logic [2:0] trim;
    logic       dcoc_en;
    logic       pd;
    logic       hl;

    integer unknown = 0;
    integer samples = 0;

    rx_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cfg_we(cfg_we), .cfg_wdata(cfg_wdata),
        .cfg_rdata(cfg_rdata), .trim(trim), .dcoc_en(dcoc_en), .pd(pd), .hl(hl)
    );

    // OUTPUT COUNT
    task automatic sample(input string when);
        logic [11:0] outputs;
        outputs = {cfg_rdata, trim, dcoc_en, pd, hl};
        for (int i = 0; i < 12; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown = unknown + 1;
        samples = samples + 1;
        $display("# %-28s cfg_rdata %b trim %b dcoc_en %b pd %b hl %b", when, cfg_rdata, trim, dcoc_en, pd, hl);
    endtask

    task automatic cycles(input integer count);
        repeat (count) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        // POWER-UP
        // every input unknown until reset is asserted; the clock is unknown too
        clk = 1'bx;
        rst_n = 1'bx;
        cfg_we = 1'bx;
        cfg_wdata = 6'bxxxxxx;
        #5 rst_n = 1'b0;
        #1 sample("reset, inputs unknown");

        // the clock starts while reset is held and the bus is still unknown
        clk = 1'b0;
        cycles(3);
        sample("reset, clock running");

        // RELEASE
        // write enable low; the data stays unknown, which a disabled write must not take
        cfg_we = 1'b0;
        #2 rst_n = 1'b1;
        cycles(3);
        sample("released, data unknown");

        // RESET FROM OPERATION
        cfg_wdata = 6'b010011;
        cfg_we = 1'b1;
        cycles(1);
        cfg_we = 1'b0;
        sample("written");
        #3 rst_n = 1'b0;
        #1 sample("reset mid-cycle, clock low");
        cycles(2);
        #2 rst_n = 1'b1;
        cycles(2);
        sample("released again");

        // a write held over reset must give way to it
        cfg_wdata = 6'b101010;
        cfg_we = 1'b1;
        #5 clk = 1'b1;
        #1 rst_n = 1'b0;
        #1 sample("reset with the clock high");
        #3 clk = 1'b0;
        cycles(2);
        sample("reset, write held");

        // RELEASE NEAR A CLOCK EDGE
        // A write of unknown data stands on the first two edges after each release, which the
        // synchronizer must keep from the register.
        cfg_wdata = 6'bxxxxxx;
        #5 clk = 1'b1;
        #0.05 rst_n = 1'b1;
        #4.95 clk = 1'b0;
        cycles(2);
        cfg_we = 1'b0;
        cycles(1);
        sample("released 50 ps after an edge");

        rst_n = 1'b0;
        cfg_we = 1'b1;
        cycles(2);
        #4.95 rst_n = 1'b1;
        #0.05 clk = 1'b1;
        #5 clk = 1'b0;
        cycles(1);
        cfg_we = 1'b0;
        cycles(1);
        sample("released 50 ps before an edge");

        $display("# samples %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
