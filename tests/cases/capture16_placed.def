# capture16 cut down to four tc_ cells and three kit cells, in the form of OpenROAD's write_def
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN capture16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 40000 ) ;
ROW ROW_0 CoreSite 5280 7560 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 5280 11340 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 5280 15120 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 5280 18900 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 5280 22680 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 5280 26460 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_6 tc_DoubleSite 5280 7560 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_7 tc_DoubleSite 5280 15120 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_8 tc_DoubleSite 5280 22680 N DO 103 BY 1 STEP 480 0 ;
TRACKS X 480 DO 125 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 95 STEP 420 LAYER Metal1 ;
VIAS 1 ;
    - via1_2x1 + VIARULE Via1_Array + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 220 220 + ENCLOSURE 10 50 50 10 + ROWCOL 1 2 ;
END VIAS
COMPONENTS 7 ;
    - channel\[0\].capture tc_schdfrbp_1 + PLACED ( 34560 7560 ) N ;
    - channel\[0\].sync sg13g2_dfrbpq_1 + SOURCE TIMING + PLACED ( 40320 11340 ) FS ;
    - channel\[1\].capture tc_schsdfrbp_1 + FIXED ( 5280 15120 ) FS ;
    - channel\[2\].capture tc_schdfrbp_1 + PLACED ( 24960 15120 ) FS ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 5280 22680 ) N ;
    - input1 sg13g2_buf_1 + PLACED ( 20160 11340 ) FS ;
    - reset_schmitt tc_schinv_1 + PLACED ( 5280 7560 ) N ;
END COMPONENTS
PINS 2 ;
    - pin[0] + NET pin[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 30000 0 ) N ;
    - rst_n + NET rst_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 10000 0 ) N ;
END PINS
SPECIALNETS 1 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 5280 7560 ) ( 54720 7560 ) ;
END SPECIALNETS
NETS 2 ;
    - pin[0] ( PIN pin[0] ) ( channel\[0\].capture D ) + USE SIGNAL
      + ROUTED Metal2 ( 30000 0 0 ) ( * 9000 ) via1_2x1
      NEW Metal1 ( 30000 9000 ) ( 34700 * ) ;
    - rst_n ( PIN rst_n ) ( reset_schmitt A ) + USE SIGNAL ;
END NETS
END DESIGN
