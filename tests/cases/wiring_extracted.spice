* the same stage as Magic writes it, with wire resistors
* IN reaches the gates through 2 and 3 ohm in series, VSS reaches the sources through two 4 ohm
* wires in parallel, and the second finger has drain and source swapped
.subckt cell VDD VSS IN
X0 x__a_1 IN__t2 VSS__t1 VSS__t1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u
X1 VSS__t1 IN__t2 x__a_2 VSS__t1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u
X2 VDD__t1 x__a_3 VSS rppd l=2u w=1u b=0
X3 IN__t1 x__a_1 cap_cmim l=5u w=5u
Rw0 IN IN__n1 2.0
Rw1 IN__n1 IN__t2 3.0
Rw2 IN IN__t1 1.5
Rw3 VSS VSS__t1 4.0
Rw4 VSS VSS__t1 4.0
Rw5 VDD VDD__t1 1.0
Rw6 x__a_1 x__a_2 6.0
Rw7 x__a_1 x__a_3 6.0
Cw0 IN VSS 1e-15
.ends cell
