durmast-tia rx: PRBS7 of 0 and 20 uA at 5 Gb/s after enable, the light at en + 1 ns and at en + 60 ns
.include benches/fixture.inc
.include benches/prbs7.inc

* prbs_phase is the pattern's bit that arrives with the light
.param light=11n prbs_phase=15 prbs_high=20u
.param prbs_first={light-prbs_phase*200p}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vwindow light_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1)
blight 0 pdsrc i={prbs_high} * v(prbs_shape) * v(light_window)

.csparam vsupply={vdd}
.csparam light={light}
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

* 254 bits judged from 100 ns after the light, and four bits of latency
set data = rx.txt
set timing = rx.timing
foreach light_ns 11 70
  alterparam light={$light_ns}n
  reset
  let judge = light + 100e-9
  let stop = judge + 51.8e-9
  set judge = "$&judge"
  set stop = "$&stop"
  tran 10p $stop 0 20p
  meas tran outp_mid avg v(outp) from=$judge to=$stop
  meas tran outn_mid avg v(outn) from=$judge to=$stop
  meas tran trim_mid avg v(xdut.vtrim) from=$judge to=$stop
  let vcm_mid = (outp_mid + outn_mid) / 2
  if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
    echo "enabled state good, light at $&light s: output common mode $&vcm_mid V, vtrim $&trim_mid V"
    wrdata $data v(outp) v(outn)
    echo "first_bit = $&first_bit" > $timing
    echo "enable = 10e-9" >> $timing
    echo "light = $&light" >> $timing
    echo "judged_bits = 254" >> $timing
  else
    echo "enabled state wrong, no figures, light at $&light s: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  end
  set data = rx_late.txt
  set timing = rx_late.timing
end
.endc
.end
