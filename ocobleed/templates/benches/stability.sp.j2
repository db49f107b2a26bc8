* stability: ringing of the {{ cell }} after a current pulse into RFIN and a step on VDD, RFIN open and shorted, both modes
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED {{ cell }}
VDD SUPPLY 0 {vdd}
VSTEP VDD SUPPLY pwl(0 0 1 0)
IBIAS VDD IBIAS {{ bias.ibias_ua }}u
IBLEED IBLEED 0 {{ bias.ibleed_ln_ua }}u
IKICK 0 RFIN pulse(0 0 1 {{ edge | number }} {{ edge | number }} {{ kick_width | number }} 2)
CB RFIN RFIN_S 100p
RSHORT RFIN_S 0 1e12
CP OUTP 0 100f
CN OUTN 0 100f

.control
let ring_ratio = 0
{% for mode, ibleed in (("ln", bias.ibleed_ln_ua), ("lp", bias.ibleed_lp_ua)) %}
{% for state, ohms in (("open", "1e12"), ("shorted", "1e-3")) %}
{% for run in runs %}
alter @ibleed[dc] = {{ ibleed }}e-6
alter @rshort[resistance] = {{ ohms }}
alter @ikick[pulse] = [ 0 {{ kick_a | number }} {{ run.kick_at | number }} {{ edge | number }} {{ edge | number }} {{ kick_width | number }} 1 ]
alter @vstep[pwl] = [ 0 0 {{ run.step_at | number }} 0 {{ (run.step_at + edge) | number }} {{ step_v | number }} 1 {{ step_v | number }} ]
tran {{ run.step | number }} {{ run.stop | number }} 0 {{ run.step | number }}
let differential = v(outp) - v(outn)
let input = v(rfin)
{% for event in ("kick", "step") %}
{% for signal in ("differential", "input") %}
meas tran swing pp {{ signal }} from={{ run[event + "_at"] | number }} to={{ run[event + "_late"][1] | number }}
{% for window in ("early", "late") %}
{% set start, stop = run[event + "_" + window] %}
{% set middle = (start + stop) / 2 %}
{% set half = (stop - start) / 2 %}
meas tran first find {{ signal }} at={{ start | number }}
let shifted = {{ signal }} - first
let u = (time - {{ middle | number }}) / {{ half | number }}
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from={{ start | number }} to={{ stop | number }}
meas tran moment1 integ weighted1 from={{ start | number }} to={{ stop | number }}
meas tran moment2 integ weighted2 from={{ start | number }} to={{ stop | number }}
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / {{ (2 * half) | number }}
let detrended = shifted - fit
meas tran {{ window }} pp detrended from={{ start | number }} to={{ stop | number }}
{% endfor %}
let least = {{ floor | number }} * swing
if early > least
  let least = early
end
let ring_{{ mode }}_{{ state }}_{{ run.name }}_{{ event }}_{{ signal }} = late / least
print ring_{{ mode }}_{{ state }}_{{ run.name }}_{{ event }}_{{ signal }}
if ring_{{ mode }}_{{ state }}_{{ run.name }}_{{ event }}_{{ signal }} > ring_ratio
  let ring_ratio = ring_{{ mode }}_{{ state }}_{{ run.name }}_{{ event }}_{{ signal }}
end
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
print ring_ratio
.endc
.end
