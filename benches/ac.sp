durmast-tia ac: transimpedance, bandwidth, peaking and output common mode
.include benches/fixture.inc

vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ven en_drive 0 dc {vdd}
ipd 0 pdsrc dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(outp) v(outn) v(xdut.vtrim) i(vdd) v(xdut.xopen.xcore.vt) v(xdut.xopen.xcore.vr) v(xdut.xopen.dp) v(xdut.xopen.dn) v(xdut.xopen.xcore.xpost_tail)

* dc levels from power-on
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
meas tran trim_dc avg v(xdut.vtrim) from=1.8u to=2u
meas tran idd_dc avg i(vdd) from=1.8u to=2u
meas tran vdd_dc avg v(vdd) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
set vcm_dc = "$&vcm_dc"
set trim_dc = "$&trim_dc"
set idd_dc = "$&idd_dc"
set vdd_dc = "$&vdd_dc"

* the ac operating point must be the powered-on state
op
let vcm_op = (v(outp) + v(outn)) / 2
let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
let ok_trim = ($trim_dc gt 0.1) & ($trim_dc lt $vdd_dc - 0.1)
let ok_bias = (-$idd_dc gt 2e-3) & (-$idd_dc lt 20e-3)
let ok_op = abs(vcm_op - $vcm_dc) lt 5e-3
if ok_window & ok_trim & ok_bias & ok_op
  echo "operating point good: output common mode $vcm_dc V, vtrim $trim_dc V"
else
  echo "operating point wrong, no figures: output common mode $vcm_dc V (op $&vcm_op), vtrim $trim_dc V, supply current $idd_dc A"
  quit
end
let tail_op = v(xdut.xopen.xcore.xpost_tail)
set tail_op = "$&tail_op"

* from 1 khz, below the offset loop's high-pass corner
ac dec 50 1k 30g
let zt = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt
let ap = db(v(xdut.xopen.dp) - v(xdut.xopen.dn)) - db(v(xdut.xopen.xcore.vt) - v(xdut.xopen.xcore.vr))
meas ac tz find zt at=100meg
meas ac ap_db find ap at=100meg
meas ac bw when zt=tz-3 fall=1 from=100meg
meas ac top max zt from=100meg to=30g
let peak = top - tz
let bw_ghz = bw / 1e9
echo "tz_dbohm = $&tz"
echo "bw_ghz = $&bw_ghz"
echo "peak_db = $&peak"
echo "vcm_v = $vcm_dc"
echo "ap_db = $&ap_db"
echo "tail_v = $tail_op"

* high-pass corner, only where the response has risen through it
meas ac zt_low find zt at=1k
if zt_low lt tz - 3
  meas ac f_low when zt=tz-3 rise=1 from=1k to=100meg
  meas ac top_low max zt from=1k to=100meg
  let f_low_mhz = f_low / 1e6
  let peak_low_db = top_low - tz
  echo "f_low_mhz = $&f_low_mhz"
  echo "peak_low_db = $&peak_low_db"
else
  echo "no high-pass corner above 1 kHz: $&zt_low dBohm at 1 kHz"
end
.endc
.end
