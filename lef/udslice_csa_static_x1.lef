VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;

MACRO udslice_csa_static_x1
  CLASS CORE ;
  FOREIGN udslice_csa_static_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        POLYGON 3.105 0.855 3.105 1.185 3.435 1.185 3.435 1.170 5.955 1.170 5.955 1.185 6.285 1.185 6.285 0.855 5.955 0.855 5.955 0.870 3.435 0.870 3.435 0.855 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        POLYGON 0.830 1.535 0.830 1.865 1.160 1.865 1.160 1.850 2.470 1.850 2.470 1.865 2.800 1.865 2.800 1.850 5.320 1.850 5.320 1.865 5.650 1.865 5.650 1.850 6.600 1.850 6.600 1.865 6.930 1.865 6.930 1.535 6.600 1.535 6.600 1.550 5.650 1.550 5.650 1.535 5.320 1.535 5.320 1.550 2.800 1.550 2.800 1.535 2.470 1.535 2.470 1.550 1.160 1.550 1.160 1.535 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.070 0.995 2.070 1.665 4.495 1.665 4.495 0.995 4.325 0.995 4.325 1.495 2.240 1.495 2.240 0.995 ;
    END
  END C
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.085 0.255 0.085 2.390 0.365 2.390 0.365 2.060 0.255 2.060 0.255 0.585 0.365 0.585 0.365 0.255 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.395 0.255 7.395 0.585 7.565 0.585 7.565 2.060 7.395 2.060 7.395 2.390 7.735 2.390 7.735 0.255 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.660 0.085 0.660 0.585 0.830 0.585 0.830 0.085 3.185 0.085 3.185 0.585 3.355 0.585 3.355 0.085 4.045 0.085 4.045 0.585 4.215 0.585 4.215 0.085 6.035 0.085 6.035 0.585 6.205 0.585 6.205 0.085 6.930 0.085 6.930 0.585 7.100 0.585 7.100 0.085 7.820 0.085 7.820 -0.085 ;
        POLYGON 1.730 0.255 1.730 1.495 0.595 1.495 0.595 0.995 0.425 0.995 0.425 1.665 1.730 1.665 1.730 2.390 1.900 2.390 1.900 0.255 ;
        RECT 1.150 0.255 1.320 0.825 ;
        RECT 3.615 0.255 3.785 0.825 ;
        RECT 4.605 0.255 4.775 0.825 ;
        RECT 5.060 0.255 5.230 2.390 ;
        RECT 6.465 0.255 6.635 0.825 ;
        RECT 0.910 0.995 1.080 1.325 ;
        RECT 1.390 0.995 1.560 1.325 ;
        RECT 2.550 0.995 2.720 1.325 ;
        RECT 3.185 0.995 3.355 1.325 ;
        RECT 5.400 0.995 5.570 1.325 ;
        RECT 6.035 0.995 6.205 1.325 ;
        RECT 6.680 0.995 6.850 1.325 ;
        RECT 7.165 0.995 7.335 1.325 ;
        RECT 1.150 1.875 1.320 2.390 ;
        RECT 3.615 1.875 3.785 2.390 ;
        RECT 4.605 1.875 4.775 2.390 ;
        RECT 6.465 1.875 6.635 2.390 ;
        POLYGON 0.660 2.060 0.660 2.635 0.000 2.635 0.000 2.805 7.820 2.805 7.820 2.635 7.100 2.635 7.100 2.060 6.930 2.060 6.930 2.635 6.205 2.635 6.205 2.060 6.035 2.060 6.035 2.635 4.215 2.635 4.215 2.060 4.045 2.060 4.045 2.635 3.355 2.635 3.355 2.060 3.185 2.060 3.185 2.635 0.830 2.635 0.830 2.060 ;
      LAYER met1 ;
        RECT 1.090 0.625 3.845 0.855 ;
        RECT 4.545 0.625 6.695 0.855 ;
        RECT 0.835 1.030 1.155 1.290 ;
        RECT 1.315 1.030 1.635 1.290 ;
        RECT 2.475 1.030 2.795 1.290 ;
        RECT 3.110 1.030 3.430 1.290 ;
        RECT 5.325 1.030 5.645 1.290 ;
        RECT 5.960 1.030 6.280 1.290 ;
        RECT 6.605 1.030 6.925 1.290 ;
        RECT 7.090 1.030 7.410 1.290 ;
        RECT 1.315 1.430 7.410 1.690 ;
        RECT 1.090 1.845 3.845 2.075 ;
        RECT 4.545 1.845 6.695 2.075 ;
      LAYER met2 ;
        RECT 3.130 0.835 3.410 1.320 ;
        RECT 5.980 0.835 6.260 1.320 ;
        RECT 0.855 1.000 1.135 1.885 ;
        RECT 1.345 1.000 1.605 1.720 ;
        RECT 2.495 1.000 2.775 1.885 ;
        RECT 5.345 1.000 5.625 1.885 ;
        RECT 6.625 1.000 6.905 1.885 ;
        RECT 7.120 1.000 7.380 1.720 ;
  END
END udslice_csa_static_x1

END LIBRARY
