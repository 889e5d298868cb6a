// three_rc.spef  Three-resistor, three-capacitor net for the hand calculation
*SPEF "IEEE 1481-1998"
*DESIGN "three_rc"
*DATE "none"
*VENDOR "isowave"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET hand 60
*CONN
*I drive:Y O
*I near:A I
*I far:A I
*CAP
1 hand:1 10
2 near:A 20
3 far:A 30
*RES
1 drive:Y hand:1 100
2 hand:1 near:A 200
3 hand:1 far:A 300
*END
