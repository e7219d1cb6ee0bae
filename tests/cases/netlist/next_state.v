module count(clk, rb, q);
  input clk;
  input rb;
  output q;
  wire _1_;
  sky130_fd_sc_hd__clkinv_1 _2_ (
    .A(q),
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(_1_),
    .Q(q),
    .RESET_B(rb)
  );
endmodule
