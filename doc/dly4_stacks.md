# ux_dly4_1 stack arrangements

ux_dly4_1 (X = A) is drawn in 8 sites (3.68 um) of the hd row. Its delay comes from series stacks of L = 0.15 um devices that share diffusion, because long channels are not used. We compared several stack arrangements in schematic form and drew b3. It has an input inverter, two inverting stages with two-high stacks and an output inverter, in six gate columns.

## Drawn arrangement

Each gate column is one poly gate over both the pfet and the nfet. The first strip holds the input inverter and the second stage, which share the supply contact. The third stage and the output inverter sit on a second strip beyond one diffusion break:

- Columns A, n1, n1 and then n2, n2, n3.
- nfet row: n1, MN1, VGND, MN2A, m2, MN2B, n2, then the break, then n3, MN3B, m3, MN3A, VGND, MNX, X.
- pfet row: the same order, with VPWR for VGND and p2, p3 for m2, m3.

The pitches below give 3.44 um. The drawn cell uses 0.48 um rather than 0.42 um on each side of a step in diffusion width, at the two shared supply contacts, because the wider diffusion must reach 0.25 um past its gate (poly.7). The break is 0.97 um, to fit the third stage's gate contact beside n2.

| Device | Drain | Gate | Source | Bulk | Model | W (um) |
|---|---|---|---|---|---|---|
| MP1 | n1 | A | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 |
| MN1 | n1 | A | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.42 |
| MP2A | p2 | n1 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 |
| MP2B | n2 | n1 | p2 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 |
| MN2A | m2 | n1 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 |
| MN2B | n2 | n1 | m2 | VNB | sky130_fd_pr__nfet_01v8 | 0.65 |
| MP3A | p3 | n2 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 |
| MP3B | n3 | n2 | p3 | VPB | sky130_fd_pr__pfet_01v8_hvt | 0.42 |
| MN3A | m3 | n2 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 |
| MN3B | n3 | n2 | m3 | VNB | sky130_fd_pr__nfet_01v8 | 0.65 |
| MPX | X | n3 | VPWR | VPB | sky130_fd_pr__pfet_01v8_hvt | 1.0 |
| MNX | X | n3 | VGND | VNB | sky130_fd_pr__nfet_01v8 | 0.65 |

Every device has L = 0.15 um. Port order is A VGND VNB VPB VPWR X.

## Results

The figures below come from schematic runs made by cells/dly4/study/stacks.tcl, with estimated wiring as one grounded capacitor on every internal node. All runs use ngspice, with the kit's sky130A model files included directly. The bench is the one that char uses. A is driven by a straight ramp whose 20-80% time is the slew, and delay is taken from 50% of A to 50% of X. Each point is the middle point of the dlygate4sd3_1 tables:

- tt: tt models, 1.80 V, 25 C, slew 0.1225 ns, load 8.8 fF
- ss: ss models, 1.60 V, 100 C, slew 0.2236 ns, load 13 fF

Device junctions are given areas and perimeters from the pitches, and the contacted ones match those of the extracted cells. Widths are summed from the pitches: 0.42 um between contacted gates, 0.36 um across an uncontacted stack node, 0.94 um across a diffusion break and 0.47 um from each cell edge to the nearest gate. Energy per cycle is what the cell's supply delivers over one rise and one fall, so it includes the load's C V^2.

The target is 0.6 of the dlygate4sd3_1 delay on our bench. That is at least 398 ps rise and 407 ps fall at tt, and 618 ps rise and 641 ps fall at ss.

