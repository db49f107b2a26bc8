* ac: differential gain and balance of the {{ cell }} at 100 MHz, L2 and L1 in both modes
{% include "benches/_dut.j2" %}
V1 SOURCE 0 dc 0 ac 1
RS SOURCE RFIN_S 50
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
{% for mode, ibleed in (("ln", bias.ibleed_ln_ua), ("lp", bias.ibleed_lp_ua)) %}
alter @ibleed[dc] = {{ ibleed }}e-6
{% for band, frequency in (("low", low_hz), ("l2", l2_hz), ("l1", l1_hz)) %}
ac lin 1 {{ frequency }} {{ frequency }}
let gain_{{ mode }}_{{ band }}_db = db((v(outp) - v(outn)) / v(rfin))
{% if mode == "ln" %}
let imbalance_{{ band }}_db = db(v(outp) / v(outn))
let phase_error_{{ band }}_deg = 180 / pi * ph(-v(outp) / v(outn))
print gain_{{ mode }}_{{ band }}_db imbalance_{{ band }}_db phase_error_{{ band }}_deg
{% else %}
print gain_{{ mode }}_{{ band }}_db
{% endif %}
{% endfor %}
{% endfor %}
.endc
.end
