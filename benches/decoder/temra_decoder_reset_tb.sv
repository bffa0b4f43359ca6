`timescale 1ns / 1ps

// Reset test: from unknown inputs, then mid-run with the clock stopped in each mode
module temra_decoder_reset_tb;

  // every slice at rotation 0
  localparam logic [63:0] CODE_ZERO_LINES = {16{4'b0001}};

  // every slice away from rotation 0, running and in mute
  localparam logic [3:0] RUNNING_CODE = 4'd10;
  localparam logic [3:0] MUTE_CODE = 4'd5;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        mute = 1'bx;
  logic [3:0]  code = 4'bx;
  logic [63:0] rot;

  int unknowns = 0;
  int mismatches = 0;

  temra_decoder decoder (
      .clk(clk), .rst_n(rst_n), .en(en), .mute(mute), .code(code), .rot(rot)
  );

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

  // Out of reset, one clock edge with these inputs, then the clock held low and reset
  // asserted. The reset is asynchronous, so the lines are read 1 ps after it.
  task automatic reset_after(input logic [3:0] value, input logic enabled, input logic muted,
                             input string label);
    code = value;
    en = enabled;
    mute = muted;
    #2 rst_n = 1'b1;
    #3 clk = 1'b1;
    #5 clk = 1'b0;
    #2;
    for (int slice = 0; slice < 16; slice++)
      if (rot[4*slice +: 4] === CODE_ZERO_LINES[4*slice +: 4])
        $fatal(1, "slice %0d kept code 0's lines after %s was clocked in", slice, label);

    #3 rst_n = 1'b0;
    #0.001 compare($sformatf("reset asserted %s with the clock stopped", label));
    #1;
  endtask

  initial begin
    // no clock edge at all
    #5 rst_n = 1'b0;
    #5 compare("reset held from unknown inputs");

    clk = 1'b0;
    reset_after(RUNNING_CODE, 1'b1, 1'b0, $sformatf("at code %0d", RUNNING_CODE));
    reset_after(RUNNING_CODE, 1'b0, 1'b0, $sformatf("in power-down at code %0d", RUNNING_CODE));
    reset_after(MUTE_CODE, 1'b1, 1'b1, $sformatf("in mute at code %0d", MUTE_CODE));

    $display("reset_unknowns=%0d", unknowns);
    $display("reset_mismatches=%0d", mismatches);
    $finish;
  end

endmodule
