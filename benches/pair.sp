durmast-tia pair: a burst of 200 uA peak to peak and one of 20 uA peak to peak, en low or held high between them
.include benches/fixture.inc
.include benches/prbs7.inc
.include benches/noise_current.inc

* loud_first sets the order of the two bursts and gap the time with en low between them, none for en held
* high; the defaults are the hardest pair of the recorded runs
.param loud_first=0 gap=20n dark=0 noise_rms=0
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

* dark current and noise enter with the light, as in the rx testbench
idark 0 pdsrc dc {dark}
bnoise 0 pdsrc i={noise_rms} * v(noise_shape)

.csparam vsupply={vdd}
.csparam first_bit={prbs_first}
.csparam second_start={second_start}
.csparam judge={second_start + 100n}
.csparam stop={second_start + 151.8n}
.csparam dark={dark}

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

* the given pair, then 200 then 20 uA with en held high, which only the start detect acquires, with
* 1 uA of dark current and 0.8 uA rms of noise; against the 90 uA change the dark current's sign
* does not matter
* trtol 70 and steps up to 100 ps as in the late rx runs
set case = 1
foreach data pair pair_held
  if $case eq 2
    alterparam loud_first = 1
    alterparam gap = 0
    alterparam dark = 1e-6
    alterparam noise_rms = 0.8e-6
    reset
  end

  * 254 bits of the second burst judged from 100 ns after it starts, then four bits of latency
  set judge = "$&judge"
  set stop = "$&stop"
  tran 10p $stop 0 100p
  meas tran outp_mid avg v(outp) from=$judge to=$stop
  meas tran outn_mid avg v(outn) from=$judge to=$stop
  meas tran trim_mid avg v(xdut.vtrim) from=$judge to=$stop
  let vcm_mid = (outp_mid + outn_mid) / 2
  if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
    echo "enabled state good, $data: output common mode $&vcm_mid V, vtrim $&trim_mid V"
    wrdata {$data}.txt v(outp) v(outn)
    echo "first_bit = $&first_bit" > {$data}.timing
    echo "enable = $&second_start" >> {$data}.timing
    echo "light = $&second_start" >> {$data}.timing
    echo "dark = $&dark" >> {$data}.timing
    echo "judged_bits = 254" >> {$data}.timing
  else
    echo "enabled state wrong, no figures, $data: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  end
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
