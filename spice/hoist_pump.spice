* hoist-pump top level
.subckt hoist_pump VIN VCTL VSS VOUT VREF CLK EN PG

* clock gate at the pin
* One minimum NAND2 is the only load on CLK, so the pin charge in power-down stays near 0.1 uA.
xclkgate CLK EN VSS VSS VCTL VCTL clkb sky130_fd_sc_hd__nand2_1
xclkinv clkb VSS VSS VCTL VCTL clki sky130_fd_sc_hd__clkinv_1

* blocks
xsequencer clki EN porb dec cke pre run PG VCTL VSS sequencer
xphase clki cke run pre outp outn dec cclk ser serb par preh porb VCTL VIN VSS phase_gen
xcomparator tap VREF cclk outp outn VCTL VSS comparator
xdivider VOUT tap VSS divider
* Both halves run 2:1, so PAR drives S4b, S3a and the 2:1 pair together. S5 is held off
* at VSS until the phase generator makes the mode gates.
xstage ser serb par par par VSS VIN VOUT VSS power_stage
xprecharge preh VIN VOUT VSS precharge

* wire loads between blocks, estimates before layout
cwire_clkb clkb VSS 2f
cwire_clki clki VSS 12f
cwire_cclk cclk VSS 6f
cwire_outp outp VSS 3f
cwire_outn outn VSS 3f
cwire_dec dec VSS 4f
cwire_cke cke VSS 3f
cwire_pre pre VSS 3f
cwire_run run VSS 3f
cwire_ser ser VSS 15f
cwire_serb serb VSS 15f
cwire_par par VSS 15f
cwire_preh preh VSS 10f
cwire_porb porb VSS 6f
cwire_vref VREF VSS 8f
cwire_vout VOUT VSS 60f
* The tap sees only its own short run to the comparator, to keep the divider's time constants matched.
cwire_tap tap VSS 3f
.ends
