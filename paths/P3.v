// P3: sdfxtp_1 CLK to Q, a21oi_1 (B1), fa_1 (A to SUM), mux2i_2 (S), to the D of a second sdfxtp_1;
// the capture flop has a clock port of its own
module P3 (clk, clk_capture, u1_D, u1_SCD, u1_SCE, u2_A1, u2_A2, u3_B, u3_CIN, u4_A0, u4_A1, u5_SCD, u5_SCE);
  input clk, clk_capture, u1_D, u1_SCD, u1_SCE, u2_A1, u2_A2, u3_B, u3_CIN, u4_A0, u4_A1, u5_SCD, u5_SCE;
  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__sdfxtp_1 u1 (.CLK(clk), .D(u1_D), .SCD(u1_SCD), .SCE(u1_SCE), .Q(n1));
  sky130_fd_sc_hd__a21oi_1 u2 (.A1(u2_A1), .A2(u2_A2), .B1(n1), .Y(n2));
  sky130_fd_sc_hd__fa_1 u3 (.A(n2), .B(u3_B), .CIN(u3_CIN), .COUT(), .SUM(n3));
  sky130_fd_sc_hd__mux2i_2 u4 (.A0(u4_A0), .A1(u4_A1), .S(n3), .Y(n4));
  sky130_fd_sc_hd__sdfxtp_1 u5 (.CLK(clk_capture), .D(n4), .SCD(u5_SCD), .SCE(u5_SCE), .Q());
endmodule
