* test input: a cell template that asks for a kind of device the writer does not draw
.subckt {{ cell }} {{ ports | join(" ") }}
XM1 X RFIN VSS VSS {{ hvnmos("M1") }}
.ends {{ cell }}
