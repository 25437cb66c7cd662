# Width of the reset flops

ux_dfrtp_1 and ux_dfrtn_1 are one drawing (cells/dfrtp/dfrtp_core.tcl) of the 28-device flop in cells/dfrtp/ux_dfrtp_1.cdl, and both are 19 sites (8.74 um), one site narrower than dfrtp_1 and dfrtn_1. The aim is 18 sites, which is not met and has a row in signoff/pending. The 20-site drawing had three diffusion breaks: after the clock inverters and between the slave's NAND and the output inverter in both rows, and between the master's input and its keeper in the p row.

## Placement

The two clock inverters stand at the ends of the strip. The first (CLK to ckb) shares its supply contact with the data input stack at the left wall, and the second (ckb to ck) shares its own with the output inverter at the right wall, where the output inverter is mirrored so that Q faces the break. The column order is c0 d dc fc fr fm m t kc k ss sr, a break, then q c1. Two breaks remain: one in the p row only between fc and fr, and one in both rows between sr and q. Both clock lines run from wall to wall on metal1, so that the second inverter's gate and output straps each pass both lines and the clock edge only decides where the mcons go. The metal1 of the two cells is therefore the same, and tests/swap.test.tcl still finds their LEF equal apart from the clock pin's name. The pins moved with the placement: D to column 2, RESET_B to column 6 and Q to column 16.

## Attempts at a narrower cell

Three placements were drawn and checked with signoff's drc, lvs, abutment, lef, original and pex items on both cells.

| Attempt | Netlist | Width | Outcome |
|---|---|---|---|
| Clock inverters at both ends (taken) | unchanged | 19 sites | Routes in the block; the break between sr and q is 0.985 um, and the second inverter's diffusion ends 0.135 um from the wall |
| Second clock inverter beside the output inverter, the first sharing its supply with the data input | unchanged | 19 sites | Clean in the six items, but the block's global route found no access point on CLK and CLK_N of four flops (DRT-0073); the cause was not studied further |
| One nfet on RESET_B shared as the foot of the keeper's and the slave NAND's pull-downs, the input stack with its clocked devices at the rails, 27 devices | changed, with MPD narrowed to 0.5 um and MNK to 0.36 um | 19 sites | Clean in the six items, but RESET_B to Q was 17% slower at tt in ux_dfrtp_1 and about 24% in ux_dfrtn_1 on a bench outside the characteriser, because t also charges the shared foot as RESET_B falls; the breaks after the clock inverters (both rows) and before the output inverter (n row) remain |

For the first two, an enumeration of every column order, orientation and n/p pairing of the 28 devices found no order with fewer than two breaks. Each row has four nodes that must end a diffusion (ckb, ck and Q, with t in the n row and pf's second island in the p row). Swapping the series devices of a stack changes the netlist that LVS compares, so it was left out. The remaining 0.46 um for 18 sites would have to come from the li clearance of 0.34 um that the m, mq and s drain walls need to the gate contacts beside them (gaps of 0.58, 0.68 and 0.68 um), which neither attempt changed. For the third, a search of orders found one with a single break, which would give 18 sites, with the NAND between the master's keeper and its output inverter. It was not drawn, because m, mq, s, t, the shared foot and RESET_B would all cross the NAND beside the two clock lines, more than the five metal1 tracks and the li tracks between the gate contacts can carry.

## Electrical effect

The figures at the datasheets' middle point (doc/datasheets/ux_dfrtp_1.md), from `make char` on the 19-site cells, set beside the 20-site ux_dfrtp_1. None is more than 10% worse.

| Figure | 20 sites | 19 sites | Change |
|---|---|---|---|
| CLK capacitance, tt (fF) | 1.90 | 1.78 | -6.3% |
| D capacitance, tt, rise / fall (fF) | 1.60 / 1.59 | 1.64 / 1.62 | +2.5% / +1.9% |
| RESET_B capacitance, tt, rise / fall (fF) | 3.17 / 3.59 | 3.37 / 3.79 | +6.3% / +5.6% |
| CLK to Q, tt, rise / fall (ps) | 448.6 / 430.3 | 455.7 / 447.3 | +1.6% / +4.0% |
| CLK to Q, ss, rise / fall (ps) | 843.6 / 782.5 | 855.6 / 811.6 | +1.4% / +3.7% |
| Setup, tt, D rise / fall (ps) | 80.5 / 124.8 | 86.4 / 117.0 | +7.3% / -6.3% |
| Setup, ss, D rise / fall (ps) | 188.8 / 209.5 | 194.7 / 196.7 | +3.1% / -6.1% |

The clock lines now run the full width of the cell, beside the whole reset line, which adds to the inverted clock's load and to RESET_B's capacitance. The energy per cycle of CLK to Q at tt grew from 111.36 to 118.63 fJ (+6.5%). In ux_dfrtn_1, CLK_N to Q is 3.7% to 3.9% slower at both corners and setup is not worse.
