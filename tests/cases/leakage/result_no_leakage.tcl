cell ux_nand4_1 corner tt_025C_1v80 vdd 1.8 temp 25 seconds 3.2
