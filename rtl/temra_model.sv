`timescale 1ns / 1ps

// Timed real-number model of one Temra element at baseband. The array is a Norton current
// I_y(m) with its own admittance Y_A(m) on the wanted mode of the four baseband nodes, and with
// the trimmed load Y_L(k, f) they make one pole on y = bb_i + j bb_q. At every fixed step we
// count the slices at each rotation from the rot lines to form z = a + jb, and advance y by the
// exact solution of C dy/dt + G y = (I_y(m) / v_inc) u for an input u that is linear over the
// step. The parameters are read at time 0 from the file named by +temra_params=PATH.
module temra_model #(
    parameter real TIME_STEP = 100e-12  // seconds
) (
    // The input is the conjugate of the usual complex envelope, because the element's wanted
    // tone lies below the LO. A tone 10 MHz below the LO enters as exp(+j 2 pi 10 MHz t) and
    // leaves at +10 MHz in y, while the usual envelope of that tone would leave at -10 MHz.
    input  real         rf_re,
    input  real         rf_im,
    input  logic [63:0] rot,
    input  logic [3:0]  trim,
    output real         bb_i,
    output real         bb_q
);

  localparam real PI = 3.14159265358979323846;
  localparam int COUNT = 13;

  string names [COUNT];
  real   values [COUNT];
  int    lines [COUNT];
  string file;

  real v_inc, iy_re, iy_im, ys_re, ys_im, yc_re, yc_im;
  real f_probe, r_bb, c_0, c_u, c_x, f_lo;

  // held over the next step, with z = a + jb over the n slices that are on
  int a, b, n;
  real g_re, g_im, conductance, capacitance;

  logic [63:0] last_rot;
  logic [3:0] last_trim;

  real y_re = 0.0;
  real y_im = 0.0;
  real u_re, u_im;
  realtime last_time;
  bit started = 0;
  bit tick = 0;

  function automatic int name_index(input string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, mantissa, exponent, nothing after
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  function automatic string where(input string name, input string other = "");
    if (other == "")
      return $sformatf("%s line %0d", file, lines[name_index(name)]);
    return $sformatf("%s lines %0d and %0d", file, lines[name_index(name)],
                     lines[name_index(other)]);
  endfunction

  function automatic real value_of(input string name);
    return values[name_index(name)];
  endfunction

  // Parameter file
  initial begin
    int channel, number, fields, index;
    string text, name, value_text, extra;
    real value;

    names = '{"v_inc", "iy_re", "iy_im", "ys_re", "ys_im", "yc_re", "yc_im",
              "f_probe", "r_bb", "c_0", "c_u", "c_x", "f_lo"};
    foreach (lines[index])
      lines[index] = 0;

    if (TIME_STEP < 1e-12)
      $fatal(1, "temra_model: TIME_STEP of %g s is below the 1 ps resolution", TIME_STEP);
    if (!$value$plusargs("temra_params=%s", file))
      $fatal(1, "temra_model: no parameter file, +temra_params=PATH is not given");
    channel = $fopen(file, "r");
    if (channel == 0)
      $fatal(1, "temra_model: %s: cannot open the parameter file", file);

    number = 0;
    while ($fgets(text, channel)) begin
      number++;
      name = "";
      fields = $sscanf(text, "%s %s %s", name, value_text, extra);
      if (fields < 1 || name.len() == 0 || name[0] == "#")
        continue;
      if (fields == 1)
        $fatal(1, "temra_model: %s line %0d: no value for %s", file, number, name);
      if (fields > 2)
        $fatal(1, "temra_model: %s line %0d: text after the value of %s", file, number, name);

      index = name_index(name);
      if (index < 0)
        $fatal(1, "temra_model: %s line %0d: unknown name %s", file, number, name);
      if (lines[index] != 0)
        $fatal(1, "temra_model: %s line %0d: %s repeated, first given on line %0d",
               file, number, name, lines[index]);
      if (!is_number(value_text) || $sscanf(value_text, "%f", value) != 1 || !(value == value)
          || value > 1e300 || value < -1e300)
        $fatal(1, "temra_model: %s line %0d: garbled value '%s' for %s",
               file, number, value_text, name);
      values[index] = value;
      lines[index] = number;
    end
    $fclose(channel);

    foreach (names[index])
      if (lines[index] == 0)
        $fatal(1, "temra_model: %s: %s is missing", file, names[index]);

    v_inc = value_of("v_inc");
    iy_re = value_of("iy_re");
    iy_im = value_of("iy_im");
    ys_re = value_of("ys_re");
    ys_im = value_of("ys_im");
    yc_re = value_of("yc_re");
    yc_im = value_of("yc_im");
    f_probe = value_of("f_probe");
    r_bb = value_of("r_bb");
    c_0 = value_of("c_0");
    c_u = value_of("c_u");
    c_x = value_of("c_x");
    f_lo = value_of("f_lo");

    // ranges
    if (!(v_inc > 0))
      $fatal(1, "temra_model: %s: v_inc must be above 0, not %g", where("v_inc"), v_inc);
    if (!(iy_re != 0 || iy_im != 0))
      $fatal(1, "temra_model: %s: I_y(0) is zero", where("iy_re", "iy_im"));
    if (!(f_probe > 0))
      $fatal(1, "temra_model: %s: f_probe must be above 0, not %g", where("f_probe"), f_probe);
    if (!(r_bb > 0))
      $fatal(1, "temra_model: %s: r_bb must be above 0, not %g", where("r_bb"), r_bb);
    if (!(c_0 > 0))
      $fatal(1, "temra_model: %s: c_0 must be above 0, not %g", where("c_0"), c_0);
    if (!(c_u >= 0))
      $fatal(1, "temra_model: %s: c_u must not be negative, not %g", where("c_u"), c_u);
    if (!(c_x >= 0))
      $fatal(1, "temra_model: %s: c_x must not be negative, not %g", where("c_x"), c_x);
    if (!(f_lo > 0))
      $fatal(1, "temra_model: %s: f_lo must be above 0, not %g", where("f_lo"), f_lo);

    // Y_A is linear in n and |z|^2, and |z|^2 <= 16 n, so the node's G and C need checking only
    // at n = 16 with |z| = 0 and 16, and at n = 0, where the load alone is left.
    for (int full = 0; full <= 1; full++) begin
      if (!(ys_re + full * yc_re + 1.0 / r_bb > 0))
        $fatal(1, "temra_model: %s: Re(Y_A) + 1/r_bb is not above 0 at |z| = %0d",
               where("ys_re", "yc_re"), 16 * full);
      if (!(c_0 + c_x + (ys_im + full * yc_im) / (2.0 * PI * f_probe) > 0))
        $fatal(1, "temra_model: %s: the node capacitance is not above 0 at |z| = %0d",
               where("ys_im", "yc_im"), 16 * full);
    end
  end

  // Slice counts, I_y(m), Y_A(m) and Y_L(k) as the node's G, C and drive g
  task automatic load_coefficients();
    int counts [4];
    int k;
    logic [3:0] lines;
    real i_y_re, i_y_im, y_a_re, y_a_im, load, c_l;

    // Slices at each rotation. A slice with every line low is cut off, and adds neither current
    // nor admittance. Unknown lines, or two lines high in one slice (which would short two
    // outputs in the array), stop the run rather than give a quiet wrong output.
    counts = '{0, 0, 0, 0};
    n = 0;
    for (int slice = 0; slice < 16; slice++) begin
      lines = rot[4*slice +: 4];
      if ($isunknown(lines))
        $fatal(1, "temra_model: slice %0d has unknown rotation lines %b (rot[%0d:%0d]) at %.3f ns",
               slice, lines, 4 * slice + 3, 4 * slice, $realtime);
      if ($countones(lines) > 1)
        $fatal(1, "temra_model: slice %0d has %0d rotation lines high, %b (rot[%0d:%0d]), at %.3f ns",
               slice, $countones(lines), lines, 4 * slice + 3, 4 * slice, $realtime);
      for (int r = 0; r < 4; r++)
        if (lines[r]) begin
          counts[r]++;
          n++;
        end
    end
    a = counts[0] - counts[2];
    b = counts[1] - counts[3];

    if ($isunknown(trim))
      $fatal(1, "temra_model: trim word %b is unknown at %0t", trim, $realtime);
    k = trim;

    // I_y(m) = I_y(0) z / 16
    i_y_re = (iy_re * a - iy_im * b) / 16.0;
    i_y_im = (iy_re * b + iy_im * a) / 16.0;

    // Y_A(m) = (n / 16) Y_s + Y_c |z|^2 / 256
    load = (a * a + b * b) / 256.0;
    y_a_re = ys_re * n / 16.0 + yc_re * load;
    y_a_im = ys_im * n / 16.0 + yc_im * load;

    // Y_L(k) is 1/r_bb beside c_l, and Im(Y_A) counts as a capacitance at f_probe
    c_l = c_0 + k * c_u + c_x;
    conductance = y_a_re + 1.0 / r_bb;
    capacitance = c_l + y_a_im / (2.0 * PI * f_probe);
    g_re = i_y_re / v_inc;
    g_im = i_y_im / v_inc;

    last_rot = rot;
    last_trim = trim;
  endtask

  // The step fires after the nonblocking region, so a bench that drives rf_re, rf_im, rot or
  // trim at a step instant is seen at that same instant. The first step only takes the inputs.
  initial forever #(TIME_STEP * 1e9) tick <= !tick;

  always @(tick) begin
    real h, x, decay, ratio, w0, w1, drive_re, drive_im, gain_re, gain_im;

    // exact step for u linear from u_re + j u_im to rf_re + j rf_im
    if (started) begin
      h = ($realtime - last_time) * 1e-9;
      x = conductance * h / capacitance;
      decay = $exp(-x);
      ratio = (1.0 - decay) / x;
      w1 = 1.0 - ratio;
      w0 = ratio - decay;
      drive_re = w0 * u_re + w1 * rf_re;
      drive_im = w0 * u_im + w1 * rf_im;
      gain_re = g_re / conductance;
      gain_im = g_im / conductance;
      y_re = decay * y_re + gain_re * drive_re - gain_im * drive_im;
      y_im = decay * y_im + gain_re * drive_im + gain_im * drive_re;
    end
    bb_i = y_re;
    bb_q = y_im;
    u_re = rf_re;
    u_im = rf_im;
    last_time = $realtime;

    // Counting is slow in Icarus and is redone only when a line has moved.
    if (!started || rot !== last_rot || trim !== last_trim)
      load_coefficients();
    started = 1;
  end

endmodule
