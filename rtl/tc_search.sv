// Time-constant search
`timescale 1ns / 1ps

module tc_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tc_cmp,
    output logic       hold,
    output logic       done,
    output logic       tc_charge,
    output logic       tc_reset,
    output logic [3:0] trim
);

  // Slots 1 to 8 are the search: odd slots reset the replica, even slots charge it.
  // The decision of each step is taken in the following odd slot.
  localparam logic [3:0] DoneSlot = 4'd10;
  localparam logic [3:0] LastSlot = 4'd11;

  logic [1:0] release_sync;
  logic       running;
  logic [3:0] slot;
  logic [3:0] next_slot;
  logic       deciding;
  logic [1:0] decided_bit;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign running   = release_sync[1];
  assign next_slot = (running && slot != LastSlot) ? slot + 4'd1 : slot;

  // Count slots and register the phase outputs with them
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot      <= 4'd0;
      tc_charge <= 1'b0;
      tc_reset  <= 1'b1;
      done      <= 1'b0;
      hold      <= 1'b1;
    end else begin
      slot      <= next_slot;
      tc_charge <= !next_slot[0] && next_slot != 4'd0 && next_slot <= 4'd8;
      tc_reset  <= !(!next_slot[0] && next_slot != 4'd0 && next_slot <= 4'd8);
      done      <= next_slot >= DoneSlot;
      hold      <= next_slot < LastSlot;
    end

  // Take each decision at the falling edge after its strobe.
  // The new trial code then settles for half a period while the replica is still shorted.
  assign deciding    = slot[0] && slot >= 4'd3 && slot <= 4'd9;
  assign decided_bit = 2'd3 - 2'((slot - 4'd3) >> 1);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      trim <= 4'b1000;
    end else if (deciding) begin
      trim[decided_bit] <= tc_cmp;
      if (decided_bit != 2'd0) trim[decided_bit - 2'd1] <= 1'b1;
    end

endmodule
