MACRO ux_nand4_1
  SIZE 2.300 BY 2.720 ;
END ux_nand4_1
