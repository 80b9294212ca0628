VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5000 4000 ) ;
ROW ROW_0 coresite 540 540 N DO 70 BY 1 STEP 54 0 ;
ROW ROW_1 coresite 540 810 FS DO 70 BY 1 STEP 54 0 ;
VIAS 1 ;
    - via1_arr + VIARULE M2_M1 + CUTSIZE 18 18  + LAYERS M1 V1 M2  + CUTSPACING 1062 1062  + ENCLOSURE 0 0 2 0  + ROWCOL 1 3  ;
END VIAS
COMPONENTS 11 ;
    - TAP_0 TAPCELL + SOURCE DIST + FIXED ( 540 540 ) N ;
    - TAP_1 TAPCELL + SOURCE DIST + FIXED ( 540 810 ) FS ;
    - r_q DFFLQNx1 + PLACED ( 648 540 ) N ;
    - clkbuf_0_clk INVx1 + SOURCE TIMING + PLACED ( 1728 540 ) N ;
    - _1_ INVx1 + PLACED ( 1890 540 ) N ;
    - hold1 INVx1 + SOURCE TIMING + PLACED ( 648 810 ) FS ;
    - _2_ INVx1 + PLACED ( 810 810 ) FS ;
    - FILLER_0_1 DECAPx1 + SOURCE DIST + PLACED ( 972 810 ) FS ;
    - FILLER_0_2 FILLERxp5 + SOURCE DIST + PLACED ( 1188 810 ) FS ;
    - FILLER_0_3 FILLERxp5 + SOURCE DIST + PLACED ( 1242 810 ) FS ;
    - FILLER_0_4 FILLERxp5 + SOURCE DIST + PLACED ( 2052 540 ) N ;
END COMPONENTS
PINS 4 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER M5 ( -108 -1000 ) ( 108 1000 )
        + FIXED ( 2500 1000 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 42 675 ) N ;
    - d + NET d + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 2500 3958 ) N ;
    - q + NET q + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 4958 945 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED M5 216 + SHAPE STRIPE ( 2500 540 ) ( 2500 1080 )
      NEW M2 18 + SHAPE FOLLOWPIN ( 540 810 ) ( 4320 810 )
      NEW M1 18 + SHAPE FOLLOWPIN ( 540 810 ) ( 4320 810 )
      NEW M1 0 + SHAPE FOLLOWPIN ( 2430 810 ) via1_arr
      NEW M4 0 + SHAPE STRIPE ( 2500 810 ) VIA45 ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED M2 18 + SHAPE FOLLOWPIN ( 540 540 ) ( 4320 * )
      NEW M2 18 + SHAPE FOLLOWPIN ( 540 1080 ) ( 4320 1080 ) ;
END SPECIALNETS
NETS 5 ;
    - clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK ;
    - clknet ( clkbuf_0_clk Y ) ( _1_ A ) + USE CLOCK ;
    - rclk ( _1_ Y ) ( r_q CLK ) + USE SIGNAL
      + ROUTED M2 ( 1900 600 ) ( 700 * ) ;
    - d ( PIN d ) ( hold1 A ) + USE SIGNAL ;
    - q ( r_q QN ) ( _2_ A ) ( PIN q ) + USE SIGNAL ;
END NETS
END DESIGN
