* op: supply current and bias of the lna in both modes
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 200u
IBLEED IBLEED 0 160u
RS RFIN_S 0 50
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
op
let idd_ln_ma = -i(vdd) * 1e3
let v_ibleed_ln = v(ibleed)
let v_x_ln = v(xdut.x)
let v_rfin_ln = v(rfin)
let v_ibias_ln = v(ibias)
let v_outp_ln = v(outp)
let v_outn_ln = v(outn)
print idd_ln_ma v_ibleed_ln v_x_ln v_rfin_ln v_ibias_ln v_outp_ln v_outn_ln

alter @ibleed[dc] = 5e-6
op
let idd_lp_ma = -i(vdd) * 1e3
let v_ibleed_lp = v(ibleed)
let v_x_lp = v(xdut.x)
let v_rfin_lp = v(rfin)
print idd_lp_ma v_ibleed_lp v_x_lp v_rfin_lp
.endc
.end
