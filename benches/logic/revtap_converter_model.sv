`timescale 1ns / 1ps

module revtap_converter_model #(
    parameter real LSB_VOLTS = 2.0 / 1024,
    parameter real BANK_STEP = 12.0,
    parameter real DECISION_DELAY = 5.0
) (
    input  logic       clk,
    input  logic       sample,
    input  logic       cmp_en,
    input  logic [7:0] dac,
    input  logic [3:0] ext,
    input  logic       bank_up,
    input  logic       bank_dn,
    input  real        vin,
    output logic       cmp
);

  real held = 0.0;
  real residue;
  logic [1:0] pair;
  logic level_known;

  initial cmp = 1'b0;

  // top plates follow the input in track, hold it once sample falls
  always @(sample or vin)
    if (sample === 1'b1) held = vin;

  // extension pair from the one-hot ext
  always_comb begin
    level_known = 1'b1;
    pair = 2'd0;
    case (ext)
      4'b0001: pair = 2'd0;
      4'b0010: pair = 2'd1;
      4'b0100: pair = 2'd2;
      4'b1000: pair = 2'd3;
      default: level_known = 1'b0;
    endcase
    // the reduction stands in for $isunknown, which Icarus 13 reports true for any concatenation
    if ((^{dac, bank_up, bank_dn}) === 1'bx || (bank_up && bank_dn)) level_known = 1'b0;
  end

  // An ext that is not one-hot, an unknown control or both bank moves at once has no defined
  // level, so the decision is made unknown and spoils the code instead of guessing a side.
  always @(negedge clk) begin
    if (cmp_en === 1'b1) begin
      residue = held / LSB_VOLTS - (real'({dac, pair}) - 512.0);
      if (bank_up === 1'b1) residue = residue + BANK_STEP;
      if (bank_dn === 1'b1) residue = residue - BANK_STEP;
      cmp <= #(DECISION_DELAY) level_known ? residue > 0.0 : 1'bx;
    end else if (cmp_en !== 1'b0) begin
      cmp <= #(DECISION_DELAY) 1'bx;
    end
  end

endmodule
