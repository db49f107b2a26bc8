* stability: ringing of the lna after a current pulse into RFIN and a step on VDD, RFIN open and shorted, both modes
XDUT VDD 0 RFIN OUTP OUTN IBIAS IBLEED lna
VDD SUPPLY 0 {vdd}
VSTEP VDD SUPPLY pwl(0 0 1 0)
IBIAS VDD IBIAS 200u
IBLEED IBLEED 0 160u
IKICK 0 RFIN pulse(0 0 1 2e-11 2e-11 1e-10 2)
CB RFIN RFIN_S 100p
RSHORT RFIN_S 0 1e12
CP OUTP 0 100f
CN OUTN 0 100f

.control
let ring_ratio = 0
alter @ibleed[dc] = 160e-6
alter @rshort[resistance] = 1e12
alter @ikick[pulse] = [ 0 0.001 2e-09 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-08 0 3.002e-08 0.02 1 0.02 ]
tran 5e-12 6e-08 0 5e-12
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-09 to=2.2e-08
meas tran first find differential at=2.3e-09
let shifted = differential - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find differential at=1.7e-08
let shifted = differential - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_ghz_kick_differential = late / least
print ring_ln_open_ghz_kick_differential
if ring_ln_open_ghz_kick_differential > ring_ratio
  let ring_ratio = ring_ln_open_ghz_kick_differential
end
meas tran swing pp input from=2e-09 to=2.2e-08
meas tran first find input at=2.3e-09
let shifted = input - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find input at=1.7e-08
let shifted = input - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_ghz_kick_input = late / least
print ring_ln_open_ghz_kick_input
if ring_ln_open_ghz_kick_input > ring_ratio
  let ring_ratio = ring_ln_open_ghz_kick_input
end
meas tran swing pp differential from=3e-08 to=5e-08
meas tran first find differential at=3.03e-08
let shifted = differential - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find differential at=4.5e-08
let shifted = differential - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_ghz_step_differential = late / least
print ring_ln_open_ghz_step_differential
if ring_ln_open_ghz_step_differential > ring_ratio
  let ring_ratio = ring_ln_open_ghz_step_differential
end
meas tran swing pp input from=3e-08 to=5e-08
meas tran first find input at=3.03e-08
let shifted = input - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find input at=4.5e-08
let shifted = input - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_ghz_step_input = late / least
print ring_ln_open_ghz_step_input
if ring_ln_open_ghz_step_input > ring_ratio
  let ring_ratio = ring_ln_open_ghz_step_input
end
alter @ibleed[dc] = 160e-6
alter @rshort[resistance] = 1e12
alter @ikick[pulse] = [ 0 0.001 2e-08 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-06 0 3.00002e-06 0.02 1 0.02 ]
tran 1e-09 6e-06 0 1e-09
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-08 to=2.9e-06
meas tran first find differential at=5e-08
let shifted = differential - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find differential at=2e-06
let shifted = differential - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_mhz_kick_differential = late / least
print ring_ln_open_mhz_kick_differential
if ring_ln_open_mhz_kick_differential > ring_ratio
  let ring_ratio = ring_ln_open_mhz_kick_differential
end
meas tran swing pp input from=2e-08 to=2.9e-06
meas tran first find input at=5e-08
let shifted = input - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find input at=2e-06
let shifted = input - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_mhz_kick_input = late / least
print ring_ln_open_mhz_kick_input
if ring_ln_open_mhz_kick_input > ring_ratio
  let ring_ratio = ring_ln_open_mhz_kick_input
end
meas tran swing pp differential from=3e-06 to=5.9e-06
meas tran first find differential at=3.03e-06
let shifted = differential - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find differential at=5e-06
let shifted = differential - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_mhz_step_differential = late / least
print ring_ln_open_mhz_step_differential
if ring_ln_open_mhz_step_differential > ring_ratio
  let ring_ratio = ring_ln_open_mhz_step_differential
end
meas tran swing pp input from=3e-06 to=5.9e-06
meas tran first find input at=3.03e-06
let shifted = input - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find input at=5e-06
let shifted = input - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_open_mhz_step_input = late / least
print ring_ln_open_mhz_step_input
if ring_ln_open_mhz_step_input > ring_ratio
  let ring_ratio = ring_ln_open_mhz_step_input
