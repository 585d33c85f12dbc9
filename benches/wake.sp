durmast-tia wake: enable rising from a settled power-down, PRBS mean with a 100 MHz tone, then the tone in the dark
.include benches/fixture.inc

.param light_mean=10u
vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
ipd 0 pdsrc dc {light_mean} sin({light_mean} 2u 100meg)

* 1 pA and 1 Tohm leave the driven detect node as it is, and pull the node to -1 V where the
* loop block has none, so that meas/detect.py gives no figure instead of counting a floating node
idetect_probe xdut.xopen.xocl.detect 0 dc 1p
rdetect_probe xdut.xopen.xocl.detect 0 1t

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(en) v(vdd) v(xdut.xopen.xocl.detect) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)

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

tran 10p 720n 0 100p
meas tran outp_end avg v(outp) from=620n to=720n
meas tran outn_end avg v(outn) from=620n to=720n
meas tran trim_end avg v(xdut.vtrim) from=620n to=720n
let vcm_end = (outp_end + outn_end) / 2
let ok_window = (vcm_end ge 0.7) & (vcm_end le 0.9)
let ok_trim = (trim_end gt 0.1) & (trim_end lt vsupply - 0.1)
if ok_window & ok_trim
  echo "enabled state good: output common mode $&vcm_end V, vtrim $&trim_end V"
  wrdata wake.txt v(outp) v(outn) v(en)
else
  echo "enabled state wrong, no figures: output common mode $&vcm_end V, vtrim $&trim_end V"
end

* the tone alone with en high: the start detect must stay quiet through the fast, middle and slow states
alterparam light_mean = 0
reset
option trtol=70
tran 10p 400n 0 100p
meas tran outp_dark avg v(outp) from=300n to=400n
meas tran outn_dark avg v(outn) from=300n to=400n
meas tran trim_dark avg v(xdut.vtrim) from=300n to=400n
let vcm_dark = (outp_dark + outn_dark) / 2
if (vcm_dark ge 0.7) & (vcm_dark le 0.9) & (trim_dark gt 0.1) & (trim_dark lt vsupply - 0.1)
  echo "enabled state in the dark good: output common mode $&vcm_dark V, vtrim $&trim_dark V"
  wrdata wake_dark.txt v(en) v(vdd) v(xdut.xopen.xocl.detect)
else
  echo "enabled state in the dark wrong, no figures: output common mode $&vcm_dark V, vtrim $&trim_dark V"
end
.endc
.end
