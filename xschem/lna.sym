v {xschem version=3.4.7 file_version=1.2
* lna: L1/L2 current-bleeding LNA with single-to-differential converter (ocobleed)
* symbol of the cell netlist cells/lna.spice; the pins follow its .subckt line
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFIN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=IBIAS dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=IBLEED dir=in}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 75 2 1 0.2 0.2 {hcenter=true}
T {RFIN} -115 -40 0 0 0.2 0.2 {vcenter=true}
T {OUTP} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {OUTN} 115 20 0 1 0.2 0.2 {vcenter=true}
T {IBIAS} -115 20 0 0 0.2 0.2 {vcenter=true}
T {IBLEED} -115 40 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 -20 0 0 0.35 0.35 {hcenter=true vcenter=true}
T {@name} -120 -100 0 0 0.2 0.2 {}
