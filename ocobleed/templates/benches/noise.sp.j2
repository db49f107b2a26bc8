* noise: noise figure of the {{ cell }} at L1 and L2, low-noise mode, 50 ohm source held at 290 K
{% include "benches/_dut.j2" %}
V1 SOURCE 0 dc 0 ac 1
RS SOURCE RFIN_S 50 dtemp={t0_dtemp}
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
{% for band, frequency in (("l1", l1_hz), ("l2", l2_hz)) %}
ac lin 1 {{ frequency }} {{ frequency }}
let gain = mag((v(outp) - v(outn)) / v(source))
set gain_{{ band }} = "$&gain"
noise v(outp, outn) v1 lin 1 {{ frequency }} {{ frequency }} 1
let nf_{{ band }}_db = 10 * log10(onoise_spectrum^2 / onoise_rs^2)
let source_noise_{{ band }} = onoise_rs
let source_check_{{ band }}_db = 10 * log10(onoise_rs^2 / (4 * boltz * 290 * 50 * $gain_{{ band }}^2))
print nf_{{ band }}_db source_noise_{{ band }} source_check_{{ band }}_db
{% endfor %}
.endc
.end
