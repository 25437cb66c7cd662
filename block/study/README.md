# Clock switch study

The switch has two sides. Each side passes a request through two falling-edge flops on its own clock, gates its clock with the second stage (its enable), and the gated clocks are combined NAND-NAND. We modelled the switch twice in behavioural Verilog, once as first planned (switch_plan.v) and once corrected (switch_fixed.v), and ran both through one testbench (switch_tb.v) to check the three cases raised against the plan. Both models use a gate delay of 0.2 ns, a clock-to-Q of 0.4 ns and a ux_dly4_1 delay of 1.0 ns, all as parameters. Every gate uses transport delay, so a glitch shorter than a gate delay still reaches clk_out. The study runs at ratio 1 with clk_a at 10 ns and clk_b at 13.7 ns.

In the planned switch, side A requests while sel is low, both B stages are low and rst_n is high, and side B likewise. The delay cell sits in each enable's feedback to the other side, and rst_n clears all four stages asynchronously.

## Corrected switch

The corrected switch keeps two falling-edge enable flops per side, four-input request terms, the NAND-NAND combine and one delay cell per side. It changes three things.

- sel is synchronised by two flops on falling clk_a into sel_held. sel_held moves from 0 to 1 only while A's enable is high, and from 1 to 0 only once B's enable, synchronised onto clk_a, is high. The two requests are therefore exclusive through sel_held itself, and a flip-back before a switch has finished waits until it has.
- The requests are A = !sel_held & !B1 (delayed) & !B2 & run, and B likewise. ux_dly4_1 now delays the first stage's feedback. When B1 falls and B2 rises on the same edge, B2 blocks A 1 ns before B1 releases it.
- rst_n only removes the requests (through run). Each enable then drops on its own falling edge, and the clear of sel_held, the counter and the div register follows once all four stages are low.

After a reset the switch always starts on A and then moves to B if sel is high. In the toggle sweep a switch takes 52 to 75 ns from sel to the new enable, against 28 to 47 ns for the planned switch.

| Register | Clock | Cleared by | Function |
|---|---|---|---|
| sel_meta, sel_sync | falling clk_a | none | sel synchroniser |
| sel_held | falling clk_a | clear_n | Select that the requests use |
| en_b_meta, en_b_seen | falling clk_a | clear_n | B's enable seen on clk_a |
| quiet_meta, quiet_sync, quiet_prev | falling clk_a | run, while high | All four stages low, seen on two edges |
| stop_meta, stop_sync | falling clk_a | none | rst_n synchroniser |
| run | falling clk_a | rst_n low, asynchronously | Requests allowed |
| clearing | falling clk_a | none | Final clear, drives clear_n |
| a1, a2, b1, b2 | falling edge of own clock | none | Request stages and enables |

### Reset sequence

rst_n low clears run at once, which removes both requests. The stages drain on their own clocks, so both clocks must run during reset. A stopped clock holds its enable, and the clear never comes. Once quiet has been seen on two clk_a edges after run fell, clearing is set for at least one clk_a period. run is set again only from the clearing state once rst_n is seen high on clk_a, so a reset pulse of any width runs the whole sequence. A's enable rises five clk_a falls after rst_n rises.

Note that a stage can still capture a request for one flop and one gate delay after rst_n falls. A single sample of quiet taken in that window is stale, and the clear then lands while the late request's enable is high. The two-sample rule and the reset of the quiet flops while running are there for that case (reset_at_b_capture below).

### Left out

The divider is not modelled. The 3-bit counter, the div register and ux_clkmux2_1 are left out, and side A runs on raw clk_a. clear_n marks where the counter clear and the div load go. The testbench flags any clear while an enable is high (clear_while_enabled), which at ratios 2 to 8 would cut the divided clock. The flops capture with zero setup and are never metastable, so the synchronisers are modelled for their latency only.

## Testbench

switch_tb.v instantiates switch_plan, or switch_fixed when FIXED is defined, and takes the clocks, the measurement and the shared cases from block/tb/pulse_checks.vh. The clocks are generated with an adjustable next falling edge, so an idle side's clock can be moved to place an edge exactly where a case needs it. Each entry starts from a drained reset.

