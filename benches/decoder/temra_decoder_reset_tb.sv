`timescale 1ns / 1ps

// Reset test: from unknown inputs, then mid-run with the clock stopped
module temra_decoder_reset_tb;

  // every slice at rotation 0
  localparam logic [63:0] CODE_ZERO_LINES = {16{4'b0001}};

  // every slice away from rotation 0
  localparam logic [3:0] RUNNING_CODE = 4'd10;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [3:0]  code = 4'bx;
  logic [63:0] rot;

  int unknowns = 0;
  int mismatches = 0;

  temra_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .rot(rot));

  task automatic compare(input string label);
    for (int line = 0; line < 64; line++)
      if ($isunknown(rot[line])) begin
        unknowns++;
        $display("unknown rot[%0d] %b, %s", line, rot[line], label);
      end else if (rot[line] !== CODE_ZERO_LINES[line]) begin
        mismatches++;
        $display("mismatch rot[%0d] %b, not %b, %s", line, rot[line], CODE_ZERO_LINES[line],
                 label);
      end
  endtask

  initial begin
    // no clock edge at all
    #5 rst_n = 1'b0;
    #5 compare("reset held from unknown inputs");

    // out of reset, one clock edge at the running code, then the clock held low
    clk = 1'b0;
    code = RUNNING_CODE;
    #2 rst_n = 1'b1;
    #3 clk = 1'b1;
    #5 clk = 1'b0;
    #2;
    for (int slice = 0; slice < 16; slice++)
      if (rot[4*slice +: 4] === CODE_ZERO_LINES[4*slice +: 4])
        $fatal(1, "slice %0d kept code 0's lines after code %0d was clocked in", slice,
               RUNNING_CODE);

    // The reset is asynchronous, so the lines are read 1 ps after it.
    #3 rst_n = 1'b0;
    #0.001 compare($sformatf("reset asserted at code %0d with the clock stopped", RUNNING_CODE));

    $display("reset_unknowns=%0d", unknowns);
    $display("reset_mismatches=%0d", mismatches);
    $finish;
  end

endmodule
