# Datasheet test case: the kit's flop, size only
MACRO sky130_fd_sc_hd__dfxtp_1
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__dfxtp_1
END LIBRARY
