* test input: a cell template that names a device the design file does not have
.subckt {{ cell }} {{ ports | join(" ") }}
XM1 X RFIN VSS VSS {{ nmos("M1") }}
XM9 X RFIN VSS VSS {{ nmos("M9") }}
.ends {{ cell }}
