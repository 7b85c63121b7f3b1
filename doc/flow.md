# Almsar sequencer place and route

## 1. Design

The switched domain of the macro is the sequencer almsar_seq alone, on the rail VDDS behind the PMOS header. It goes through the stock OpenROAD flow scripts (ORFS) for the ihp-sg13g2 platform, from RTL to a routed and extracted layout. The header and the always-on cell almsar_aon are transistor cells of the analog top level and are not part of the flow.

`make flow` runs flow/run.sh, which calls the ORFS target `finish` with the design settings in flow/config.mk and writes every work folder under build/flow. Each run starts from empty folders. The flow is deterministic here. Two runs of the same settings, on one and on two threads, gave identical netlists and layouts. The commands are listed below.

| Command | Result |
|---|---|
| `make flow` | routed layout, netlist, SPEF and reports under build/flow |
| `make flow-figures` | setup_slack_ns, hold_slack_ns and route_violations (flow/flow_figures.py) |
| `make flow-spice` | build/flow/almsar_seq.spice, the routed sequencer as kit-cell transistors |
| `make flow-test` | the directed RTL testbench on the routed netlist with the kit's cell models |

`make all` includes `make flow-spice`. The run that made the figures of this document (`make flow` on this configuration, with other jobs on the machine) took 145 s of wall time and 146 s user plus 23 s system CPU on 2 threads. Runs with other settings took 87 to 150 s of wall time on the same machine.

## 2. Settings

The flow uses the platform's defaults except for the settings below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog with SYNTHESIS defined, so sg13g2_lgcp_1 comes from the kit's Liberty |
| CORNERS | slow fast | slow 1.08 V 125 C and fast 1.32 V -40 C Liberty of the platform, both repaired and reported |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.72 | leaves room for the decap fill that the power-up rows need (section 5) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits every pin, clock pins included, to a fanout of 8 |
| CTS_BUF_LIST | sg13g2_buf_2 | the tree switches at every edge, and half the stock drive lowers the rail drop (section 5) |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' pin grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT | 1, 1 | no antenna diode is inserted (section 4) |
| PRE_DETAIL_ROUTE_TCL | flow/decap.tcl | sg13g2_decap_8 and sg13g2_decap_4 fill the free sites before detailed routing, the gaps take sg13g2_fill_2 and sg13g2_fill_1 |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes the worst path of each path group at each corner after extraction (6_corner_slack.rpt) |
| NUM_CORES | 2 | |

The stock fill step after routing gets no decap cells, because decaps placed there break the design rules on this platform (`signoff help closing`, section ihp-sg13g2). Placed before detailed routing, they are routed around.

## 3. Constraints

The SDC (flow/almsar_seq.sdc) holds CLK at 62.5 ns (16 MHz) with 0.10 ns of setup and 0.05 ns of hold uncertainty, and derates every delay by 0.95 early and 1.05 late. Every input is driven by sg13g2_buf_2. Delays count from the rising edge of CLK at the pin, as listed below.

| Ports | Source or load | Delay max (ns) | Delay min (ns) | Load (fF) |
|---|---|---|---|---|
| ofs_en | chip logic | 12.5 | 0 | |
| cmp | SR stage of the latch, after CLKC rises | 7.0 | 0 | |
| pd | always-on cell | 5.0 | not timed | |
| rst_n | chip logic, asynchronous | 12.5 | not timed | |
| en, amp_en, pre, track, top, clkc, ofs, up[35:0] | cdac_drive, bias or preamplifier input, clamp drain, 100 um of wire | 25.0 | 0 | 25 |
| dout[9:0], dvalid, dofs | macro pins | 12.5 | 0 | 50 |

The falling-edge outputs (UP, TRACK, TOP and the CLKC window) therefore have 6.25 ns from the falling edge, and the DAC and preamplifier keep the rest of the low phase. The latch decision may take 5 ns, and the 2 ns above it cover the CLKC path out through the clock tree. The hold side of pd and rst_n is a false path, because pd rises at any time in power-down and rst_n is asynchronous, and the clock gate's latch and the release synchroniser take both edges (Almsar sequencer, section 4).

## 4. Results

The figures below come from the same run. Slack is taken after extraction of the routed layout, per corner, over all path groups (6_corner_slack.rpt). Route violations are those left after detailed routing (detailedroute__route__drc_errors of 5_2_route.json).

