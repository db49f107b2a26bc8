* test input, not a design: ideal stand-in for the stability bench
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RT RFIN VSS {tank_r}
LT RFIN VSS {tank_l}
CT RFIN VSS {tank_c}
CC VDD RFIN {tank_couple}
* a growing tank would reach some 1e70 V by the end of the 6 us run, so its negative conductance fades above tank_limit_v
BG RFIN VSS i = -{tank_g_negative} * {tank_limit_v} * tanh(v(RFIN) / {tank_limit_v})
EP OUTP VSS RFIN VSS 1
EN OUTN VSS RFIN VSS -1
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
.ends lna
