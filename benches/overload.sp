durmast-tia overload: 1 mA of photocurrent for 100 ns in the middle of a settled PRBS7 of 0 and 20 uA
.include benches/fixture.inc
.include benches/prbs7.inc

* overload far beyond the loudest burst's 200 uA; recovery is the record kept after it
.param light=11n prbs_high=20u overload=1m overload_start=161n overload_length=100n recovery=200n
.param overload_end={overload_start + overload_length}
.param prbs_first={light}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vwindow light_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1)
voverload overload_window 0 dc 0 pwl(0 0 {overload_start} 0 {overload_start + 100p} 1
+ {overload_end - 100p} 1 {overload_end} 0)
blight 0 pdsrc i={prbs_high} * v(prbs_shape) * v(light_window) + {overload} * v(overload_window)

.csparam vsupply={vdd}
.csparam light={light}
.csparam overload_start={overload_start}
.csparam overload_end={overload_end}
.csparam recovery={recovery}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 trtol=70
save v(outp) v(outn) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)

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

* trtol 70 and steps up to 100 ps as in the late rx runs
let stop = overload_end + recovery
let before = overload_start - 50e-9
let after = stop - 50e-9
set stop = "$&stop"
set before = "$&before"
set after = "$&after"
tran 10p $stop 0 100p

* enabled and settled before the overload and at the end
meas tran outp_before avg v(outp) from=$before to=$&overload_start
meas tran outn_before avg v(outn) from=$before to=$&overload_start
meas tran trim_before avg v(xdut.vtrim) from=$before to=$&overload_start
meas tran outp_end avg v(outp) from=$after to=$stop
meas tran outn_end avg v(outn) from=$after to=$stop
meas tran trim_end avg v(xdut.vtrim) from=$after to=$stop
let vcm_before = (outp_before + outn_before) / 2
let vcm_end = (outp_end + outn_end) / 2
let ok_before = (vcm_before ge 0.7) & (vcm_before le 0.9) & (trim_before gt 0.1) & (trim_before lt vsupply - 0.1)
let ok_end = (vcm_end ge 0.7) & (vcm_end le 0.9) & (trim_end gt 0.1) & (trim_end lt vsupply - 0.1)
if ok_before & ok_end
  echo "enabled state good: output common mode $&vcm_before V before the overload and $&vcm_end V at the end"
  wrdata overload.txt v(outp) v(outn)
  echo "first_bit = $&light" > overload.timing
  echo "enable = 10e-9" >> overload.timing
  echo "light = $&light" >> overload.timing
  echo "overload_start = $&overload_start" >> overload.timing
  echo "overload_end = $&overload_end" >> overload.timing
else
  echo "enabled state wrong, no figures: output common mode $&vcm_before V before the overload and $&vcm_end V at the end"
end
.endc
.end
