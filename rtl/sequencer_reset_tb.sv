// Reset test of the sequencer: EN low from time zero, outputs checked for X and Z

`timescale 1ns / 1ps
`default_nettype none

module sequencer_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int CYCLES = 20;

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
    .CLK(gated_clock), .EN(enable), .DEC(decision),
    .CKE(gated_outputs[3]), .PRE(gated_outputs[2]), .RUN(gated_outputs[1]), .PG(gated_outputs[0])
  );

  sequencer free_running (
    .CLK(pin_clock), .EN(enable), .DEC(decision),
    .CKE(free_outputs[3]), .PRE(free_outputs[2]), .RUN(free_outputs[1]), .PG(free_outputs[0])
  );

  // Each output counts once, however often it is found unknown
  string names[4] = '{"PG", "RUN", "PRE", "CKE"};
  logic [3:0] gated_unknown = '0, free_unknown = '0;

  task automatic check();
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if ($isunknown(gated_outputs[bit_index]) && !gated_unknown[bit_index]) begin
        gated_unknown[bit_index] = 1'b1;
        $display("unknown at %0.1f ns: %s of the gated-clock sequencer is %b", $realtime,
                 names[bit_index], gated_outputs[bit_index]);
      end
      if ($isunknown(free_outputs[bit_index]) && !free_unknown[bit_index]) begin
        free_unknown[bit_index] = 1'b1;
        $display("unknown at %0.1f ns: %s of the free-running sequencer is %b", $realtime,
                 names[bit_index], free_outputs[bit_index]);
      end
    end
  endtask

  initial begin
    #1 check();
    repeat (CYCLES) begin
      @(posedge pin_clock) #1 check();
      @(negedge pin_clock) #1 check();
    end
    $display("unknown outputs = %0d", $countones(gated_unknown) + $countones(free_unknown));
    $finish;
  end

endmodule

`default_nettype wire
