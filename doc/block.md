# Clock-control block

The block divides clk_a by 1, 2, 4 or 8 and switches glitch-free between that clock and clk_b, which is unrelated to it. Its RTL is block/rtl/clkctrl.v, and every cell of the clock path and of the switch is instantiated by name through a wrapper module, so that the same RTL maps onto our cells (block/bind_ux.v) or onto hd alone (block/bind_hd.v). This note also holds the rules that the RTL and the pulse bench follow, including the three cases of the second review of the plan, which the switch study in block/study showed on the planned logic.

| Port | Direction | Description |
|---|---|---|
| clk_a | input | Source clock A, which the counter divides |
| clk_b | input | Source clock B, unrelated to A |
| rst_n | input | Asynchronous reset, active low |
| div[1:0] | input | Divide ratio of A: 1, 2, 4 or 8; changed only while rst_n is low |
| sel | input | 0 selects divided A, 1 selects B; asynchronous to both clocks |
| clk_out | output | Selected clock |

## Bound cells

Each wrapper holds one cell named u, so a bound instance is named b_NAME.u in the flattened netlist. bind_ux.v binds every wrapper to one of our cells.

| Instance | Wrapper | ux binding | Role |
|---|---|---|---|
| b_tie | cc_conb | ux_conb_1 | HI ties the unused NAND4 inputs |
| b_clk_a_inv | cc_inv | ux_clkinv_2 | clk_a_n for the control flops, which hd has no unreset falling-edge flop for |
| b_count_0, b_count_1, b_count_2 | cc_dfrtp | ux_dfrtp_1 | 3-bit counter on rising clk_a, cleared by the clear |
| b_div_mux | cc_mux2 | ux_clkmux2_1 | Raw clk_a at ratio 1, otherwise the counter tap (side A's clock) |
| b_req_a, b_req_b | cc_and4 | ux_and4_2 | Request terms |
| b_dly_a1, b_dly_b1 | cc_dly | ux_dly4_1 | Delay on each first stage's feedback to the other side |
| b_stage_a1, b_stage_a2 | cc_dfrtn | ux_dfrtn_1 | Side A's stages on falling clk_div; a2 is A's enable |
| b_stage_b1, b_stage_b2 | cc_dfrtn | ux_dfrtn_1 | Side B's stages on falling clk_b; b2 is B's enable |
| b_gate_a, b_gate_b | cc_nand4 | ux_nand4_1 | Gate each clock with its enable (clock on D, enable on C) |
| b_combine | cc_nand4 | ux_nand4_1 | Second NAND of the NAND-NAND combine |
| b_out | cc_buf | ux_clkbuf_4 | Drives clk_out |

The synchronisers, the held select, the quiet detection, run, the clear, the div register and the tap select for ratios 2, 4 and 8 are plain RTL that Yosys maps to hd cells. The tap select is therefore in the clock path at those ratios, and its select changes only while every tap is low.

## Start-up

The quiet term counts an unknown stage as quiet, so in RTL simulation the first clear arrives about five clk_a falls into the first reset and makes the counter, the div register and all four stages known. In silicon no stage is unknown, so the clear still waits for the drain. The four stages also take the clear on RESET_B, which reaches only stages already seen low. rst_n must stay low, with both clocks running, until the first clear.

## Switch

Each side passes its request through two flops on the falling edge of its own clock and gates its clock with the second stage, its enable. The gated clocks are combined NAND-NAND. The switch must also keep these rules.

- sel is synchronised into the clk_a domain and held. The held select moves towards B only while A's enable is high, and back towards A only once B's enable, synchronised onto clk_a, is high. Synchronising sel without the hold still lets both first stages capture at once (a 1.3 ns pulse with overlap in the study).
- Each request is the held select pointing at its side, the other side's delayed first stage low, the other side's enable low and the run flag high, a four-input term. ux_dly4_1 delays the first stage's feedback, so that the other side's enable blocks a request before its first stage releases it. In the routed block ux_dly4_1 gives that feedback 0.45 to 0.46 ns at tt and 0.77 to 0.79 ns at ss (OpenSTA's report_dcalc on the routed netlist with its SPEF and our Liberty). The study held the switch for feedback delays from 0.2 to 6 ns.
- rst_n only removes the requests. Each enable then drops on its own falling edge, and the counter clear and the div load come once all four stages have been seen low on two clk_a edges. Both clocks must run while rst_n is low.
- The counter must reach a known state in RTL simulation without waiting for that clear.

## Pulse bench

block/pulse/bench.tcl is signoff's command bench pulse on ux_clkctrl, the routed block as a cell of its own. `make block_view` writes that cell from the routed block: its GDS with the top cell renamed and each I/O pin's stub drawn on its metal (the flow streams a pin on the pin purpose only), and its schematic from OpenROAD's write_cdl with the cells' CDL. The bench runs at both corners on signoff's Magic extraction of the cell, with clk_a at 10 ns, clk_b at 13.7 ns and div at 1.

The schedule is cut into three segments, each a separate ngspice run from reset with sel low, and the three run side by side, one thread each. Each segment holds rst_n low from 0 to 150 ns. In the one-run bench at tt, clk_out began on clk_a 53 ns after that release, and each segment's first toggle comes at 250.6 ns, a clk_b rise.

| Segment | Stimulus |
|---|---|
| 0 | Toggles 0 to 7 of sel, alternating, one in each 82.2 ns slot, toggle k a sixteenth of clk_b later in its slot than toggle k - 1 |
| 1 | Toggles 8 to 15, the same way, so that the 16 toggles take the 16 phases of clk_b |
| 2 | Four toggles to B, flipped back 10, 20, 30 and 45 ns later, 137 ns apart; then a toggle to B with rst_n low 30 ns later for 150 ns, and 150 ns to settle |

block/pulse/measure.tcl takes every high and low pulse of clk_out between 50% crossings after the first crossing past the reset's release in each segment. An excursion that leaves a rail by 10% of the swing and returns without reaching 50% counts as a pulse of zero width. The bench prints min_ratio, the shortest pulse of all segments over 5 ns, the segment that holds it, the simulated time of all segments, its cost in ngspice seconds per simulated ns (the segments' seconds summed) and its wall time. tests/pulse.test.tcl checks the measurement on drawn waveforms whose widths are known, the schedule, the choice of the shortest pulse across segments, and that a segment whose ngspice fails fails the bench.

Each toggle waits only until the switch has settled. Either way, sel takes two clk_a falls to be synchronised and one more to move the held select, the side left drops its two stages on two falls of its own clock, and the side taken raises its two on two of its own: five clk_a periods and two clk_b periods, 77.4 ns at most. The slot is that time rounded up to whole clk_b periods, six of them (bench::settle and bench::slot, with unit cases), so the phase offsets stay a sixteenth of clk_b apart.

The bench simulates about a thousand transistors with their wiring capacitance. Its deck asks for ngspice's KLU solver, which this ngspice has but does not choose by default (its log then says SPARSE 1.3). On the first 500 ns of the bench at tt, simulated outside signoff on the extraction of commit 68943ca, both solvers gave the same 47 pulses within 0.12 ps, and KLU took 174 s against 270 s. A maximum step of 0.5, 1 or 2 ns in place of 0.2 ns saved at most 10% of the time and moved pulse widths by up to 76 ps, so the step stays at 0.2 ns.

signoff/uxen.toml lists the cell, the bench and the switch fault, so CI runs them on every commit, and `make test` ends by printing each corner's min_ratio, cost and wall time and each fault's time (block/pulse/cost.tcl, with unit cases). signoff runs the two corners side by side, but runs a fault's corners one after the other, so the switch fault takes twice the bench's wall time. The bench was first entered as one run of 2,498.6 ns. `signoff run signoff/uxen.toml` on that working tree (KLU, the 82.2 ns slot, no segments) took 856 s for the bench with both corners side by side and 1,803 s for the switch fault, 44 min 33 s in all (the mux fault's whole logic check ran the bench as well, at 1,809 s; that fault now names its own item of logic), which would leave CI too little of its 60 minutes on 8 cores. Hence the segments, which simulate 2,972.4 ns in all, but at most 1,128.6 ns in one run.

| Run | Corner | Pulses | Shortest (ns) | Segment | min_ratio | Cost (s per simulated ns) | Wall (s) |
|---|---|---|---|---|---|---|---|
| One run, signoff, working tree above | tt_025C_1v80 | 292 | 4.863 | | 0.973 | 0.336 | |
| One run, signoff, working tree above | ss_100C_1v60 | 288 | 4.822 | | 0.964 | 0.296 | |
| Three segments, run outside signoff on signoff's tt deck header and netlist of that run | tt_025C_1v80 | 308 | 4.856 | 2 | 0.971 | 0.365 | 400 |
| Three segments, CI of commit eac3d4b | tt_025C_1v80 | 308 | 4.856 | 2 | 0.971 | 0.401 | 444 |
| Three segments, CI of commit eac3d4b | ss_100C_1v60 | 302 | 4.819 | 0 | 0.964 | 0.356 | 395 |
| Three segments, CI of commit 79e9c15 (all nine cells, six cores) | tt_025C_1v80 | 308 | 4.839 | 2 | 0.968 | 0.463 | 492 |
| Three segments, CI of commit 79e9c15 (all nine cells, six cores) | ss_100C_1v60 | 302 | 4.803 | 2 | 0.961 | 0.420 | 468 |
| Three segments and the delay run, `signoff run --only spec` on six cores, block with the 19-site flops | tt_025C_1v80 | 308 | 4.894 | 2 | 0.979 | 0.388 | 417 |
| Three segments and the delay run, `signoff run --only spec` on six cores, block with the 19-site flops | ss_100C_1v60 | 302 | 4.795 | 2 | 0.959 | 0.341 | 360 |

Both corners meet the 0.9 of switch_min_pulse, through every toggle, flip-back and the reset in mid-switch, with no runt. On the earlier 2,937 ns schedule with eight clk_b periods a slot and the SPARSE solver (block of commit 753de35), the figures were 0.973 at tt and 0.964 at ss, at 0.56 and 0.47 s per simulated ns.

The switch fault (tests/faults/switch_rising_enables.patch, built by `make swapped_view`) is caught. With rising-edge enables the one-run bench gave min_ratio 0.136 at tt (a 0.68 ns pulse at 1,013.4 ns) and 0.227 at ss. In the CI run of commit eac3d4b the segments gave 0.130 at tt (a 0.65 ns pulse at 463.4 ns in segment 1) and 0.225 at ss, and the fault took 823 s with its two corners one after the other. CI took 38 min 14 s in all on 8 cores (README.md, CI budget).

A fourth run beside the segments measures the delays from clk_a to clk_out. It is released from reset at 10 ns and stays on A, and the bench takes the mean delay from each 50% crossing of clk_a to the next crossing of clk_out in the same sense between 100 and 140 ns, four rises and four falls, and prints them as a_rise_ns and a_fall_ns (pulse::delays, with unit cases). An output crossing that does not come before the input's next edge fails the run, because an output that has not started yet would otherwise give a delay of a whole period. In the runs so far clk_out started on A 54 to 83 ns after the release. The delay run takes the characteriser's trtol of 1. The pulse segments keep ngspice's default trtol (7) and a step of at most 0.2 ns, and with those the step grows to 64 to 120 ps through an edge, with trapezoidal ringing of about 20 mV between points. Delays taken there were 0.04 to 0.1 ns long (0.840 and 0.849 ns at tt, against 0.744 and 0.805 ns), and those were the figures that this note gave before. Outside signoff, on signoff's deck header and extracted netlist of the block built from the sources of commit c18122f at tt, a run with steps of at most 10 ps and reltol 1e-4 gave delays within 15 ps of the trtol=1 run. Neither setting was tried on the pulse segments, whose widths are 5 ns and more.

block/second_timing.tcl checks OpenSTA's arrivals in the ux block (`make compare`, with the bench's 10 fF on clk_out and its 0.1 ns source edges) against two other calculations after every signoff run in CI, each within 8%:

- block/path_sim.tcl simulates each of the four paths in ngspice: the path's cells as the extracted netlists that they were characterised from, the flow's SPEF capacitance on each path net lumped to ground, every other cell on those nets as a load, and the case analysis's levels on the side inputs. All eight (four paths at two corners) agree with OpenSTA within 5.4% (doc/block_compare.md).
- The pulse bench's delays on signoff's Magic extraction of the whole block. Three of the four agree, and the rise at ss does not. It is a listed miss (tests/misses), with a row in signoff/pending.

| Block | Corner | OpenSTA rise (ns) | Bench rise (ns) | OpenSTA fall (ns) | Bench fall (ns) |
|---|---|---|---|---|---|
| 19-site flops | tt_025C_1v80 | 0.707 | 0.759 (+7.3%) | 0.777 | 0.804 (+3.5%) |
| 19-site flops | ss_100C_1v60 | 1.132 | 1.226 (+8.3%) | 1.191 | 1.246 (+4.7%) |
| 20-site flops | tt_025C_1v80 | 0.687 | 0.744 (+8.3%) | 0.765 | 0.805 (+5.3%) |
| 20-site flops | ss_100C_1v60 | 1.101 | 1.209 (+9.8%) | 1.176 | 1.247 (+6.0%) |

The figures of the block with the 19-site flops come from the six-core CI run of commit 5c2a3e5, which printed them. Those of the block with the 20-site flops come from the delay run outside signoff, on signoff's deck header and extracted netlist of the block built from the sources of commit c18122f, and the CI run of commit 4bc10c7 printed the same figures. Since the path simulation with the SPEF agrees with OpenSTA, most of the rest lies between the two extractions: the flow's cells as characterised plus OpenROAD's SPEF, against Magic's extraction of the flat routed block, which also holds the coupling between the routing and the cells. The cause inside the extraction has not been isolated further. A run outside signoff at tt on the block with the 20-site flops (max step 20 ps, reltol 1e-4, between 215 and 265 ns after a release at 150 ns) timed each stage of the rise:

| Stage | OpenSTA (ps) | Magic extraction (ps) |
|---|---|---|
| b_div_mux (ux_clkmux2_1), from clk_a | 156 | 156 and 164 |
| clkbuf_0 (ux_clkbuf_4) | 120 | 135 |
| clkbuf_1_0 (ux_clkbuf_4) | 99 | 106 |
| b_gate_a (ux_nand4_1), falling | 73 | 79 |
| b_combine (ux_nand4_1) | 98 | 113 |
| b_out (ux_clkbuf_4) | 140 | 150 |

The mux's delay alternates between two cycles because its other input, the divider's output, still toggles while the divider is bypassed; the falls alternate between 146 and 191 ps at the mux for the same reason. The path simulation holds that input low, so up to 8 ps of the rise's difference at the mux comes from the bench's conditions rather than from the extraction. The same path simulation run once outside CI on the hd block, with the kit's cells as extracted from the kit's layouts, differed from OpenSTA with the kit's Liberty by -14.8% to +14.2%; the hd arrivals in the comparison are the kit's Liberty as given, and CI does not simulate them a second time. On the block with the 19-site flops, the rise less fall that the skew budget limits is -0.045 ns at tt and -0.021 ns at ss on the bench, against -0.070 and -0.059 ns in OpenSTA, all well inside 0.25 ns.

The study's sweeps (sel across the clk_a edge that captures A's first request, clk_a's fall across the handover clk_b edge of a flip-back, and rst_n while each selected clock is high) run only in the RTL bench on zero-delay models. In the study only these sweeps found the first two cases every time, and only a reset during a high phase showed the third, so the extracted bench's coverage of them is listed in signoff/pending.

## Flow

`make block` runs the flow scripts in $FLOW_HOME on the sky130hd platform in build/block/ux, with a fixed seed (OR_SEED 17), our committed LEF, our tt Liberty and our GDS added, and the hd counterparts of our drawn cells marked dont_use (block/flow/config.mk). The tie cell is ux_conb_1 and is given on the make command line, because the platform sets its own after the design configuration is read.

- block/flow/keep_bound.tcl connects the supplies of every bound instance and sets dont_touch on it before floorplan and before global placement, because global_connect skips a dont_touch instance and the floorplan's timing repair could otherwise resize a bound cell.
- CTS must rewire the clock pins of bound flops and clock gates, which a dont_touch instance refuses, so block/flow/release_bound.tcl releases them for CTS alone and keep_bound.tcl keeps them again after it. The bound clock inverter stays kept, because repair_clock_inverters would replace it by one clone per register, and CTS builds trees only on clk_b and side A's clock, not on clk_a, which feeds that inverter. CTS builds its trees from ux_clkbuf_4 alone, root included (`-buf_list` and `-root_buf` in CTS_ARGS), and its timing repair is skipped.
- block/flow/clkctrl.sdc declares the two source clocks asynchronous, takes sel, rst_n and div as asynchronous inputs, and removes two kinds of path that the switch makes safe by construction: the clear's release of the stages, which have D = Q = 0 then, and the D input of each side's first stage, which is a synchroniser of the other side's state.
- ux_dfrtp_1 and ux_dfrtn_1 have the same pins and metal1 (tests/swap.test.tcl compares their LEF), so the router's wires fit either. block/swap/run.sh makes every instance of one master again in place as another, moving each net to the pin of the same name or the one given (CLK_N=CLK for the switch's flops), writes the database and DEF, and streams the GDS with the flow's def2stream.py. The flow's KLayout tech file names its LEF files relative to the results folder, so the stream takes them from SWAP_LEFS instead. OpenROAD's swapMaster refuses masters whose pins differ in name, so the instances are made again.
- After routing, block/check_binding.tcl reads the routed netlist and requires every b_* instance with the cell that bind_ux.v gives it, and no hd counterpart of a drawn ux cell anywhere. signoff's routed check then runs DRC and LVS on the routed GDS.

