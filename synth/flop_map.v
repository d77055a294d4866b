// SCE is held low, so the flop always loads D. SCD is tied low as well rather than to D, so the
// scan input adds no load on the data net and both scan pins share one tie-low net.
module \$_DFF_P_ (
  input  C,
  input  D,
  output Q
);
  sky130_fd_sc_hd__sdfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .Q(Q));
endmodule
