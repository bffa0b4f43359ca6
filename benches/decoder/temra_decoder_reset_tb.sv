`timescale 1ns / 1ps

// Reset test: unknown code and clock, no clock edge, then reset asserted
module temra_decoder_reset_tb;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [3:0]  code = 4'bx;
  logic [63:0] rot;

  temra_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .rot(rot));

  initial begin
    int unknowns;

    unknowns = 0;
    #5 rst_n = 1'b0;
    #5;
    for (int line = 0; line < 64; line++)
      if ($isunknown(rot[line])) begin
        unknowns++;
        $display("unknown rot[%0d] %b", line, rot[line]);
      end
    $display("reset_unknowns=%0d", unknowns);
    $finish;
  end

endmodule
