module hold(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
endmodule
