module adder_mux (
  input  wire       clock,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       sel,
  input  wire [1:0] drive,
  output reg  [3:0] y,
  output wire       bus
);
  wire [3:0] sum = a + b;
  wire [3:0] exclusive = a ^ b;
  wire [3:0] next = sel ? sum : exclusive;

  always @(posedge clock)
    y <= next;

  // at most one bit of drive may be asserted
  assign bus = drive[0] ? sum[3] : 1'bz;
  assign bus = drive[1] ? exclusive[3] : 1'bz;
endmodule
