# Two tc_ cells, the inverter starting on row 1, which is the top of the first row pair
VERSION 5.8 ;
DESIGN capture16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 40000 ) ;
ROW ROW_0 CoreSite 5280 7560 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 5280 11340 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 5280 15120 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 5280 18900 FS DO 103 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - channel\[0\].capture tc_schdfrbp_1 + PLACED ( 34560 7560 ) N ;
    - reset_schmitt tc_schinv_1 + PLACED ( 5280 11340 ) FS ;
END COMPONENTS
END DESIGN
