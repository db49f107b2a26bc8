* ac: differential gain and balance of the lna at 100 MHz, L2 and L1 in both modes
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 200u
IBLEED IBLEED 0 160u
V1 SOURCE 0 dc 0 ac 1
RS SOURCE RFIN_S 50
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
alter @ibleed[dc] = 160e-6
ac lin 1 100000000.0 100000000.0
let gain_ln_low_db = db((v(outp) - v(outn)) / v(rfin))
let imbalance_low_db = db(v(outp) / v(outn))
let phase_error_low_deg = 180 / pi * ph(-v(outp) / v(outn))
print gain_ln_low_db imbalance_low_db phase_error_low_deg
ac lin 1 1227600000.0 1227600000.0
let gain_ln_l2_db = db((v(outp) - v(outn)) / v(rfin))
let imbalance_l2_db = db(v(outp) / v(outn))
let phase_error_l2_deg = 180 / pi * ph(-v(outp) / v(outn))
print gain_ln_l2_db imbalance_l2_db phase_error_l2_deg
ac lin 1 1575420000.0 1575420000.0
let gain_ln_l1_db = db((v(outp) - v(outn)) / v(rfin))
let imbalance_l1_db = db(v(outp) / v(outn))
let phase_error_l1_deg = 180 / pi * ph(-v(outp) / v(outn))
print gain_ln_l1_db imbalance_l1_db phase_error_l1_deg
alter @ibleed[dc] = 5e-6
ac lin 1 100000000.0 100000000.0
let gain_lp_low_db = db((v(outp) - v(outn)) / v(rfin))
print gain_lp_low_db
ac lin 1 1227600000.0 1227600000.0
let gain_lp_l2_db = db((v(outp) - v(outn)) / v(rfin))
print gain_lp_l2_db
ac lin 1 1575420000.0 1575420000.0
let gain_lp_l1_db = db((v(outp) - v(outn)) / v(rfin))
print gain_lp_l1_db
.endc
.end
