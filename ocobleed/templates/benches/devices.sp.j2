* devices: bleed mirror and saturation margin of every transistor of the {{ cell }}, on the schematic only
{% include "benches/_dut.j2" %}
RS RFIN_S 0 50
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
.endc
.end