| Figure | slow | fast | Limit |
|---|---|---|---|
| worst setup slack (ns), output up[26] | 3.833 | 5.225 | at least 0 |
| worst hold slack (ns), D of sar[4] | 0.395 | 0.133 | at least 0 |
| worst recovery slack (ns) | 29.655 | 30.568 | at least 0 |

The final report of the run (6_finish.rpt) lists no slew, capacitance or fanout violation and a setup skew of 0.45 ns. `make flow-figures` prints setup_slack_ns = 3.833, hold_slack_ns = 0.133 and route_violations = 0. Detailed routing ended with 0 violations after four iterations (64, 12, 14, 0). The antenna check after routing found 0 nets and 0 pins in violation, so no diode sits on any net, and none on the nets that cross to the always-on side. flow/run.sh stops with an error if the check finds one. Hold repair inserted 4 delay cells (sg13g2_dlygate4sd3_1), two on the path from ofs_en, one into DOFS, which is clocked behind load_gate, and one between the two stages of the release synchroniser.

The layout measures 126.2 um by 126.2 um (15,916 um2), with a core of 7,887 um2 inside the platform's power ring. The cells other than fill cover 4,122 um2, which is 52.3 % of the core. The cells are counted below.

| Cells | Count |
|---|---|
| flip-flops (sg13g2_dfrbpq_1) | 35 |
| clock gates (sg13g2_lgcp_1) | 2 |
| clock buffers (sg13g2_buf_2) and dummy clock loads | 22, 5 |
| clock inverters, one for each falling-edge flip-flop | 13 |
| port buffers (sg13g2_buf_1), 4 inputs and 55 outputs | 59 |
| logic cells | 156 |
| buffers of the placement repair | 21 |
| hold delay cells | 4 |
| all cells without fill | 317 |
| decap cells (sg13g2_decap_8, sg13g2_decap_4) | 236, 38 |

Each of the 55 outputs is driven by its own sg13g2_buf_1, which the clamps of the always-on cell hold. CLK reaches the main clock gate directly, and the other inputs reach one buffer or delay cell each.

The clock tree has three nets behind the clock gates, as listed below. The tree builder balanced the latencies with 10 delay buffers, nine of them in front of the AND gate of CLKC and one in front of the registers. The tree builder's delay-buffer derate did not remove them in trial runs.

| Clock net | Sinks | Buffer levels |
|---|---|---|
| clock_gated (behind clock_gate) | load_gate, CLKC gate | 2, and 9 delay buffers to the CLKC gate |
| clock_gated_regs (behind a delay buffer and a buffer) | 11 rising-edge flip-flops, 13 clock inverters of the falling-edge flip-flops | 2 |
| load_clock (behind load_gate) | 11 flip-flops (DOUT, DOFS) | 2 |

`make flow-test` runs the directed testbench of the RTL on build/flow/results/ihp-sg13g2/almsar_seq/base/6_final.v with the kit's Verilog cell models, and gave 1998 passed, 0 failed.

## 5. Routed netlist

synth/spice_netlist.py writes the routed sequencer as the subcircuit almsar_seq, with the same ports in the same order as the synthesised netlist. Yosys reads 6_final.v into JSON, every cell of it becomes a kit subcircuit, the decap cells are taken from the DEF, and each net of the SPEF gets one kit wire capacitor (cparasitic) to VSSD with its total capacitance. Coupling capacitance is lumped to ground in that way, and fill cells, which hold no devices, are left out. The netlist holds 317 cells, 274 decap cells and 317 wire capacitors of 900 fF in all.

The decap fill adds 9.06 pF to the switched rail at tt and 1.2 V. This is 236 times 35.5 fF and 38 times 17.9 fF, from an AC analysis at 1 MHz of one cell of each kind with the kit's tt models (a deck outside the project's benches). The header keeps its own 1 pF of decoupling, and benches/macro_cells.spice adds no further capacitance to the rail.

The standby testbench with the routed netlist gives the currents below. The routed column is from `signoff sim` of a copy of the configuration that names build/flow/almsar_seq.spice as the sequencer's netlist, and the synthesised column from CI of commit f08bd72, with two kit inverters and 40 fF standing in for the clock tree and 4.8 pF for the fill.

