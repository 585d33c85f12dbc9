durmast-tia burst: enable high, low, then high again, PRBS mean with a 100 MHz tone
.include benches/fixture.inc

* defaults are the burst with the longest wake-up over the recorded runs
.param en_high=400n en_low=1000n
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} {20n+en_high} {vdd} {20.1n+en_high} 0
+ {20n+en_high+en_low} 0 {20.1n+en_high+en_low} {vdd})
ipd 0 pdsrc dc 10u sin(10u 2u 100meg)

.csparam vsupply={vdd}
.csparam en_high={en_high}
.csparam en_low={en_low}
.csparam fall={20n+en_high}
.csparam rise={20n+en_high+en_low}
.csparam stop={20n+en_high+en_low+1000n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(en) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)

* settled power-down at the start
op
let ok_trim = v(xdut.vtrim) lt 0.05
let ok_out = (v(outp) gt vsupply - 0.05) & (v(outn) gt vsupply - 0.05)
let ok_idle = -i(vdd) lt 50e-6
let ok_pre = v(xdut.xopen.pre) lt 0.1
if ok_trim & ok_out & ok_idle & ok_pre
  echo "powered-down start good"
else
  echo "powered-down start wrong, no figures"
  quit
end

tran 10p $&stop 0 100p
let ok = 1

* a gap: enabled and settled before enable falls
if en_high ge 300e-9
  let from = fall - 100e-9
  meas tran outp_on avg v(outp) from=$&from to=$&fall
  meas tran outn_on avg v(outn) from=$&from to=$&fall
  meas tran trim_on avg v(xdut.vtrim) from=$&from to=$&fall
  let vcm_on = (outp_on + outn_on) / 2
  if (vcm_on ge 0.7) & (vcm_on le 0.9) & (trim_on gt 0.1) & (trim_on lt vsupply - 0.1)
    echo "enabled state before the gap good: output common mode $&vcm_on V, vtrim $&trim_on V"
  else
    echo "enabled state before the gap wrong, no figures: output common mode $&vcm_on V, vtrim $&trim_on V"
    let ok = 0
  end
end

* a pulse: powered down and settled before enable rises again
* the two windows must agree, so a current still falling gives no figure
if (en_high lt 300e-9) & (en_low lt 600e-9)
  echo "a pulse needs 600 ns with enable low after it, no figures"
  let ok = 0
end
if (en_high lt 300e-9) & (en_low ge 600e-9)
  let early = rise - 400e-9
  let late = rise - 200e-9
  meas tran idd_early avg i(vdd) from=$&early to=$&late
  meas tran idd_late avg i(vdd) from=$&late to=$&rise
  meas tran trim_off max v(xdut.vtrim) from=$&late to=$&rise
  let drift = abs(idd_late - idd_early)
  if (trim_off lt 0.05) & (drift lt 0.5e-6)
    let ipd_ua = -idd_late * 1e6
    echo "ipd_ua = $&ipd_ua"
  else
    echo "powered-down state after the pulse wrong, no figures: vtrim $&trim_off V, current drifts $&drift A"
    let ok = 0
  end
end

* enabled at the end
let from = stop - 100e-9
meas tran outp_end avg v(outp) from=$&from to=$&stop
meas tran outn_end avg v(outn) from=$&from to=$&stop
meas tran trim_end avg v(xdut.vtrim) from=$&from to=$&stop
let vcm_end = (outp_end + outn_end) / 2
let ok_window = (vcm_end ge 0.7) & (vcm_end le 0.9)
let ok_trim = (trim_end gt 0.1) & (trim_end lt vsupply - 0.1)
if ok & ok_window & ok_trim
  echo "enabled state good: output common mode $&vcm_end V, vtrim $&trim_end V"
  wrdata burst.txt v(outp) v(outn) v(en)
else
  echo "enabled state wrong, no figures: output common mode $&vcm_end V, vtrim $&trim_end V"
end
.endc
.end