end
alter @ibleed[dc] = 160e-6
alter @rshort[resistance] = 1e-3
alter @ikick[pulse] = [ 0 0.001 2e-09 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-08 0 3.002e-08 0.02 1 0.02 ]
tran 5e-12 6e-08 0 5e-12
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-09 to=2.2e-08
meas tran first find differential at=2.3e-09
let shifted = differential - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find differential at=1.7e-08
let shifted = differential - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_ghz_kick_differential = late / least
print ring_ln_shorted_ghz_kick_differential
if ring_ln_shorted_ghz_kick_differential > ring_ratio
  let ring_ratio = ring_ln_shorted_ghz_kick_differential
end
meas tran swing pp input from=2e-09 to=2.2e-08
meas tran first find input at=2.3e-09
let shifted = input - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find input at=1.7e-08
let shifted = input - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_ghz_kick_input = late / least
print ring_ln_shorted_ghz_kick_input
if ring_ln_shorted_ghz_kick_input > ring_ratio
  let ring_ratio = ring_ln_shorted_ghz_kick_input
end
meas tran swing pp differential from=3e-08 to=5e-08
meas tran first find differential at=3.03e-08
let shifted = differential - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find differential at=4.5e-08
let shifted = differential - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_ghz_step_differential = late / least
print ring_ln_shorted_ghz_step_differential
if ring_ln_shorted_ghz_step_differential > ring_ratio
  let ring_ratio = ring_ln_shorted_ghz_step_differential
end
meas tran swing pp input from=3e-08 to=5e-08
meas tran first find input at=3.03e-08
let shifted = input - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find input at=4.5e-08
let shifted = input - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_ghz_step_input = late / least
print ring_ln_shorted_ghz_step_input
if ring_ln_shorted_ghz_step_input > ring_ratio
  let ring_ratio = ring_ln_shorted_ghz_step_input
end
alter @ibleed[dc] = 160e-6
alter @rshort[resistance] = 1e-3
alter @ikick[pulse] = [ 0 0.001 2e-08 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-06 0 3.00002e-06 0.02 1 0.02 ]
tran 1e-09 6e-06 0 1e-09
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-08 to=2.9e-06
meas tran first find differential at=5e-08
let shifted = differential - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find differential at=2e-06
let shifted = differential - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_mhz_kick_differential = late / least
print ring_ln_shorted_mhz_kick_differential
if ring_ln_shorted_mhz_kick_differential > ring_ratio
  let ring_ratio = ring_ln_shorted_mhz_kick_differential
end
meas tran swing pp input from=2e-08 to=2.9e-06
meas tran first find input at=5e-08
let shifted = input - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find input at=2e-06
let shifted = input - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_mhz_kick_input = late / least
print ring_ln_shorted_mhz_kick_input
if ring_ln_shorted_mhz_kick_input > ring_ratio
  let ring_ratio = ring_ln_shorted_mhz_kick_input
end
meas tran swing pp differential from=3e-06 to=5.9e-06
meas tran first find differential at=3.03e-06
let shifted = differential - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find differential at=5e-06
let shifted = differential - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_mhz_step_differential = late / least
print ring_ln_shorted_mhz_step_differential
if ring_ln_shorted_mhz_step_differential > ring_ratio
  let ring_ratio = ring_ln_shorted_mhz_step_differential
end
meas tran swing pp input from=3e-06 to=5.9e-06
meas tran first find input at=3.03e-06
let shifted = input - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find input at=5e-06
let shifted = input - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_ln_shorted_mhz_step_input = late / least
print ring_ln_shorted_mhz_step_input
if ring_ln_shorted_mhz_step_input > ring_ratio
  let ring_ratio = ring_ln_shorted_mhz_step_input
end
alter @ibleed[dc] = 5e-6
alter @rshort[resistance] = 1e12
alter @ikick[pulse] = [ 0 0.001 2e-09 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-08 0 3.002e-08 0.02 1 0.02 ]
tran 5e-12 6e-08 0 5e-12
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-09 to=2.2e-08
meas tran first find differential at=2.3e-09
let shifted = differential - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find differential at=1.7e-08
let shifted = differential - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_ghz_kick_differential = late / least
print ring_lp_open_ghz_kick_differential
if ring_lp_open_ghz_kick_differential > ring_ratio
  let ring_ratio = ring_lp_open_ghz_kick_differential
end
meas tran swing pp input from=2e-09 to=2.2e-08
meas tran first find input at=2.3e-09
let shifted = input - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find input at=1.7e-08
let shifted = input - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_ghz_kick_input = late / least
print ring_lp_open_ghz_kick_input
if ring_lp_open_ghz_kick_input > ring_ratio
  let ring_ratio = ring_lp_open_ghz_kick_input
