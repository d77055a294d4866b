module small (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       sel,
  output wire [3:0] y
);
  wire [3:0] sum = a + b;
  wire [3:0] difference = a ^ b;
  wire [3:0] next = sel ? sum : difference;

  // a register stage on next goes here once a flip-flop is characterised
  assign y = next;
endmodule
