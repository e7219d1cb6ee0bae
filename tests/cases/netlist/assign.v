module pair(a, y);
  input a;
  output y;
  assign y = a;
  sky130_fd_sc_hd__clkinv_1 _2_ (
    .A(a),
    .Y(y)
  );
endmodule