| Arrangement | Schematic | Columns | Width (um) | tt rise / fall, 0.4 fF (ps) | tt rise / fall, 0.8 fF (ps) | ss rise / fall, 0.4 fF (ps) | ss rise / fall, 0.8 fF (ps) | Energy per cycle, tt / ss (fJ) |
|---|---|---|---|---|---|---|---|---|
| previous | Previous ux_dly4_1 (drawn at 3.68 um): inv, 1p/2n stage with MS shared, inv, inv | 5 | 3.66 | 267.0 / 264.3 | 285.0 / 280.2 | 489.1 / 505.4 | 519.5 / 531.1 | 68.8 / 65.5 |
| a | inv, 2-high, 2-high, inv, stacks at minimum W, input inverter 1.0/0.42 | 6 | 3.44 | 406.9 / 375.7 | 440.8 / 403.9 | 752.0 / 679.8 | 812.7 / 731.8 | 67.3 / 64.0 |
| b1 | a with input inverter 0.42/0.42 | 6 | 3.44 | 401.9 / 422.2 | 436.2 / 457.1 | 743.5 / 771.9 | 804.6 / 836.4 | 66.0 / 63.0 |
| b2 | b1 with stack nfets 0.36 | 6 | 3.44 | 378.7 / 404.3 | 412.1 / 438.6 | 742.3 / 766.9 | 808.4 / 834.6 | 64.5 / 61.5 |
| b3 | b1 with stack nfets 0.65 | 6 | 3.44 | 425.5 / 438.0 | 455.7 / 469.8 | 772.0 / 791.4 | 824.6 / 849.0 | 71.7 / 67.6 |
| b4 | b3 with output inverter 0.84/0.55 | 6 | 3.44 | 433.0 / 432.7 | 463.1 / 465.5 | 791.2 / 785.2 | 843.8 / 844.4 | 70.0 / 66.2 |
| c1 | inv, 2-high stage with MS shared by the output pull-down, inv 0.42/0.42, inv | 5 | 3.66 | 323.1 / 303.4 | 351.4 / 325.7 | 599.4 / 579.6 | 650.2 / 617.9 | 65.7 / 62.9 |
| c2 | c1 with MPS shared by the output pull-up as well | 5 | 3.66 | 552.0 / 310.3 | 577.1 / 332.5 | 1110.5 / 591.3 | 1155.0 / 629.5 | 67.5 / 64.0 |
| dlygate4sd3_1 | Extracted netlist | - | 3.68 | 662.3 / 677.5 | - | 1030.3 / 1068.0 | - | 83.7 / 77.7 |

Output slews and energy are taken with 0.4 fF wiring. At tt, b3 gives output slews of 106.6 ps (rise) and 73.5 ps (fall), against 118.7 ps and 89.1 ps for dlygate4sd3_1.

The dlygate4sd3_1 row checks the bench. It lands within 0.2 ps of our char figures for that cell (662.5 / 677.5 ps at tt, 1030.3 / 1068.0 ps at ss). The previous cell's schematic with 0.8 fF wiring came within 6 ps of its extracted figures (290.3 / 286.1 ps at tt). We therefore take the 0.8 fF columns as the nearer estimate and the 0.4 fF columns as the margin.

Some points of interest:

- The wider 0.65 um stack nfets in b3 give more delay than 0.42 um, and the 0.36 um nfets in b2 give less. The gate load that a stage puts on the stage ahead counts for more than its own pull-down strength.
- A 0.42/0.42 input inverter (b1) slows the rise of n1 and lifts the fall delay by about 46 ps over a.
- c1 and c2 keep the five columns of the previous layout. Sharing MPS with the output pull-up (c2) adds about 230 ps of rise delay, but the output rise slew becomes 391 ps at tt, so the output can no longer drive the hd load axis.
- Sharing a stage-2 device with the output in a six-column arrangement puts two different nets (VGND and the shared node) side by side on the second strip. That needs a second break and gives 4.02 um, so it does not fit. A seventh column for a three-high stage needs 3.80 um.

## Dropped devices

Each stacked device of b3 was removed in turn and its two nodes joined. For a device at the supply, its stack node is shorted to that supply. The runs use 0.4 fF wiring. Each cell lists the change at the lightest, middle and heaviest load of the dlygate4sd3_1 axis at the middle slew, and then at the heaviest load with the slowest slew. The loads are 0.5, 8.8 and 154.7 fF at tt, and 0.5, 13 and 340.3 fF at ss. The slowest slews are 1.5 ns at tt and 5.0 ns at ss.

