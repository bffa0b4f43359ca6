`timescale 1ns / 100ps

// Phase-code decoder for the sixteen slices of the vector modulator. Code
// m = 4q + s puts the first b slices of a fixed interleaved order at rotation
// q + 1 and the rest at q, with b = 0, 5, 8 or 11 for steps 0 to 3, which keeps
// each group centred on the row. Mute puts eight interleaved slices at q and the
// other eight at q + 2, so the output nulls while every slice stays on, and en
// low takes every line low to cut the array off, whatever mute says. The decode
// is registered, so every rot line comes straight from a flip-flop, and reset
// loads the decode of code 0.
module temra_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mute,
    input  logic [3:0]  code,
    output logic [63:0] rot
);

  // Position of each slice in the order 3 12 6 9 7 8 0 15 4 5 14 1 2 10 11 13,
  // slice 0 in the lowest nibble
  localparam logic [63:0] SLICE_RANK = 64'h7_A_F_1_E_D_3_5_4_2_9_8_0_C_B_6;

  // Slices 0 3 4 7 8 11 12 15 stay at rotation q in mute, the rest turn to q + 2.
  // Both groups centre on 7.5.
  localparam logic [15:0] MUTE_STAY = 16'h9999;

  localparam logic [63:0] CODE_ZERO_ROT = {16{4'b0001}};

  // An unknown input decodes to unknown lines rather than to all zeros, so a
  // bench sees it. The mute select is a conditional operator, not an if, for
  // the same reason.
  function automatic logic [63:0] decode(input logic [3:0] value, input logic enable,
                                         input logic muted);
    logic [1:0] quadrant;
    logic [3:0] advanced;
    logic [1:0] step_turn;
    logic [1:0] mute_turn;
    logic [1:0] rotation;

    quadrant = value[3:2];
    case (value[1:0])
      2'd0:    advanced = 4'd0;
      2'd1:    advanced = 4'd5;
      2'd2:    advanced = 4'd8;
      2'd3:    advanced = 4'd11;
      default: advanced = 'x;
    endcase

    for (int slice = 0; slice < 16; slice++) begin
      step_turn = {1'b0, SLICE_RANK[4*slice +: 4] < advanced};
      mute_turn = MUTE_STAY[slice] ? 2'd0 : 2'd2;
      rotation = quadrant + (muted ? mute_turn : step_turn);
      for (int r = 0; r < 4; r++)
        decode[4*slice + r] = enable && (rotation == 2'(r));
    end
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rot <= CODE_ZERO_ROT;
    else
      rot <= decode(code, en, mute);
  end

endmodule
