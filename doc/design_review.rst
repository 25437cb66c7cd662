Design review
=============

The review of the Uxen plan against its requirements is the document *Design review of the architecture*. It gives fifteen findings, R1 to R15, each shown with a failing case, and the plan was changed for every one of them. This note is our own table of those findings. For each one it gives the failing case in brief, the severity that the review gave it, the fix we took, and what covers it today. A part of the plan that will cover a finding but does not exist yet is marked *not built yet*, and it has a row in signoff/pending.

The figures in the failing cases come from the review's probes. The results in the last column come from two runs on the 8-core machine, both at commit bcdf01e:

- ``tclsh tests/run.tcl``, with the cases named below.
- ``signoff run signoff/uxen.toml`` (signoff 1.6c), which ended in SIGNOFF OPEN with 10 checks passed and routed, liberty, arcs and spec open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 29 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Magic's ``tech drc`` width, spacing and surround queries return wrong values for the rules a contact needs (0 for licon width, 0.17 um for mcon.2 where the rule is 0.19 um, 0.03 um for met1.5 where it is 0.06 um), and there is no area query. Contacts sized from them fail li.5, licon.5c, met1.5, mcon.2, li.6 and met1.6.
     - high
     - tech/rules.tcl reads each value by its rule tag from the DRC section of the tech file and converts it to um. The ``tech drc`` queries are not used.
     - tests/rules.test.tcl reads the kit's tags (mcon.2, met1.5, and licon.11 only with a match string) and case tech files that are scaled, garbled or ambiguous. tests/wires.test.tcl builds contact arrays and min-area patches in Magic and runs its full DRC, with one shape at the limit that must be clean and one 0.005 um under it that must fire the named rule. Every case in both files passed in ``tclsh tests/run.tcl``.
   * - R2
     - Two generated nfets flattened at the uncontacted pitch. The first device's contact reaches over the second gate, and erasing it leaves no diffusion. Extraction gives the wrong widths and DRC reports 14 rule kinds.
     - medium
     - tech/devices.tcl builds each device in a scratch cell. Its wells are erased, a bare side loses its contact and li1 and gets its diffusion painted back, and everything past halfway to the neighbouring gate is clipped before the device is copied into the cell. The generator gets ``guard 0`` and ``wmin``.
     - The stack test in tests/devices.test.tcl builds four-high nfet stacks at W 0.65 um and 0.36 um. It requires four extracted devices of the drawn W in series, of the right model (sky130_fd_pr__special_nfet_01v8 at 0.36 um), and no DRC error apart from the latch-up and nwell tap rules, which always fire on a cell without taps. In the signoff run, drc and lvs passed on both drawn cells.
   * - R3
     - With the generator's default gate-to-contact distance the contacted pitch is 0.44 um, and four parallel 1.0 um pull-ups need 2.32 um against the 2.30 um of five sites.
     - medium
     - devices::parameters passes ``gate_to_diffcont`` as licon.11 for standard cells plus half of licon.1, which gives a 0.42 um pitch.
     - The pull-up row width cases in tests/devices.test.tcl require the row at the rule pitch to fit in five sites, and the same row with the generator's own value not to fit. The committed LEF of ux_nand4_1 has SIZE 2.300 BY 2.720, and signoff lef passed on it.
   * - R4
     - ``flatten`` drops FIXED_BBOX and the MASKHINTS_* properties, and ``save`` writes mask hints as empty strings. The GDS then loses its boundary and full-width bands, and the LEF SIZE comes out as 1.780 BY 3.660.
     - medium
     - template::finish sets FIXED_BBOX and the MASKHINTS_NSDM, MASKHINTS_PSDM, MASKHINTS_HVTP and MASKHINTS_NPC bands on the flattened cell, and GDS and LEF are written in the same Magic run. No .mag is saved or read back.
     - tests/check_bands.py compares the nwell, nsdm, psdm, hvtp, npc, boundary and areaid.sc shapes of a GDS with tech/template.tsv. tests/bands.test.tcl runs it on generated good and faulty cells, a garbled table and unreadable files, and tests/cells.test.tcl runs it on both built cells. All of these cases passed in ``tclsh tests/run.tcl``. In the signoff run, lef passed (2.3 by 2.72 um and 3.68 by 2.72 um) and abutment passed on 34 side-by-side junctions in 8 rows.
   * - R5
     - The hd load axes differ from cell to cell (top point 124.5 fF for nand4_1, 517.3 fF for clkbuf_4). One common axis would compare unlike points and leave the tree buffer under-characterised.
     - medium
     - Each cell takes the load axis of its hd counterpart, read from the kit's Liberty.
     - char/char.tcl takes each cell's slew and load axes from its hd counterpart in the kit's Liberty of the same corner. tests/char.test.tcl reads the axes of nand4_1 and clkbuf_4, whose load axes end at 0.1245220 and 0.5172830 pF, and fails on an unknown cell and a garbled index. The signoff arcs check passed on both cells at both corners with these axes. ux_clkbuf_4, the block's tree buffer and clk_out driver, takes clkbuf_4's axes, up to 517.3 fF at tt and 1.118 pF at ss, and the arcs check passed on it too.
   * - R6
     - Our ngspice run of the extracted hd nand4_1 gives 131 and 113 ps where the kit's tables give 114 and 103 ps (tt, 0.053 ns, 7.9 fF). An identical cell would look 9 to 15% slower than hd.
     - medium
     - Datasheets compare with our characterisation of the extracted hd counterpart. The kit's tables are shown beside it.
     - ``make char`` characterises the extracted nand4_1 and and4_2 on the same bench as our cells. The datasheets and doc/hd_reference.md set our figures beside them, with the kit's tables beside those.
   * - R7
     - sel flips to B and back before the switch completes. Side A requests again while B's first stage still holds a request, both enables are high together, and clk_out has a 1.8 ns low pulse (0.36 of the half-period).
     - high
     - Each side's request also needs both stages of the other side low. It becomes a four-input term of sel, the two other stages and rst_n, built from ux_and4_2 and ux_nand4_1. The pulse bench adds toggle-back cases and a reset in mid-switch.
     - block/rtl/clkctrl.v builds each request with ux_and4_2 from the held select, the other side's delayed first stage, the other side's enable and run. The RTL bench (block/tb, tests/block_rtl.test.tcl) flips sel back before a switch completes at ratios 1 and 4 and passes with both bindings, on zero-delay models. The pulse bench on the extracted block flips sel back four times, 10 to 45 ns after the toggle, and runs in CI. In the CI run of commit eac3d4b it gave min_ratio 0.971 at tt and 0.964 at ss, and signoff passed switch_min_pulse.
   * - R8
     - At ss the hd clock path through mux2_1, and2_1, or2_1 and clkbuf_4 rises in 1.07 ns and falls in 1.90 ns. Every low pulse at divide-by-1 is then 4.17 ns, a ratio of 0.83 against the 0.9 required. NAND-NAND gating gives 0.957.
     - high
     - A rise-fall skew budget of 0.25 ns at ss on the clock path, a NAND-NAND combine bound by name, clock cells sized for balanced edges, and an OpenSTA skew report before the pulse bench.
     - ``make skew`` (block/skew.tcl) reports the rise and fall arrival at clk_out at ss on the routed block. With ux_clkmux2_1, ux_dly4_1, ux_dfrtp_1 and ux_dfrtn_1 bound, clk_a's path differs by 0.007 ns and clk_b's by 0.005 ns. With the hd mux2_1 bound, clk_a's path had differed by 0.467 ns. The datasheets give each arc's rise and fall delay at the middle point at both corners. The pulse bench on the block of 753de35 found every half of clk_a between 4.82 and 5.16 ns at both corners.
   * - R9
     - Global placement runs remove_buffers, which deleted the delay cell and the clk_out buffer of a probe block. The routed check would then fail on ux_dly4_1.
     - high
     - A PRE_GLOBAL_PLACE_TCL hook sets dont_touch on every bound instance, and a check after routing requires every bound instance to keep its master.
     - block/flow/keep_bound.tcl sets dont_touch before floorplan and before global placement, after connecting the supplies, because global_connect skips a dont_touch instance. block/check_binding.tcl found all 18 bound instances with their cells in the routed netlist. An earlier run that released the bound clock inverter for CTS lost it to repair_clock_inverters, and the check reported it missing. tests/binding.test.tcl covers a lost instance, a swapped master, an hd counterpart, a garbled netlist and a missing one.
   * - R10
     - TIEHI_CELL_AND_PORT set in the design configuration is overridden by the platform configuration, which is read later, and the flow still uses sky130_fd_sc_hd__conb_1.
     - medium
     - The ux variant passes the tie cells on the make command line, and the ux netlist may hold no hd counterpart of a ux cell.
     - The Makefile passes TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT on the flow's command line, and block/check_binding.tcl rejects any instance of nand4_1 or and4_2 in the routed ux netlist. The tie cell is ux_conb_1, and the routed ux block holds no conb_1, clkinv_2 or clkbuf_4 of hd.
   * - R11
     - Dropping one nfet from a four-high stage of a dlygate-like cell changes cell_fall by -8.4% at light load but only by -4.1 to -5.0% at 124.5 fF. signoff may draw that column, and the fault would be caught by chance.
     - medium
     - The fault-size test reports the change at every grid point at both corners. The plan's first fix also asked every point to move by 10%, and R16 replaced that rule.
     - tests/dly4_fault.test.tcl, as given under R16.
   * - R12
     - signoff runs faults last with the cores shared. A switch fault that rebuilds the block (about 4 min) and simulates about 1.9 us per corner on one core costs about 20 min and pushes CI to about 68 min.
     - high
     - ux_dfrtn_1 is drawn with the footprint and pin places of ux_dfrtp_1, and the fault's build swaps masters in the routed database. The pulse bench toggles as soon as the switch settles, and its cost is measured and kept in the CI budget.
     - .ci/run prints the time of each step. cells/dfrtp/dfrtp_core.tcl draws ux_dfrtp_1 and ux_dfrtn_1 with one footprint and the same pin rectangles, and signoff's drawn and models checks pass on both. The switch's four stages are bound to ux_dfrtn_1. tests/swap.test.tcl runs block/swap/run.sh on the routed block: all four become ux_dfrtp_1 in place with CLK on the net that CLK_N had, and every instance of the streamed GDS stands where the routed one has it, in about 5 s. The two flops' LEF are the same apart from the clock pin's name, so no routed wire can meet the other flop's metal1. The first streamed swap shorted VDD to VSS, because KLayout found the flow's LEF files relative to the DEF's folder and placed every flipped cell one row off; block/swap/run.sh now takes its LEF files from SWAP_LEFS, and the test compares every instance's place with the routed GDS. The switch fault's runs in signoff's copy of the project failed the same way before that change. The pulse bench toggles one slot of six clk_b periods apart, the longest settling time rounded up, and runs as three segments side by side with ngspice's KLU solver. In the CI run of commit eac3d4b the bench took 464 s with both corners side by side, the switch fault took 823 s and was caught (min_ratio under 0.9), and CI took 38 min 14 s on 8 cores.
   * - R13
     - Loading the models through the ``.lib`` section takes 5 to 7 s per ngspice run, and 2,736 sequential bisection runs at 6 s take 34 min on 8 cores.
     - high
     - The model files are included directly with ng_nomodcheck and num_threads=1. Each bisection runs inside one ngspice process, with the nine grid points as nine copies of the cell.
     - char/spice.tcl includes the files that the corner's section of sky130.lib.spice names, and each run folder gets a .spiceinit with ng_nomodcheck and num_threads=1. Each arc is one ngspice run with its 49 copies, and make runs them side by side. Each setup, hold, recovery, removal and pulse-width table of a flop is one ngspice run of nine copies (six or twelve for the widths) for each clock history before the test, two or three, that moves the edges with ``alter`` between 12 halvings, bounded by the step count only. In the six-core CI run of commit 5c2a3e5 a flop took 8 to 9 min of ngspice time at tt and 11 to 12 min at ss in 56 runs. tests/sequential.test.tcl bisects a function with a known boundary and runs the kit's dfrtp_1 30% short of its stated setup, hold, removal and clock width, where it fails. .ci/run prints the characterisation step's time and each cell's ngspice seconds.
   * - R14
     - Subtracting the load's C V^2 from both rise and fall energy makes their sum about -0.395 pJ at 124.5 fF, against about +0.008 pJ drawn from the supply. signoff's 1.35 factor then fails on every cell.
     - low
     - C V^2 is subtracted only on the edge where the supply charges the load.
     - measure::internal_energy takes C V^2 off only on the rising edge. tests/char.test.tcl charges 100 fF to 1.8 V in ngspice and requires 0.324 pJ from the supply within 1%, zero internal energy and zero from the discharge, and checks the sign on a hand-made current. The signoff arcs check passed every energy item.
   * - R15
     - On 2 cores, characterisation alone takes about 30 min after the fixes and the serial fault path adds more. The 60-minute budget cannot hold there.
     - medium
     - The 60-minute budget applies to the 8-core machine. On 2 cores CI must stay inside the 120-minute hard limit, and step times are printed.
     - .ci/run prints the time of each step. A fresh clone run with its cores limited to two passed in 19 min 58 s, 933 s of it characterisation, against 9 min 2 s on 8 cores (README.md, CI budget), once the hd counterparts were characterised only under ``make datasheets``. With the pulse bench and the switch fault in CI, eight cores took 38 min 14 s (commit eac3d4b). The 2-core run of commit fd9a5d7 passed in 95 min 8 s while a six-core run shared the machine, 2,565 s of it characterisation. With the 19-site flops, the path simulations and the bench's delay run, the 2-core run of commit 919f63b passed in 77 min 15 s (1,949 s of it characterisation) while six-core runs held the other cores, and six cores took 35 min 52 s (commit 6eead43). The 2-core total on an idle machine has not been measured.

