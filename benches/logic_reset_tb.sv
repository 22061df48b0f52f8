// ----------------------------------------------------------------------------
// logic_reset_tb.sv : outputs of the search logic known after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    `include "logic_dut.svh"

    // clocks
    initial begin
        clk = 1'b0;
        forever #20.0 clk = ~clk;
    end

    initial begin
        vco_clk = 1'b0;
        #0.3;
        forever #2.4 vco_clk = ~vco_clk;
    end

    // unknown output bits
    function automatic int unknown_bits();
        logic [9:0] outputs;
        int         total = 0;
        outputs = {error, kick, done, coarse, code};
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) total++;
        return total;
    endfunction

    int unknown_outputs = 0;

    task automatic sample(input string when);
        $display("  %-36s error %b kick %b done %b coarse %b code %b", when, error, kick, done, coarse, code);
        unknown_outputs += unknown_bits();
    endtask

    // The flops start unknown, which shows that the checks below can see it.
    initial begin
        rst_n  = 1'b1;
        enable = 1'b0;
        #110.0;
        $display("  %-36s error %b kick %b done %b coarse %b code %b", "before reset", error, kick, done, coarse, code);
        $display("unknown_before_reset = %0d", unknown_bits());

        rst_n = 1'b0;
        #1.0;
        sample("reset asserted, no clock edge yet");
        #200.0;
        sample("reset held for five clocks");

        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1.0;
        sample("five clocks after reset, enable low");
        repeat (100) @(posedge clk);
        #1.0;
        sample("100 clocks after reset, enable low");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