## Skew at ss

`make skew` times the routed netlist with its SPEF at ss (the kit's ss Liberty and ours) in OpenSTA, with the divider bypassed and one side enabled at a time, 10 fF on clk_out and edges of 0.06 ns from 20 to 80% at the sources (the pulse bench's load and edges), and reports the rise and fall arrival at clk_out from each source clock (block/skew.tcl). The budget for rise less fall is 0.25 ns. The figures below come from `make skew` in the six-core CI run of commit 5c2a3e5, and CI prints the same report on every run. Before the load and source edges were added, the arrivals were 1.042 and 1.118 ns from clk_a and 0.858 and 0.895 ns from clk_b. With the load and edges but the 20-site flops (commit 4bc10c7), they were 1.101 and 1.176 ns from clk_a and 0.920 and 0.959 ns from clk_b. The block was placed and routed again with the 19-site flops, and both paths moved.

| Source | Rise (ns) | Fall (ns) | Difference (ns) |
|---|---|---|---|
| clk_a | 1.132 | 1.191 | -0.059 |
| clk_b | 0.846 | 0.910 | -0.064 |

Both paths meet the budget. With the hd clkbuf_4 as the tree buffer and the clk_out driver and the hd clkinv_2 and conb_1 (commit fb11337), the paths differed by -0.007 ns (clk_a, 1.215 and 1.222 ns) and -0.005 ns (clk_b). With ux_clkbuf_4 the edges arrive 0.07 to 0.17 ns earlier, and its fall is slower than its rise at light load (139 against 113 ps at 0.053 ns and 5.1 fF at tt, the point of its Verilog specify block), so the difference grew. Before ux_clkmux2_1 was bound, the hd mux2_1 in the clk_a path rose in 0.26 ns and fell in 0.69 ns, and the clk_a path differed by 0.467 ns.

## Study figures

`sh block/study/run.sh` runs both behavioural models at ratio 1 (gate 0.2 ns, clock-to-Q 0.4 ns, delay cell 1.0 ns). Its results are in block/study/README.md. On the planned logic the shortest clk_out pulse was 1.05 ns (case 1), 2.1 ns (case 2) and 1.4 ns (case 3) against the 4.5 ns that a ratio of 0.9 needs. The corrected model kept every pulse at 5 ns in all ten entries.
