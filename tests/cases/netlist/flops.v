module hold(clk, d, rb, sb, q, r);
  input clk;
  input d;
  input rb;
  input sb;
  output q;
  output r;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(rb)
  );
  sky130_fd_sc_hd__dfstp_1 _2_ (
    .SET_B(sb),
    .CLK(clk),
    .D(q),
    .Q(r)
  );
endmodule
