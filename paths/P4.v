// P4: ebufn_4 enabled by TE_B onto a bus shared with a second, disabled ebufn_4, then buf_8
module P4 (te_b, out, u1_A, u2_A, u2_TE_B);
  input te_b, u1_A, u2_A, u2_TE_B;
  output out;
  wire bus;

  sky130_fd_sc_hd__ebufn_4 u1 (.A(u1_A), .TE_B(te_b), .Z(bus));
  sky130_fd_sc_hd__ebufn_4 u2 (.A(u2_A), .TE_B(u2_TE_B), .Z(bus));
  sky130_fd_sc_hd__buf_8 u3 (.A(bus), .X(out));
endmodule
