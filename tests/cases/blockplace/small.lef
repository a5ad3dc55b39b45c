# Sizes of the masters in small.def; only MACRO and SIZE are read.
VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_fill_1
  SIZE 0.48 BY 3.78 ;
END sg13g2_fill_1
MACRO sg13g2_buf_1
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1
MACRO sg13g2_nand2_1
  SIZE 1.44 BY 3.78 ;
END sg13g2_nand2_1
MACRO kapri_c2_1
  SIZE 2.88 BY 7.56 ;
END kapri_c2_1
MACRO kapri_mc2_1
  SIZE 3.84 BY 7.56 ;
END kapri_mc2_1
MACRO kapri_isinv_1
  SIZE 2.40 BY 7.56 ;
END kapri_isinv_1
END LIBRARY
