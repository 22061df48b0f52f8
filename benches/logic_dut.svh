// ----------------------------------------------------------------------------
// logic_dut.svh : search logic under test, placed in each logic testbench
// ----------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       vco_clk;
    logic [5:0] code;
    logic       coarse, done, error, kick;

    frost_search dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .vco_clk (vco_clk),
        .code    (code),
        .coarse  (coarse),
        .done    (done),
        .error   (error),
        .kick    (kick)
    );
