`timescale 1ns/1ps

module code_decoder_tb;

  localparam int SETTLE_NS = 5;

  logic [2:0] code;
  wire  [7:0] sel;
  int checks = 0;
  int failures = 0;

  code_decoder dut (.code(code), .sel(sel));

  // REFERENCE MODEL
  function automatic logic [7:0] expected_sel(input logic [2:0] value);
    logic [7:0] onehot;
    for (int line = 0; line < 8; line++)
      onehot[line] = (value == line);
    return onehot;
  endfunction

  task automatic apply(input logic [2:0] value);
    code = value;
    #SETTLE_NS;
    checks++;
    if (sel !== expected_sel(value)) begin
      failures++;
      $display("mismatch: code %0d sel %b expected %b", value, sel, expected_sel(value));
    end
  endtask

  initial begin
    // EVERY CODE
    for (int value = 0; value < 8; value++)
      apply(value);

    // EVERY ORDERED PAIR
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) begin
        apply(from);
        apply(to);
      end

    $display("code_decoder_tb: checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
