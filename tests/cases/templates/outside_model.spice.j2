* test input: a cell template that writes a model outside the four the check allows
.subckt {{ cell }} {{ ports | join(" ") }}
XM1 X RFIN VSS VSS {{ nmos("M1") }}
XM9 X RFIN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
.ends {{ cell }}
