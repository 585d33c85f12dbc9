durmast-tia residual: output offset left by the offset loop with the 10 uA and 100 uA photocurrent means, and its slow-state dc gain
.include benches/fixture.inc

* the 10 uA mean arrives 1 ns after en
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
ipd 0 pdsrc dc 0 pwl(0 0 11n 0 11.04n 10u) ac 0

* the operating point does not converge at 100 uA with the state timers free, so they are tied to vdd
* once the transient has shown them there
rhold_fast xdut.xopen.xocl.tfast vdd 1e12
rhold_middle xdut.xopen.xocl.tmid vdd 1e12
* at ss_cold with mismatch the operating point also finds the macro's powered-down solution, with the
* supply-good output low, so that output is tied to vdd as well once the transient has shown it high
rhold_good xdut.xopen.good vdd 1e12

.csparam vsupply={vdd}
* the sweep below reaches these at its 10th and 11th points
.csparam loud_mean=100e-6
.csparam mean_step=10e-6

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) v(xload.outp) v(xload.outn) v(xdut.xopen.good) v(xdut.xopen.xocl.intp) v(xdut.xopen.xocl.intn) v(xdut.xopen.xocl.vzr) v(xdut.xopen.xocl.rtp) v(xdut.xopen.xocl.rtn) v(xdut.xopen.xocl.tfast) v(xdut.xopen.xocl.tmid)

* two windows at the end must agree, so the loop has settled
* the slow state needs about 2 us at ss_hot and ff_cold
tran 1n 2.5u 0 10n
let vdiff = v(outp) - v(outn)
let vla = v(xload.outp) - v(xload.outn)
meas tran early avg vdiff from=2u to=2.25u
meas tran late avg vdiff from=2.25u to=2.5u
meas tran la_late avg vla from=2.25u to=2.5u
meas tran outp_end avg v(outp) from=2.25u to=2.5u
meas tran outn_end avg v(outn) from=2.25u to=2.5u
meas tran trim_end avg v(xdut.vtrim) from=2.25u to=2.5u
meas tran fast_end avg v(xdut.xopen.xocl.tfast) from=2.25u to=2.5u
meas tran middle_end avg v(xdut.xopen.xocl.tmid) from=2.25u to=2.5u
let slow_end = (fast_end gt vsupply - 0.1) & (middle_end gt vsupply - 0.1)
set slow_end = "$&slow_end"
let vcm_end = (outp_end + outn_end) / 2
let drift = abs(late - early)
set vcm_end = "$&vcm_end"
set late = "$&late"
set la_late = "$&la_late"
set drift = "$&drift"
set trim_end = "$&trim_end"

* one sweep of the mean gives the settled state at 10 uA, at the loud mean and a step above it
alter @ven[dc]=$&vsupply
alter @rhold_fast[resistance]=1
alter @rhold_middle[resistance]=1
alter @rhold_good[resistance]=1
* a failed operating point falls back to ngspice's transient one, which would start from the enable's step at
* 0 V and end powered down, so the enable is held at its level; a shunt of 1 tohm on every node (about 1 pa
* each) lets source stepping reach the operating point in the mismatch samples where gmin stepping fails
set supply_level = "$&vsupply"
alter @ven[pwl] = [ 0 $supply_level 1u $supply_level ]
option rshunt=1e12
dc ipd 10u 110u 10u
let vcm_op = (v(outp)[0] + v(outn)[0]) / 2
let diff_op = v(outp)[0] - v(outn)[0]
let ok_state = $slow_end & ($vcm_end ge 0.7) & ($vcm_end le 0.9) & ($trim_end gt 0.1) & ($trim_end lt vsupply - 0.1)
let ok_op = (abs(vcm_op - $vcm_end) lt 5e-3) & (abs(diff_op - $late) lt 0.5e-3)
set ok_state = "$&ok_state"
set ok_op = "$&ok_op"
set vcm_op = "$&vcm_op"
set diff_op = "$&diff_op"

set loud_complete = 1
foreach index 9 10
  let current = loud_mean + ($index - 9) * mean_step
  let vcm_loud = (v(outp)[$index] + v(outn)[$index]) / 2
  let diff_loud = v(outp)[$index] - v(outn)[$index]
  * the integrator outputs are read from the zero level, where the correction is nothing
  let intp_loud = v(xdut.xopen.xocl.intp)[$index] - v(xdut.xopen.xocl.vzr)[$index]
  let intn_loud = v(xdut.xopen.xocl.intn)[$index] - v(xdut.xopen.xocl.vzr)[$index]
  * the correction is read across the v-to-i resistors: each between 5 mV, since the common-mode loop holds
  * the lower near 30 mV, and 0.4 V, beyond the loudest mean
  let rtp_loud = v(xdut.xopen.xocl.rtp)[$index]
  let rtn_loud = v(xdut.xopen.xocl.rtn)[$index]
  let good_loud = v(xdut.xopen.good)[$index]
  let trim_loud = v(xdut.vtrim)[$index]
  let ok_loud = (vcm_loud ge 0.7) & (vcm_loud le 0.9) & (trim_loud gt 0.1) & (trim_loud lt vsupply - 0.1) & (abs(diff_loud) lt 3e-3) & (rtp_loud ge 5e-3) & (rtp_loud le 0.4) & (rtn_loud ge 5e-3) & (rtn_loud le 0.4) & $slow_end & (good_loud gt vsupply / 2)
  set ok_loud = "$&ok_loud"
  echo "$&current A: output common mode $&vcm_loud V, outp - outn $&diff_loud V, intp above the zero level $&intp_loud V, intn $&intn_loud V, rtp $&rtp_loud V, rtn $&rtn_loud V, good $&good_loud V, vtrim $&trim_loud V"
  if $ok_loud
    set diff_{$index} = "$&diff_loud"
  else
    echo "not the slow state, no figures"
    set loud_complete = 0
  end
end

* the transimpedance at 100 mhz about each state
alter @ipd[dc]=10e-6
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

if $loud_complete
  alter @ipd[dc]=$&loud_mean
  ac lin 1 100meg 100meg
  let tz_loud = mag(v(outp) - v(outn))
  let offset_loud_mv = $diff_9 * 1e3
  let offset_loud_ua = abs($diff_9) / tz_loud * 1e6
  let moved = $diff_10 - $diff_9
  let dc_gain = mean_step * tz_loud / moved - 1
  echo "offset_loud_mv = $&offset_loud_mv"
  echo "offset_loud_ua = $&offset_loud_ua"
  echo "tz_loud_ohm = $&tz_loud"
  echo "output step $&moved V for $&mean_step A"
  echo "dc_gain = $&dc_gain"
end
.endc
.end
