`timescale 1ns / 1ps

// Model harness: the decoder sets the code, a complex tone drives the RF input
module temra_model_tb;

  localparam real TIME_STEP = 100e-12;
  localparam real PI = 3.14159265358979323846;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  code;
  logic [3:0]  trim;
  logic [63:0] rot;
  logic [63:0] model_rot;
  logic [63:0] flip = '0;
  logic [63:0] unknown = '0;
  logic [63:0] floating = '0;
  bit          broken = 1'b0;
  real         rf_re = 0.0;
  real         rf_im = 0.0;
  real         bb_i, bb_q;
  real         sample_time;

  // decoder lines as the model sees them, for the tests of broken lines
  function automatic logic [63:0] break_lines(input logic [63:0] lines, input logic [63:0] flip,
                                              input logic [63:0] unknown,
                                              input logic [63:0] floating);
    break_lines = lines ^ flip;
    for (int index = 0; index < 64; index++)
      if (floating[index])
        break_lines[index] = 1'bz;
      else if (unknown[index])
        break_lines[index] = 1'bx;
  endfunction

  assign model_rot = broken ? break_lines(rot, flip, unknown, floating) : rot;

  temra_decoder decoder (
      .clk(clk), .rst_n(rst_n), .en(1'b1), .mute(1'b0), .code(code), .rot(rot)
  );

  temra_model #(.TIME_STEP(TIME_STEP)) model (
      .rf_re(rf_re), .rf_im(rf_im), .rot(model_rot), .trim(trim), .bb_i(bb_i), .bb_q(bb_q)
  );

  always #5 clk = !clk;

  initial begin
    int code_value, trim_value, channel, first, last;
    real tone, settling, window, phase, break_time;
    string samples;

    // run settings
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
      $fatal(1, "temra_model_tb: +code=0..15 is missing or out of range");
    if (!$value$plusargs("trim=%d", trim_value) || trim_value < 0 || trim_value > 15)
      $fatal(1, "temra_model_tb: +trim=0..15 is missing or out of range");
    if (!$value$plusargs("tone=%f", tone) || tone == 0)
      $fatal(1, "temra_model_tb: +tone=HZ is missing or zero");
    if (!$value$plusargs("settling=%f", settling) || !(settling > 0))
      $fatal(1, "temra_model_tb: +settling=SECONDS is missing or not above 0");
    if (!$value$plusargs("window=%f", window) || !(window > 0))
      $fatal(1, "temra_model_tb: +window=SECONDS is missing or not above 0");
    if (!$value$plusargs("samples=%s", samples))
      $fatal(1, "temra_model_tb: +samples=PATH is missing");

    // Lines inverted, unknown or floating on their way to the model, from +break_ns on
    if ($value$plusargs("flip=%h", flip) && $isunknown(flip))
      $fatal(1, "temra_model_tb: +flip=HEX is garbled");
    if ($value$plusargs("unknown=%h", unknown) && $isunknown(unknown))
      $fatal(1, "temra_model_tb: +unknown=HEX is garbled");
    if ($value$plusargs("floating=%h", floating) && $isunknown(floating))
      $fatal(1, "temra_model_tb: +floating=HEX is garbled");
    if (!$value$plusargs("break_ns=%f", break_time))
      break_time = 0.0;
    if (!(break_time >= 0))
      $fatal(1, "temra_model_tb: +break_ns=NS is negative");

    code = code_value[3:0];
    trim = trim_value[3:0];
    first = $rtoi(settling / TIME_STEP + 0.5);
    last = first + $rtoi(window / TIME_STEP + 0.5) - 1;

    channel = $fopen(samples, "w");
    if (channel == 0)
      $fatal(1, "temra_model_tb: cannot write %s", samples);
    $fdisplay(channel, "time u_re u_im bb_i bb_q");

    fork
      // The model stops on unknown lines, so reset falls ahead of its first step at 100 ps
      // and loads code 0's lines. The code is taken at the first clock edge after reset.
      begin
        #0.05 rst_n = 1'b0;
        #11.95 rst_n = 1'b1;
      end

      if (break_time > 0 || flip != 0 || unknown != 0 || floating != 0)
        #(break_time) broken = 1'b1;

      // Tone u = v_inc exp(j 2 pi f t), t from the start of the run. The model reads v_inc at
      // time 0 and takes no input before its first step, so the tone starts there.
      for (int step = 1; step <= last; step++) begin
        #(TIME_STEP * 1e9);
        phase = 2.0 * PI * tone * step * TIME_STEP;
        rf_re = model.v_inc * $cos(phase);
        rf_im = model.v_inc * $sin(phase);
        sample_time = step * TIME_STEP;
        if (step >= first)
          $fstrobe(channel, "%.12e %.12e %.12e %.12e %.12e",
                   sample_time, rf_re, rf_im, bb_i, bb_q);
      end
    join

    // the last strobe is written at the end of its own time step
    #(TIME_STEP * 1e9);
    $fclose(channel);
    $finish;
  end

endmodule
