module top (a, a1, a2, b1, y, z);
  input a, a1, a2, b1;
  output y, z;

  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(y));
  sky130_fd_sc_hd__a21oi_1 and_or (.A1(a1), .A2(a2), .B1(b1), .Y(z));
endmodule
