VERSION 5.8 ;
DESIGN small ;
COMPONENTS 7 ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 20160 22680 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 20640 22680 ) N ;
    - ANTENNA_1 sg13g2_antennanp + PLACED ( 50160 22680 ) N ;
    - _02_ sg13g2_mux2_1 + PLACED ( 24960 22680 ) N ;
    - _03_ sg13g2_buf_1 + PLACED ( 30960 22680 ) N ;
    - _04_ sg13g2_buf_1 + PLACED ( 34960 22680 ) N ;
    - state$_DFF_PN0_ sg13g2_dfrbp_1 + PLACED ( 40960 22680 ) FS ;
END COMPONENTS
END DESIGN
