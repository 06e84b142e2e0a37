Design notes
============

Each failure met while building the design, with its cause and the fix that was taken. Figures of the first cut are from the schematic, and those of its rows come from the CI run of commit e2fcc85 in a clean clone. Later notes name their own runs. The comparator_delay, pulse and divider benches have no rows of their own, but the model bench runs all three at every corner in every CI run and takes its parameters from them. The precharge bench runs only in ``make crossings``. Figures quoted here from any of the four come from single design runs, which each note names.

Comparator
----------

Kickback of 8.1 mV at tt in the first cut
   The tail (2/0.15) let the input pair turn fully on with its source near ground, and the first-stage nodes discharged all the way, so the pair ended each evaluation in triode with its whole channel charge on the 3 pF tap (about 24 fC). A NOR of OUTP and OUTN now drives a stop device under the clocked tail, so the first stage stops once the latch has decided, after the current-cut idea in Section III of the low-voltage double-tail dynamic comparator paper. With a weaker tail the kickback bench gives 3.8 to 5.1 mV over the corners. That still misses the 3 mV stretch row, which gates nothing.

Offset sigma near 12 mV with weak intermediate devices
   With 0.42/1 intermediate devices the latch took over while the first-stage nodes were still high, so the first stage had little gain before the decision. Stronger intermediate devices (1/0.6), a weak latch tail (0.42/0.3) and a latch length of 0.3 brought the offset bench to 2.30 mV sigma over 30 samples at tt (2.27 to 2.48 mV over the three corners).

Delay of 6.1 ns at tt with a very weak tail
   The latch tail fought the intermediate stage until the first-stage nodes fell. A lighter latch tail, nf = 2 on the input pair (half the drain area on the first-stage nodes) and minimum reset devices brought the delay at 1 mV to 4.45 ns at ss_cold in a design run of the comparator_delay bench.

First decision after the operating point
   The first decision differed by about 1.7 mV from the later ones, because the VREF pin network had not yet settled into its steady kickback pattern. The offset and delay benches judge decisions 2 to 4.

Built-in offset
   Kickback reaches the tap (3 pF behind 667 kOhm) and the VREF pin (2 pF behind 10 kOhm) differently, so the trip point sits 0.5 to 1.5 mV above zero at the tap. The output therefore regulates about 0.7 to 2.3 mV high, which the mean-output budget has to carry.

Divider
-------

No resistor noise in ``.noise``
   The kit's res_xhigh_po body is a voltage-dependent resistor, which ngspice turns into a noiseless behavioural source. The tap shows 2.5 to 3.1 uV rms where kT/C on 3 pF gives about 37 uV, and only the 136 Ohm contact heads make noise. A divider noise figure therefore cannot come from a simulation of the kit's divider. It must be estimated, and the estimate must say so.

