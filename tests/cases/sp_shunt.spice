* test input, not a design: ideal stand-in for the sp bench
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RSH RFIN SHUNT {standin_r}
LSH SHUNT VSS {standin_l}
ROUTP OUTP VSS 50
ROUTN OUTN VSS 50
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
.ends lna
