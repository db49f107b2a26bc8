* test input, not a design: ideal stand-in for the op bench
.subckt lna VDD VSS RFIN OUTP OUTN IBIAS IBLEED
RLOAD VDD VSS {standin_r}
RBIAS IBIAS VSS 1k
RBLEED VDD IBLEED 1k
* the op bench reads V(X) inside the cell
RX X VSS 1k
RIN RFIN VSS 1k
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends lna
