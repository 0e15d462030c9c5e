`timescale 1ns/1ps

module code_decoder_reset_tb;

  localparam int SETTLE_NS = 2;
  localparam int SAMPLES = 10;

  wire [63:0] sel;                // sel of code k at bits 8k+7 to 8k
  logic [63:0] seen_unknown = '0;
  int checked = 0;
  int unknown_outputs = 0;

  // STATIC CODE DRIVE
  // One instance per code, each with its pins driven from time zero as the analog benches do,
  // so that every code is seen straight from power-up.
  for (genvar value = 0; value < 8; value++) begin : power_up
    wire [2:0] code = value;
    code_decoder dut (.code(code), .sel(sel[8*value +: 8]));
  end

  initial begin
    #SETTLE_NS;
    repeat (SAMPLES) begin
      for (int index = 0; index < 64; index++)
        if (sel[index] !== 1'b0 && sel[index] !== 1'b1 && !seen_unknown[index]) begin
          seen_unknown[index] = 1'b1;
          $display("unknown: code %0d sel[%0d] %b at %0d ns", index / 8, index % 8, sel[index], $time);
        end
      #1;
    end

    for (int index = 0; index < 64; index++) begin
      checked++;
      unknown_outputs += seen_unknown[index];
    end

    $display("code_decoder_reset_tb: checked=%0d unknown_outputs=%0d", checked, unknown_outputs);
    $finish;
  end

endmodule
