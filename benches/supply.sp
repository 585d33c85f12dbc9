durmast-tia supply: active power and powered-down current from a transient
.include benches/fixture.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc 0 pwl(0 0 9.6u 0 9.6001u {vdd} 10.6u {vdd} 10.6001u 0)
ipd 0 pdsrc dc 0

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)
tran 1n 11u 0 5n

* powered down after power-on, with pre released
meas tran idd_off avg i(vdd) from=9.2u to=9.5u
meas tran pre_off max v(xdut.xopen.pre) from=9.2u to=9.5u
* enabled
meas tran idd_on avg i(vdd) from=10.3u to=10.6u
meas tran outp_on avg v(outp) from=10.3u to=10.6u
meas tran outn_on avg v(outn) from=10.3u to=10.6u
meas tran trim_on avg v(xdut.vtrim) from=10.3u to=10.6u
* powered down again, 100 ns after enable falls
meas tran idd_after avg i(vdd) from=10.7u to=11u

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
echo "p_mw = $&p_mw"
echo "ipd_ua = $&ipd_ua"
echo "ipd_ua = $&ipd_after_ua"
.endc
.end
