// Reset test of the sequencer from time zero, outputs checked for X and Z

`timescale 1ns / 1ps
`default_nettype none

module sequencer_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int CYCLES = 20;
  localparam real PORB_RELEASE = 6.2 * PERIOD;

  // EN is asserted at time zero, after every process has started, so the reset is
  // seen as a driver coming up from unknown would give it. DEC is left unknown, as the
  // phase generator's latch is at power-up.
  logic pin_clock = 1'b0;
  logic enable = 1'bx;
  logic decision = 1'bx;
  initial enable <= 1'b0;

  always #(PERIOD / 2) pin_clock = ~pin_clock;

  // One sequencer behind the pin's NAND2 as in the macro, one on the free-running clock
  wire gated_clock = pin_clock & enable;
  wire [3:0] gated_outputs, free_outputs;

  sequencer gated (
    .CLK(gated_clock), .EN(enable), .PORB(1'b1), .DEC(decision),
    .CKE(gated_outputs[3]), .PRE(gated_outputs[2]), .RUN(gated_outputs[1]), .PG(gated_outputs[0])
  );

  sequencer free_running (
    .CLK(pin_clock), .EN(enable), .PORB(1'b1), .DEC(decision),
    .CKE(free_outputs[3]), .PRE(free_outputs[2]), .RUN(free_outputs[1]), .PG(free_outputs[0])
  );

  // A third sequencer with EN tied high, as when EN is already high while VCTL comes up
  // PORB goes from unknown to low at time zero and is released later, so this one wakes.
  // Its DEC is cleared while CKE is low, as the phase generator's latch is, because an
  // unknown DEC would reach PRE from the second falling edge of WAKE.
  logic porb = 1'bx;
  logic power_on_decision = 1'bx;
  wire [3:0] power_on_outputs;
  initial porb <= 1'b0;
  initial #(PORB_RELEASE) porb = 1'b1;

  always @* if (!pin_clock && power_on_outputs[3] === 1'b0) power_on_decision = 1'b0;

  sequencer power_on (
    .CLK(pin_clock), .EN(1'b1), .PORB(porb), .DEC(power_on_decision),
    .CKE(power_on_outputs[3]), .PRE(power_on_outputs[2]), .RUN(power_on_outputs[1]),
    .PG(power_on_outputs[0])
  );

  // Each output counts once, however often it is found unknown
  string names[4] = '{"PG", "RUN", "PRE", "CKE"};
  string designs[3] = '{"gated-clock", "free-running", "power-on"};
  wire  [11:0] outputs = {power_on_outputs, free_outputs, gated_outputs};
  logic [11:0] unknown = '0;

  task automatic check();
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown at %0.1f ns: %s of the %s sequencer is %b", $realtime,
                 names[bit_index % 4], designs[bit_index / 4], outputs[bit_index]);
      end
  endtask

  initial begin
    #1 check();
    repeat (CYCLES) begin
      @(posedge pin_clock) #1 check();
      @(negedge pin_clock) #1 check();
    end
    $display("unknown outputs = %0d", $countones(unknown));
    if (power_on_outputs !== 4'b1100)
      $fatal(1, "the power-on sequencer is not in WAKE after the release: CKE PRE RUN PG = %b",
             power_on_outputs);
    $finish;
  end

endmodule

`default_nettype wire
