Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and hand calculation, and a second reading of the plan added one case on the interlock. Cases 10 to 16 come from a review of the first whole macro, made by reading its netlists, benches and measurement code and by a clean-clone CI run, and from a reading of the planned next work. Cases 17 to 24 come from a review of the signed-off macro (commit 12e518b), made by reading its netlists, layout scripts and benches, by a clean-clone CI run and by short simulations of cases that no bench covered, and from a reading of the next planned work. Cases 20 to 22 are the plan's and stand as the plan has them until the 3:2 mode is built. Each case below is a fault that was shown with a concrete failing condition. The last column names the bench, row or run that now covers it. Rows are those of ``signoff/hoist_pump.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The ripple, mean, efficiency and regulation rows carried samples but no corners, so they ran at tt alone although the specification sets them at every corner.
     - high
     - The locked rows list tt, ss_cold and ff_hot.
     - Every ``signoff run``: the regulate bench at 5 conditions, 3 corners and 2 seeds.
   * - 2
     - At ff_hot, 85 C, 1.98 V with EN low and CLK at 20 MHz, a bench buffer on VCTL, the pin and wire charge and a latch clock gate on the raw clock came to about 1.1 uA before leakage, against 1 uA.
     - high
     - One minimum NAND2 with EN at the CLK pin feeds everything inside, and nothing else loads the pin. The bench drives CLK and EN from a rail of its own, so only VIN and VCTL are metered.
     - Row powerdown_current at every corner, 85 C, clock running (powerdown bench).
   * - 3
     - EN falls just after SER rises, so the request ends in under 1 ns. At ss, -40 C, 1.62 V with 3.6 V the SER shifter can resolve after PAR has returned, and S1 with S3 shorts VIN to VOUT while S2 with S4 shorts VOUT to VSS.
     - high
     - The interlock reads the VIN-side gate drive back through thick-oxide devices. CKE, RUN and PRE pass latches that are open only while CLK is low, and REQ = RUN and OUTN and CCLK.
     - Phase generator bench: EN's fall swept across one clock period, overlap charge of S1 with S3 and S2 with S4, at every corner and at 1.62 V with 3.6 V.
   * - 4
     - A settled pulse at 3.6 V is 47 pC (57 mV), not 36 pC, so the mean sits at 1.2285 V with no offset. With 0.35 um divider legs (3.2 mV sigma at VOUT) and a 3.75 mV comparator, a seed at 2.3 sigma passes 1.24 V.
     - medium
     - Charge per pulse at 3.6 V held to 40 pC by series-phase settling, with 300 uA of loop capacity kept at 3.0 V on ss_cold. Divider legs 1.41 um wide. Comparator offset target 2 mV.
     - Rows mean_output and ripple at every corner with two seeds; pulse bench for the charge per pulse.
   * - 5
     - A wake time-out entered RUN without PG and then stopped the clock, so PG could never rise once the load fell.
     - medium
     - No time-out. An overloaded output stays in WAKE with PG low at a current that the precharge resistor limits, and wakes by itself when the load falls.
     - Row wake_time. The sequencer testbench (EN toggled in every state, overload held and released) is listed in ``signoff/pending``.
   * - 6
     - The ripple and mean rows run ss_cold at 3.6 V, where the shifter's PMOS overdrive is 2.43 V against 0.68 V for its input NMOS from 1.62 V. A shifter sized at 3.0 V keeps only 1.1 to 1.4 times its margin.
     - medium
     - The shifters are current-limited cross-coupled stages sized at 1.62 V, 3.6 V, ss, -40 C.
     - Phase generator bench: gap and shifter delay at that crossing, kept as rows.
   * - 7
     - The CPU schedule assumed 0.36 s a simulated clock period and left out the planted faults' reruns. At 2.5 times that rate the 100 us no-load run reaches the 30-minute limit of one run.
     - medium
     - The CPU time of each bench is recorded from the whole run and sets its ``minutes``. The sequencer stays at six flops or fewer.
     - ``runs/cpu.csv``.
   * - 8
     - The input pair's channel charge and drain overlap give 3.7 to 5.8 mV of kickback at the 3 pF tap at 0.3 V of overdrive, against the 3 mV stretch row. The intermediate stage shields the latch, not the pair.
     - medium
     - Kickback is budgeted as (Cox W L Vov + Cgd VDD) / 3 pF, so the pair works near 0.1 V of overdrive. Offset and kickback are traded on one bench.
     - Stretch row kickback (kickback bench).
   * - 9
     - The interlock cannot see a SER edge still inside its level shifter. At ss, -40 C, 1.62 V with 3.6 V, a request that ends at 6 ns lets PAR be commanded while the SER gate has not yet risen, and the SER gate then rises from 9 to 10 ns while PAR rises at 10 ns, a zero gap.
     - high
     - Each SER or PAR command is held until its own gate feedback confirms it, and only then may it be withdrawn, so a runt request gives a short but whole SER pulse and PAR waits for SER's confirmed fall.
     - Phase generator bench: EN's fall swept in 0.2 ns steps, gap row at the crossing.

   * - 10
     - Four of the six leaf sheets were typed out by a script and all six were grids of devices with a label on every pin, so no circuit could be read from them.
     - high
     - The script is gone. Every sheet is drawn, signal from left to right, supplies at the top and ground at the bottom, each stage wired and the comparator mirrored about its centre line.
     - netgen match of each drawn netlist against the one built from commit 4381dae (``runs/schematic_redraw.md``).
   * - 11
     - At ff_hot, 3.6 V, each start of the parallel phase discharges the flying capacitor into the output through S3, and the current returns from VSS through S4. The bottom plate fell to -0.397 V, close to forward-biasing the drain junctions of S2 and S4 at 85 C.
     - medium
     - S4 is now the stronger switch (30 um against 20 um for S3, with the same total gate width on PAR), which puts the plate at about -0.20 V.
     - Row bottom_plate_min (at least -0.25 V) on the ripple row's runs, every corner, two seeds.
   * - 12
     - The hand-over from precharge to the loop overshoots by 48 to 70 mV, so after a wake the output sits above 1.24 V until the load draws the excess off.
     - low
     - Printed at every corner by a stretch row of our own. Bringing it under is later work.
     - Stretch row wake_overshoot (at most 40 mV) on the wake row's runs.
   * - 13
     - The sequencer stopped its clock with an AND gate written in the RTL, which was glitch-free only by a timing argument and invisible to the flow as a clock gate.
     - medium
     - The kit's latch-based clock-gating cell (sky130_fd_sc_hd__dlclkp_1) is instantiated in the RTL.
     - Every whole-macro bench (wake, powerdown, regulate); the sequencer testbench and flow stand in ``signoff/pending``.
   * - 14
     - The planted precharge fault was a text patch of the typed-out sheet and would not apply to the drawn one, which signoff counts as a failure.
     - medium
     - The patch is written again against the drawn sheet.
     - signoff's faults check (powerdown_current).
   * - 15
     - The level shifters' input inverters are thin 0.15 um devices. Inside the thick-oxide marker they read as 5 V devices under minimum length, and the interlock's feedback inverters, which are thick, were not named.
     - medium
     - The marker covers every g5v0d10v5 device of the phase generator and nothing else.
     - DRC and LVS of the phase generator (``signoff/phase_gen.toml``).
   * - 16
     - Extracted sweeps, new rows at new conditions and analog configurations run one after another would take CI from 34 to 55 to 80 minutes.
     - medium
     - New rows share existing runs, the analog configurations use single-edge decks, and the model's fault row will run the model alone.
     - ``runs/cpu.csv`` at each landing.

   * - 17
     - At tt, with VIN ramped to 3.3 V in 5 us while VCTL, EN and CLK sit at 0 and 120 kOhm loads the output, VOUT reached 2.79 V at 10 us and 3.2 V at 25 us, and VIN drew 53 uA. Both inputs of every level shifter sit at 0, so PREH settled at VIN with the precharge switch on, and SER settled with S1 and S2 on. Once VCTL and EN came up, the output still read 2.6 V 10 us later with PG high.
     - high
     - A guard in the phase generator's VIN domain holds PREH low, SER low and PAR high while VCTL is absent, whatever EN and CLK do.
     - Supply-order bench at every corner: rows supply_order_output_rise, supply_order_vin_current, supply_order_output_low, supply_order_output_high and supply_order_power_good. Row powerdown_current for the guard's standing current.
   * - 18
     - The ABBA input pair was one eight-finger diffusion with the INP devices 0.29 um from its edges, and the dummies stood apart. With the drawn sa, sb and sd, the kit's stress model puts 5.2 mV between the pair's thresholds, 7.8 mV at VOUT and of one sign on every part, which moves the mean at 3.6 V and 10 uA from 1.219 V to about 1.227 V. No run saw it, because the sheets give sa = sb = 0 and Magic's extraction writes none.
     - medium
     - Two VSS-gated dummy fingers abut each end of the pair's diffusion, so no active finger is nearer than 2.87 um to an edge.
     - Row pair_offset (at most 1 mV at the tap) at every corner, on a bench of the first stage with the drawn sa and sb.
   * - 19
     - The flying capacitor's bottom-plate estimate was 2 pF, ten times what the kit's met3 figures (12.37 aF/um2, 40.99 aF/um) give for the ten units. It cost about 14 uW at 3.3 V and 100 uA, so the efficiency rows, the model's bottom-plate term and the loss breakdown in the notes all rested on it.
     - medium
     - The sheets carried the kit's figure with its calculation beside it (0.18 pF for CFLY, 24 fF on the divider's output) until the power stage was drawn. The stage is now simulated from its extraction, in which b1 and b2 carry about 0.1 pF each to other nets.
     - Rows efficiency and efficiency_stretch; the model's bottom_plate_f, read from the run's extracted netlist; row model_ripple_agreement.
   * - 20
     - In the planned 3:2 mode at 3.0 V each half holds 1.8 V after a series phase. With S3a and S5 closed before S4b, b2 is driven towards -2.4 V, and with S4b and S5 before S3a, t1 goes to 3.6 V, above the n-well of S1a.
     - high
     - The plan closes S4b first, then S5 and S3a together, opens them in reverse, and makes S4b much the strongest of the three.
     - The split stage holds b1 at -0.148 V, b2 at -0.191 V and t1 0.110 V above VIN at 3.0 V and ff_hot, and b2 at -0.217 V at 3.6 V, on the 3:2 pulse bench with the gate order made in the bench (design runs in ``runs/ratio_3to2.md``). The plate rows come with the mode's control, which ``signoff/pending`` lists.
   * - 21
     - A p-well held at VOUT cannot serve S2a and S2b, because b1 and b2 fall to 0.6 V and 0 V in the 3:2 parallel phase. A PMOS to VOUT gets about 1.16 V of gate drive against its body, and a gate boosted to 2 VIN puts 6.0 V on the oxide at 3.6 V. The settled capacity at 2.5 V is 456 uA, not 500.
     - high
     - The plan bootstraps S2a and S2b on their own sources, puts S3a in a p-well on VOUT, and targets 250 uA of capacity at 2.5 V, ss_cold.
     - Built in the split stage: S2a and S2b on a shared gate boost, S3a in a p-well on VOUT inside a deep n-well. The 3:2 pulse bench gives 336 uA at 2.5 V and ss_cold (design run in ``runs/ratio_3to2.md``). The capacity row comes with the mode's control.
   * - 22
     - A change from 2:1 to 3:2 while PAR is high lets PAR21 fall as PAR32 rises from the same edge, and for that overlap S3b, S5 and S4a join VOUT to VSS with no capacitor in the path.
     - medium
     - The plan opens the ratio latch only while SER is confirmed high and every PAR-group gate is confirmed low, so a change takes effect in the next series phase.
     - Not built. The ratio-change bench with a gap row on every PAR-group gate comes with the 3:2 mode.
   * - 23
     - A guard on the precharge alone still moves VOUT. At ff_hot, with VIN ramped to 3.6 V and VCTL at 0, S1 and S2 left on let the flying capacitor couple 20 pF x 2.6 V / 823 pF, about 63 mV, onto the output.
     - medium
     - The guard also holds S1 and S2 off (SER low) and the stage in its parallel phase.
     - Row supply_order_output_rise (at most 50 mV) at every corner.
   * - 24
     - Benches other than regulate took 89 core-minutes, so the supply-order bench and the 3:2 rows at every corner would leave under 30 core-minutes for the regulate records within 150.
     - high
     - Regulate records sized by the pulses that they need, and the whole CI run held to 150 core-minutes with the 2:1 rows and the supply-order bench, and to 180 with the 3:2 rows.
     - ``runs/cpu.csv`` and the CPU line that ``.ci/run`` prints at each landing.
   * - 25
     - EN high as the supplies rose left the sequencer stuck: no pulses with PG high, or the precharge on.
     - high
     - PORB from the guard resets it; its clock stops only in full RUN.
     - power_on rows, every corner.

