* devices: bleed mirror, saturation margins and noise shares of the devices of the lna, on the schematic only
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna
VDD VDD 0 {vdd}
IBIAS VDD IBIAS 200u
IBLEED IBLEED 0 160u
V1 SOURCE 0 dc 0 ac 1
RS SOURCE RFIN_S 50 dtemp={t0_dtemp}
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
alter @ibleed[dc] = 160e-6
op
let v_ibleed_ln = v(ibleed)
let bleed_ratio_ln = @n.xdut.xm4.nsg13_lv_pmos[ids] / (24.0 * 160e-6)
print v_ibleed_ln bleed_ratio_ln
let margin_m1_ln = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
print margin_m1_ln
let margin_m4_ln = @n.xdut.xm4.nsg13_lv_pmos[vds] - @n.xdut.xm4.nsg13_lv_pmos[vdss]
print margin_m4_ln
let margin_m4r_ln = @n.xdut.xm4r.nsg13_lv_pmos[vds] - @n.xdut.xm4r.nsg13_lv_pmos[vdss]
print margin_m4r_ln
let margin_m2_ln = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
print margin_m2_ln
let margin_m5_ln = @n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss]
print margin_m5_ln
let margin_m6_ln = @n.xdut.xm6.nsg13_lv_nmos[vds] - @n.xdut.xm6.nsg13_lv_nmos[vdss]
print margin_m6_ln
let margin_m7_ln = @n.xdut.xm7.nsg13_lv_nmos[vds] - @n.xdut.xm7.nsg13_lv_nmos[vdss]
print margin_m7_ln
let margin_mtc_ln = @n.xdut.xmtc.nsg13_lv_nmos[vds] - @n.xdut.xmtc.nsg13_lv_nmos[vdss]
print margin_mtc_ln
let margin_mt_ln = @n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]
print margin_mt_ln
let margin_mb_ln = @n.xdut.xmb.nsg13_lv_nmos[vds] - @n.xdut.xmb.nsg13_lv_nmos[vdss]
print margin_mb_ln
alter @ibleed[dc] = 5e-6
op
let v_ibleed_lp = v(ibleed)
let bleed_ratio_lp = @n.xdut.xm4.nsg13_lv_pmos[ids] / (24.0 * 5e-6)
print v_ibleed_lp bleed_ratio_lp
let margin_m1_lp = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
print margin_m1_lp
let margin_m4_lp = @n.xdut.xm4.nsg13_lv_pmos[vds] - @n.xdut.xm4.nsg13_lv_pmos[vdss]
print margin_m4_lp
let margin_m4r_lp = @n.xdut.xm4r.nsg13_lv_pmos[vds] - @n.xdut.xm4r.nsg13_lv_pmos[vdss]
print margin_m4r_lp
let margin_m2_lp = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
print margin_m2_lp
let margin_m5_lp = @n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss]
print margin_m5_lp
let margin_m6_lp = @n.xdut.xm6.nsg13_lv_nmos[vds] - @n.xdut.xm6.nsg13_lv_nmos[vdss]
print margin_m6_lp
let margin_m7_lp = @n.xdut.xm7.nsg13_lv_nmos[vds] - @n.xdut.xm7.nsg13_lv_nmos[vdss]
print margin_m7_lp
let margin_mtc_lp = @n.xdut.xmtc.nsg13_lv_nmos[vds] - @n.xdut.xmtc.nsg13_lv_nmos[vdss]
print margin_mtc_lp
let margin_mt_lp = @n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]
print margin_mt_lp
let margin_mb_lp = @n.xdut.xmb.nsg13_lv_nmos[vds] - @n.xdut.xmb.nsg13_lv_nmos[vdss]
print margin_mb_lp

* share of each device in F - 1 at L1, low-noise mode
alter @ibleed[dc] = 160e-6
noise v(outp, outn) v1 lin 1 1575420000.0 1575420000.0 1
let share_m1_l1 = onoise_n.xdut.xm1.nsg13_lv_nmos^2 / onoise_rs^2
print share_m1_l1
let share_r1_l1 = onoise_n.xdut.xr1.nr1^2 / onoise_rs^2
print share_r1_l1
let share_m4_l1 = onoise_n.xdut.xm4.nsg13_lv_pmos^2 / onoise_rs^2
print share_m4_l1
let share_m4r_l1 = onoise_n.xdut.xm4r.nsg13_lv_pmos^2 / onoise_rs^2
print share_m4r_l1
let share_rb4_l1 = onoise_n.xdut.xrb4.nr1^2 / onoise_rs^2
print share_rb4_l1
let share_m2_l1 = onoise_n.xdut.xm2.nsg13_lv_nmos^2 / onoise_rs^2
print share_m2_l1
let share_rg2_l1 = onoise_n.xdut.xrg2.nr1^2 / onoise_rs^2
print share_rg2_l1
let share_m5_l1 = onoise_n.xdut.xm5.nsg13_lv_nmos^2 / onoise_rs^2
print share_m5_l1
let share_rd1_l1 = onoise_n.xdut.xrd1.nr1^2 / onoise_rs^2
print share_rd1_l1
let share_rd2_l1 = onoise_n.xdut.xrd2.nr1^2 / onoise_rs^2
print share_rd2_l1
let share_rb6_l1 = onoise_n.xdut.xrb6.nr1^2 / onoise_rs^2
print share_rb6_l1
let share_rb7_l1 = onoise_n.xdut.xrb7.nr1^2 / onoise_rs^2
print share_rb7_l1
let share_m6_l1 = onoise_n.xdut.xm6.nsg13_lv_nmos^2 / onoise_rs^2
print share_m6_l1
let share_m7_l1 = onoise_n.xdut.xm7.nsg13_lv_nmos^2 / onoise_rs^2
print share_m7_l1
let share_rl6_l1 = onoise_n.xdut.xrl6.nr1^2 / onoise_rs^2
print share_rl6_l1
let share_rl7_l1 = onoise_n.xdut.xrl7.nr1^2 / onoise_rs^2
print share_rl7_l1
let share_mtc_l1 = onoise_n.xdut.xmtc.nsg13_lv_nmos^2 / onoise_rs^2
print share_mtc_l1
let share_mt_l1 = onoise_n.xdut.xmt.nsg13_lv_nmos^2 / onoise_rs^2
print share_mt_l1
let share_mb_l1 = onoise_n.xdut.xmb.nsg13_lv_nmos^2 / onoise_rs^2
print share_mb_l1
let share_rc1_l1 = onoise_n.xdut.xrc1.nr1^2 / onoise_rs^2
print share_rc1_l1
let share_rc2_l1 = onoise_n.xdut.xrc2.nr1^2 / onoise_rs^2
print share_rc2_l1
.endc
.end
