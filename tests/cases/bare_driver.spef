*SPEF "IEEE 1481-1998"
*DESIGN "bare_driver"
*DATE ""
*VENDOR "unwound-rc"
*PROGRAM "unwound-rc"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// driver pin u1:Y holds no capacitor; 50 ohm to sink u2:A with 3 fF

*D_NET n1 3

*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u2:A 3

*RES
1 u1:Y u2:A 50
*END
