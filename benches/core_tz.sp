durmast-tia core_tz: transimpedance at 100 MHz of the receiver around the drawn core
.include benches/fixture.inc
.include cells/bias.spice
.include cells/startup.spice
.include cells/ocl.spice

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn)

* the ac operating point must be the powered-on state
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
set vcm_dc = "$&vcm_dc"
op
let vcm_op = (v(outp) + v(outn)) / 2
if abs(vcm_op - $vcm_dc) gt 5e-3
  echo "operating point differs from the powered-on state: $&vcm_op V against $vcm_dc V, no figures"
  quit
end

ac dec 20 10meg 1g
let zt = db(v(outp) - v(outn))
meas ac tz find zt at=100meg
echo "tz_dbohm = $&tz"
echo "vcm_v = $vcm_dc"
.endc
.end