end
meas tran swing pp differential from=3e-08 to=5e-08
meas tran first find differential at=3.03e-08
let shifted = differential - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find differential at=4.5e-08
let shifted = differential - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_ghz_step_differential = late / least
print ring_lp_open_ghz_step_differential
if ring_lp_open_ghz_step_differential > ring_ratio
  let ring_ratio = ring_lp_open_ghz_step_differential
end
meas tran swing pp input from=3e-08 to=5e-08
meas tran first find input at=3.03e-08
let shifted = input - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find input at=4.5e-08
let shifted = input - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_ghz_step_input = late / least
print ring_lp_open_ghz_step_input
if ring_lp_open_ghz_step_input > ring_ratio
  let ring_ratio = ring_lp_open_ghz_step_input
end
alter @ibleed[dc] = 5e-6
alter @rshort[resistance] = 1e12
alter @ikick[pulse] = [ 0 0.001 2e-08 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-06 0 3.00002e-06 0.02 1 0.02 ]
tran 1e-09 6e-06 0 1e-09
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-08 to=2.9e-06
meas tran first find differential at=5e-08
let shifted = differential - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find differential at=2e-06
let shifted = differential - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_mhz_kick_differential = late / least
print ring_lp_open_mhz_kick_differential
if ring_lp_open_mhz_kick_differential > ring_ratio
  let ring_ratio = ring_lp_open_mhz_kick_differential
end
meas tran swing pp input from=2e-08 to=2.9e-06
meas tran first find input at=5e-08
let shifted = input - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find input at=2e-06
let shifted = input - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_mhz_kick_input = late / least
print ring_lp_open_mhz_kick_input
if ring_lp_open_mhz_kick_input > ring_ratio
  let ring_ratio = ring_lp_open_mhz_kick_input
end
meas tran swing pp differential from=3e-06 to=5.9e-06
meas tran first find differential at=3.03e-06
let shifted = differential - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find differential at=5e-06
let shifted = differential - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_mhz_step_differential = late / least
print ring_lp_open_mhz_step_differential
if ring_lp_open_mhz_step_differential > ring_ratio
  let ring_ratio = ring_lp_open_mhz_step_differential
end
meas tran swing pp input from=3e-06 to=5.9e-06
meas tran first find input at=3.03e-06
let shifted = input - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find input at=5e-06
let shifted = input - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_open_mhz_step_input = late / least
print ring_lp_open_mhz_step_input
if ring_lp_open_mhz_step_input > ring_ratio
  let ring_ratio = ring_lp_open_mhz_step_input
end
alter @ibleed[dc] = 5e-6
alter @rshort[resistance] = 1e-3
alter @ikick[pulse] = [ 0 0.001 2e-09 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-08 0 3.002e-08 0.02 1 0.02 ]
tran 5e-12 6e-08 0 5e-12
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-09 to=2.2e-08
meas tran first find differential at=2.3e-09
let shifted = differential - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find differential at=1.7e-08
let shifted = differential - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_ghz_kick_differential = late / least
print ring_lp_shorted_ghz_kick_differential
if ring_lp_shorted_ghz_kick_differential > ring_ratio
  let ring_ratio = ring_lp_shorted_ghz_kick_differential
