VERSION 5.8 ;
DESIGN sulca_logic ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
    - FILLER_0_0 sg13g2_fill_4 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_4 sg13g2_fill_1 + SOURCE DIST + PLACED ( 19680 18900 ) N ;
    - DECAP_1_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 17760 26460 ) FS ;
    - DECAP_1_4 sg13g2_decap_8 + SOURCE DIST + PLACED ( 19680 26460 ) FS ;
    - clock_gate.gate sg13g2_lgcp_1 + PLACED ( 24480 71820 ) N ;
    - code_q\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 24480 79380 ) N ;
    - clkbuf_0_clk sg13g2_buf_4
      + SOURCE TIMING + PLACED ( 30720 79380 ) FS ;
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN
