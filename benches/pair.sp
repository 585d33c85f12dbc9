durmast-tia pair: a burst of 200 uA peak to peak and one of 20 uA peak to peak, in either order, en low between them
.include benches/fixture.inc
.include benches/prbs7.inc

* loud_first sets the order of the two bursts and gap the time with en low between them
.param loud_first=0 gap=20n
.param first_high={loud_first ? 200u : 20u} second_high={loud_first ? 20u : 200u}
.param light=11n first_end=111n
.param second_start={gap > 0 ? first_end + gap + 0.2n : first_end}
.param en_low={gap > 0 ? 0 : vdd}
.param prbs_first={light}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} {first_end} {vdd} {first_end + 0.1n} {en_low}
+ {first_end + 0.1n + gap + 1p} {en_low} {first_end + 0.2n + gap + 1p} {vdd})
vfirst first_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1 {first_end} 1 {first_end + 40p} 0)
vsecond second_window 0 dc 0 pwl(0 0 {second_start} 0 {second_start + 40p} 1)
blight 0 pdsrc i=v(prbs_shape) * ({first_high} * v(first_window) + {second_high} * v(second_window))

.csparam vsupply={vdd}
.csparam first_bit={prbs_first}
.csparam second_start={second_start}
.csparam judge={second_start + 100n}
.csparam stop={second_start + 151.8n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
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

* 254 bits of the second burst judged from 100 ns after it starts, then four bits of latency
set judge = "$&judge"
set stop = "$&stop"
tran 10p $stop 0 20p
meas tran outp_mid avg v(outp) from=$judge to=$stop
meas tran outn_mid avg v(outn) from=$judge to=$stop
meas tran trim_mid avg v(xdut.vtrim) from=$judge to=$stop
let vcm_mid = (outp_mid + outn_mid) / 2
if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
  echo "enabled state good: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  wrdata pair.txt v(outp) v(outn)
  echo "first_bit = $&first_bit" > pair.timing
  echo "enable = $&second_start" >> pair.timing
  echo "light = $&second_start" >> pair.timing
  echo "judged_bits = 254" >> pair.timing
else
  echo "enabled state wrong, no figures: output common mode $&vcm_mid V, vtrim $&trim_mid V"
end
.endc
.end
