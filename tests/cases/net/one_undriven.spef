// one_undriven.spef  Two good nets around one with no driver
*SPEF "IEEE 1481-1998"
*DESIGN "one_undriven"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET first 30
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 first:1 10
2 u2:A 20
*RES
1 u1:Y first:1 100
2 first:1 u2:A 100
*END

*D_NET floating 12
*CONN
*I u5:A I
*I u6:A I
*CAP
1 u5:A 6
2 u6:A 6
*RES
1 u5:A u6:A 50
*END

*D_NET last 40
*CONN
*I u2:Y O
*I u3:A I
*CAP
1 u3:A 40
*RES
1 u2:Y u3:A 250
*END
