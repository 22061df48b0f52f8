// ----------------------------------------------------------------------------
// frost_search_cosim.sv : search logic with one input and one output vector
// ----------------------------------------------------------------------------
// vlnggen orders the ports of the top module its own way, so the d_cosim
// instance sees one vector each way. Both are listed MSB first on its pins.

module frost_search_cosim (
    input  logic [3:0] in,    // {vco_clk, enable, rst_n, clk}
    output logic [9:0] out    // {error, kick, done, coarse, code[5:0]}
);

    frost_search search (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .enable  (in[2]),
        .vco_clk (in[3]),
        .code    (out[5:0]),
        .coarse  (out[6]),
        .done    (out[7]),
        .kick    (out[8]),
        .error   (out[9])
    );

endmodule