Second review
-------------

A second review of the plan raised three cases against the switch by reading it. We ran each one on a behavioural model of the planned switch and of a corrected one (block/study, ``sh block/study/run.sh``, ratio 1, gate 0.2 ns, clock-to-Q 0.4 ns, delay cell 1.0 ns). All three held for the plan. The block RTL now follows the corrected scheme (doc/block.md), and its RTL bench runs each case and both window sweeps, on zero-delay models. The pulse bench on the extracted block runs the plan's phases, flip-backs and mid-switch reset in CI, but not these sweeps.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case on the planned switch
     - Fix
     - Covered by
   * - 1
     - sel rises just after clk_a captures A's first request, and clk_b falls while B's request is still open. Both first stages capture, both enables are high for 5.8 ns, and clk_out has a 1.05 ns low pulse.
     - sel is synchronised into the clk_a domain and held until the enable of the held value is seen.
     - The study's case 1 entry and its window sweep of 288 runs, which pass on the corrected model, and the same cases in the block's RTL bench. The pulse bench on the extracted block does not run this sweep.
   * - 2
     - sel flips back and clk_a falls just after the clk_b edge that hands over to B. B's first stage releases A's request before B's enable blocks it, both enables are high for 2.9 ns, and clk_out has a 2.1 ns low pulse.
     - ux_dly4_1 delays the first stage's feedback instead of the enable's, and the held select stays.
     - The study's case 2 entry and its window sweep of 41 runs, which pass on the corrected model, and the same cases in the block's RTL bench. The pulse bench on the extracted block does not run this sweep.
   * - 3
     - rst_n falls 1 ns after the selected clock rises and clears the enable while the clock is high, giving a 1.4 ns pulse, and the counter is cleared while its enable is high.
     - rst_n only removes the requests, and the counter clear and the div load follow once all four stages are low.
     - The study's reset entries and its reset sweep of 64 runs, which pass on the corrected model, and the block's RTL bench, which resets while each selected clock is high at every ratio. The pulse bench on the extracted block does not run this sweep.

