module adder_mux (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       sel,
  output wire [3:0] y
);
  wire [3:0] sum = a + b;
  wire [3:0] exclusive = a ^ b;
  wire [3:0] next = sel ? sum : exclusive;

  // a register stage on next goes here once a flip-flop is characterised
  assign y = next;
endmodule
