durmast-tia residual: output offset left by the offset loop with the 10 uA photocurrent mean
.include benches/fixture.inc

* the mean arrives 1 ns after en
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
ipd 0 pdsrc dc 0 pwl(0 0 11n 0 11.04n 10u) ac 0

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) v(xload.outp) v(xload.outn)

* two windows at the end must agree, so the loop has settled
* the run lasts several time constants of the tracking loop; with no fast signal the steps can be long
tran 1n 6u 0 10n
let vdiff = v(outp) - v(outn)
let vla = v(xload.outp) - v(xload.outn)
meas tran early avg vdiff from=5u to=5.5u
meas tran late avg vdiff from=5.5u to=6u
meas tran la_late avg vla from=5.5u to=6u
meas tran outp_end avg v(outp) from=5.5u to=6u
meas tran outn_end avg v(outn) from=5.5u to=6u
meas tran trim_end avg v(xdut.vtrim) from=5.5u to=6u
let vcm_end = (outp_end + outn_end) / 2
let drift = abs(late - early)
set vcm_end = "$&vcm_end"
set late = "$&late"
set la_late = "$&la_late"
set drift = "$&drift"
set trim_end = "$&trim_end"

* the transimpedance at 100 mhz about the same state, which the operating point must match
alter @ven[dc]=$&vsupply
alter @ipd[dc]=10e-6
op
let vcm_op = (v(outp) + v(outn)) / 2
let diff_op = v(outp) - v(outn)
let ok_state = ($vcm_end ge 0.7) & ($vcm_end le 0.9) & ($trim_end gt 0.1) & ($trim_end lt vsupply - 0.1)
let ok_op = (abs(vcm_op - $vcm_end) lt 5e-3) & (abs(diff_op - $late) lt 0.5e-3)
set ok_state = "$&ok_state"
set ok_op = "$&ok_op"
set vcm_op = "$&vcm_op"
set diff_op = "$&diff_op"
alter @ipd[acmag]=1
ac lin 1 100meg 100meg
let tz_ohm = mag(v(outp) - v(outn))
if $ok_state & $ok_op & ($drift lt 0.2e-3) & (tz_ohm gt 100)
  echo "settled: output common mode $vcm_end V, vtrim $trim_end V, drift $drift V"
  let offset_mv = $late * 1e3
  let offset_ua = abs($late) / tz_ohm * 1e6
  let la_offset_mv = $la_late * 1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_ua = $&offset_ua"
  echo "la_offset_mv = $&la_offset_mv"
  echo "tz_ohm = $&tz_ohm"
else
  echo "not settled or wrong state, no figures: output common mode $vcm_end V (op $vcm_op V), outp - outn $late V (op $diff_op V), vtrim $trim_end V, drift $drift V, transimpedance $&tz_ohm ohm"
end
.endc
.end
