# Hand-written test layout for tests/test_flow_check.py, not flow output: one buffer between two ports
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flow_feedthrough ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 170200 170000 ) ;
GCELLGRID X 0 DO 26 STEP 6900 ;
GCELLGRID Y 0 DO 26 STEP 6900 ;
PINS 5 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 14030 140 ) N ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 5290 140 ) N ;
    - y + NET a + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 5290 169860 ) N ;
    - b + NET b + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -70 ) ( 140 70 )
        + PLACED ( 140 10200 ) N ;
    - z + NET b + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -70 ) ( 140 70 )
        + PLACED ( 170060 10200 ) N ;
END PINS
NETS 3 ;
    - clk ( PIN clk ) + USE SIGNAL ;
    - a ( PIN a ) ( PIN y ) + USE SIGNAL
      + ROUTED met2 ( 5290 140 ) ( 5290 169860 ) ;
    - b ( PIN b ) ( PIN z ) + USE SIGNAL ;
END NETS
END DESIGN
