durmast-tia runs: 72 ones and 72 zeros inside a PRBS7 of 0 and 20 uA at 5 Gb/s, after the loop has settled
.include benches/fixture.inc
.include benches/runs.inc

.param light=11n prbs_high=20u
.param prbs_first={light}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vwindow light_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1)
blight 0 pdsrc i={prbs_high} * v(prbs_shape) * v(light_window)

.csparam vsupply={vdd}
.csparam light={light}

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

* 300 bits judged from 100 ns after the light hold both runs, then four bits of latency
tran 10p 172n 0 20p
meas tran outp_mid avg v(outp) from=111n to=172n
meas tran outn_mid avg v(outn) from=111n to=172n
meas tran trim_mid avg v(xdut.vtrim) from=111n to=172n
let vcm_mid = (outp_mid + outn_mid) / 2
if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
  echo "enabled state good: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  wrdata runs.txt v(outp) v(outn)
  echo "first_bit = $&light" > runs.timing
  echo "enable = 10e-9" >> runs.timing
  echo "light = $&light" >> runs.timing
  echo "judged_bits = 300" >> runs.timing
else
  echo "enabled state wrong, no figures: output common mode $&vcm_mid V, vtrim $&trim_mid V"
end
.endc
.end
