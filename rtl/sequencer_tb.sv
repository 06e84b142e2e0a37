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
  localparam int SETTLE_EDGES = 4;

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

  // Power-on reset from the phase generator, high in the EN cases
  logic porb = 1'b1;
  wire  released = enable & porb;

  // Device under test
  logic decision = 1'b0;
  wire  CKE, PRE, RUN, PG;

  sequencer dut (
    .CLK (clock),
    .EN  (enable),
    .PORB(porb),
    .DEC (decision),
    .CKE (CKE),
    .PRE (PRE),
    .RUN (RUN),
    .PG  (PG)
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

  // Off from a forced flop state until the reference model has been set to match
  bit checking = 1'b1;

  task automatic fail(input string message);
    failures++;
    $display("failure at %0.2f ns in '%s': %s", $realtime, case_name, message);
  endtask

  // Reference model of the state table
  // CKE rises on the second rising edge after EN and PORB are both high, PRE on the first
  // falling edge of WAKE, and DEC counts only from the second falling edge of WAKE.
  state_t state = OFF;
  int     rises_since_release = 0;
  int     wake_falls = 0;

  function automatic logic [3:0] expected();
    expected = {state != OFF, state == WAKE && wake_falls > 0, state == RUNNING, state == RUNNING};
  endfunction

  function automatic bit table_state();
    case ({CKE, PRE, RUN, PG})
      4'b0000, 4'b1000, 4'b1100, 4'b1011: table_state = 1'b1;
      default: table_state = 1'b0;
    endcase
  endfunction

  function automatic bit full_run();
    full_run = {CKE, PRE, RUN} === 3'b101;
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

  always @(negedge released) begin
    state = OFF;
    rises_since_release = 0;
    wake_falls = 0;
    decisions_this_wake = 0;
  end

  // With EN high and PORB low the model stays in OFF
  always @(posedge clock) if (enable && checking) begin
    compare("before a rising edge");
    if (porb) begin
      if (rises_since_release < 2)
        rises_since_release++;
      if (rises_since_release == 2 && state == OFF)
        state = WAKE;
    end
    #1 if (enable && checking) compare("after a rising edge");
  end

  always @(negedge clock) if (enable && checking) begin
    compare("before a falling edge");
    if (state == WAKE) begin
      if (wake_falls > 0 && decision === 1'b1)
        state = RUNNING;
      wake_falls++;
    end
    #1 if (enable && checking) compare("after a falling edge");
  end

  // Asynchronous return to OFF
  always @(negedge enable) begin
    #0.2;
    checks++;
    if ({CKE, PRE, RUN, PG} !== 4'b0000)
      fail($sformatf("EN low for 0.2 ns, CKE PRE RUN PG = %b %b %b %b", CKE, PRE, RUN, PG));
  end

  always @(negedge porb) begin
    #0.2;
    checks++;
    if ({CKE, PRE, RUN, PG} !== 4'b0000)
      fail($sformatf("PORB low for 0.2 ns, CKE PRE RUN PG = %b %b %b %b", CKE, PRE, RUN, PG));
  end

  // PRE and RUN apart, PG equal to RUN
  logic overlap_seen = 1'b0, power_good_seen = 1'b0;

  always #0.1 begin
    if (checking && PRE === 1'b1 && RUN === 1'b1) begin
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
    if (checking && (decisions_this_wake == 0 || decision !== 1'b1))
      fail($sformatf("RUN rose after %0d decisions of this wake with DEC = %b",
                     decisions_this_wake, decision));

  // Sequencer clock stopped in the full RUN state and nowhere else
  // The check that the clock passes is off while the testbench forces the gate's enable.
  bit gate_forced = 1'b0;

  always @(posedge dut.clock)
    if (full_run()) fail("the sequencer's clock ran in RUN");

  always @(posedge clock) if (!gate_forced) begin
    bit stop;
    stop = full_run();
    #0.01;
    checks++;
    if (!stop && dut.clock !== 1'b1)
      fail($sformatf("the sequencer's clock stopped with CKE PRE RUN = %b %b %b", CKE, PRE, RUN));
  end

  // A state outside the table must be left within a few edges of a forced start
  int illegal_edges = 0;

  always @(clock) if (enable === 1'b1 && !table_state()) begin
    illegal_edges++;
    if (illegal_edges == SETTLE_EDGES + 1)
      fail($sformatf("CKE PRE RUN PG = %b %b %b %b, outside the state table after %0d edges",
                     CKE, PRE, RUN, PG, SETTLE_EDGES));
  end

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
    fail("CKE not high within 4 cycles of the reset release");
  endtask

  // Power-down that long has drained the output
  task automatic drain();
    cycles(3);
    output_voltage = 0.0;
  endtask

  // Clock phases after the rising edge: both edges closely, both levels, and an EN fall
  // while the comparator is still deciding
  real phases[7] = '{0.2, 3.0, 12.5, 24.8, 25.2, 37.5, 49.8};

  // Start from a forced flop state with EN high
  // The gate's latch is set by forcing its enable through the low phase before the start, and
  // it holds that value through the high phase. Forced variables keep their value on release.
  // A force takes static variables only, so the task copies its arguments into these.
  logic forced_first, forced_second, forced_precharge, forced_running, forced_gate;

  task automatic start_from(input logic [3:0] flops, input real phase, input logic gate_open);
    checking = 1'b0;
    {forced_first, forced_second, forced_precharge, forced_running} = flops;
    forced_gate = gate_open;
    at_phase(37.5);
    enable = 1'b1;
    gate_forced = 1'b1;
    force dut.clock_gate.GATE = forced_gate;
    at_phase(phase);
    force dut.sync_first = forced_first;
    force dut.sync_second = forced_second;
    force dut.precharge = forced_precharge;
    force dut.running = forced_running;
    release dut.sync_first;
    release dut.sync_second;
    release dut.precharge;
    release dut.running;
    release dut.clock_gate.GATE;
    gate_forced = 1'b0;
    illegal_edges = 0;
    decisions_this_wake = 0;
  endtask

  // Reference model set from the outputs once the forced state has settled
  task automatic follow_outputs();
    if (!table_state() || CKE !== 1'b1)
      fail($sformatf("CKE PRE RUN PG = %b %b %b %b four cycles after the start", CKE, PRE, RUN, PG));
    state = RUN === 1'b1 ? RUNNING : CKE === 1'b1 ? WAKE : OFF;
    rises_since_release = CKE === 1'b1 ? 2 : 0;
    wake_falls = PRE === 1'b1 ? 1 : 0;
    checking = 1'b1;
  endtask

  // Watchdog
  // A sequencer that never leaves a state would stall the stimulus, so the run ends here
  // with a failure of its own after far more cycles than the cases need.
  initial begin
    #(40000 * PERIOD);
    fail("the cases did not finish within 40000 cycles");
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

    // Power-on reset with EN high
    foreach (phases[index]) begin
      real phase;
      phase = phases[index];

      case_name = $sformatf("PORB pulse in OFF at %0.1f ns", phase);
      at_phase(37.5);
      enable = 1'b1;
      at_phase(phase);
      porb = 1'b0;
      #(0.4 * PERIOD);
      porb = 1'b1;
      wait_for_wake();
      wait_for_run(60);
      cycles(3);
      at_phase(37.5);
      enable = 1'b0;
      drain();

      for (int wake_cycles = 0; wake_cycles < 3; wake_cycles++) begin
        case_name = $sformatf("PORB low in WAKE after %0d cycles at %0.1f ns", wake_cycles, phase);
        at_phase(37.5);
        enable = 1'b1;
        wait_for_wake();
        cycles(wake_cycles);
        at_phase(phase);
        porb = 1'b0;
        cycles(2);
        at_phase(phase);
        porb = 1'b1;
        wait_for_wake();
        wait_for_run(60);
        cycles(3);
        at_phase(37.5);
        enable = 1'b0;
        drain();
      end

      case_name = $sformatf("PORB low in RUN at %0.1f ns", phase);
      at_phase(37.5);
      enable = 1'b1;
      wait_for_run(60);
      cycles(5);
      at_phase(phase);
      porb = 1'b0;
      cycles(2);
      at_phase(phase);
      porb = 1'b1;
      wait_for_run(10);
      cycles(5);

      case_name = $sformatf("short PORB pulse in RUN at %0.1f ns", phase);
      at_phase(phase);
      porb = 1'b0;
      #(0.4 * PERIOD);
      porb = 1'b1;
      wait_for_run(10);
      cycles(5);
      at_phase(37.5);
      enable = 1'b0;
      drain();

      case_name = $sformatf("PORB low as EN rises at %0.1f ns", phase);
      porb = 1'b0;
      at_phase(phase);
      enable = 1'b1;
      cycles(3);
      at_phase(phase);
      porb = 1'b1;
      wait_for_wake();
      wait_for_run(60);
      cycles(3);
      at_phase(37.5);
      enable = 1'b0;
      drain();
    end

    // Every flop state with EN high, PORB held high or pulsed low at the start
    // The latch is transparent while CLK is low, so both of its states are run only from
    // a start in the high phase.
    for (int pulse = 0; pulse < 2; pulse++)
      for (int flops = 0; flops < 16; flops++)
        foreach (phases[index])
          for (int gate_open = 0; gate_open < 2; gate_open++) begin
            if (phases[index] >= PERIOD / 2 && !gate_open) continue;
            case_name = $sformatf("flops %b, gate latch %0d, start at %0.1f ns", flops[3:0],
                                  gate_open, phases[index]);
            if (pulse) case_name = {case_name, ", PORB pulse"};
            start_from(flops[3:0], phases[index], gate_open[0]);
            if (pulse) begin
              porb = 1'b0;
              #0.2;
              checking = 1'b1;
              #(PERIOD - 0.2);
              porb = 1'b1;
            end else begin
              cycles(4);
              at_phase(3.0);
              follow_outputs();
            end
            wait_for_run(60);
            cycles(5);
            at_phase(37.5);
            enable = 1'b0;
            drain();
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
