# ocobleed/designs/lna.toml with a slow self-bias and feedback loop: RD1 10 kohm, CD 10 pF, RD2 20 kohm, CF 2 pF,
# RG2 15 kohm and CG2 1 pF, sized for 27 C (rppd segment lengths with the design's bends)

kit = "ihp-sg13g2"
cell = "lna"
template = "lna.spice.j2"
ports = ["VDD", "VSS", "RFIN", "OUTP", "OUTN", "IBIAS", "IBLEED"]

[finger_width_um]
sg13_lv_nmos = 5.0
sg13_lv_pmos = 5.0

[bias]
ibias_ua = 200
ibleed_ln_ua = 180
ibleed_lp_ua = 5

[device.M1]
fingers = 52
l_um = 0.18

[device.R1]
w_um = 2.0
l_um = 6.58

[device.M4]
fingers = 64
l_um = 0.5

[device.M4R]
fingers = 2
l_um = 0.5

[device.RB4]
w_um = 0.5
l_um = 15.53
bends = 2

[device.CB4]
w_um = 56.0
l_um = 12.0

[device.M2]
fingers = 1
l_um = 0.13

[device.CG2]
w_um = 25.8
l_um = 25.8

[device.RG2]
w_um = 0.5
l_um = 4.27
bends = 5

[device.M5]
fingers = 5
l_um = 0.3

[device.CF]
w_um = 36.5
l_um = 36.5

[device.RD1]
w_um = 0.5
l_um = 5.99
bends = 2

[device.CD]
w_um = 81.6
l_um = 81.6

[device.RD2]
w_um = 0.5
l_um = 39.11

[device.CC6]
w_um = 26.0
l_um = 26.0

[device.CC7]
w_um = 26.0
l_um = 26.0

[device.RB6]
w_um = 0.5
l_um = 12.25
bends = 2

[device.RB7]
w_um = 0.5
l_um = 12.25
bends = 2

[device.M6]
fingers = 16
l_um = 0.13

[device.M7]
fingers = 16
l_um = 0.13

[device.RL6]
w_um = 6.0
l_um = 7.42

[device.RL7]
w_um = 6.0
l_um = 7.64

[device.MTC]
fingers = 12
l_um = 0.13

[device.MT]
fingers = 32
l_um = 0.3

[device.MB]
fingers = 4
l_um = 0.3

[device.CNB]
w_um = 26.0
l_um = 26.0

[device.RC1]
w_um = 0.5
l_um = 13.59
bends = 3

[device.RC2]
w_um = 0.5
l_um = 16.3
bends = 7

[device.CNC]
w_um = 36.0
l_um = 36.0
