# Two rows of unequal width at 2000 units a micron, for the array area test; written for it.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN exl_areatest ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 43200 45360 ) ;
ROW ROW_0 CoreSite 9600 15120 N DO 10 BY 1 STEP 960 0 ;
ROW ROW_1 CoreSite 9600 22680 FS DO 25 BY 1 STEP 960 0 ;
TRACKS X 960 DO 45 STEP 960 LAYER Metal1 ;
COMPONENTS 3 ;
    - first sg13g2_inv_1 + FIXED ( 9600 15120 ) N ;
    - last exl_fill_1
      + PLACED ( 18240 15120 ) N ;
    - wide sg13g2_nor2_1 + FIXED ( 32640 22680 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 0 0 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( first A ) ;
END NETS
END DESIGN
