* noise: noise figure of the lna at L1 and L2, low-noise mode, 50 ohm source held at 290 K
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
ac lin 1 1575420000.0 1575420000.0
let gain = mag((v(outp) - v(outn)) / v(source))
set gain_l1 = "$&gain"
noise v(outp, outn) v1 lin 1 1575420000.0 1575420000.0 1
let nf_l1_db = 10 * log10(onoise_spectrum^2 / onoise_rs^2)
let source_noise_l1 = onoise_rs
let source_check_l1_db = 10 * log10(onoise_rs^2 / (4 * boltz * 290 * 50 * $gain_l1^2))
print nf_l1_db source_noise_l1 source_check_l1_db
ac lin 1 1227600000.0 1227600000.0
let gain = mag((v(outp) - v(outn)) / v(source))
set gain_l2 = "$&gain"
noise v(outp, outn) v1 lin 1 1227600000.0 1227600000.0 1
let nf_l2_db = 10 * log10(onoise_spectrum^2 / onoise_rs^2)
let source_noise_l2 = onoise_rs
let source_check_l2_db = 10 * log10(onoise_rs^2 / (4 * boltz * 290 * 50 * $gain_l2^2))
print nf_l2_db source_noise_l2 source_check_l2_db
.endc
.end
