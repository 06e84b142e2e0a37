// Steps the pump between power-down (OFF), precharge (WAKE) and regulation (RUN).
// EN low holds every flop in reset. After EN rises, a two-stage synchroniser on the
// rising clock edge raises CKE, and PRE follows on the next falling edge. The first
// decision that finds the tap high, sampled on a falling edge, moves to RUN, raises
// PG and stops the sequencer's own clock until EN falls.

`default_nettype none

module sequencer (
  input  logic CLK,
  input  logic EN,
  input  logic DEC,
  output logic CKE,
  output logic PRE,
  output logic RUN,
  output logic PG
);

  logic sync_first, sync_second;
  logic precharge, running;
  logic clock;

  // Clock stop in RUN
  // The kit's latch-based gate samples its enable while CLK is low, so the stop takes
  // effect from the next rising edge and a change of running can never clip a pulse.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (CLK),
    .GATE(~running),
    .GCLK(clock)
  );

  // Reset release
  always_ff @(posedge clock or negedge EN)
    if (!EN) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end

  // Wake and hand-over
  // DEC is looked at only from the second falling edge of WAKE, because the comparator
  // makes its first decision with CKE high on the rising edge in between. PRE has a
  // flop of its own, not CKE and not RUN, so it cannot pulse when EN resets them.
  always_ff @(negedge clock or negedge EN)
    if (!EN) begin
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
