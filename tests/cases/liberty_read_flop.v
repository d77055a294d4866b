module top (clk, d, scd, sce, q);
  input clk, d, scd, sce;
  output q;

  sky130_fd_sc_hd__sdfxtp_1 flop (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q));
endmodule
