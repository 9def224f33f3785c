// hf_ctrl reset test

`timescale 1ns/1ps

module tb_reset #(
    parameter int ROWS = 16
);

    logic        clk;
    logic        rst_n;
    logic        rd;
    logic [(ROWS == 64 ? 6 : 3):0] addr;
    logic        margin;
    logic        pgm;
    logic [2:0]  pcol;
    logic        recal;
    logic [7:0]  q;
    logic        q_rep;
    `include "hf_ctrl_dut.svh"

    localparam int OUTPUT_BITS = 8 + 1 + 1 + 1 + 6 + LOCAL_ROWS + 1 + SEGMENTS + 1 + 1 + 1 +
                                 SELECTS + 6 + 1;
    localparam int TRIALS = 16;

    int unknowns = 0;
    int samples = 0;
    int seed;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int count = 0;
        outputs = {dout, ready, cal_fail, busy, code, row, rep, rden, wwl, pre_off, extend, psel, cb,
                   red_fail};
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        count = unknown_bits();
        samples++;
        if (count != 0) begin
            unknowns += count;
            $display("FAIL reset_unknown: %0d unknown output bits %s", count, when);
        end
    endtask

    // Drive every input but the clock unknown
    task automatic inputs_unknown();
        rd = 1'bx;
        addr = 'x;
        margin = 1'bx;
        pgm = 1'bx;
        pcol = 3'bx;
        recal = 1'bx;
        q = 8'bx;
        q_rep = 1'bx;
    endtask

    // Drive every input but the clock at random
    task automatic inputs_random();
        rd = $random(seed);
        addr = $random(seed);
        margin = $random(seed);
        pgm = $random(seed);
        pcol = $random(seed);
        recal = $random(seed);
        q = $random(seed);
        q_rep = $random(seed);
    endtask

    initial begin
        seed = 20261;

        // Power up with everything unknown, then assert reset on a stopped clock
        clk = 1'bx;
        rst_n = 1'bx;
        inputs_unknown();
        #20;
        rst_n = 1'b0;
        #5;
        sample("in reset before the first clock edge");

        for (int trial = 0; trial < TRIALS; trial++) begin
            // Clock the controller in reset with unknown, then random, inputs
            rst_n = 1'b0;
            for (int cycle = 0; cycle < 4; cycle++) begin
                if (trial % 2 == 0 && cycle < 2)
                    inputs_unknown();
                else
                    inputs_random();
                clk = 1'b0;
                #50;
                clk = 1'b1;
                #1;
                sample($sformatf("in reset, trial %0d cycle %0d", trial, cycle));
                #49;
            end

            // Release reset between edges and run with random inputs
            clk = 1'b0;
            inputs_random();
            #20;
            rst_n = 1'b1;
            #30;
            for (int cycle = 0; cycle < 12; cycle++) begin
                clk = 1'b1;
                #1;
                if (cycle == 0)
                    sample($sformatf("at the first edge after release, trial %0d", trial));
                else if (cycle == 4 || cycle == 11)
                    sample($sformatf("%0d cycles after release, trial %0d", cycle, trial));
                #49;
                clk = 1'b0;
                inputs_random();
                #50;
            end

            // Assert reset mid-cycle from wherever the random run left the controller
            rst_n = 1'b0;
            #1;
            sample($sformatf("just after reset, trial %0d", trial));
        end

        $display("reset: %0d unknown output bits in %0d samples", unknowns, samples);
        $finish(0);
    end

endmodule
