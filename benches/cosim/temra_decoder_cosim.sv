`timescale 1ns / 100ps

// Top level for ngspice d_cosim on Icarus

// ngspice can reject an analog step after d_cosim has moved Icarus to its end, and the Icarus
// shim reports an error when asked to go back by more than one tick. With 100 ps ticks, above
// every bench's largest step, a rejected step always stays within one tick.
module temra_decoder_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mute,
    input  logic [3:0]  code,
    output logic [31:0] rot_high,
    output logic [31:0] rot_low,
    output logic        alive
);

  localparam logic [63:0] CODE_ZERO_ROT = {16{4'b0001}};

  logic [63:0] rot;

  temra_decoder decoder (
      .clk(clk), .rst_n(rst_n), .en(en), .mute(mute), .code(code), .rot(rot)
  );

  // The Icarus shim carries each port in one 32-bit word, so rot leaves in
  // two halves. The lines that code 0 sets leave inverted and the subcircuit
  // inverts them back, because d_cosim holds every output at 0 until the
  // first time step and the operating point must already show code 0.
  assign {rot_high, rot_low} = rot ^ CODE_ZERO_ROT;

  // A decoder that never started (no readable .vvp file) would otherwise leave
  // the lines at code 0 for the whole run. The subcircuit checks this flag at
  // the first rising clock edge and turns every line off if it is still low.
  initial alive = 1'b1;

endmodule
