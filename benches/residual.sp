durmast-tia residual: output offset left by the offset loop with the 10 uA photocurrent mean
.include benches/fixture.inc

* the mean arrives 1 ns after en, with a 1 uA tone at 100 MHz for the transimpedance
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
ipd 0 pdsrc dc 0 pwl(0 0 11n 0 11.04n 10u)
itone 0 pdsrc dc 0 sin(0 1u 100meg 11n)

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) v(xload.outp) v(xload.outn)

* two windows of 40 tone periods at the end must agree, so the loop has settled
* the run lasts several time constants of the tracking loop, about 1 us at its 0.16 mhz corner at tt
tran 50p 5u 0 500p
let vdiff = v(outp) - v(outn)
let vla = v(xload.outp) - v(xload.outn)
let phase = 2 * pi * 100e6 * (time - 11e-9)
let vsin = vdiff * sin(phase)
let vcos = vdiff * cos(phase)
meas tran early avg vdiff from=4.2u to=4.6u
meas tran late avg vdiff from=4.6u to=5u
meas tran la_late avg vla from=4.6u to=5u
meas tran tone_sin integ vsin from=4.2u to=5u
meas tran tone_cos integ vcos from=4.2u to=5u
meas tran outp_end avg v(outp) from=4.6u to=5u
meas tran outn_end avg v(outn) from=4.6u to=5u
meas tran trim_end avg v(xdut.vtrim) from=4.6u to=5u
let vcm_end = (outp_end + outn_end) / 2
let tz_ohm = 2 * sqrt(tone_sin^2 + tone_cos^2) / 800e-9 / 1e-6
let drift = abs(late - early)
let ok_state = (vcm_end ge 0.7) & (vcm_end le 0.9) & (trim_end gt 0.1) & (trim_end lt vsupply - 0.1)
if ok_state & (drift lt 0.2e-3) & (tz_ohm gt 100)
  echo "settled: output common mode $&vcm_end V, vtrim $&trim_end V, drift $&drift V"
  let offset_mv = late * 1e3
  let offset_ua = abs(late) / tz_ohm * 1e6
  let la_offset_mv = la_late * 1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_ua = $&offset_ua"
  echo "la_offset_mv = $&la_offset_mv"
  echo "tz_ohm = $&tz_ohm"
else
  echo "not settled or wrong state, no figures: output common mode $&vcm_end V, vtrim $&trim_end V, drift $&drift V, transimpedance $&tz_ohm ohm"
end
.endc
.end
