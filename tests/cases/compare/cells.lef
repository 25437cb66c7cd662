MACRO ux_nand4_1
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END ux_nand4_1
MACRO nokit__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END nokit__inv_1
MACRO nokit__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 2.720 ;
END nokit__fill_1
MACRO nokit__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.720 ;
END nokit__tap_1
MACRO nokit__nand4_1
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END nokit__nand4_1
