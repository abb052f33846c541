# Hand-written test input (tests/test_block.py): a 4-cell DEF fragment for the VDDL-domain check, not a routed result.
VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 4 ;
    - u_ls bs_lsbuf_dcvsl_1 + PLACED ( 0 0 ) N ;
    - cap\[0\].u_ff bs_lcff_cpn_1 + PLACED ( 0 4070 ) FS ;
    - u_inv bs_inv_1 + PLACED ( 4800 0 ) N ;
    - u_buf bs_buf_2 + PLACED ( 9600 0 ) N ;
END COMPONENTS
PINS 4 ;
    - clk_l + NET clk_l + DIRECTION INPUT + USE SIGNAL ;
    - data_l[0] + NET data_l[0] + DIRECTION INPUT + USE SIGNAL ;
    - mode_l + NET mode_l + DIRECTION INPUT + USE SIGNAL ;
    - take_h + NET take_h + DIRECTION INPUT + USE SIGNAL ;
END PINS
NETS 5 ;
    - clk_l ( PIN clk_l ) ( cap\[0\].u_ff CLK ) + USE SIGNAL
      + ROUTED met1 ( 100 200 ) ( 300 * ) ;
    - data_l[0] ( PIN data_l[0] ) ( cap\[0\].u_ff D ) + USE SIGNAL ;
    - mode_l ( PIN mode_l ) ( u_ls A ) + USE SIGNAL ;
    - mode_h ( u_ls X ) ( u_inv A ) + USE SIGNAL ;
    - take_h ( PIN take_h ) ( u_buf A ) + USE SIGNAL ;
END NETS
END DESIGN
