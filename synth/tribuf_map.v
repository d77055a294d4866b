// TE_B floats the output while high, so the enable of $_TBUF_ is inverted here and abc maps the
// inverter with the rest of the logic
module \$_TBUF_ (
  input  A,
  input  E,
  output Y
);
  wire released;

  \$_NOT_ invert (.A(E), .Y(released));
  sky130_fd_sc_hd__ebufn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(released), .Z(Y));
endmodule
