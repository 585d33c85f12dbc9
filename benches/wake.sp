durmast-tia wake: enable rising from a settled power-down, PRBS mean with a 100 MHz tone
.include benches/fixture.inc

vdd vdd 0 dc {vdd}
ven en_drive 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
ipd 0 pdsrc dc 10u sin(10u 2u 100meg)

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn) v(en) v(xdut.vtrim) v(xdut.xopen.pre) i(vdd)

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
.endc
.end
