* ideal stand-in for the stability bench, not a design: a parallel RLC tank on RFIN, coupled to VDD by CC,
* with a negative conductance limited to about tank_limit_v so that a growing tank stays finite over 6 us
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RT RFIN VSS {tank_r}
LT RFIN VSS {tank_l}
CT RFIN VSS {tank_c}
CC VDD RFIN {tank_couple}
BG RFIN VSS i = -{tank_g_negative} * {tank_limit_v} * tanh(v(RFIN) / {tank_limit_v})
EP OUTP VSS RFIN VSS 1
EN OUTN VSS RFIN VSS -1
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
.ends lna
