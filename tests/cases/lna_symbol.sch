v {xschem version=3.4.7 file_version=1.2
* The LNA's symbol with a pin label on each of its pins, each label named after the port that the pin must be.
* tests/test_symbol.py netlists it with xschem and holds the instance line to the .subckt line of cells/lna.spice.
}
G {}
K {}
V {}
S {}
E {}
C {lna.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=VDD}
C {iopin.sym} 0 100 1 0 {name=p2 lab=VSS}
C {ipin.sym} -140 -40 0 0 {name=p3 lab=RFIN}
C {opin.sym} 140 -20 0 0 {name=p4 lab=OUTP}
C {opin.sym} 140 20 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -140 20 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -140 40 0 0 {name=p7 lab=IBLEED}
