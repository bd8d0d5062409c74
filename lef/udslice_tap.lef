VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;

MACRO udslice_tap
  CLASS CORE ;
  FOREIGN udslice_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.375 0.085 0.375 0.590 0.545 0.590 0.545 0.085 0.920 0.085 0.920 -0.085 ;
        POLYGON 0.375 1.525 0.375 2.635 0.000 2.635 0.000 2.805 0.920 2.805 0.920 2.635 0.545 2.635 0.545 1.525 ;
  END
END udslice_tap

END LIBRARY
