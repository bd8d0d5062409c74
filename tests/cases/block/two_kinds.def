VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
COMPONENTS 2 ;
    - static_far udslice_csa_static_x1 + PLACED ( 1000 5440 ) N ;
    - sum_near udslice_csa_dcvs_sum_x1 + PLACED ( 20000 8160 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED met4 1600 + SHAPE STRIPE ( 23910 0 ) ( 23910 20000 ) ;
END SPECIALNETS
END DESIGN
