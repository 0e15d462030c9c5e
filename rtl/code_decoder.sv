// Gain-code decoder from the three static code pins to a one-hot select bus.
module code_decoder (
  input  logic [2:0] code,
  output logic [7:0] sel
);

  assign sel = 8'd1 << code;

endmodule
