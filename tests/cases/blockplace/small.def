VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10080 15120 ) ;
ROW ROW_0 CoreSite 0 0 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 21 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 21 BY 1 STEP 480 0 ;
ROW ROW_4 kapri_double 0 0 N DO 21 BY 1 STEP 480 0 ;
ROW ROW_5 kapri_double 0 7560 FS DO 21 BY 1 STEP 480 0 ;
TRACKS X 480 DO 20 STEP 480 LAYER Metal1 ;
TRACKS X 420 DO 23 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 35 STEP 420 LAYER Metal2 ;
COMPONENTS 7 ;
    - u_inv sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - u_fill sg13g2_fill_1 + SOURCE DIST + PLACED ( 480 3780 ) FS ;
    - u_c2 kapri_c2_1 + PLACED ( 960 0 ) N ;
    - u_buf sg13g2_buf_1 + PLACED ( 3840 3780 ) FS ;
    - u_nand sg13g2_nand2_1 + PLACED ( 3840 0 ) N ;
    - u_mc2 kapri_mc2_1 + PLACED ( 0 7560 ) FS ;
    - u_isinv kapri_isinv_1 + PLACED ( 3840 7560 ) N ;
END COMPONENTS
PINS 0 ;
END PINS
END DESIGN
