VERSION 5.8 ;
MACRO tc_inv
  CLASS CORE ;
  SIZE 1.44 BY 6.72 ;
END tc_inv
MACRO tc_buf
  CLASS CORE ;
  SIZE 2.4 BY 6.72 ;
END tc_buf
MACRO tc_tap
  CLASS CORE ;
  SIZE 0.96 BY 6.72 ;
END tc_tap
MACRO tc_nosize
  CLASS CORE ;
END tc_nosize
END LIBRARY
