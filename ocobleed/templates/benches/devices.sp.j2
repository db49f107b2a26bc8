* devices: bleed mirror, saturation margins and noise shares of the devices of the {{ cell }}, on the schematic only
{% include "benches/_dut.j2" %}
V1 SOURCE 0 dc 0 ac 1
RS SOURCE RFIN_S 50 dtemp={t0_dtemp}
CB RFIN_S RFIN 100p
CP OUTP 0 100f
CN OUTN 0 100f

.control
{% for mode, ibleed in (("ln", bias.ibleed_ln_ua), ("lp", bias.ibleed_lp_ua)) %}
alter @ibleed[dc] = {{ ibleed }}e-6
op
let v_ibleed_{{ mode }} = v(ibleed)
let bleed_ratio_{{ mode }} = @n.xdut.xm4.nsg13_lv_pmos[ids] / ({{ bleed_ratio }} * {{ ibleed }}e-6)
print v_ibleed_{{ mode }} bleed_ratio_{{ mode }}
{% for name, model in mosfets %}
let margin_{{ name }}_{{ mode }} = @n.xdut.x{{ name }}.n{{ model }}[vds] - @n.xdut.x{{ name }}.n{{ model }}[vdss]
print margin_{{ name }}_{{ mode }}
{% endfor %}
{% endfor %}

* share of each device in F - 1 at L1, low-noise mode
alter @ibleed[dc] = {{ bias.ibleed_ln_ua }}e-6
noise v(outp, outn) v1 lin 1 {{ l1_hz }} {{ l1_hz }} 1
{% for name, vector in noisy %}
let share_{{ name }}_l1 = {{ vector }}^2 / onoise_rs^2
print share_{{ name }}_l1
{% endfor %}
.endc
.end
