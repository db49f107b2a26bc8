* test input, not a design: ideal stand-in for the noise bench
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RP RFIN VSS {standin_rp}
EP OUTP VSS RFIN VSS 4
EN OUTN VSS RFIN VSS -4
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
.ends lna
