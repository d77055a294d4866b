// P5: sdfxtp_1 CLK to Q, to the SCD of a second sdfxtp_1 with SCE high; the capture flop has a
// clock port of its own
module P5 (clk, clk_capture, u1_D, u1_SCD, u1_SCE, u2_D, u2_SCE);
  input clk, clk_capture, u1_D, u1_SCD, u1_SCE, u2_D, u2_SCE;
  wire n1;

  sky130_fd_sc_hd__sdfxtp_1 u1 (.CLK(clk), .D(u1_D), .SCD(u1_SCD), .SCE(u1_SCE), .Q(n1));
  sky130_fd_sc_hd__sdfxtp_1 u2 (.CLK(clk_capture), .D(u2_D), .SCD(n1), .SCE(u2_SCE), .Q());
endmodule
