* sp: input match of the lna, port 1 at RFIN behind the DC block, port 2 across the outputs
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 200u
IBLEED IBLEED 0 160u
V1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
CB PORT1 RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f
V2 OUTP OUTN dc 0 ac 0 portnum 2 z0 100

.control
sp lin 61 1.1e9 1.7e9
let s11_db = db(s_1_1)
meas sp s11_max_db max s11_db
sp dec 40 50e6 3e9
let s11_wide_db = db(s_1_1)
meas sp s11_wide_max_db max s11_wide_db

alter @ibleed[dc] = 5e-6
sp lin 61 1.1e9 1.7e9
let s11_lp_db = db(s_1_1)
meas sp s11_lp_max_db max s11_lp_db
.endc
.end
