VERSION 5.7 ;

MACRO ux_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END ux_buf_1

MACRO ux_nand2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END ux_nand2_1

MACRO ux_dff_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
  END CLK
  PIN D
    DIRECTION INPUT ;
  END D
  PIN RESET_B
    DIRECTION INPUT ;
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
  END Q
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END ux_dff_1

MACRO ux_tie_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
  END HI
  PIN LO
    DIRECTION OUTPUT ;
  END LO
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END ux_tie_1

END LIBRARY
