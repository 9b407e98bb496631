# Three rows of 41 sites, for the array area ratio test; written for it.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN exl_areagreater ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 29280 26460 ) ;
ROW ROW_0 CoreSite 4800 7560 N DO 41 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 4800 11340 FS DO 41 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 4800 15120 N DO 41 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - head0 sg13g2_dfrbpq_1 + FIXED ( 4800 7560 ) N ;
    - head1 sg13g2_nor4_1 + FIXED ( 9600 11340 ) FS ;
    - tail2 exl_tap_1 + FIXED ( 24000 15120 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN
