durmast-tia rx: PRBS7 of 0 and 20 uA at 5 Gb/s after enable, the light at en + 1 ns, + 60 ns and + 300 ns
.include benches/fixture.inc
.include benches/prbs7.inc
.include benches/noise_current.inc

* prbs_phase is the pattern's bit that arrives with the light
.param light=11n prbs_phase=15 prbs_high=20u dark=0 noise_rms=0
.param prbs_first={light-prbs_phase*200p}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vwindow light_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1)
blight 0 pdsrc i={prbs_high} * v(prbs_shape) * v(light_window)

* dark current and noise enter with the light, where the noise row refers its figure
idark 0 pdsrc dc {dark}
bnoise 0 pdsrc i={noise_rms} * v(noise_shape)

.csparam vsupply={vdd}
.csparam light={light}
.csparam dark={dark}
.csparam first_bit={prbs_first}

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

* the light at en + 1 ns with no dark current or noise, as the function rows judge it, then later
* with 1 uA of dark current of each sign and 0.8 uA rms of noise (the noise row's largest figure,
* 0.79 uA at ff_hot in the CI run of 3aeff0f)
set lights = ( 11e-9 70e-9 70e-9 310e-9 310e-9 )
set darks = ( 0 1e-6 -1e-6 1e-6 -1e-6 )
set noises = ( 0 0.8e-6 0.8e-6 0.8e-6 0.8e-6 )

* the late runs use trtol 70 and steps up to 100 ps: at tt that moved their eye by under 0.5 %
* against trtol 7 and 20 ps, and halved their steps
set case = 1
foreach data rx rx_60p rx_60n rx_300p rx_300n
  alterparam light = $lights[$case]
  alterparam dark = $darks[$case]
  alterparam noise_rms = $noises[$case]
  reset
  if $case eq 1
    option trtol=7
    set step_max = 20p
  else
    option trtol=70
    set step_max = 100p
  end

  * 254 bits judged from 100 ns after the light, and four bits of latency
  let judge = light + 100e-9
  let stop = judge + 51.8e-9
  set judge = "$&judge"
  set stop = "$&stop"
  tran 10p $stop 0 $step_max
  meas tran outp_mid avg v(outp) from=$judge to=$stop
  meas tran outn_mid avg v(outn) from=$judge to=$stop
  meas tran trim_mid avg v(xdut.vtrim) from=$judge to=$stop
  let vcm_mid = (outp_mid + outn_mid) / 2
  if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
    echo "enabled state good, light at $&light s, dark current $&dark A: output common mode $&vcm_mid V, vtrim $&trim_mid V"
    wrdata {$data}.txt v(outp) v(outn)
    echo "first_bit = $&first_bit" > {$data}.timing
    echo "enable = 10e-9" >> {$data}.timing
    echo "light = $&light" >> {$data}.timing
    echo "dark = $&dark" >> {$data}.timing
    echo "judged_bits = 254" >> {$data}.timing
  else
    echo "enabled state wrong, no figures, light at $&light s, dark current $&dark A: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  end
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
