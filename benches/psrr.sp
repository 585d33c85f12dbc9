durmast-tia psrr: 10 mV supply ripple referred to the input
.include benches/fixture.inc

vsupply vdd_dc 0 dc {vdd} pwl(0 0 100n {vdd})
vripple vdd vdd_dc dc 0 ac 10m
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0 ac 0

.csparam vsupply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn) v(xdut.vtrim) i(vsupply)

* dc levels from power-on
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(xdut.vtrim) from=1.8u to=2u
meas tran idd_dc avg i(vsupply) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
let offset = (outp_dc - outn_dc) * 1e3
set vcm_dc = "$&vcm_dc"
set trim_dc = "$&trim_dc"
set idd_dc = "$&idd_dc"
set offset = "$&offset"

op
let vcm_op = (v(outp) + v(outn)) / 2
let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt vsupply - 0.1)
let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
let ok_op = abs(vcm_op - $vcm_dc) lt 5e-3
if ok_window & ok_trim & ok_bias & ok_op
  echo "operating point good: output common mode $vcm_dc V, vtrim $trim_dc V"
else
  echo "operating point wrong, no figures: output common mode $vcm_dc V (op $&vcm_op), vtrim $trim_dc V, supply current $idd_dc A"
  quit
end

* ripple to the output, then the transimpedance on the same grid
ac dec 20 1meg 1.2g
let ripple = mag(v(outp) - v(outn))
set ripple_plot = "$curplot"
alter @vripple[acmag]=0
alter @ipd[acmag]=1
ac dec 20 1meg 1.2g
let zt = mag(v(outp) - v(outn))
let referred = {$ripple_plot}.ripple / zt
meas ac zt_100m find zt at=100meg
meas ac worst max referred from=1meg to=1g
meas ac at_1m find referred at=1meg
meas ac at_1g find referred at=1g
let in_ua = worst * 1e6
let in_1m_ua = at_1m * 1e6
let in_1g_ua = at_1g * 1e6
let offset_ua = $offset * 1e-3 / zt_100m * 1e6
echo "in_ua_pk = $&in_ua"
echo "in_1mhz_ua = $&in_1m_ua"
echo "in_1ghz_ua = $&in_1g_ua"
echo "offset_mv = $offset"
echo "offset_ua = $&offset_ua"
echo "vcm_v = $vcm_dc"

let referred_ua = referred * 1e6
set wr_singlescale
set wr_vecnames
wrdata psrr.txt referred_ua
.endc
.end