Wake overshoot of 43 to 53 mV from a lagging tap
   The wake bench showed the output 43 to 53 mV above 1.2 V after the hand-over (CI run of commit 1b6afb5). A wake waveform at ss_cold showed the output through 1.2 V at 3.93 us while the precharge stopped only at 4.11 us, because the tap sat 1.9 % below its DC ratio all through the ramp. Each res_xhigh_po segment carries its own capacitance to substrate (half at each end in the kit's model), about 0.3 pF over the legs, which the MIM caps did not balance. On a ramp of 0.25 V/us the tap lagged by 14.5 mV at tt, 17.6 mV at ss_cold and 11.1 mV at ff_hot. Lowering the precharge current by a third was tried first and only brought the overshoot to 32 to 41 mV, at the cost of 60 % more wake time, so it was dropped. A 12 x 12 um MIM trim across the top leg (about 0.3 pF) brings the ramp error to within 0.4 mV at every corner, and the wake bench then gives 8.6 to 10.1 mV of overshoot with unchanged wake times. Kickback at ff_hot fell from 6.0 to 5.4 mV with the larger tap capacitance, and the regulate bench moved by under 1.5 mV (tt at 3.6 V and 10 uA, ss_cold at 3.0 V and 200 uA, two seeds each). These were design runs with ``signoff sim`` on a copy of the tree and a scratch ramp deck. The ramp is now a bench of its own (``bench/divider_ramp.sp``) with a row of our own, divider_ramp_error (at most 2 mV), which gives 0.16, 0.55 and 0.32 mV at tt, ss_cold and ff_hot (``signoff sim``, with its ratio read after the tap has settled).

Offset sigma of 2.7 to 3.1 mV after the trim
   The CI run of commit 707e640 gave an offset sigma of 2.79, 3.07 and 2.73 mV at tt, ss_cold and ff_hot, against 2.08, 2.27 and 2.03 mV in the run of commit 1b6afb5, with the same seeds and an unchanged comparator. Sample by sample the offsets moved by up to 9 mV in both directions, by nearly the same amount at every corner, and the mean moved by less than 1 mV. We read this as a new set of mismatch draws rather than a change of the circuit: the divider's trim capacitor is a new device ahead of the comparator in every deck, with mismatch draws of its own, so each seed now gives the comparator other draws. We did not run a deck that moves the trim behind the comparator to confirm it. Both sets are 30 samples of the same design, the row holds with either, and the larger figure is the one we quote.

Phase generator and power stage
-------------------------------

Output pulled to VIN with the control rail absent
   With VIN ramped to its corner value in 5 us and VCTL, EN and CLK at 0, both inputs of every level shifter sit at 0, so each cross-coupled latch settled the way its load pulled it: PREH at VIN with the precharge switch on, and SER and SERB with S1 and S2 on. The supply-order bench on the design of commit 6ddcd28 at tt gave an output rise of 3201 mV and 71.7 uA from VIN while VCTL was absent, and a mean output of 2.97 and 2.16 V after the two returns with PG high. A guard in the phase generator's VIN domain now holds the stage at rest (PREH low, SER low, PAR high) while VCTL is absent. Small thick pull-downs on ls_pre, ls_ser and ls_parb are driven by a latch that VCTL clears and that a starved VIN inverter of VCTL sets again. The bench then gave at most 0.40 mV of rise and 6.1 nA from VIN over the three corners (``signoff sim``, phase generator and comparator extracted). The detector's stack draws at most 24 nA with VCTL present, at VCTL 1.62 V with VIN 3.6 V, ff, 85 C (an operating point of the guard's devices alone).

Guard too late on the extracted phase generator
   The first guard drove the pull-downs straight from the starved detector (a diode and a switch, 0.42/4 each, against a 1/0.5 NMOS on VCTL). On the schematic it held the output within 2.7 mV at every corner, but with the phase generator extracted the output rose by 363 mV at ff_hot. The guard wire, about 15 fF over 128 um, charged through the starved stack only once VIN reached about 2.3 V, while the PREH shifter had settled the wrong way near 1 V, and the precharge switch drew up to 1.1 mA. The stack is starved on purpose, so no size of it is fast at 1 V. The pull-downs now hang on a latch whose guard side has a 4/4 PMOS capacitor to VIN and whose other side has a 2/2 NMOS capacitor to VSS, so it settles with the guard on while VIN ramps and sets the shifters at about 1.1 V at ff_hot. The rise is then 0.25 to 0.40 mV over the corners. The phase generator grew from 4680 to 6144 um2.

Supply-order bench regulating 28 mV high without a step limit
   With no step limit the 45 us where VCTL is absent are cheap, but with ngspice's default truncation tolerance the output regulated 1.245 to 1.247 V at ff_hot, against 1.217 to 1.224 V with the 0.5 ns limit of the other whole-macro decks (same schematic circuit). The bench runs with trtol 1 and no step limit, and its clock sources carry a pulse count so that they set no breakpoints while VCTL is absent. On the extracted circuit that gave 1.211 to 1.216 V against 1.215 to 1.220 V with a 1 ns limit, at about 2.9 minutes of CPU a corner against about 6 minutes with the 0.5 ns limit.

Power-on reset
   PORB is a thick-oxide inverter of guard_b on VCTL (MPORP and MPORN, 1/0.5 each), two kit inverters, a weak thin keeper on the reset side (0.42/4) and two gate capacitors: one from the inverter's input to VCTL, so that it rises with VCTL and asserts the reset from about 0.45 V, and one from PORB to VSS, so that PORB stays low with it. guard_b is low while VIN is absent and while the guard is set, so the reset holds whichever supply comes first and releases once the guard does, at 1.28 to 1.42 V of VCTL when VCTL comes last and at 1.19 to 1.46 V of VIN when VIN comes last (sheet, VIN 3.0 V, tt, ss and ff). It does not wait for VIN to reach 3.0 V, because the guard cannot tell where VIN is. MPORP is strong on purpose: after a dip of VCTL to about 0.7 V the reset side may sit released, and MPORP must assert it as VCTL returns through 1.0 to 1.3 V, before the guard releases, which leaves a reset of 14 ns at ss and -40 C. With VIN standing part-way, near 0.8 to 1.0 V, guard_b sits near the inverter's threshold and VCTL supplies up to 0.6 uA through MPORP and 2 uA through the keeper at tt, and 6.9 and 3.2 uA at ff and 85 C (direct-current sweep of the sheet). A dip of VCTL that does not set the guard, which a fall to 0 in 100 ns only does near 0.1 to 0.2 V, leaves the flops as they were and PG as it was.

A first reset that loaded the guard
   The first cut of the reset passed guard_b into the VCTL domain through a thick NMOS with its gate on VCTL, with a follower on guard_b for the high side. With VIN absent guard_b floats, and the pass device charged it to about 0.7 to 0.9 V from the reset node, which then stayed at 1.5 V at ss and never asserted. With a keeper added, the pass device held guard_b down against the guard's weak 0.42/4 pull-up and the guard never released (design runs of the guard's devices alone). The inverter of guard_b draws nothing from guard_b and needs no pass device.

PORB held low only by its wire
   On the phase generator's sheet alone PORB rose with VCTL up to 0.70 to 0.98 V, because its only capacitance was to VCTL (the keeper's gate and the first inverter's PMOS drain) while that inverter's NMOS was still off. In the layout its 145 um wire added about 11 fF to VSS and held it low. A 2/2 NMOS gate capacitor from PORB to VSS now does that on the sheet too (PORB at most 0.38 of VCTL from 0.45 V, every corner).

Gap of 0.87 ns at tt
   The feedback inverters trip near a threshold (0.6 to 0.9 V), above the 0.5 V level at which the gap is judged, and the path after them was fast. Each off confirmation (PAR into the series set, SER off into the parallel set) now passes two delay cells ANDed with the undelayed signal, so only its rising edge is late and a gate that turns back on still blocks a new command at once. The phase generator bench then gives a least gap of 1.60 ns at tt and 1.27 ns at ff_hot, both at 3.6 V (``runs/phase_gen_sweeps.md``).

Gate drive near twice its budget
   The first taper was too strong, with the last driver stage at about half the switch's gate capacitance, and gate drive took 6.8 pJ a pulse at tt. Two-stage drivers with a fanout near 4 and S1 and S2 cut from 40 and 20 um to 20 um each bring the pulse bench to 3.2 pJ a pulse at tt in a design run.

Power-down current of 1.56 uA at ss and 85 C
   The first whole run met the power-down row at tt and ff_hot (0.008 and 0.059 uA) and missed it at ss_cold with the temperature raised to 85 C, where VCTL drew 1.56 uA with every node at its rail. Two delay cells alone (dlygate4sd3_1) drew 779 nA there against 0.16 nA at ff and 85 C. Their 0.42/0.5 pfet_01v8_hvt falls in a bin whose ss parameters turn negative at 85 C (Pclm and Dsub), which ngspice's model check would refuse and which, with the check off as signoff runs it, gives a leakage with no physical meaning. The interlock delays now use clkdlybuf4s50_1, whose devices avoid that bin, with about the same delay (0.28 ns at ff and 85 C, 0.57 ns at ss and 85 C, for each cell). The power-down bench then gives 0.0016, 0.008 and 0.059 uA at ss_cold, tt and ff_hot, all at 85 C.

Flying bottom plate at -0.40 V
   At ff_hot, 3.6 V and 10 uA the regulate bench showed the flying capacitor's bottom plate at -0.397 V at each start of the parallel phase (two seeds, ``signoff sim`` of the regulate bench on the circuit of commit 4381dae, schematic). The capacitor, charged to about 2.25 V, discharges into the output through S3 while the current returns from VSS through S4, so the plate sits at about -(V_CF - VOUT) R4 / (R3 + R4), and S4 was the weaker of the two. S4 is now 30 um and S3 20 um, both with four fingers, so the total gate width on PAR is still 50 um and its driver and the interlock timing see the same load. The same run on the circuit of commit 502f11e then gave -0.197 V. At tt, 3.3 V and 100 uA the efficiency moved from 58.0 to 57.6 %, and at ss_cold, 3.0 V and 200 uA the mean output was 1.192 V, so the loop kept its capacity.

Flying bottom plate at -0.251 V with the kit's bottom-plate figure
   The first clean-clone CI run with the bottom-plate estimate cut from 2 pF to the kit's 0.18 pF (commit d8a2977) missed bottom_plate_min at ss_cold, 3.6 V and 10 uA: -0.2514 V on one seed, against -0.19 V before. The 2 pF had slowed the plate and hidden the full drop that the discharge current makes across S4 at the start of each parallel phase. S4 is now 34 um and S3 16 um, so the plate falls to about 0.32 of the discharge voltage instead of 0.4, and the total gate width on PAR stays 50 um. The regulate bench then gave -0.146 to -0.188 V at 3.6 V and 10 uA over the three corners and both seeds, 55.5 to 58.7 % of efficiency at 3.3 V and 100 uA, and a mean of 1.191 to 1.196 V at ss_cold, 3.0 V and 200 uA (``signoff sim``). At 3.3 V and 100 uA the plate still reads down to -0.28 V at ss_cold, where at -40 C its junctions draw nothing, but no row is set at that condition.

3:2 capacity of 246 uA at 2.5 V and ss_cold
   The power stage was split into two 10 pF halves with the nine switches of the 3:2 mode, S2a and S2b on a gate boost that lifts their shared gate to about VOUT + VIN, and S3a in a p-well on VOUT. Its first sizes (S1a, S1b, S2a and S2b 10 um, S3a and S5 8 um, S4b 34 um) carried 246 uA back to back into 1.16 V at 2.5 V and ss_cold on the 3:2 pulse bench (``bench/pulse_3to2.sp``), against a target of 250 uA, where settled pulses would give 456 uA. The series phase sets it. After its 12.8 ns each half is still about 0.3 V short of VIN - VOUT, and S1 takes about three quarters of that drop. Doubling S2 and its boost gave 300 uA but raised the 2:1 gate drive by 9 to 11 %. S1a and S1b are now 14 um, S2a and S2b 14 um with a 17 um CBOOT, S3a and S5 12 um and S4b 26 um, which gives 336 uA. At 3.0 V and ff_hot the same stage keeps b1 at -0.148 V, b2 at -0.191 V and t1 0.110 V above VIN, and at 3.6 V S4b takes 6.6 % of the string's drop with b2 at -0.217 V. The lowest b2 comes from S4b's own turn-off, which leaves b2 and t2 floating with its channel charge, not from the string's discharge (-0.135 V at 3.0 V), so a wider S4b would lower it. These are design runs of the pulse bench with the stage on its schematic, each recorded in ``runs/ratio_3to2.md``. The plan takes S3a's p-well on VOUT to be safe because t1 never falls below VOUT. In back-to-back 2:1 pulses into 1.16 V at tt and 3.6 V, t1 was left floating 0.16 V below VOUT when PAR fell before the string had settled (a design run with saved plates, stage on its schematic), which forward-biases S3a's drain to its p-well by that much. That is far below conduction, but the mode's plate rows should read the lowest t1 against VOUT as well.

2:1 gate drive up with the split stage
   With S4b at 34 um for the 3:2 string, the first split stage put 71 um of gate on PAR against 50 um before, and the pulse bench's gate drive at tt and 3.3 V rose from 4.57 to 5.19 pJ a pulse. The regulate bench gave 54.9 to 55.1 % at ff_hot, 3.3 V and 100 uA (``signoff sim``, stage on its schematic), against 55.5 to 55.6 % in the CI run of commit 20851bb. The wider S1 of the entry above lets each pulse carry 13 % more charge for 5 % more gate drive, and S4b at 26 um takes 8 um off PAR, so the gate and control-rail energy for each coulomb delivered fell by 8 % at ff_hot. The same regulate run then gave 55.7 to 56.0 %. The widths now sit where a 2:1 pulse at 3.6 V and ff_hot carries 39.3 pC, just under the 40 pC that the mean output's budget allows, so wider switches are not a way on.

Hand-over overshoot of 22.7 mV at ss_cold
   The wake bench's overshoot at ss_cold rose from 10.7 mV in the CI run of commit 707e640 to 22.7 mV in the first run with the supply guard and the kit's bottom-plate figure, and 11.2 to 11.6 mV at the other corners. A likely cause is that each pulse now carries the charge that the 2 pF estimate used to take, so the first pulses after the hand-over lift the output further, but we did not run the two changes apart, so this is not confirmed. The stretch row (at most 40 mV) is still met.

No-load pulse that never came
   The first no-load bench nudged the reference up 6 mV to call one pulse, and no pulse came. Every wake gives about one clock of precharge before the first decision clears PREH, which at tt lifted a 1.204 V preset to 1.224 V, above the nudged trip point. The nudge is now 30 mV around exactly one clock edge, and the pin network has decayed to 4 mV by the next edge, so one pulse is called and the next decision sees the output above the trip point again.

Sequencer
---------

Synthesis failed its own check
   abc chose lpflow isolation buffers, and the Liberty cells were unknown to Yosys. The script reads the Liberty file with ``-lib`` and keeps lpflow, probe and clock-gate cells out of the mapping.

A stale decision could skip the precharge
   At the first falling edge of WAKE no decision has yet been made with CKE high, so a DEC left over from before power-down would move straight to RUN. The sequencer ignores DEC on that edge, PRE has a flop of its own so that it cannot pulse when EN resets the others, and the phase generator clears DEC while the latched CKE is low.

Clock stop written as an AND gate
   The sequencer stopped its own clock with ``CLK & ~running`` in the RTL, which could not glitch only because running changes while CLK is low, and which the flow could not see as a clock gate. The RTL now instantiates the kit's latch-based gate (sky130_fd_sc_hd__dlclkp_1), whose latch holds the enable while CLK is high. The kit notes ask for the leakage of any new cell at ss and 85 C, so the power-down bench was run there (``signoff sim``, ss_cold with 85 C) and gave 0.0017 uA from both supplies, as before.

The testbench's own reset
   The first run of the sequencer testbench gave 7 failures, every one of them CKE unknown. EN started low in its declaration with no edge, so the RTL's asynchronous reset never acted on the synchroniser. Both the testbench and the reset test now drive EN from unknown to low at time zero, as a driver coming up would. With EN low and no edge, the RTL's four outputs stay unknown for good behind the gated clock, while the synthesised netlist has none, because an edge-triggered reset in RTL simulation needs its edge. We keep the reset test on the edge, and it judges the RTL and the netlist.

A testbench wait with no bound
   A stimulus loop that waited for DEC hung on a scratch copy with a planted slip. Every wait is now bounded, and a watchdog of 5000 clock cycles ends the run with a failure.

The stock flow writes where it starts
   ``make -C $FLOW_HOME`` starts OpenROAD inside the flow's own folder, where the final report writes and deletes a scratch file. ``rtl/flow.sh`` runs ``make -f`` from its run folder instead, so nothing is written under the installed flow.

Padding the tie cell
   ``set_placement_padding -masters [get_lib_cells ...]`` stopped global placement with DPL-0039. It takes plain master names.

An empty route report
   The flow writes an empty DRC report when routing is clean, so an empty file cannot tell a clean route from a step that never ran. ``rtl/flow/figures.py`` checks the report's count against the final count in the route log.

No reset with EN high as the supplies came up
   The four flops were reset by EN low alone, and the clock gate's enable was RUN alone. With EN tied high, as an always-on domain often leaves it, the flops came up in any state, and every state with RUN high stopped the sequencer's own clock for good. With CKE also low the comparator was never clocked, so no pulse came, DEC stayed clear and PG read high over an empty output; with PRE high as well, PREH followed PRE and the precharge switch stayed on. The power-on bench (EN high throughout, either supply last, the flops started by .ic in those two states, 3.0 V, 100 uA) on the design of commit 85e62c2 at tt kept the output empty with PG high from the clock-stopping state (0.5 mV 7 us after VIN came last, while the VCTL-last run did not finish in 90 minutes of CPU, its first microsecond holding the output at 3 uV with the series command set), and from the precharge state left PG high from the start and the output at 1.552 V and still rising 1 us after it passed 1.14 V, with either supply last. The phase generator now brings the supply guard's released side down into the VCTL domain as PORB, which resets the sequencer together with EN, and the sequencer stops its clock only in the full RUN state (CKE and RUN high, PRE low), so a state outside the table clears itself within two clock cycles even without the reset. The same bench now gives the output at 1.14 V 1.21 to 2.03 us and PG 1.30 to 2.22 us after the second supply is in range, and 1.190 to 1.219 V after PG, over the three corners (design runs, ``signoff sim``).

Layout
------

The comparator and the phase generator are drawn by ``layout/comparator.tcl`` and ``layout/phase_gen.tcl`` from the kit's device generators and standard-cell layouts, and both are signed off on their extracted netlists (``signoff/comparator.toml`` and ``signoff/phase_gen.toml``). The phase generator's placement and track tables were first typed out by a one-off script that placed devices at a fixed pitch and stacked each trunk on the lowest free track. That script is not kept, and the tables in the Tcl are now the source.

Generator width is a finger's width
   Magic's device generators take ``w`` as the width of one finger, so ``w 5 nf 2`` drew twice the schematic's input pair and LVS refused it. The scripts pass W/nf.

Comparator 5.59 ns slow at ss_cold in its first floorplan
   Tracks in side channels, risers at the block's edges and rings in first metal put about 7 fF of wiring on each first-stage node and 8.6 fF on each output. A compact floorplan (shared-source input pair with its tracks over it, the latch and reset loads stacked with short spines, guard rings in local interconnect) brought the single-edge delay to 4.80 ns at ss_cold, against 3.82 ns on the schematic without wire loads (design runs of ``signoff/comparator.toml`` while drawing).

Systematic offset of 0.9 mV from the comparator's wiring
   The ABBA input pair mirrors onto itself, not DIP onto DIN, so the DIP, CS and DIN tracks stacked over it, together with the ND, CLKB and latch wiring above, gave DIP about 0.25 fF more to VSS and unequal coupling to the switching nets. Each fF of imbalance on the first-stage nodes moves the trip point by about 3 mV, and the nominal offset of the extracted comparator was 1.90 mV against 1.01 mV on the schematic. DIP and DIN now swap lanes twice over the pair, so each sees the same neighbours for equal lengths, ND runs over the top on both sides, and a VSS strip screens the pair from the stage above. The nominal offset is then 1.29 mV and the 30-sample mean at tt +0.82 mV against +0.65 mV on the schematic (``signoff sim`` of the offset bench). The price is capacitance between DIP and DIN, which took the single-edge delay at ss_cold from 4.80 to 4.91 ns against its 5 ns row.

Diffusion-edge offset of the input pair
   The ABBA pair was one eight-finger diffusion with the INP fingers at both ends, 0.29 um from its edges, and the dummies stood on islands of their own. The kit's nfet_01v8 model carries the stress effect, but the sheets give sa = sb = 0 and Magic's extraction writes none, so no run saw it. A bench of the first stage with each finger's drawn sa and sb (``bench/pair_offset.sp``) gave 5.09, 5.07 and 5.11 mV at the tap at tt, ss_cold and ff_hot for the old layout, about 7.6 mV at the output and of one sign. Two dummy fingers now sit at each end of the same diffusion, so no active finger is nearer than 2.87 um to an edge, and the bench gives 0.71 mV at every corner, with 0.00 mV when sa = sb = 0 (single ``signoff sim`` runs of the bench on both layouts). It is a row of our own, pair_offset, at most 1 mV. At first all the dummies' diffusion was on CS. That added about 10 fF there and took the decision delay at ss_cold from 4.91 to 5.22 ns, over its 5 ns row. Now only the inner dummy finger shares CS and the rest is on VSS, which gives 4.94 ns (3.98 ns at tt and 3.48 ns at ff_hot, ``signoff run signoff/comparator.toml``). The VSS strip that screens the pair had reached VSS only through the old dummies' metal, and LVS found the NOR pull-downs' sources cut off, so the strip now has a riser at each end. With the same seeds, the 30-sample offset at tt reads 2.41 mV of sigma with a mean of +1.57 mV, against 2.79 and -0.07 mV for the old layout, while the nominal offset of the extracted comparator moved only from 1.04 to 1.06 mV. We read the change of sigma as new mismatch draws, because the extraction renumbered the devices. Kickback is unchanged at 4.73, 4.46 and 5.39 mV.

Kickback grew on the extracted comparator
   The kickback bench gave 5.2, 4.7 and 6.3 mV at tt, ss_cold and ff_hot with the first extracted comparator (5.0 mV at tt after the wiring was balanced), against 4.1, 3.8 and 5.1 mV on the schematic. Giving the input pair's contacts less coverage cut the coupling from INP to DIP and CS by a third and hardly moved the figure. Removing groups of extracted capacitors showed that most of the rise comes from the slower decision, which leaves the first stage integrating longer. The stretch row stays missed and listed in ``signoff/pending``.

Thick-oxide spacing in the phase generator
   Thick NMOS guard rings at a 2.13 um pitch left the 5 V implants 0.68 um apart against 0.7 um (hvntm.2), and abutted PMOS wells of unequal height left 1.18 um gaps (nwell.2a). The pitch is 2.17 um with the rings' side contacts off, and one n-well covers each VIN group. A 5 V well under 2 um from a 1.8 V well (nwell.8) was cured by widening the gap between the groups.

Switch gate trunks side by side
   In the first phase generator floorplan the PAR and SER trunks ran together for about 100 um and coupled 8.6 fF between the switch gates. Moving the feedback inverters and leaving a free track beside the gate trunks brought it to 0.17 fF.

PREH shorted to VSS
   After the floorplan grew, the right-edge VSS strap ran over a driver's drain wire. LVS caught it, and the edge straps now follow the block's right edge.

Gate wiring across the whole power stage
   The first floorplan of ``layout/power_stage.tcl`` put the two flying halves side by side under VIN and spread the switches below them from x = 5 to 355 um, so the gate channel ran about 350 um from the gate pins on the left edge. Extraction gave SERB 48 fF, PAR_FIRST 49 fF, PAR21 38 fF and s2gate 46 fF of wiring, and the regulate bench at ff_hot, 3.3 V and 100 uA gave 54.1 to 54.2 % against 55.7 to 56.0 % with the stage on its schematic (``signoff sim``, two seeds each). Every switch and the boost now sit in one cluster at the left edge, with C2 in a row of five to its right and C1 in a row above, and the channel is only as long as the cluster, at 2.5 um pitch. Every gate net is then under 20 fF (SER 34.5 fF, most of it CBOOT's own parasitic), b1 and b2 keep about 0.1 pF each, and the same run gives 55.0 to 55.4 %. Stacking the two rows at the output array's pitch first left the b1 and b2 plates 0.57 um apart with 13 fF between them, so the rows are 7 um apart.

b1 at -0.244 V with the compact floorplan
   With the compact floorplan the regulate bench at ff_hot, 3.6 V and 10 uA read b1 at -0.238 to -0.244 V against the -0.25 V row. S3a sits in its p-well on VOUT with no body effect, so during the parallel phase it out-pulls S4a (17 um), and b1 falls to about the discharge voltage times R4a / (R3a + R4a). S4a is now 24 um in four fingers, twice S3a, and the lowest plate over both halves reads -0.178 V at ff_hot, -0.194 V at ss_cold and -0.176 V at tt (``signoff sim``, two seeds, stage extracted). S4a is off in 3:2, so the mode's sizing does not move.

Two 7 um fingers extracted as a short
   S2a and S2b at 14 um in two 7 um fingers extracted with VOUT joined to VSS, and each S2 came out as slivers with 0.08 um of gate over diffusion. The same layout with S2 at 20 um in four 5 um fingers, and with 14 um in four 3.5 um fingers, extracts cleanly and matches. We did not find what in the generated cell or the straps over it joins the nets at 7 um, so S2a and S2b are drawn in four fingers.

The wiring table overwrote the block's width
   The wiring table's reach entries take a widening on the left and the right, and its loop runs at global scope, so each entry set ``$right``, the block's width, to its own widening. The VOUT bus's via4 row then ran from x = 10 to 0 and drew nothing, leaving the metal5 bus floating, and the VOUT port was drawn at x = 0 instead of the right edge. LVS passed, because metal4 carries the bus. The widening now has names of its own, and the via4 row joins metal5 to VOUT.

Drawing errors in the power stage
   In the first drawing the SERB riser's metal3 ended exactly at its via2 centres (m3.1, m3.4 and via2.5 in KLayout's deck, met3.4 in Magic's), and the s2gate channel line started inside the via2 of MBUP's drain stub (via2.4a). The riser now runs 0.2 um past both vias and the line starts at the stub's edge. When the gates were turned to leave downwards in the compact floorplan, each gate wire's metal3 stopped 0.17 um above its channel line and missed the via by 0.03 um, and LVS reported every gate open. The gate wires now span the line.

Series-charge bench with a 0.94 ns gap
   The power stage's own bench (``bench/power_stage_series.sp``) drives the switch gates through kit inverters sized as the phase generator's drivers, and its first command timing left 0.94 ns between SER falling and PAR rising at tt, under the 1 ns that the macro holds. The series and PAR commands now start 0.3 to 0.6 ns later, which gives 1.2 ns or more on both edges at every corner. Its row first read the charge of the series phase alone, which at 3.0 V can carry at most CFLY (VIN - 2 VOUT) = 12 pC, so a 15 pC row could never pass. The reason for the row is the 300 uA of loop capacity at 3.0 V, 15 pC in each clock, and a pulse delivers the series charge and the same again in the parallel phase, so the row reads the charge over the whole clock, and the deck prints the series phase alone beside it.

MIM capacitance counted twice
   Magic's extraction counts the MIM's metal4 top-plate connection over the metal3 bottom plate inside each unit as wiring, about 97 aF/um2, on top of the device. That adds 0.47 pF to each flying half and 36.8 pF to COUT, about 4.6 %, which the MIM's own top plate should screen. The extracted netlist that every bench simulates carries it, so the simulated output and flying capacitors are both about 4.6 % above the kit's MIM figure, and so are the model's, which reads them from that netlist. We have not changed Magic's rules.

Efficiency under 50 % with the blocks extracted
   The first clean-clone CI run with both blocks extracted (commit f62a852) missed the efficiency row: 49.4 % at ff_hot and 49.5 % at ss_cold, against 57.6 to 57.8 % at tt in a ``signoff sim`` of the regulate bench on the schematic of commit 502f11e. Splitting the supply power in the two runs' records, at tt the VCTL power had risen from 12.3 to 22.3 uW and the VIN power by 13.4 uW at the same output power. The pulse bench put the phase generator's VIN energy at 5.49 pJ a pulse against 2.95 pJ on its schematic, each pulse carried 7 % less charge because the slower interlock shortened the series phase, and the extracted comparator took 0.356 pJ a clock against 0.245 pJ. Most of the phase generator's load was coupling between neighbouring trunks 0.8 um apart in the shared channel, and between each device's gate and drain branches, often between nets switching in opposite directions, because every net, even one local to a cluster, went up to the channel. Nets local to a cluster now run on low tracks at twice the pitch over their own cluster, ordered so that one net of each gate and drain pair sits low. The feedback inverters sit beside the SER drivers, and SER runs along the bottom edge. SER fell from 20.2 to 11.1 fF, PREH from 20.0 to 6.3 fF and the wiring as a whole by about a fifth. The efficiency then came to 50.7 to 51.8 % at ss_cold, 53.0 to 53.5 % at tt and 50.9 to 51.1 % at ff_hot (``signoff sim`` of the regulate bench, two seeds), and the least gap of the EN sweep at ff_hot to 2.37 ns.

Extracted phase generator twice as slow as its schematic
   With the first, channel-routed layout (commit 1b51cbb, single ``signoff sim`` runs), the kit cells carried their own extracted parasitics and the nets 10 to 20 fF each. At ss_cold and 3.6 V the end of a series phase (OUTN fall to the S2 gate) took 2.86 ns against 1.31 ns, and its start 9.55 ns against 4.30 ns, so the least gap of the EN sweep grew from 2.69 to 6.10 ns and the series phase was shorter. After the rerouting that the efficiency note describes, the CI run of commit 1b6afb5 gives 2.43 ns for the end of a series phase and 5.58 ns for the least gap at ss_cold. With both blocks of that layout extracted, the mean output at ss_cold, 3.0 V and 200 uA fell from 1.192 to 1.185 V (``signoff sim``, two seeds, 1.185 to 1.198 V), still inside its row. A more compact phase generator with short local wiring would win this back and is later work.

Crossings
---------

Every block's shortest bench was run once at four crossings of the specification's ranges (``runs/crossings.md``): ss, -40 C, VCTL 1.62 V with VIN 3.6 V; ff, 85 C, VCTL 1.62 V with VIN 3.0 V; ff with resistors and capacitors high; and ss with them low. Every row held there on the schematic, so no block needed a mend and no case was added as a row. The tightest figures were the loop capacity at 3.0 V with ff and 85 C (330 uA in the pulse bench, against a design target of 300 uA) and the comparator delay at ss and -40 C (4.46 ns against 5 ns). The wake overshoot reached 70 mV at ff, 85 C and 3.0 V, which the wake_overshoot stretch row prints. The runs were made in a copy of the tree whose netlists are identical to those of commit 8c2878e, and the offset run at the first crossing was repeated with the same command once the rows were in the configuration, because it had started before them. The recorded figures predate the layouts. ``runs/crossings.toml`` now simulates the comparator and the phase generator from their extraction, as the models configuration does, so the next ``make crossings`` judges the drawn blocks.

Model
-----

The event-driven model (``hoist_pump/model.py``) takes every parameter from block benches that ``bench/model.py`` runs at the run's corner and seed: the pulse bench at three input voltages, the divider, offset, comparator delay (1 mV and 0.1 mV), comparator noise (a ``.noise`` estimate) and crossing benches, and the capacitors of the run's own netlists. The figures below are single ``signoff sim`` runs of the model bench at 3.6 V and 10 uA unless a note names another run.

MIM capacitance a million times too large
   The first run of the small deck that values the MIM units at the corner left the ramp rate out of its current-to-capacitance step, and the model's output capacitor came out 10^6 too large. The deck now divides by the ramp's own rate.

Back-to-back point outside the switch model
   At ss_cold the back-to-back charge of the pulse bench was more than a separate parallel-phase resistance could give, so the fit had no solution. One resistance for both phases, fitted to the back-to-back point at 1.16 V, now gives the dependence on VOUT.

Model ripple 20 to 25 % high at ss_cold
   The first model gave 37.5 mV of ripple at ss_cold where the transistors gave 31.1 mV (20.3 %, and 24.6 % once the divider carried its trim), while tt and ff_hot agreed within 4 %. In the transistor record the series phase lasted 7.8 to 9.0 ns, against 13.1 ns in the pulse bench, and the loop switched about 3 mV (at the output) below the trip level of the offset bench. Ramping the divider's top slowly through the trip at ss_cold narrowed it down to the comparator's outputs. In the phase generator's extracted wiring OUTN carries 9.4 fF and OUTP 6.0 fF, and OUTN drives two gate inputs where OUTP drives one, so OUTN regenerates more slowly and the latch favours "tap high" near the trip (flip at 1.1979 V and 7.6 ns, against 1.2002 V and 5.8 ns with equal loads). The comparator benches load each output with two NAND2 gates, so they never saw it. A crossing bench (``bench/crossing.sp``) now runs the comparator with the real phase generator, power stage and precharge while the divider's top falls through the trip at the droop rate of the run's load, and the model takes the trip shift and the first low decision's series phase from it. The model bench then gave 1.8 %, 11.7 % and 3.3 % at tt, ss_cold and ff_hot. The remaining gap at ss_cold is the spread of the transistor flips within one clock's droop, of which the bench takes a single sample. The unequal load itself is a flaw of the phase generator's layout that costs about 3 mV of systematic offset at the output and some series phase at ss_cold. It wants a dummy gate and matched wiring on OUTP in the next layout, and the comparator benches should then load the outputs as the phase generator does.

Model ripple 39 % low at ss_cold after the bottom-plate and dummy changes
   With the bottom-plate estimates from the kit's figures and the pair's end dummies, the model bench at ss_cold gave 18.1 mV of ripple against 29.7 mV on the transistors, 39 % off (``signoff sim`` of the model bench). Its one crossing run had given a series phase of 4.0 ns where the previous runs had given about 8 ns. The same deck with its ramp started a quarter, a half and three quarters of one clock's droop higher gave 7.1, 11.0 and 6.7 ns, and with the previous comparator 7.5, 2.7, 2.6 and 2.7 ns, so one run is a single draw from a wide spread. Near the trip the latch regenerates slowly, because OUTN carries the heavier load, and where the crossing lands within one clock's droop is chance. The crossing level also drifts with the time since the operating point, as the tap's kickback pattern builds up over the divider's 2 us time constant: short runs that started three clocks' droop above the first run's crossing pulsed at once at tt and ff_hot, because their trip sat 1.1 to 1.3 mV higher. The model bench now finds the crossing and the trip shift with one run as before, then runs short ramps that start five clocks' droop above that crossing, each a further fraction of a clock's droop higher, and takes the mean of their series phases. With eight such runs, ss_cold gave 5.6 to 9.6 ns (8.3 ns mean), tt 14.9 to 19.1 ns and ff_hot 18.1 to 18.3 ns, and the agreement came to 0.7, 4.1 and 0.7 % at tt, ss_cold and ff_hot (``signoff sim`` of the model bench at all three corners). To fit the CI budget the bench now runs four, a quarter of a clock's droop apart, which at ss_cold gave 7.6 to 10.0 ns (8.7 ns mean) and 0.3 % (``signoff sim`` at ss_cold). The four short runs cost about 35 s of CPU a model run.

Measurement code
----------------

Misleading error on a file with no header
   A record whose first line held numbers was reported as having a column twice. The reader now checks for a header first and says that it is missing.

Reader too heavy for a long record
   Parsing line by line took 365 MB for 500,000 rows. The reader uses ``np.loadtxt`` and falls back to a line-by-line pass only to name a bad line.

Benches and tools
-----------------

Regulate record sized by its pulses
   The regulate bench ran a fixed 16 us record in each of its 30 runs, 124 of the 213 core minutes of the CI run of commit 707e640. The deck now ends its record two pulse intervals after the 2 us settling time, each interval bounded by one settled pulse of 2 CFLY (VIN - 2 x 1.16 V) over the load, with a window of at least 4 us: 12.24 us at 3.6 V and 10 uA, 7.44 us at 3.0 V and 10 uA, and 6 us elsewhere. Records of 16 us at tt showed the trip point still settling after the wake, with the mean falling by about 2 mV over the first 10 us, so short windows read high. A record ending at 6 us read the mean up to 0.7 mV high and the efficiency at 3.3 V and 100 uA 0.13 to 0.14 % high against 16 us records, and one ending at 8 us up to 0.57 mV and 0.07 to 0.09 % (``signoff sim``, two seeds). At 3.6 V and 10 uA the window holds two or three intervals instead of three or four, so the ripple read up to 0.22 mV lower at tt.

A coarser step in the regulate bench
   A 1 ns step limit cut the CPU by 23 % but moved the efficiency at tt, 3.3 V and 100 uA from 53.07 and 53.57 % to 53.82 and 54.03 %, and the mean pulse interval from 250 to 267 ns. The bench keeps 0.5 ns.

KLU in the pulse bench
   With KLU the single pulse at 3.6 V at tt carried 6.9 % more charge and its series phase grew from 17.2 to 20.3 ns, while the 3.0 and 3.3 V points moved by under 0.1 %. The bench keeps the default solver. The 3.6 V point is sensitive to numerical noise and wants a look when the phase generator is drawn again.

Power-on bench stopped on an unconverged iterate
   The first power-on bench stopped its record with ``stop when v(vout) > 1.14`` and then on PG. ngspice checks a stop on each Newton iterate, so a step that did not converge could stop the run with the output at 1.06 V, and the point stored at the stop held the unconverged value, so a check of the last point passed too. The bench now stops only on time, every 0.2 us once the supply is in range, reads each check and each measure up to the point before the last, and ends 1 us after PG. At tt that takes about 200 s of CPU a run against about 285 s for a fixed 4 us record.

A half-released guard in the power-on bench's operating point
   With VIN at 3.0 V and VCTL standing at 0.7 V, the operating point settled the guard half released, with guard_b near 0.7 V, a state that VIN coming up with VCTL at zero never reaches, and the reset never asserted. The bench starts the guard set by .ic.

Time-outs on a slower machine
   The offset bench took about 15 s of CPU a sample on this machine (``signoff sim``, tt, two samples, nothing else running), against 6.6 to 6.9 s in the CI runs of commits 1d0e05e and d86e865, and the wake bench took 5.7 minutes of CPU at tt against its 6-minute time-out, and did not finish within it on the design of commit 85e62c2. Every configuration now sets ``patience = 3``, which triples each time-out and changes no row.

No CPU time from ngspice
   This ngspice build has no getrusage. Its rusage prints elapsed time, and its analysis time is wall time too (56.4 s against 49.9 s of CPU with the core shared). ``.ci/run`` prints the CPU of all its children from the shell's ``times``, and ``runs/record_cpu.py`` times each tool from the creation of its log to its last write, because signoff writes the deck and the command file when it queues a run.

Shorter offset, power-down, pulse and sweep records
   The offset bisection takes ten steps instead of twelve, and the 30-sample sigma at tt went from 2.794231 to 2.794236 mV. Its transients now run with a 0.25 ns step limit in place of the default 0.1 ns, which halves their CPU and moved 12 samples at the three corners by at most one bisection step (49 uV). The power-down current is averaged over ten clock periods from 1 us in a 1.5 us record. Averaged over the second microsecond of a 2 us record it was within 0.3 % of the old 2 to 3 us average at every corner (0.0080178, 0.0016962 and 0.0594253 uA), and the CI run of commit 20851bb gives 0.0086, 0.0018 and 0.0620 uA with the supply guard in. The pulse bench takes its back-to-back capacity over four clocks instead of eight, and the two agreed within 0.005 % at all three corners. Each run of the phase generator's EN sweep ends 30 ns after EN falls instead of 45 ns, by when the stage has come to rest at every point. The CI run of commit 20851bb gives a least gap of 2.39 and 5.56 ns at ff_hot and ss_cold against 2.37 and 5.54 ns before, and 0.00012 pC of shoot-through at ff_hot against 0.00016 pC, a figure that integrates the overlap of the switch currents over the whole window after EN falls. The wake record ends at 6.5 us instead of 8 us, which still covers the 6 us row from EN's rise at 200 ns. The model bench runs the pulse bench only at its own input voltage, where the model reads its parameters, while model_mean keeps all three, because the model's records in make test sweep the input with its parameters from tt. With these and the sized regulate records, the clean-clone CI run of commit 20851bb took 140.8 core-minutes for the whole ``.ci/run`` (``runs/cpu.csv``), against 213 core-minutes of benches recorded for the run of commit 707e640, a record that left out the faults' reruns, make model and signoff's own tools.

netgen's verdict line
   netgen prints "Circuits match uniquely" even when properties differ, so its output must also be searched for "Property errors were found". The redraw record was checked both ways.

Global supply symbols in xschem
   xschem's gnd.sym and vdd.sym make their net global, so the sheets draw named supplies as wired rails with pin labels.

A faults run is a whole run
   ``signoff run --only faults`` runs the whole specification on a clean copy before each fault, which is about 186 core minutes, and uses every core unless ``-j`` is given.

``let`` with a comparison in ngspice control code
   Inside ``.control``, ``let x = a > b`` redirects output to a file named ``b``. The decks use ``gt``, ``lt`` and the like.

A node named like a ``.csparam``
   A node named ``vin`` or ``vdd`` hides a ``.csparam`` of the same name in control code, so block benches name their rails otherwise.

Output interpolation with a step limit
   With ``.options interp`` and a step limit above the print step, the whole-macro run wrote corrupt samples (a 1.8 V clock source read 198 V) and then diverged. The whole-macro benches leave interpolation off and limit the step to 0.5 ns.

Whole-macro CPU time
   The first regulate run at tt took 54 s of CPU a simulated microsecond with the 0.1 ns step that a 0.1 ns print step implies, so a 25 us record would have cost 22 minutes. KLU with a 0.5 ns step limit takes 16 s a microsecond at tt.

Phase generator sweep near the 30-minute limit
   The 250 transients of one sweep took about 26 minutes of CPU with 0.1 ns steps, close to the time-out of one run. A 0.25 ns step limit brings a sweep to 12 to 15 minutes, and the least gap at ff_hot moved from 1.18 ns to 1.27 ns, with the interlock's delay cells changed in between.

The model's summary and the datasheet named its figures differently
   ``make model`` wrote its record figures and ripple distribution under names that the datasheet generator did not read, so the first CI run with both in ``make test`` would have stopped at the datasheet. It was stopped before its end, the summary now carries ``figures`` and ``distribution``, and the generator was run on a real ``make model`` output before the CI run of commit 707e640.

CPU of the whole run at 185 core-minutes
   The clean-clone CI run of commit 1d0e05e printed 185.2 core-minutes for the whole ``.ci/run``, against 140.8 in the run of commit 20851bb and a budget of 150. The power stage's own configuration (DRC of its 410 MIM units, LVS, extraction and its bench) and the extraction of the stage in the main run and each fault's rerun add about 8 core-minutes. The rest is spread over every bench: regulate went from 56.2 to 71.7 core-minutes, the phase generator sweep from 23.6 to 28.2 and the model from 13.3 to 17.1, but the offset bench, which holds no power stage, also went from 8.4 to 9.8, and powerdown from 2.3 to 3.2. Run two at a time, a regulate run at tt and 3.3 V cost 212 s of CPU for both seeds against 205 s on commit dbcb82d, so the split and extracted stage itself costs about 4 %. The offset bench, unchanged since that run, took 6.9 s of CPU a sample with eight runs at once and 6.6 s with two (32 samples at tt, ``signoff sim -j 8`` and ``-j 2``), against 5.6 s a sample in the run of commit 20851bb, so load on the cores explains about 5 % and this machine runs the same simulation about 18 % slower than the one that made the 140.8 figure. At that speed the design of commit 20851bb would have taken about 166 core-minutes here. The CI run of commit d86e865, which changed no circuit or CI bench and gave the same figures, printed 203.2 core-minutes, so the same run varies by about 10 % on this machine. The figure stands in ``signoff/pending``. The cut must come from the benches' own work, which the 3:2 rows make more pressing, and was not attempted here.

Power-down current at the noise floor
   At tt and 85 C the power-down bench first read -0.29 nA, because the charge error of each clock edge at the default tolerances is of the same size as the leakage. The bench runs with reltol 1e-4, abstol 1e-15 and chgtol 1e-18, which gives a positive current.

Stretch rows still missed
-------------------------

Kickback at most 3 mV
   Three attempts aimed at it are recorded, and a fourth change moved it too. The first-stage stop after the latch decides took the first cut from 8.1 to 3.8 to 5.1 mV on the schematic. Less contact coverage on the input pair hardly moved the extracted figure, and balancing the DIP and DIN wiring took tt from 5.2 to 5.0 mV. The divider's trim added 0.3 pF at the tap and took ff_hot from 6.0 to 5.4 mV (design runs, and 4.5 to 5.4 mV over the corners in the CI run of commit 707e640). The kickback is the input pair's channel and overlap charge over the tap's capacitance. The specification fixes that capacitance at 2 and 1 pF, and the offset row needs about 10 um2 for each input device, so the pair's charge holds the tap near 5 mV. Getting to 3 mV would take a smaller pair, which spends most of the offset row's margin, or a pre-amplifier ahead of the tap, which the plain double-tail design does not have. The row stays listed with its figure.

Efficiency at least 60 %
   Two attempts are recorded, both aimed at the binding row: the gate drivers' taper and smaller S1 and S2 in the first cut (6.8 to 3.2 pJ a pulse on the schematic), and the phase generator's rerouting after extraction (49.4 to 50.7 to 53.5 %). The flying capacitor's bottom-plate estimate then came down from 2 pF to the kit's 0.18 pF, which is a correction of the estimate and not an attempt on the row, and the CI run of commit 20851bb gives 57.4 to 58.0 % at tt, 56.7 to 58.7 % at ss_cold and 55.5 to 55.6 % at ff_hot. An earlier version of this note left the bottom plate out of the losses and took the gate energy at 3.6 V (5.4 pJ) for a row at 3.3 V. The ceiling at 3.3 V is VOUT / (VIN / 2) = 72.7 %, that is 165 uW of input for 120 uW delivered. The model_mean run at tt in the CI run of commit 20851bb ran the pulse bench at 3.3 V: each pulse carries 26.9 pC, so 100 uA takes about 3.7 million pulses a second, and each takes 4.57 pJ of gate drive (17.0 uW) and 1.54 pJ from the control rail on top of its 13.1 uW at rest (18.8 uW in all). The bottom plate, 0.18 pF charged to VOUT out of the series current, takes about 1.3 uW. Those sum to about 202 uW, or 59.7 %, and the remaining 3 to 6 uW of the regulate bench's figure at tt go to the divider, leakage and the output sitting a few millivolts above 1.2 V. Reaching 60 % at every corner needs the gate drive and the control rail cut by about a quarter between them, that is switch widths set by the series phase that they actually get and a leaner phase generator whose latch clocks stop in RUN. The third attempt came with the power stage split into two halves and drawn. S1a and S1b were widened to 14 um, where a 2:1 pulse at 3.6 V and ff_hot carries 39 pC, just under the 40 pC that the mean output's budget allows, so each pulse carries about 13 % more charge for about 5 % more gate drive. S4b was held to 26 um, the switches and the boost were drawn in one cluster so that each gate net carries under 20 fF of wiring, and the bottom plates came out at about 0.1 pF each on extraction. Against that, the split stage carries S5, the boost and a wider S4b on PAR for the 3:2 mode, and S4a had to grow to 24 um to keep b1 above -0.25 V. The CI run of commit 1d0e05e gives 56.9 to 58.0 % at tt, 56.3 to 58.0 % at ss_cold and 54.9 to 55.0 % at ff_hot, so the attempt missed both 60 % and the stage's own target of 57 % at every corner. At ff_hot the control rail alone takes 17.6 uW at rest (pulse bench, 1.98 V), against 120 uW delivered. The switch widths now sit at the 40 pC limit, so what is left is the phase generator's rest power and its own drive, which the compact phase generator of the planned work addresses. The row stays listed with its figure.
