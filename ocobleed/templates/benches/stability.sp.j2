* stability: ringing of the {{ cell }} after a current pulse into RFIN and a step on VDD, RFIN open and shorted, both modes
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED {{ cell }}
VDD SUPPLY 0 {vdd}
VSTEP VDD SUPPLY pwl(0 0 1 0)
IBIAS VDD IBIAS {{ bias.ibias_ua }}u
IBLEED IBLEED 0 {{ bias.ibleed_ln_ua }}u
IKICK 0 RFIN pulse(0 0 1 {{ edge }} {{ edge }} {{ kick_width }} 2)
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
alter @ikick[pulse] = [ 0 {{ kick_a }} {{ run.kick_at }} {{ edge }} {{ edge }} {{ kick_width }} 1 ]
alter @vstep[pwl] = [ 0 0 {{ run.step_at }} 0 {{ run.step_at + edge }} {{ step_v }} 1 {{ step_v }} ]
tran {{ run.step }} {{ run.stop }} 0 {{ run.step }}
let differential = v(outp) - v(outn)
let input = v(rfin)
{% for event in ("kick", "step") %}
{% for signal in ("differential", "input") %}
meas tran swing pp {{ signal }} from={{ run[event + "_at"] }} to={{ run[event + "_late"][1] }}
{% for window in ("early", "late") %}
{% set start, stop = run[event + "_" + window] %}
{% set middle = (start + stop) / 2 %}
meas tran first find {{ signal }} at={{ start }}
meas tran centre find {{ signal }} at={{ middle }}
meas tran last find {{ signal }} at={{ stop }}
let fit = first * (time - {{ middle }}) * (time - {{ stop }}) / {{ (start - middle) * (start - stop) }} + centre * (time - {{ start }}) * (time - {{ stop }}) / {{ (middle - start) * (middle - stop) }} + last * (time - {{ start }}) * (time - {{ middle }}) / {{ (stop - start) * (stop - middle) }}
let detrended = {{ signal }} - fit
meas tran {{ window }} pp detrended from={{ start }} to={{ stop }}
{% endfor %}
let least = {{ floor }} * swing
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
