/* Netlist in the form Yosys writes, with two gates and two flops */

module gated(clk, rst_n, load, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input load;
  wire load;
  input [1:0] din;
  wire [1:0] din;
  output [1:0] dout;
  wire [1:0] dout;
  wire gclk;
  wire gclk_1;
  wire bit0_n;
  wire bit1_n;
  sg13g2_lgcp_1 icg (
    .CLK(clk),
    .GATE(load),
    .GCLK(gclk)
  );
  sg13g2_lgcp_1 icg_1 (
    .CLK(clk),
    .GATE(load),
    .GCLK(gclk_1)
  );
  sg13g2_dfrbp_2 bit0 (
    .CLK(gclk),
    .D(din[0]),
    .Q(dout[0]),
    .Q_N(bit0_n),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 bit1 (
    .CLK(gclk_1),
    .D(din[1]),
    .Q(dout[1]),
    .Q_N(bit1_n),
    .RESET_B(rst_n)
  );
endmodule
