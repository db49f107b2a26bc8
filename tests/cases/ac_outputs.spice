* test input, not a design: ideal stand-in for the ac bench
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RIN RFIN VSS 1g
EP DRIVEP VSS RFIN VSS {standin_gain}
EN DRIVEN VSS RFIN VSS {-standin_gain}
RP DRIVEP OUTP {standin_rp}
RN DRIVEN OUTN {standin_rn}
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
.ends lna
