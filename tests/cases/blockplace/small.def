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
VIAS 2 ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
    - via5_6_2200_440_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
END VIAS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 2000 0 ) ( 2000 15120 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 10080 3780 )
      NEW Metal1 0 + SHAPE STRIPE ( 2000 3780 ) via1_2_2200_440_1_5_410_410
      NEW Metal5 0 + SHAPE STRIPE ( 2000 3780 ) via5_6_2200_440_1_2_840_840
      NEW Metal1 0 + SHAPE STRIPE ( 1000 11340 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 5000 11340 ) via1_2_2200_440_1_5_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 0 + SHAPE STRIPE ( 1500 0 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 1000 15120 ) via1_2_2200_440_1_5_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) via1_2_2200_440_1_5_410_410 ;
END SPECIALNETS
PINS 0 ;
END PINS
END DESIGN
