* the first Newton attempt fails on the extracted netlist, so the operating point starts with gmin stepping
.option noopiter
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED {{ cell }}
VDD VDD 0 {vdd}
IBIAS VDD IBIAS {{ bias.ibias_ua }}u
IBLEED IBLEED 0 {{ bias.ibleed_ln_ua }}u
