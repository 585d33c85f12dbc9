durmast-tia supply: active power and powered-down current from a transient
.include benches/fixture.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc 0 pwl(0 0 17.6u 0 17.6001u {vdd} 18.6u {vdd} 18.6001u 0)
ipd 0 pdsrc dc 0

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)
tran 2n 19u 0 20n

* pre-charge after power-on, enable low
meas tran idd_hold avg i(vdd) from=1u to=5u
meas tran pre_fall when v(xdut.xopen.pre)=vsupply/2 fall=1
meas tran pre_hold min v(xdut.xopen.pre) from=1u to=5u
* powered down, twice the longest hold of pre after the ramp
meas tran idd_off avg i(vdd) from=17.1u to=17.5u
meas tran pre_off max v(xdut.xopen.pre) from=17.1u to=17.5u
* enabled
meas tran idd_on avg i(vdd) from=18.3u to=18.6u
meas tran outp_on avg v(outp) from=18.3u to=18.6u
meas tran outn_on avg v(outn) from=18.3u to=18.6u
meas tran trim_on avg v(xdut.vtrim) from=18.3u to=18.6u
* powered down again, 100 ns after enable falls
meas tran idd_after avg i(vdd) from=18.7u to=19u

let vcm_on = (outp_on + outn_on) / 2
let ok_window = (vcm_on ge 0.7) & (vcm_on le 0.9)
let ok_trim = (trim_on gt 0.1) & (trim_on lt vsupply - 0.1)
let ok_bias = (-idd_on gt 2e-3) & (-idd_on lt 20e-3)
let ok_pre = pre_off lt 0.1
if ok_window & ok_trim & ok_bias & ok_pre
  echo "operating point good: output common mode $&vcm_on V, vtrim $&trim_on V"
else
  echo "operating point wrong, no figures: output common mode $&vcm_on V, vtrim $&trim_on V, supply current $&idd_on A, pre $&pre_off V"
  quit
end

let p_mw = -idd_on * vsupply * 1e3
let ipd_ua = -idd_off * 1e6
let ipd_after_ua = -idd_after * 1e6
let ipo_ua = -idd_hold * 1e6
let pre_hold_us = pre_fall * 1e6
echo "p_mw = $&p_mw"
echo "ipd_ua = $&ipd_ua"
echo "ipd_ua = $&ipd_after_ua"
echo "ipo_ua = $&ipo_ua"
* the same window judged as powered down only while pre is still held
if pre_hold gt vsupply/2
  echo "ipd_ua = $&ipo_ua"
end
echo "pre_hold_us = $&pre_hold_us"
.endc
.end
