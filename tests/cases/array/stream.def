# Two test cells, one flipped, for the GDS stream test; written for it.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN exl_streamtest ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
COMPONENTS 2 ;
    - u0 exl_testgate_1 + FIXED ( 960 1260 ) N ;
    - u1 exl_testgate_1 + FIXED ( 960 5040 ) FS ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + FIXED ( 2400 100 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u0 A ) ;
END NETS
END DESIGN
