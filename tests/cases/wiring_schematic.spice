* two-finger stage for the wire resistance report
.subckt cell VDD VSS IN
XM1 X IN VSS VSS sg13_lv_nmos w=10u l=0.18u ng=2
XR1 VDD X VSS rppd w=1u l=2u
XC1 IN X cap_cmim w=5u l=5u
.ends cell