end
meas tran swing pp input from=2e-09 to=2.2e-08
meas tran first find input at=2.3e-09
let shifted = input - first
let u = (time - 4.8e-09) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2.3e-09 to=7.3e-09
meas tran moment1 integ weighted1 from=2.3e-09 to=7.3e-09
meas tran moment2 integ weighted2 from=2.3e-09 to=7.3e-09
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=2.3e-09 to=7.3e-09
meas tran first find input at=1.7e-08
let shifted = input - first
let u = (time - 1.95e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=1.7e-08 to=2.2e-08
meas tran moment1 integ weighted1 from=1.7e-08 to=2.2e-08
meas tran moment2 integ weighted2 from=1.7e-08 to=2.2e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=1.7e-08 to=2.2e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_ghz_kick_input = late / least
print ring_lp_shorted_ghz_kick_input
if ring_lp_shorted_ghz_kick_input > ring_ratio
  let ring_ratio = ring_lp_shorted_ghz_kick_input
end
meas tran swing pp differential from=3e-08 to=5e-08
meas tran first find differential at=3.03e-08
let shifted = differential - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find differential at=4.5e-08
let shifted = differential - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_ghz_step_differential = late / least
print ring_lp_shorted_ghz_step_differential
if ring_lp_shorted_ghz_step_differential > ring_ratio
  let ring_ratio = ring_lp_shorted_ghz_step_differential
end
meas tran swing pp input from=3e-08 to=5e-08
meas tran first find input at=3.03e-08
let shifted = input - first
let u = (time - 3.28e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-08 to=3.53e-08
meas tran moment1 integ weighted1 from=3.03e-08 to=3.53e-08
meas tran moment2 integ weighted2 from=3.03e-08 to=3.53e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-08 to=3.53e-08
meas tran first find input at=4.5e-08
let shifted = input - first
let u = (time - 4.75e-08) / 2.5e-09
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=4.5e-08 to=5e-08
meas tran moment1 integ weighted1 from=4.5e-08 to=5e-08
meas tran moment2 integ weighted2 from=4.5e-08 to=5e-08
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 5e-09
let detrended = shifted - fit
meas tran late pp detrended from=4.5e-08 to=5e-08
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_ghz_step_input = late / least
print ring_lp_shorted_ghz_step_input
if ring_lp_shorted_ghz_step_input > ring_ratio
  let ring_ratio = ring_lp_shorted_ghz_step_input
end
alter @ibleed[dc] = 5e-6
alter @rshort[resistance] = 1e-3
alter @ikick[pulse] = [ 0 0.001 2e-08 2e-11 2e-11 1e-10 1 ]
alter @vstep[pwl] = [ 0 0 3e-06 0 3.00002e-06 0.02 1 0.02 ]
tran 1e-09 6e-06 0 1e-09
let differential = v(outp) - v(outn)
let input = v(rfin)
meas tran swing pp differential from=2e-08 to=2.9e-06
meas tran first find differential at=5e-08
let shifted = differential - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find differential at=2e-06
let shifted = differential - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_mhz_kick_differential = late / least
print ring_lp_shorted_mhz_kick_differential
if ring_lp_shorted_mhz_kick_differential > ring_ratio
  let ring_ratio = ring_lp_shorted_mhz_kick_differential
end
meas tran swing pp input from=2e-08 to=2.9e-06
meas tran first find input at=5e-08
let shifted = input - first
let u = (time - 5e-07) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-08 to=9.5e-07
meas tran moment1 integ weighted1 from=5e-08 to=9.5e-07
meas tran moment2 integ weighted2 from=5e-08 to=9.5e-07
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=5e-08 to=9.5e-07
meas tran first find input at=2e-06
let shifted = input - first
let u = (time - 2.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=2e-06 to=2.9e-06
meas tran moment1 integ weighted1 from=2e-06 to=2.9e-06
meas tran moment2 integ weighted2 from=2e-06 to=2.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=2e-06 to=2.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_mhz_kick_input = late / least
print ring_lp_shorted_mhz_kick_input
if ring_lp_shorted_mhz_kick_input > ring_ratio
  let ring_ratio = ring_lp_shorted_mhz_kick_input
end
meas tran swing pp differential from=3e-06 to=5.9e-06
meas tran first find differential at=3.03e-06
let shifted = differential - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find differential at=5e-06
let shifted = differential - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_mhz_step_differential = late / least
print ring_lp_shorted_mhz_step_differential
if ring_lp_shorted_mhz_step_differential > ring_ratio
  let ring_ratio = ring_lp_shorted_mhz_step_differential
end
meas tran swing pp input from=3e-06 to=5.9e-06
meas tran first find input at=3.03e-06
let shifted = input - first
let u = (time - 3.48e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=3.03e-06 to=3.93e-06
meas tran moment1 integ weighted1 from=3.03e-06 to=3.93e-06
meas tran moment2 integ weighted2 from=3.03e-06 to=3.93e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran early pp detrended from=3.03e-06 to=3.93e-06
meas tran first find input at=5e-06
let shifted = input - first
let u = (time - 5.45e-06) / 4.5e-07
let weighted1 = shifted * u
let weighted2 = shifted * (1.5 * u * u - 0.5)
meas tran moment0 integ shifted from=5e-06 to=5.9e-06
meas tran moment1 integ weighted1 from=5e-06 to=5.9e-06
meas tran moment2 integ weighted2 from=5e-06 to=5.9e-06
let fit = (moment0 + 3 * moment1 * u + 5 * moment2 * (1.5 * u * u - 0.5)) / 9e-07
let detrended = shifted - fit
meas tran late pp detrended from=5e-06 to=5.9e-06
let least = 0.001 * swing
if early > least
  let least = early
end
let ring_lp_shorted_mhz_step_input = late / least
print ring_lp_shorted_mhz_step_input
if ring_lp_shorted_mhz_step_input > ring_ratio
  let ring_ratio = ring_lp_shorted_mhz_step_input
end
print ring_ratio
.endc
.end
