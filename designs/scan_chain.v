// ----------------------------------------------------------------------
// scan_chain.v    Three scan flops chained through SCD
// ----------------------------------------------------------------------

module scan_chain (clk, rst_n, set_n, scan_enable, scan_in, d, q);
  input        clk, rst_n, set_n, scan_enable, scan_in;
  input  [2:0] d;
  output [2:0] q;
  wire   [2:0] q_n;

  sg13g2_sdfbbp_1 ff0 (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .Q_N(q_n[0]),
    .RESET_B(rst_n),
    .SCD(scan_in),
    .SCE(scan_enable),
    .SET_B(set_n)
  );

  sg13g2_sdfbbp_1 ff1 (
    .CLK(clk),
    .D(d[1]),
    .Q(q[1]),
    .Q_N(q_n[1]),
    .RESET_B(rst_n),
    .SCD(q[0]),
    .SCE(scan_enable),
    .SET_B(set_n)
  );

  sg13g2_sdfbbp_1 ff2 (
    .CLK(clk),
    .D(d[2]),
    .Q(q[2]),
    .Q_N(q_n[2]),
    .RESET_B(rst_n),
    .SCD(q[1]),
    .SCE(scan_enable),
    .SET_B(set_n)
  );
endmodule
