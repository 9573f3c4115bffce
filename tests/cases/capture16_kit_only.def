# Placed kit cells and no tc_ cell
VERSION 5.8 ;
DESIGN capture16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 40000 ) ;
ROW ROW_0 CoreSite 5280 7560 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 5280 11340 FS DO 103 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - input1 sg13g2_buf_1 + PLACED ( 20160 11340 ) FS ;
    - reset_inverter sg13g2_inv_1 + PLACED ( 5280 7560 ) N ;
END COMPONENTS
END DESIGN
