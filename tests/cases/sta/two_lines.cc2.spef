*SPEF "IEEE 1481-1998"
*DESIGN "two_lines"
*DATE "not recorded"
*VENDOR "ebbxt"
*PROGRAM "ebbxt routes"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// typ corner, each coupling capacitor grounded on both nets at 2 times its value

*NAME_MAP
*1 line_a
*2 line_b
*3 line_c

*D_NET *1 104.25
*CONN
*I line_a_drv:Y O *D sg13g2_inv_4
*I line_a_end:A I *D sg13g2_buf_1
*CAP
1 line_a_end:A 31.25
2 line_a_end:A 73 // line_b at 2 x
*RES
1 line_a_drv:Y line_a_end:A 132
*END

*D_NET *2 113
*CONN
*I line_b_drv:Y O *D sg13g2_inv_8
*I line_b_end:c2p I *D sg13g2_IOPadOut4mA
*CAP
1 line_b_end:c2p 40
2 line_b_end:c2p 73 // line_a at 2 x
*RES
1 line_b_drv:Y line_b_end:c2p 220.5
*END

*D_NET *3 50
*CONN
*I line_c_drv:p2c O *D sg13g2_IOPadIn
*I line_c_end:A I *D sg13g2_buf_1
*CAP
1 line_c_end:A 50
*RES
1 line_c_drv:p2c line_c_end:A 88
*END