| Figure | tt, synthesised | tt, routed | ff_hot, synthesised | ff_hot, routed |
|---|---|---|---|---|
| standby_current, supply_ua (uA, at most 5) | 0.0187 | 0.0242 | 1.840 | 1.833 |
| VDDD alone (uA) | 0.0068 | 0.0123 | 0.334 | 0.327 |
| highest rail voltage over the measure (V) | | 0.177 | | 0.011 |

At tt the rail settles at 0.18 V with the routed netlist, where the synthesised netlist kept it below 0.13 V (Almsar sequencer, section 5.2), and the VDDD current rises with it. One difference is that CLK now drives the input stage of the clock gate directly, in place of the two stand-in inverters. No run has separated this from the other differences.

The power-up testbench gives the figures below. The routed rows are from `signoff sim` of the same copy of the configuration, on a copy of the deck whose two probes of the release net are renamed as section 6 describes and which measures the droop and drop in parts. The synthesised rows are from CI of commit f08bd72, and their running current from Almsar sequencer, section 8.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| early outputs, routed | at most 0 | 0 | 0 | 0 | 0 |
| rail at 95 % to end of hold (ns), routed | at least 0 | 33.6 | 24.4 | 25.4 | 38.8 |
| rail at 95 % to end of hold (ns), synthesised | at least 0 | 35.0 | 24.6 | 26.8 | 41.8 |
| VDDD droop (mV), routed | at most 12 | 7.66 | 5.99 | 5.01 | 9.60 |
| VDDD droop (mV), synthesised | at most 12 | 6.87 | 4.88 | 4.50 | 7.57 |
| rail drop, sequencer running (mV), routed | at most 60 | 38.0 | 26.7 | 32.8 | 51.5 |
| rail drop, sequencer running (mV), synthesised | at most 60 | 34.9 | 24.4 | 29.2 | 51.2 |
| running current from VDDD (uA), routed | | 22.3 | 19.7 | 20.0 | 35.8 |
| running current from VDDD (uA), synthesised | | 11.8 | 10.1 | 10.5 | 21.0 |

The routed sequencer draws 1.7 to 2.0 times the running current of the synthesised netlist, because the real clock tree with its buffers, delay buffers and clock inverters switches on every edge. The rail drop is a peak at the clock edges, and its mean over the last 240 ns of the run is 1.7 mV at ff_hot. The decap fill sets the balance between the two power-up rows at ff_hot, and the clock buffers set the charge at each edge, as listed below for layouts of the same design with other settings (`signoff sim` as above). The droop is split into the header's turn-on, up to the end of the hold, and the first two cycles after it.

| Utilisation | Clock buffers | Decap (pF) | Droop at turn-on (mV) | Droop after the hold (mV) | Rail drop (mV) |
|---|---|---|---|---|---|
| 55 % | sg13g2_buf_4 | 3.41 | 6.54 | 13.91 | 71.7 |
| 55 % | sg13g2_buf_2 | 3.59 | 6.58 | 12.52 | 67.8 |
| 46 % | sg13g2_buf_4 | 6.59 | 8.27 | 10.56 | 61.2 |
| 40 % | sg13g2_buf_4 | 8.79 | 9.51 | 9.02 | 55.7 |
| 40 % | sg13g2_buf_2 | 9.06 | 9.60 | 8.07 | 51.5 |

The turn-on part grows with the decap, because the header's Miller capacitor sets the slew of the rail and the inrush is the rail capacitance times that slew. The part after the hold and the rail drop fall with it, and fall further with the smaller clock buffers. The last row is the flow as configured.

## 6. Not covered

The following parts are left out of the flow or of its figures.

- Metal density fill is not inserted, and its capacitance is missing from the SPEF.
- The flow's KLayout DRC and LVS of the routed block are not run. Sign-off checks DRC and LVS of drawn analog blocks only.
- Both Liberty corners are timed with the one extraction that the flow makes after routing, not with corner RC.
- The SPICE netlist carries wire capacitance only. Wire and via resistance, and the resistance of the power rails, are left out.
- The flow's IR-drop analysis of VDD is run by ORFS but not judged.
- The release net of the routed netlist is release_sync_1. The power-up deck probes it as xdut.xseq.released, a name that only the synthesised netlist has.