| Entry | Stimulus |
|---|---|
| case1_sel_after_a_capture | sel rises 0.1 ns after the clk_a fall that captures A's first request, and clk_b falls 0.5 ns after it |
| case2_flip_back_in_handover | sel returns to 0 5 ns after B's first capture, and clk_a falls 0.8 ns after the next clk_b fall |
| case3_reset_a_high | rst_n falls 1 ns after clk_a rises, with A selected and enabled |
| reset_b_high | The same on B |
| reset_at_b_capture | rst_n falls as B's request opens, then clk_b falls at 0.3 ns and clk_a at 0.5 ns |
| sweep_toggle | 64 toggles at 16 phases of clk_b in each direction, each waiting for the switch to settle |
| sweep_flipback | 64 toggles flipped back from 0.3 to 63 ns later, or up to one clk_b period after the new side's capture |
| sweep_reset | 64 resets of 0.5 to 150 ns at 16 phases of the selected clock, in steady state and in mid-switch |
| sweep_case1_window | sel from 30 ns before to 1 ns after A's capture in 1 ns steps, against clk_b falls 0 to 2 ns after it in 0.25 ns steps (288 runs) |
| sweep_case2_window | clk_a falls from 1 ns before to 3 ns after the handover clk_b fall in 0.1 ns steps (41 runs) |

Random offsets come from seed 12. The testbench measures every high and low pulse between clk_out edges, from the first rising edge after each reset release. min_ratio is the shortest pulse over 5 ns. An entry passes when min_ratio is at least 0.9 and both enables were never high together. It also fails on a clear while an enable is high, on an unknown level on clk_out, on an entry without pulses, and on a switch that does not settle within 600 ns. Compiled with KNOWN defined, the testbench measures hand-made waveforms with known pulse widths instead of a model.

## Results

The figures come from `sh block/study/run.sh`, which writes build/study/plan.log, fixed.log and known.log. `tclsh tests/run.tcl switch_study` runs the same script and checks the figures.

| Entry | Plan: shortest (ns) | Plan: min_ratio | Plan: overlap (ns) | Plan: clear while enabled | Corrected: min_ratio |
|---|---|---|---|---|---|
| case1_sel_after_a_capture | 1.050 | 0.210 | 5.8 | no | 1.000 |
| case2_flip_back_in_handover | 2.100 | 0.420 | 2.9 | no | 1.000 |
| case3_reset_a_high | 1.400 | 0.280 | 0 | yes | 1.000 |
| reset_b_high | 1.400 | 0.280 | 0 | yes | 1.000 |
| reset_at_b_capture | 5.000 | 1.000 | 0 | no | 1.000 |
| sweep_toggle | 5.000 | 1.000 | 0 | no | 1.000 |
| sweep_flipback | 5.000 | 1.000 | 0 | no | 1.000 |
| sweep_reset | 0.718 | 0.144 | 0 | yes | 1.000 |
| sweep_case1_window | 0.800 | 0.160 | 11.9 | no | 1.000 |
| sweep_case2_window | 2.000 | 0.400 | 25.5 | no | 1.000 |

The corrected switch passes all ten entries with no overlap and no clear while enabled. The planned switch passes three.

All three cases hold for the planned switch.

- Case 1 reproduces as raised. A's first stage and B's first stage both capture, A's enable is high from 10.4 to 20.4 ns after the capture edge and B's from 14.6 to 28.3 ns, and clk_out has a 1.05 ns low pulse.
- Case 2 reproduces as raised. A's request is falsely open from 0.6 to 1.6 ns after the handover clk_b fall, both enables are high for 2.9 ns, and clk_out has a 2.1 ns low pulse.
- Case 3 reproduces with a 1.4 ns high pulse rather than about 1 ns, because the enable clears 0.4 ns after rst_n and the cut edge passes the same two NAND levels. Every reset of an enabled side also clears the counter while its enable is high.

The toggle sweep that waits for each switch passes on the planned switch, and so does the flip-back sweep with seed 12. With ten other seeds the flip-back sweep found a short pulse with overlap seven times. Only the window sweeps find cases 1 and 2 every time, so they belong in the pulse bench.

We also ran variants on copies of switch_fixed.v. With sel_held following sel_sync directly (synchronised but not held), sweep_case1_window finds a 1.3 ns pulse with overlap, and sweep_reset and sweep_case2_window show overlap as well, so synchronising sel alone is not enough. With the delay cell back on the enable feedback, all ten entries still pass, because the hold already keeps the two requests apart. We kept the delay on the first stage so that the ordering holds without relying on the hold. The corrected switch also passed with the delay cell from 0.2 to 6 ns, clock-to-Q from 0.2 to 1.0 ns, the two clock periods swapped, and ten other seeds.

## Notes for the block

- Side A's flops, the sel synchroniser and the reset control run on clk_a in this model. In the block, side A's stages run on the divided clock, whose falling edge follows a clk_a rising edge. sel_held then samples A's enable half a clk_a period after it changes.
- In RTL simulation the counter starts unknown, so side A's clock is unknown and its stages cannot drain before the first clear. The block RTL must bring the counter to a known state without waiting for that clear.
- The plan's pulse bench asserts rst_n once in mid-switch and flips back four times. Both window sweeps and a reset while each selected clock is high are needed to show these cases.
