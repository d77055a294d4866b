// one NAND gate under the top name of synth/small.v, so a mapping of this tree's design is told
// apart from one of the repository's design
module adder_mux (
  input  a,
  input  b,
  output y
);
  assign y = ~(a & b);
endmodule
