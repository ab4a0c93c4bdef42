// ----------------------------------------------------------------------
// pipeline.v    Flop, logic and a borrowing latch pair
// ----------------------------------------------------------------------

module pipeline (
    input  logic clk,
    input  logic rst_n,
    input  logic din,
    input  logic enable,
    output logic dout
);

    logic launch;
    logic stage;
    logic late;
    logic borrow;

    // launch flop
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            launch <= 1'b0;
        else
            launch <= din;

    // stage logic
    assign stage = launch & enable;

    // The buffer is instantiated because abc would never place one. It
    // lengthens the path so that the data reaches the latch after it opens.
    sg13g2_buf_1 delay (.A(stage), .X(late));

    // borrowing latch, open while clk is low
    always_latch
        if (!clk)
            borrow = late;

    // capture latch, open while clk is high
    always_latch
        if (clk)
            dout = borrow;

endmodule