A proposal to cut CFLY to 14 pF was not taken, because the specification sets a 20 pF flying capacitor.

Status
------

In the CI run of commit d86e865 in a clean clone (2026-12-26, figures equal to those of commit 1d0e05e, comparator, phase generator and power stage extracted, all figures in the README and the datasheet), every row that covers a case above was met, and all four configurations gave SIGNOFF PASS. The power-down current was 0.062 uA at worst (ff_hot, 85 C), with the supply guard's detector in it. The least break-before-make gap over the EN sweep was 2.43 ns at ff_hot and 3.6 V, with S2 timed at its boosted gate, with 0.0012 pC of shoot-through at worst, and the SER shifter took 0.98 ns at the 1.62 V, 3.6 V, ss, -40 C crossing. The mean output stayed within 1.195 to 1.225 V over both seeds and every corner, the slowest wake took 2.24 us, and the lower of the two flying bottom plates stayed above -0.194 V. The sequencer testbench that case 5 names ran 0 failures. For case 17 the supply-order bench held the output within 0.66 mV of where each absence of VCTL began, with at most 0.006 uA from VIN, and the output came back to 1.204 to 1.226 V with PG high after every return. For case 18 the pair's diffusion-edge offset is 0.71 mV at the tap. For case 19 the stage is drawn and the efficiency, with its extracted bottom plates, is 54.9 to 58.0 %. For cases 20 and 21 the split stage was shown on the 3:2 pulse bench (``runs/ratio_3to2.md``), and their rows, with case 22, wait for the mode's control, which ``signoff/pending`` lists as a part not built. For case 24 the whole ``.ci/run`` took 203.2 core-minutes (41.6 minutes on 8 cores, and 185.2 core-minutes for commit 1d0e05e), over the 150 core-minutes of the plan, which ``signoff/pending`` lists. The kickback stretch row was missed at 4.5 to 5.4 mV, and the efficiency stretch row at 54.9 to 58.0 %. All three drawn blocks passed DRC and LVS.