Review of the first cells
-------------------------

These findings come from the review of the first five cells, *Design review of the architecture*, section Findings at the review of the first cells. The results in the last column come from runs on the 8-core machine at the commit that added each row: ``tclsh tests/run.tcl`` and ``signoff run signoff/uxen.toml`` (signoff 1.6c, SIGNOFF OPEN with only the pulse bench's row open).

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 29 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - R11's fix asked every table point to move by 10% when one stacked device is dropped. A dropped device carries one edge only and the output stage hides it at heavy load, so ux_dly4_1 met the rule only by giving up delay: 290 and 286 ps at tt (0.1225 ns, 8.8 fF) in the 8 sites where dlygate4sd3_1 gives 662.5 and 677.5 ps on our bench.
     - high
     - ux_dly4_1 is redrawn for the most delay that two-high stacks give in 8 sites: an input inverter, two stacked stages and the output inverter in six gate columns. Its rise and fall delays must be at least 0.6 of dlygate4sd3_1's at the middle point at both corners, with the full delay as the aim. The fault drops the pfet MP3B and must still fail arcs. Each table and corner with points under 10% is a listed miss.
     - doc/dly4_stacks.md compares eight schematic arrangements from ``tclsh cells/dly4/study/stacks.tcl``, with dlygate4sd3_1 on the same bench. The committed Liberty gives 487.0 and 500.0 ps at tt (0.74 and 0.74 of dlygate4sd3_1) and 878.3 and 899.9 ps at ss (0.85 and 0.84), in 8 sites. The full delay is a row in signoff/pending. tests/dly4_fault.test.tcl reports all four delay and slew tables at every point at both corners. cell_fall moves by 23.5% at tt and 24.2% at ss at the middle point, and all eight tables and corners have points under 10%, each a listed miss with its count and range. In the signoff run the fault failed arcs and dly4_rises_with_load passed with a least step of 50.6 ps.
   * - R17
     - signoff 1.6c takes width_um at the layout's bounding box, nwell overhang included (2.68 um for a 2.30 um cell), while the width rows gave hd's boundary width, so every cell as wide as hd was reported as missed.
     - medium
     - Each width row's bound is the hd counterpart's bounding box in the kit's GDS, its boundary plus 0.38 um, so both are measured alike. The LEF SIZE width list stays.
     - signoff/uxen.limits.toml is the locked copy with the new bounds. In the signoff run every drawn cell's row is met: ux_nand4_1 2.68 um (at most 2.68), ux_and4_2 4.06 (4.06), ux_clkmux2_1 4.06 (4.52), ux_dly4_1 4.06 (4.06) and ux_dfrtp_1 9.58 (9.58). The four 'tool:' width rows are gone from signoff/pending. tests/widths.tcl still prints the LEF SIZE list, with its cases in tests/widths.test.tcl.
   * - R18
     - ngspice puts gmin (1e-12 S by default) across every junction. For the extracted ux_nand4_1 at tt with every input low the supply drew 1.85 pA at the default and about 0.006 pA at 1e-15 S, so the committed leakage was about 300 times the cell's own and came out nearly equal at tt and ss. signoff re-simulated with the same default and agreed with the error.
     - medium
     - Leakage runs, and signoff through its [spice] options, use a gmin at which the figure no longer moves when gmin falls tenfold.
     - char/spice.tcl sets gmin to 1e-17 S in every deck, and signoff/uxen.toml sets the same. 1e-15 S was not low enough: that state still moved from 6.2 to 4.4 fA at 1e-16 S, and 4.16 fA at 1e-17 S moved by 2% at 1e-18 S. Each leakage run takes every state again at a tenth of gmin and fails if one moves by more than 5% (cases in tests/char.test.tcl). tests/leakage.test.tcl sums the off-currents of the four off pfets of ux_nand4_1 with every input high, each simulated alone, and meets the characterised state within 0.01% at both corners. Every cell's ss leakage is above its tt leakage there. The lower gmin moved delays of stacked cells by up to 4.7% (ux_nand4_1, A to Y fall at tt), because the stack nodes now start at their leakage level, and a run at 1e-18 S agreed within 0.2%. It also showed that the flop's edge energy took leakage from one sample of a supply current that rings by about 2 uA between 20 ps steps, and the energies now take the mean over a settled stretch instead (tests/char.test.tcl).
