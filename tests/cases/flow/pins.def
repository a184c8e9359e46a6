# Known-answer DEF of the flow bench's pin count (tests/test_flow_report.py): a 20 um die, seven signal pins.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tx_logic ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW ROW_0 asap7sc7p5t 2052 2160 N DO 300 BY 1 STEP 54 0 ;
PINS 8 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER M6 ( -8000 -144 ) ( 8000 144 )
        + LAYER M6 ( -8000 -5544 ) ( 8000 -5256 )
        + FIXED ( 10000 16000 ) N ;
    - clk_word + NET clk_word + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 42 9000 ) N ;
    - cmp_out + NET cmp_out + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 19958 3000 ) N ;
    - state[0] + NET state[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 42 11000 ) N ;
    - state[1] + NET state[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 -42 ) ( 12 42 )
        + PLACED ( 7000 19958 ) N ;
    - state[2] + NET state[2] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 ) ;
    - word[0] + NET word[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 19958 5000 ) N ;
    - word[1] + NET word[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( -42 -12 ) ( 42 12 )
        + PLACED ( 19958 5096 ) N ;
END PINS
NETS 0 ;
END NETS
END DESIGN
