// Self-checking testbench of the sequencer around a behavioural model of the converter
// (the phase generator's enable latches and decision latch, and the output voltage).
// A reference model of the state table predicts CKE, PRE, RUN and PG at every clock edge.

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

  localparam real PERIOD = 50.0;
  localparam real GATE_DELAY = 0.05;
  localparam real COMPARATOR_DELAY = 5.0;
  localparam real OUTPUT_CAPACITANCE = 800e-12;
  localparam real PRECHARGE_CURRENT = 0.8e-3;
  localparam real PULSE_CHARGE = 40e-12;
  localparam real TRIP_VOLTAGE = 1.2;
  localparam real STEP = 1.0;

  typedef enum int {OFF, WAKE, RUNNING} state_t;

  // Pin clock and enable, and the NAND2 with inverter behind them
  // EN falls from unknown at time zero, as a driver coming up would, so that the
  // asynchronous reset sees an edge.
  logic pin_clock = 1'b0;
  logic enable = 1'bx;
  initial enable <= 1'b0;
  wire  clock;
  assign #GATE_DELAY clock = pin_clock & enable;

  always #(PERIOD / 2) pin_clock = ~pin_clock;

  // Device under test
  logic decision = 1'b0;
  wire  CKE, PRE, RUN, PG;

  sequencer dut (
    .CLK(clock),
    .EN (enable),
    .DEC(decision),
    .CKE(CKE),
    .PRE(PRE),
    .RUN(RUN),
    .PG (PG)
  );

  // Phase generator latches, transparent while the clock is low
  logic cke_latched, pre_latched, run_latched;

  always @* if (!clock) begin
    cke_latched = CKE;
    pre_latched = PRE;
    run_latched = RUN;
  end

  // Converter
  // The comparator decides after its delay if the clock is still high. The model's DEC
  // changes only at a decision and keeps a stale value through power-down. That is harsher
  // than the phase generator, whose latch is cleared while the latched CKE is low.
  real output_voltage = 0.0;
  real load_current = 100e-6;
  int  decisions_this_wake = 0;

  always @(posedge clock) if (cke_latched === 1'b1) begin
    #COMPARATOR_DELAY;
    if (clock) begin
      decision = output_voltage >= TRIP_VOLTAGE;
      decisions_this_wake++;
      if (!decision && run_latched === 1'b1)
        output_voltage += PULSE_CHARGE / OUTPUT_CAPACITANCE;
    end
  end

  // Precharge runs while PREH = PRE and not DEC
  always #STEP begin
    real current;
    current = -load_current;
    if (pre_latched === 1'b1 && decision !== 1'b1)
      current += PRECHARGE_CURRENT;
    output_voltage += current * STEP * 1e-9 / OUTPUT_CAPACITANCE;
    if (output_voltage < 0.0)
      output_voltage = 0.0;
  end

  // Failure log
  int failures = 0;
  int checks = 0;
  string case_name = "start";

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.2f ns in '%s': %s", $realtime, case_name, message);
  endtask

  // Reference model of the state table
  // CKE rises on the second rising edge after EN, PRE on the first falling edge of WAKE,
  // and DEC counts only from the second falling edge of WAKE.
  state_t state = OFF;
  int     rises_since_enable = 0;
  int     wake_falls = 0;

  function automatic logic [3:0] expected();
    expected = {state != OFF, state == WAKE && wake_falls > 0, state == RUNNING, state == RUNNING};
  endfunction

  task automatic compare(input string where);
    logic [3:0] table_outputs;
    table_outputs = expected();
    checks++;
    if ({CKE, PRE, RUN, PG} !== table_outputs)
      fail($sformatf("%s: CKE PRE RUN PG = %b %b %b %b, state table gives %b %b %b %b", where,
                     CKE, PRE, RUN, PG, table_outputs[3], table_outputs[2], table_outputs[1],
                     table_outputs[0]));
  endtask

  always @(negedge enable) begin
    state = OFF;
    rises_since_enable = 0;
    wake_falls = 0;
    decisions_this_wake = 0;
  end

  always @(posedge clock) if (enable) begin
    compare("before a rising edge");
    if (rises_since_enable < 2)
      rises_since_enable++;
    if (rises_since_enable == 2 && state == OFF)
      state = WAKE;
    #1 if (enable) compare("after a rising edge");
  end

  always @(negedge clock) if (enable) begin
    compare("before a falling edge");
    if (state == WAKE) begin
      if (wake_falls > 0 && decision === 1'b1)
        state = RUNNING;
      wake_falls++;
    end
    #1 if (enable) compare("after a falling edge");
  end

  // Asynchronous return to OFF
  always @(negedge enable) begin
    #0.2;
    checks++;
    if ({CKE, PRE, RUN, PG} !== 4'b0000)
      fail($sformatf("EN low for 0.2 ns, CKE PRE RUN PG = %b %b %b %b", CKE, PRE, RUN, PG));
  end

  // PRE and RUN apart, PG equal to RUN
  logic overlap_seen = 1'b0, power_good_seen = 1'b0;

  always #0.1 begin
    if (PRE === 1'b1 && RUN === 1'b1) begin
      if (!overlap_seen) fail("PRE and RUN high together");
      overlap_seen = 1'b1;
    end else
      overlap_seen = 1'b0;
    if (PG !== RUN) begin
      if (!power_good_seen) fail($sformatf("PG = %b with RUN = %b", PG, RUN));
      power_good_seen = 1'b1;
    end else
      power_good_seen = 1'b0;
  end

  // RUN only after a decision of this wake that found the tap high
  always @(posedge RUN)
    if (decisions_this_wake == 0 || decision !== 1'b1)
      fail($sformatf("RUN rose after %0d decisions of this wake with DEC = %b",
                     decisions_this_wake, decision));

  // Sequencer clock stopped in RUN
  always @(posedge dut.clock)
    if (RUN === 1'b1) fail("the sequencer's clock ran in RUN");

  // Stimulus helpers
  task automatic at_phase(input real phase);
    @(posedge pin_clock);
    #(phase);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge pin_clock);
  endtask

  task automatic wait_for_run(input int limit);
    for (int cycle = 0; cycle < limit; cycle++) begin
      if (RUN === 1'b1) return;
      @(posedge pin_clock);
    end
    fail($sformatf("RUN not reached within %0d cycles (output %0.3f V)", limit, output_voltage));
  endtask

  task automatic wait_for_wake();
    for (int cycle = 0; cycle < 4; cycle++) begin
      @(posedge pin_clock);
      #1;
      if (CKE === 1'b1) return;
    end
    fail("CKE not high within 4 cycles of EN");
  endtask

  // Power-down that long has drained the output
  task automatic drain();
    cycles(3);
    output_voltage = 0.0;
  endtask

  // Clock phases after the rising edge: both edges closely, both levels, and an EN fall
  // while the comparator is still deciding
  real phases[7] = '{0.2, 3.0, 12.5, 24.8, 25.2, 37.5, 49.8};

  // Watchdog
  // A sequencer that never leaves a state would stall the stimulus, so the run ends here
  // with a failure of its own after far more cycles than the cases need.
  initial begin
    #(5000 * PERIOD);
    fail("the cases did not finish within 5000 cycles");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    cycles(3);

    case_name = "wake from an empty output";
    at_phase(37.5);
    enable = 1'b1;
    wait_for_run(60);
    cycles(20);
    at_phase(37.5);
    enable = 1'b0;
    drain();

    foreach (phases[index]) begin
      real phase;
      phase = phases[index];

      case_name = $sformatf("EN pulse in OFF at %0.1f ns", phase);
      at_phase(phase);
      enable = 1'b1;
      #(0.4 * PERIOD);
      enable = 1'b0;
      cycles(3);

      for (int wake_cycles = 0; wake_cycles < 3; wake_cycles++) begin
        case_name = $sformatf("EN fall in WAKE after %0d cycles at %0.1f ns", wake_cycles, phase);
        at_phase(phase);
        enable = 1'b1;
        wait_for_wake();
        cycles(wake_cycles);
        at_phase(phase);
        enable = 1'b0;
        drain();
      end

      case_name = $sformatf("EN fall in RUN at %0.1f ns", phase);
      at_phase(phase);
      enable = 1'b1;
      wait_for_run(60);
      cycles(5);
      at_phase(phase);
      enable = 1'b0;

      case_name = $sformatf("wake into a charged output at %0.1f ns", phase);
      cycles(2);
      at_phase(phase);
      enable = 1'b1;
      wait_for_run(10);
      cycles(5);
      at_phase(phase);
      enable = 1'b0;
      drain();
    end

    // Stale decision: power down just after a decision found the tap high, then wake
    // into an empty output with DEC still high (or unknown)
    foreach (phases[index]) begin
      for (int unknown = 0; unknown < 2; unknown++) begin
        case_name = $sformatf("stale DEC = %s across power-down, EN at %0.1f ns",
                              unknown ? "x" : "1", phases[index]);
        at_phase(37.5);
        enable = 1'b1;
        wait_for_run(60);
        for (int cycle = 0; cycle < 20; cycle++) begin
          at_phase(phases[index]);
          if (decision === 1'b1) break;
        end
        enable = 1'b0;
        drain();
        if (decision !== 1'b1)
          fail("the model lost its stale decision");
        if (unknown) decision = 1'bx;
        at_phase(phases[index]);
        enable = 1'b1;
        wait_for_run(60);
        if (output_voltage < TRIP_VOLTAGE - 0.1)
          fail($sformatf("wake ended with the output at %0.3f V", output_voltage));
        cycles(3);
        at_phase(37.5);
        enable = 1'b0;
        drain();
      end
    end

    // Overload: a load beyond the precharge current holds WAKE with PG low until it falls
    case_name = "overload held";
    load_current = 1.2e-3;
    at_phase(37.5);
    enable = 1'b1;
    cycles(200);
    if (CKE !== 1'b1 || PRE !== 1'b1 || PG !== 1'b0)
      fail($sformatf("after 200 cycles of overload CKE PRE PG = %b %b %b", CKE, PRE, PG));
    case_name = "overload released";
    load_current = 100e-6;
    wait_for_run(60);
    cycles(10);
    at_phase(12.5);
    enable = 1'b0;
    cycles(3);

    if (checks < 1000)
      fail($sformatf("only %0d checks ran", checks));
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
