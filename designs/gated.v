// ----------------------------------------------------------------------
// gated.v    Load-enabled register bank for the clock gate
// ----------------------------------------------------------------------

module gated (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] din,
    output logic [3:0] dout
);

    // Yosys clockgate moves the load enable of all four bits into one
    // clock gate on clk.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dout <= '0;
        else if (load)
            dout <= din;

endmodule
