// Steps the pump between power-down (OFF, CKE PRE RUN = 000), wake (WAKE, 100 and then 110)
// and regulation (RUN, 101, with PG equal to RUN). EN low or PORB low resets every flop, and
// once both are high a two-stage synchroniser on the rising clock edge raises CKE, with PRE
// following on the next falling edge. The first decision that finds the tap high, sampled on
// a falling edge from the second one of WAKE, moves to RUN and raises PG. The sequencer stops
// its own clock in that full RUN state alone, so flops that power up in any other state keep
// their clock and reach OFF, WAKE or RUN within two cycles.

`default_nettype none

module sequencer (
  input  logic CLK,
  input  logic EN,
  input  logic PORB,
  input  logic DEC,
  output logic CKE,
  output logic PRE,
  output logic RUN,
  output logic PG
);

  logic sync_first, sync_second;
  logic precharge, running;
  logic clock;

  wire reset_n = EN & PORB;

  // Clock stop in RUN
  // The kit's latch-based gate samples its enable while CLK is low, so the stop takes effect
  // from the next rising edge and a change of state can never clip a pulse. CKE and PRE are
  // part of the stop condition because RUN with CKE low or PRE high must clear itself.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (CLK),
    .GATE(~(running & sync_second & ~precharge)),
    .GCLK(clock)
  );

  // Reset release
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end

  // Wake and hand-over
  // DEC is looked at only from the second falling edge of WAKE, because the comparator
  // makes its first decision with CKE high on the rising edge in between. PRE has a
  // flop of its own, not CKE and not RUN, so it cannot pulse when the reset clears them.
  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      precharge <= 1'b0;
      running   <= 1'b0;
    end else begin
      precharge <= sync_second & ~running & ~(precharge & DEC);
      running   <= running | (precharge & DEC);
    end

  assign CKE = sync_second;
  assign PRE = precharge;
  assign RUN = running;
  assign PG  = running;

endmodule

`default_nettype wire