| Dropped | Corner | Rise change (%) | Fall change (%) |
|---|---|---|---|
| MP2A | tt | -33.1 / -28.0 / -8.0 / -8.2 | -3.8 / -3.3 / -1.5 / -2.7 |
| MP2A | ss | -33.4 / -27.6 / -5.2 / -5.4 | -3.4 / -2.8 / -0.9 / -2.4 |
| MP2B | tt | -33.7 / -28.6 / -8.2 / -8.3 | -4.1 / -3.6 / -1.7 / -2.8 |
| MP2B | ss | -34.1 / -28.2 / -5.4 / -5.5 | -3.7 / -3.1 / -1.0 / -2.5 |
| MN2A | tt | -5.6 / -4.7 / -1.3 / -2.9 | -10.8 / -9.3 / -4.4 / -6.0 |
| MN2A | ss | -5.0 / -4.1 / -0.8 / -2.6 | -10.6 / -9.0 / -2.9 / -5.3 |
| MN2B | tt | -7.5 / -6.4 / -1.8 / -3.3 | -11.1 / -9.6 / -4.5 / -6.1 |
| MN2B | ss | -7.4 / -6.1 / -1.1 / -2.9 | -10.9 / -9.2 / -3.0 / -5.4 |
| MP3A | tt | -7.2 / -6.1 / -1.7 / -1.6 | -22.6 / -23.3 / -13.3 / -9.1 |
| MP3A | ss | -6.7 / -5.5 / -1.0 / -0.9 | -23.4 / -24.1 / -9.1 / -5.8 |
| MP3B | tt | -7.6 / -6.4 / -1.8 / -1.7 | -23.1 / -23.8 / -13.6 / -9.3 |
| MP3B | ss | -7.1 / -5.9 / -1.1 / -1.0 | -24.0 / -24.7 / -9.3 / -5.9 |
| MN3A | tt | -18.6 / -16.4 / -4.7 / -4.4 | -5.2 / -4.5 / -2.1 / -1.6 |
| MN3A | ss | -18.1 / -15.7 / -3.0 / -2.7 | -4.8 / -4.0 / -1.4 / -1.1 |
| MN3B | tt | -19.0 / -16.8 / -4.8 / -4.5 | -6.7 / -6.1 / -3.1 / -2.3 |
| MN3B | ss | -18.5 / -16.1 / -3.1 / -2.7 | -6.7 / -6.0 / -2.1 / -1.5 |

The third-stage pfets move the fall tables the most, and MP3B moves them slightly more than MP3A. At the middle point, losing MP3B shortens the fall delay by 23.8% at tt and 24.7% at ss. Losing MP2B gives the largest change in rise (28.6% and 28.2%). No single device moves a table by 10% across the whole load axis, because the output inverter sets the delay at the heaviest load. The smallest fall change for MP3B is 5.9%, at ss with the heaviest load and slowest slew.

## Choice

We drew b3 for the following reasons:

- Its shorter edge is the longest among the arrangements that keep the output pfet at 1.0 um and the nfet at 0.65 um, and it meets the target at both corners with either wiring estimate. At tt it reaches 0.64 (rise) and 0.65 (fall) of the dlygate4sd3_1 delay with 0.4 fF wiring, and 0.69 for both edges with 0.8 fF.
- Its output devices match those of dlygate4sd3_1, so it drives the hd load axis in the same way.
- b4 gains 7.5 ps of rise at tt but loses fall delay, and its rise slew of 123.3 ps is above that of dlygate4sd3_1.

The full dlygate4sd3_1 delay cannot be reached in 8 sites with minimum-length stacks. b3 gives 0.64 to 0.80 of it, depending on corner, edge and wiring estimate.

## Drawn cell

The drawn cell, extracted by `signoff extract` and characterised by `make char`, gives the figures below at the middle point (the committed Liberty and the characterisation results of both cells). Energy per cycle is the internal energy of both edges plus the load's C V^2.

| Cell | Corner | Rise (ps) | Fall (ps) | Share of dlygate4sd3_1 | Energy per cycle (fJ) |
|---|---|---|---|---|---|
| ux_dly4_1 | tt | 487.0 | 500.0 | 0.74 / 0.74 | 79.7 |
| dlygate4sd3_1 | tt | 662.5 | 677.5 | 1 | 83.7 |
| ux_dly4_1 | ss | 878.3 | 899.9 | 0.85 / 0.84 | 74.1 |
| dlygate4sd3_1 | ss | 1030.3 | 1068.0 | 1 | 77.7 |

The extracted cell is 30 to 31 ps slower at tt and 51 to 54 ps slower at ss than the 0.8 fF estimate, because its wiring and junctions load n1, n2 and n3 by more. The dlygate4sd3_1 energy from characterisation agrees with the study's bench within 0.1%.

The fault dly4_short_stack drops MP3B. tests/dly4_fault.test.tcl characterises the patched cell and reports every delay and slew table at both corners. At the middle point cell_fall moves by -23.5% at tt and -24.2% at ss, but at the heaviest load with the slowest slew only by -9.6% and -6.2%, so the tables that move by less than 10% somewhere are listed misses.

## Rerunning

Run `tclsh cells/dly4/study/stacks.tcl` from the repository root (PDK_ROOT defaults to /opt/pdk). It writes every deck and netlist into build/study_dly4/CORNER/RUN/, runs ngspice in batch one deck at a time and prints both tables. The same tables go to build/study_dly4/report.md, and the raw results go to build/study_dly4/results.tcl. `tclsh cells/dly4/study/stacks.tcl report` prints the tables again from the saved results. A full run takes about a minute.
