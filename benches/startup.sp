durmast-tia startup: supply ramps with enable high
.include benches/fixture.inc

* light_mean is the photocurrent's mean, on from the start
.param ramp=100n en_start=0 light_mean=0
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ven en_drive 0 dc {vdd} pwl(0 {en_start*vdd} {ramp} {vdd})
ipd 0 pdsrc dc {light_mean}

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vdd) v(outp) v(outn) v(xdut.xopen.vbp) v(xdut.vtrim) v(xdut.xopen.pre)

* 100 ns ramp, enable tied to the supply
tran 1n 9u 0 5n
meas tran outp_end avg v(outp) from=8.8u to=9u
meas tran outn_end avg v(outn) from=8.8u to=9u
meas tran trim_end avg v(xdut.vtrim) from=8.8u to=9u
meas tran pre_end max v(xdut.xopen.pre) from=8.8u to=9u
let vcm_end = (outp_end + outn_end) / 2
if (vcm_end ge 0.7) & (vcm_end le 0.9) & (trim_end gt 0.1) & (trim_end lt vsupply - 0.1) & (pre_end lt 0.1)
  wrdata startup_fast.txt v(vdd) v(xdut.xopen.vbp) v(outp) v(outn)
else
  echo "final state wrong after the 100 ns ramp: output common mode $&vcm_end V, vtrim $&trim_end V, pre $&pre_end V"
end

* 1 us ramp, enable high from its own supply
alterparam ramp=1u
alterparam en_start=1
reset
tran 1n 10u 0 5n
meas tran outp_end avg v(outp) from=9.8u to=10u
meas tran outn_end avg v(outn) from=9.8u to=10u
meas tran trim_end avg v(xdut.vtrim) from=9.8u to=10u
meas tran pre_end max v(xdut.xopen.pre) from=9.8u to=10u
let vcm_end = (outp_end + outn_end) / 2
if (vcm_end ge 0.7) & (vcm_end le 0.9) & (trim_end gt 0.1) & (trim_end lt vsupply - 0.1) & (pre_end lt 0.1)
  wrdata startup_slow.txt v(vdd) v(xdut.xopen.vbp) v(outp) v(outn)
else
  echo "final state wrong after the 1 us ramp: output common mode $&vcm_end V, vtrim $&trim_end V, pre $&pre_end V"
end

* 10 us ramp, enable tied to the supply
* the run ends 9 us after the ramp because pre is held up to 8.5 us after the supply is good
alterparam ramp=10u
alterparam en_start=0
reset
tran 2n 19u 0 10n
meas tran outp_end avg v(outp) from=18.8u to=19u
meas tran outn_end avg v(outn) from=18.8u to=19u
meas tran trim_end avg v(xdut.vtrim) from=18.8u to=19u
meas tran pre_end max v(xdut.xopen.pre) from=18.8u to=19u
let vcm_end = (outp_end + outn_end) / 2
if (vcm_end ge 0.7) & (vcm_end le 0.9) & (trim_end gt 0.1) & (trim_end lt vsupply - 0.1) & (pre_end lt 0.1)
  wrdata startup_10us.txt v(vdd) v(xdut.xopen.vbp) v(outp) v(outn)
else
  echo "final state wrong after the 10 us ramp: output common mode $&vcm_end V, vtrim $&trim_end V, pre $&pre_end V"
end
.endc
.end
