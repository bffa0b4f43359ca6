`timescale 1ns / 1ps

// Self-checking decoder bench, with the decoder driving the real-number model
module temra_decoder_tb;

  localparam real TIME_STEP = 100e-12;
  localparam real STEP_NS = TIME_STEP * 1e9;
  localparam real PI = 3.14159265358979323846;
  localparam real TONE = 10e6;
  localparam int TRIM = 7;

  // The code moves 2 ns after a clock edge, so its lines are due 8 ns later. The output is
  // read over one tone period once the pole (about 4 ns) has settled for 60 ns.
  localparam real SETTLING_NS = 60.0;
  localparam int WINDOW_STEPS = 1000;

  // A slice counted at the wrong rotation moves |z| by 0.78% at the least, at the 45 degree
  // step where (8, 8) becomes (9, 7) or (7, 9), and a slice whose lines are not one-hot moves
  // it by 6%. The model is exact arithmetic, so the measured ratio to code 0 must match the
  // law with the model's own loading to 0.2% and 0.5 degree, which every such slip breaks.
  localparam real MAGNITUDE_TOLERANCE = 0.002;
  localparam real PHASE_TOLERANCE = 0.5;
  localparam real HALF_STEP = 11.25;

  // Every rotation group must centre on the middle of the row, so that a gradient along it
  // does not tilt one group against another.
  localparam real MIDDLE = 7.5;
  localparam real CENTROID_TOLERANCE = 0.25;

  // In mute and in power-down the model's drive is exactly zero, so the window holds only the
  // decay of the state left at the mode change, far below these limits. Mute is held to the
  // element's own row, and power-down, where no slice is on, to much less.
  localparam real MUTE_LIMIT_DB = -30.0;
  localparam real OFF_LIMIT_DB = -60.0;

  // Power-down must leave the load alone on the node, so the output decays with
  // R_BB (C_0 + k C_u + C_x) and not with the array's admittance still on it.
  localparam real DECAY_NS = 10.0;
  localparam real DECAY_TOLERANCE = 0.01;

  // reset asserted mid-run at this code, where every slice is away from rotation 0
  localparam int RESET_CODE = 10;

  // slices advanced by steps 0 to 3
  function automatic int advance(input int value);
    case (value % 4)
      0: return 0;
      1: return 5;
      2: return 8;
      default: return 11;
    endcase
  endfunction

  // Order in which the slices take rotation q + 1, typed from the design and not shared
  // with the decoder. Groups of 5, 8 and 11 centre on 7.4, 7.5 and 7.55.
  int order [16] = '{3, 12, 6, 9, 7, 8, 0, 15, 4, 5, 14, 1, 2, 10, 11, 13};

  // Mute split, typed from the design: the first group stays at rotation q and the second
  // turns to q + 2. Both centre on 7.5.
  int mute_stay [8] = '{0, 3, 4, 7, 8, 11, 12, 15};
  int mute_turn [8] = '{1, 2, 5, 6, 9, 10, 13, 14};

  logic        clk = 1'b0;
  logic        clock_enabled = 1'b1;
  logic        rst_n;
  logic        en;
  logic        mute;
  logic [3:0]  code = RESET_CODE;
  logic [3:0]  trim = TRIM;
  logic [63:0] rot;
  real         rf_re = 0.0;
  real         rf_im = 0.0;
  real         bb_i, bb_q;

  int          failures = 0;
  int          changes = 0;
  realtime     change_time;
  real         zero_re, zero_im;

  temra_decoder decoder (
      .clk(clk), .rst_n(rst_n), .en(en), .mute(mute), .code(code), .rot(rot)
  );

  temra_model #(.TIME_STEP(TIME_STEP)) model (
      .rf_re(rf_re), .rf_im(rf_im), .rot(rot), .trim(trim), .bb_i(bb_i), .bb_q(bb_q)
  );

  // A stopped clock stays low, and restarts on the same 5 ns grid.
  always #5
    if (clock_enabled || clk)
      clk = !clk;

  always @(rot) begin
    changes++;
    change_time = $realtime;
  end

  // tone u = v_inc exp(j 2 pi f t), from the model's first step after time 0
  initial begin
    int step;
    real phase;

    step = 0;
    forever begin
      #(STEP_NS);
      step++;
      phase = 2.0 * PI * TONE * step * TIME_STEP;
      rf_re = model.v_inc * $cos(phase);
      rf_im = model.v_inc * $sin(phase);
    end
  end

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  function automatic real wrap(input real degrees);
    real value = degrees;
    while (value > 180.0)
      value -= 360.0;
    while (value <= -180.0)
      value += 360.0;
    return value;
  endfunction

  function automatic real degrees_of(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // lines of every slice for one code and mode, from the bench's own order and mute split
  function automatic logic [63:0] expected_lines(input int value, input bit enabled = 1'b1,
                                                 input bit muted = 1'b0);
    int advanced = advance(value);
    int quadrant = value / 4;
    int rotation;

    expected_lines = '0;
    if (!enabled)
      return expected_lines;
    if (muted) begin
      foreach (mute_stay[index])
        expected_lines[4 * mute_stay[index] + quadrant] = 1'b1;
      foreach (mute_turn[index])
        expected_lines[4 * mute_turn[index] + (quadrant + 2) % 4] = 1'b1;
      return expected_lines;
    end
    for (int position = 0; position < 16; position++) begin
      rotation = (quadrant + (position < advanced ? 1 : 0)) % 4;
      expected_lines[4 * order[position] + rotation] = 1'b1;
    end
  endfunction

  // One-hot lines for every slice, the slices at each rotation and the centre of each
  // group, then every line against the bench's own order or mute split
  task automatic check_lines(input int value, input bit muted, input string label);
    int counts [4];
    int sums [4];
    int wanted [4];
    int quadrant = value / 4;
    int advanced = advance(value);
    logic [3:0] lines;
    logic [63:0] expected;
    real centroid;
    string misplaced;

    counts = '{0, 0, 0, 0};
    sums = '{0, 0, 0, 0};
    for (int slice = 0; slice < 16; slice++) begin
      lines = rot[4*slice +: 4];
      if ($isunknown(lines) || $countones(lines) != 1)
        fail($sformatf("%s: slice %0d lines %b are not one-hot", label, slice, lines));
      else
        for (int r = 0; r < 4; r++)
          if (lines[r]) begin
            counts[r]++;
            sums[r] += slice;
          end
    end

    wanted = '{0, 0, 0, 0};
    if (muted) begin
      wanted[quadrant] += 8;
      wanted[(quadrant + 2) % 4] += 8;
    end else begin
      wanted[quadrant] += 16 - advanced;
      wanted[(quadrant + 1) % 4] += advanced;
    end
    for (int r = 0; r < 4; r++) begin
      if (counts[r] != wanted[r])
        fail($sformatf("%s: %0d slices at rotation %0d, not %0d", label, counts[r], r, wanted[r]));
      if (counts[r] > 0) begin
        centroid = real'(sums[r]) / counts[r];
        if (!($abs(centroid - MIDDLE) <= CENTROID_TOLERANCE))
          fail($sformatf("%s: slices at rotation %0d centre on %.3f, more than %.2f from %.1f",
                         label, r, centroid, CENTROID_TOLERANCE, MIDDLE));
      end
    end

    expected = expected_lines(value, 1'b1, muted);
    misplaced = "";
    for (int slice = 0; slice < 16; slice++)
      if (rot[4*slice +: 4] !== expected[4*slice +: 4])
        misplaced = {misplaced, $sformatf(" %0d", slice)};
    if (misplaced != "" && muted)
      fail($sformatf("%s: slices out of the mute split:%s", label, misplaced));
    else if (misplaced != "")
      fail($sformatf("%s: slices out of the interleaved order:%s", label, misplaced));
  endtask

  // every line low in power-down
  task automatic check_off(input string label);
    string raised = "";

    for (int line = 0; line < 64; line++)
      if (rot[line] !== 1'b0)
        raised = {raised, $sformatf(" rot[%0d]=%b", line, rot[line])};
    if (raised != "")
      fail($sformatf("%s: lines not low in power-down:%s", label, raised));
  endtask

  task automatic check_state(input int value, input bit enabled, input bit muted,
                             input string label);
    if (enabled)
      check_lines(value, muted, label);
    else
      check_off(label);
  endtask

  // +10 MHz term of y over one tone period, starting at a step instant. Each step's output is
  // read halfway through the step, after the model has moved it.
  task automatic measure(output real y_re, output real y_im);
    int first = $rtoi($realtime / STEP_NS + 0.5);
    real phase;

    y_re = 0.0;
    y_im = 0.0;
    for (int step = 0; step < WINDOW_STEPS; step++) begin
      #(STEP_NS / 2.0);
      phase = 2.0 * PI * TONE * (first + step) * TIME_STEP;
      y_re += bb_i * $cos(phase) + bb_q * $sin(phase);
      y_im += bb_q * $cos(phase) - bb_i * $sin(phase);
      #(STEP_NS / 2.0);
    end
    y_re /= WINDOW_STEPS;
    y_im /= WINDOW_STEPS;
  endtask

  // Y_A(m, f) + Y_L(k, f) for code m, from the model's own parameters
  task automatic node_admittance(input int value, output real re, output real im);
    int advanced = advance(value);
    real load = ((16 - advanced) ** 2 + advanced ** 2) / 256.0;

    re = model.ys_re + model.yc_re * load + 1.0 / model.r_bb;
    im = TONE / model.f_probe * (model.ys_im + model.yc_im * load)
         + 2.0 * PI * TONE * (model.c_0 + TRIM * model.c_u + model.c_x);
  endtask

  // Y(m) / Y(0) against the law and against the law with the model's loading
  task automatic check_output(input int value, input real y_re, input real y_im,
                              input real zero_re, input real zero_im, input string label);
    int quadrant = value / 4;
    int advanced = advance(value);
    real ratio_re, ratio_im, scale, law, phase;
    real z_re, z_im, turned, node_re, node_im, zero_node_re, zero_node_im;
    real load_re, load_im, want_re, want_im, magnitude_error, phase_error;

    scale = zero_re ** 2 + zero_im ** 2;
    ratio_re = (y_re * zero_re + y_im * zero_im) / scale;
    ratio_im = (y_im * zero_re - y_re * zero_im) / scale;
    phase = degrees_of(ratio_re, ratio_im);

    if (!($abs(wrap(phase - 22.5 * value)) <= HALF_STEP))
      fail($sformatf("%s: phase %.2f deg is not within %.2f deg of %.1f deg",
                     label, phase, HALF_STEP, 22.5 * value));

    // z / 16 turned by the quadrant, and D(0) / D(m)
    z_re = (16 - advanced) / 16.0;
    z_im = advanced / 16.0;
    repeat (quadrant) begin
      turned = z_re;
      z_re = -z_im;
      z_im = turned;
    end
    node_admittance(value, node_re, node_im);
    node_admittance(0, zero_node_re, zero_node_im);
    scale = node_re ** 2 + node_im ** 2;
    load_re = (zero_node_re * node_re + zero_node_im * node_im) / scale;
    load_im = (zero_node_im * node_re - zero_node_re * node_im) / scale;
    want_re = z_re * load_re - z_im * load_im;
    want_im = z_re * load_im + z_im * load_re;

    law = $sqrt(z_re ** 2 + z_im ** 2);
    magnitude_error = $sqrt((ratio_re ** 2 + ratio_im ** 2) / (want_re ** 2 + want_im ** 2)) - 1.0;
    phase_error = wrap(phase - degrees_of(want_re, want_im));
    if (!($abs(magnitude_error) <= MAGNITUDE_TOLERANCE))
      fail($sformatf("%s: magnitude ratio %.5f, law %.5f with loading %.5f, off by %.3f%%",
                     label, $sqrt(ratio_re ** 2 + ratio_im ** 2), law,
                     $sqrt(want_re ** 2 + want_im ** 2), 100.0 * magnitude_error));
    if (!($abs(phase_error) <= PHASE_TOLERANCE))
      fail($sformatf("%s: phase %.3f deg, %.3f deg from the law with loading", label, phase,
                     phase_error));

    $display("%-12s phase %8.3f deg (law %7.2f)  ratio %.5f (law %.5f, with loading %.5f)",
             label, phase, wrap(22.5 * value), $sqrt(ratio_re ** 2 + ratio_im ** 2), law,
             $sqrt(want_re ** 2 + want_im ** 2));
  endtask

  // output in mute or power-down, against code 0's
  task automatic check_quiet(input real y_re, input real y_im, input real limit_db,
                             input string label);
    real level = $sqrt((y_re ** 2 + y_im ** 2) / (zero_re ** 2 + zero_im ** 2));
    real level_db = 20.0 * $log10(level);

    if (!(level_db <= limit_db))
      fail($sformatf("%s: output %.1f dB of code 0's, not below %.1f dB", label, level_db,
                     limit_db));
    $display("%-12s output %.1f dB of code 0's (limit %.1f dB)", label, level_db, limit_db);
  endtask

  // R_BB (C_0 + k C_u + C_x) of the load alone, in ns
  function automatic real load_time_constant();
    return model.r_bb * (model.c_0 + TRIM * model.c_u + model.c_x) * 1e9;
  endfunction

  // Decay of the output over DECAY_NS from 1 ns after the edge that entered power-down, read
  // halfway through the model's steps. The drive is then exactly zero, so the ratio is that of
  // the load alone. It starts where apply returns, 0.1 ns after the edge, and ends 11.1 ns
  // after it.
  task automatic check_decay(input string label);
    real first, second, measured, wanted;

    #(0.9 + STEP_NS / 2.0);
    first = $sqrt(bb_i ** 2 + bb_q ** 2);
    #(DECAY_NS);
    second = $sqrt(bb_i ** 2 + bb_q ** 2);
    measured = DECAY_NS / $ln(first / second);
    wanted = load_time_constant();
    if (!($abs(measured / wanted - 1.0) <= DECAY_TOLERANCE))
      fail($sformatf("%s: output decays with %.3f ns, not with the load's own %.3f ns", label,
                     measured, wanted));
    #(0.1 - STEP_NS / 2.0);
  endtask

  // The model's output once settled, for the mode that the lines show
  task automatic check_model(input int value, input bit enabled, input bit muted,
                             input realtime since_edge, input string label);
    real y_re, y_im;

    #(SETTLING_NS - since_edge);
    measure(y_re, y_im);
    if (!enabled)
      check_quiet(y_re, y_im, OFF_LIMIT_DB, label);
    else if (muted)
      check_quiet(y_re, y_im, MUTE_LIMIT_DB, label);
    else
      check_output(value, y_re, y_im, zero_re, zero_im, label);
  endtask

  // New inputs 2 ns after an edge. The lines must hold until the next edge and then move
  // once, exactly at it, unless the new inputs ask for the lines already there.
  task automatic apply(input int value, input bit enabled, input bit muted,
                       input string label);
    logic [63:0] held;
    realtime edge_time;
    bit moves;

    @(posedge clk);
    #2;
    held = rot;
    code = value;
    en = enabled;
    mute = muted;
    changes = 0;

    #7.9;
    if (changes != 0 || rot !== held)
      fail($sformatf("%s: lines moved %0d times before the clock edge", label, changes));
    @(posedge clk);
    edge_time = $realtime;
    #0.1;
    moves = expected_lines(value, enabled, muted) !== held;
    if (moves && (changes != 1 || change_time != edge_time))
      fail($sformatf("%s: lines moved %0d times, last at %.1f ns, not once at the edge at %.1f ns",
                     label, changes, change_time, edge_time));
    if (!moves && changes != 0)
      fail($sformatf("%s: lines moved %0d times, though they were already right", label,
                     changes));
    check_state(value, enabled, muted, label);
    changes = 0;
  endtask

  // the lines stay put while the inputs do
  task automatic check_held(input string label);
    if (changes != 0)
      fail($sformatf("%s: lines moved %0d times while the inputs were held", label, changes));
  endtask

  // Reset asserted with the clock stopped must bring back code 0's lines at once, whatever
  // the mode, and the lines of the held inputs must then wait for the clock.
  task automatic reset_with_clock_stopped(input int value, input string label);
    realtime reset_time, edge_time;
    real y_re, y_im;

    // clock stopped low after its next edge
    @(posedge clk);
    #2;
    clock_enabled = 1'b0;
    #10;

    changes = 0;
    reset_time = $realtime;
    rst_n = 1'b0;
    #0.01;
    if (changes != 1 || change_time != reset_time)
      fail($sformatf("%s: lines moved %0d times, last at %.2f ns, not once at the reset at %.2f ns",
                     label, changes, change_time, reset_time));
    check_lines(0, 1'b0, label);
    #(SETTLING_NS - 0.01);
    measure(y_re, y_im);
    check_output(0, y_re, y_im, zero_re, zero_im, label);

    // released with no clock
    rst_n = 1'b1;
    #10;
    if (changes != 1)
      fail($sformatf("%s: lines moved %0d times after the release with no clock", label,
                     changes - 1));
    check_lines(0, 1'b0, {label, ", released"});

    // the next edge loads the inputs again
    clock_enabled = 1'b1;
    @(posedge clk);
    edge_time = $realtime;
    #0.1;
    if (changes != 2 || change_time != edge_time)
      fail($sformatf("%s: lines moved %0d times after the release, last at %.1f ns, not once at the edge at %.1f ns",
                     label, changes - 1, change_time, edge_time));
    label = {label, ", clock restarted"};
    check_state(value, en, mute, label);
    changes = 0;
    check_model(value, en, mute, 0.1, label);
  endtask

  initial begin
    int codes [$];
    int previous;
    int next;
    bit reset_done;
    string label;

    // up through every code, both wrap-around steps, then down
    for (int value = 1; value < 16; value++)
      codes.push_back(value);
    codes.push_back(0);
    codes.push_back(15);
    for (int value = 14; value >= 0; value--)
      codes.push_back(value);

    // Reset goes low 10 ps in, ahead of the model's first step at 100 ps. A value given at the
    // declaration makes no edge in Icarus, so the lines would stay unknown up to the first clock.
    // en and mute stay unknown until reset is released.
    #0.01 rst_n = 1'b0;

    // reset held, before the first clock edge and at one with a non-zero code
    #1;
    check_lines(0, 1'b0, "reset held before the first clock");
    @(posedge clk);
    #0.1;
    check_lines(0, 1'b0, $sformatf("reset held at a clock edge with code %0d, en and mute unknown",
                                   code));

    // code 0 out of reset is the reference
    #6.9;
    code = 4'd0;
    en = 1'b1;
    mute = 1'b0;
    rst_n = 1'b1;
    @(posedge clk);
    #0.1;
    check_lines(0, 1'b0, "code 0 reset");
    #(SETTLING_NS - 0.1);
    measure(zero_re, zero_im);
    if (!(zero_re ** 2 + zero_im ** 2 > 0.0))
      fail("code 0 reset: no output");
    else
      check_output(0, zero_re, zero_im, zero_re, zero_im, "code 0 reset");

    // phase codes
    previous = 0;
    reset_done = 0;
    foreach (codes[index]) begin
      label = $sformatf("code %0d from %0d", codes[index], previous);
      apply(codes[index], 1'b1, 1'b0, label);
      check_model(codes[index], 1'b1, 1'b0, 0.1, label);
      check_held(label);
      previous = codes[index];

      if (codes[index] == RESET_CODE && !reset_done) begin
        reset_with_clock_stopped(RESET_CODE, $sformatf("reset at code %0d", RESET_CODE));
        reset_done = 1;
      end
    end

    // mute entered and left at every code
    for (int value = 0; value < 16; value++) begin
      apply(value, 1'b1, 1'b0, $sformatf("code %0d", value));
      label = $sformatf("mute at code %0d", value);
      apply(value, 1'b1, 1'b1, label);
      check_model(value, 1'b1, 1'b1, 0.1, label);
      check_held(label);
      label = $sformatf("mute released at code %0d", value);
      apply(value, 1'b1, 1'b0, label);
      check_model(value, 1'b1, 1'b0, 0.1, label);
      check_held(label);
    end

    // Under mute the lines follow the code's quadrant alone.
    apply(0, 1'b1, 1'b1, "mute at code 0 from 15");
    for (int value = 1; value < 16; value++)
      apply(value, 1'b1, 1'b1, $sformatf("code %0d under mute", value));
    apply(6, 1'b1, 1'b0, "mute released with code 6 from 15");
    label = "mute with code 9 from 6";
    apply(9, 1'b1, 1'b1, label);
    check_model(9, 1'b1, 1'b1, 0.1, label);

    // power-down entered at every code, with mute and the code moving under it, and left
    // at another code, through mute and then straight
    for (int value = 0; value < 16; value++) begin
      next = (value + 7) % 16;
      apply(value, 1'b1, 1'b0, $sformatf("code %0d", value));
      label = $sformatf("power-down at code %0d", value);
      apply(value, 1'b0, 1'b0, label);
      check_decay(label);
      check_model(value, 1'b0, 1'b0, 11.1, label);
      check_held(label);
      apply(value, 1'b0, 1'b1, $sformatf("mute in power-down at code %0d", value));
      apply(next, 1'b0, 1'b1, $sformatf("code %0d from %0d in power-down and mute", next, value));
      label = $sformatf("power-up into mute at code %0d", next);
      apply(next, 1'b1, 1'b1, label);
      check_model(next, 1'b1, 1'b1, 0.1, label);
      label = $sformatf("power-down from mute at code %0d", next);
      apply(next, 1'b0, 1'b1, label);
      check_model(next, 1'b0, 1'b1, 0.1, label);
      label = $sformatf("power-up at code %0d", next);
      apply(next, 1'b1, 1'b0, label);
      check_model(next, 1'b1, 1'b0, 0.1, label);
      check_held(label);
    end

    // both modes at one edge
    apply(3, 1'b1, 1'b0, "code 3");
    label = "power-down and mute together at code 3";
    apply(3, 1'b0, 1'b1, label);
    check_model(3, 1'b0, 1'b1, 0.1, label);
    label = "power-up and mute released together at code 3";
    apply(3, 1'b1, 1'b0, label);
    check_model(3, 1'b1, 1'b0, 0.1, label);

    // reset in either mode brings back code 0's lines, and the mode returns with the clock
    apply(RESET_CODE, 1'b0, 1'b0, $sformatf("power-down at code %0d", RESET_CODE));
    reset_with_clock_stopped(RESET_CODE, $sformatf("reset in power-down at code %0d", RESET_CODE));
    apply(5, 1'b1, 1'b1, "mute at code 5");
    reset_with_clock_stopped(5, "reset in mute at code 5");

    $display("failures=%0d", failures);
    $finish;
  end

endmodule
