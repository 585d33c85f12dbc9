durmast-tia runs: 72 ones and 72 zeros inside a PRBS7 at 5 Gb/s, 20 and 200 uA peak to peak, and the start detect
.include benches/fixture.inc
.include benches/runs.inc

.param light=11n prbs_high=20u
.param prbs_first={light}
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vwindow light_window 0 dc 0 pwl(0 0 {light} 0 {light + 40p} 1)
blight 0 pdsrc i={prbs_high} * v(prbs_shape) * v(light_window)

* 1 pA and 1 Tohm leave the driven detect node as it is, and pull the node to -1 V where the
* loop block has none, so that meas/detect.py gives no figure instead of counting a floating node
idetect_probe xdut.xopen.xocl.detect 0 dc 1p
rdetect_probe xdut.xopen.xocl.detect 0 1t

.csparam vsupply={vdd}
.csparam light={light}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 trtol=70
save v(outp) v(outn) v(vdd) v(light_window) v(xdut.xopen.xocl.detect) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)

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
* trtol 70 and steps up to 100 ps as in the late rx runs
set highs = ( 20e-6 200e-6 )
set case = 1
foreach data runs runs_loud
  alterparam prbs_high = $highs[$case]
  reset
  tran 10p 172n 0 100p
  meas tran outp_mid avg v(outp) from=111n to=172n
  meas tran outn_mid avg v(outn) from=111n to=172n
  meas tran trim_mid avg v(xdut.vtrim) from=111n to=172n
  let vcm_mid = (outp_mid + outn_mid) / 2
  if (vcm_mid ge 0.7) & (vcm_mid le 0.9) & (trim_mid gt 0.1) & (trim_mid lt vsupply - 0.1)
    echo "enabled state good, $data: output common mode $&vcm_mid V, vtrim $&trim_mid V"
    wrdata {$data}.txt v(outp) v(outn) v(vdd) v(light_window) v(xdut.xopen.xocl.detect)
    echo "first_bit = $&light" > {$data}.timing
    echo "enable = 10e-9" >> {$data}.timing
    echo "light = $&light" >> {$data}.timing
    echo "dark = 0" >> {$data}.timing
    echo "judged_bits = 300" >> {$data}.timing
  else
    echo "enabled state wrong, no figures, $data: output common mode $&vcm_mid V, vtrim $&trim_mid V"
  end
  let next = $case + 1
  set case = "$&next"
end
.endc
.end
