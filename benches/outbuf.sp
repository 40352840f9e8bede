Outbuf bench: core 2 tap of the running DCO into the serializer clock pin

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/coil_pi.sp
.include analog/dco_core.sp
.include analog/dco_coarse.sp
.include analog/mmd_cml23.sp
.include analog/outbuf.sp
.include $ROOT/analog/dco.sp
.param vdd=1.2
.option method=trap

* SUPPLIES
* The buffer has its own source, so power_mw covers it and the pin load alone.
VBUF vdd 0 {vdd}
VAUX vaux 0 {vdd}
VDCO vdco 0 {vdd}

* BIAS
IREF vaux iref 50u
XBIAS vaux 0 iref vbn vbp 0 bias  ; settle switch open

* DCO
* coarse 36, fine 16 is the lock code at tt; it runs at 3.84 GHz at ss and
* 4.19 GHz at ff
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 vaux 1k
Rc3 c3 0 1k
Rc4 c4 0 1k
Rc5 c5 vaux 1k
Rf0 f0 vaux 1k
Rf1 f1 vaux 1k
Rf2 f2 vaux 1k
Rf3 f3 vaux 1k
Rf4 f4 vaux 1k
Rf5 f5 vaux 1k
Rf6 f6 vaux 1k
Rf7 f7 vaux 1k
Rf8 f8 vaux 1k
Rf9 f9 vaux 1k
Rf10 f10 vaux 1k
Rf11 f11 vaux 1k
Rf12 f12 vaux 1k
Rf13 f13 vaux 1k
Rf14 f14 vaux 1k
Rf15 f15 vaux 1k
Rf16 f16 0 1k
Rf17 f17 0 1k
Rf18 f18 0 1k
Rf19 f19 0 1k
Rf20 f20 0 1k
Rf21 f21 0 1k
Rf22 f22 0 1k
Rf23 f23 0 1k
Rf24 f24 0 1k
Rf25 f25 0 1k
Rf26 f26 0 1k
Rf27 f27 0 1k
Rf28 f28 0 1k
Rf29 f29 0 1k
Rf30 f30 0 1k
Rf31 f31 0 1k
XDCO vdco 0 vbp c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 t0p t0n inp inn dco

* START-UP KICK
* a 60 ps current pulse across both taps in the polarity of the in-phase mode
IK0 t0n t0p PULSE(0 1m 20p 10p 10p 40p 1)
IK2 inn inp PULSE(0 1m 20p 10p 10p 40p 1)

* CORE 0 TAP LOAD
XDIV vaux 0 vbn t0p t0n 0 divout mmd_cml23
XDIVLOAD 0 divout vaux 0 sg13g2_inv_2

XDUT vdd 0 vbn inp inn out outbuf

* SERIALIZER CLOCK PIN
CPIN out 0 50f                                  $ pin wire
XPIN ser out vaux 0 sg13g2_inv_8
CSER ser 0 20f                                  $ the serializer's clock net

.control
set num_threads=1
* 5 ps is 50 steps a cycle at 4 GHz
tran 5p 12.5n 0 5p
let supply = v(vdd)[0]
let mid = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* EDGES
* Eight cycles after 10 ns, five bias time constants after the DCO's swing has
* built up (doc/dco.md). A fall that comes first pairs with the previous
* rise, so the mean high time is taken modulo the period. Every edge starts
* at -1 because a failed meas leaves its old value behind.
let settle = 10n
let cycles = 8
let rises = vector(cycles + 1)
let falls = vector(cycles)
let risetimes = vector(cycles)
let falltimes = vector(cycles)
let failed = 0
let k = 1
while k <= cycles + 1
  let edge = -1
  meas tran edge when v(out)=$&mid rise=$&k td=$&settle
  let failed = failed + (edge lt 0)
  let rises[k - 1] = edge
  let k = k + 1
end
let k = 1
while k <= cycles
  let edge = -1
  meas tran edge when v(out)=$&mid fall=$&k td=$&settle
  let failed = failed + (edge lt 0)
  let falls[k - 1] = edge

  let start = -1
  let stop = -1
  meas tran start when v(out)=$&low rise=$&k td=$&settle
  meas tran stop when v(out)=$&high rise=1 td=$&start
  let failed = failed + (start lt 0) + (stop lt 0)
  let risetimes[k - 1] = stop - start

  let start = -1
  let stop = -1
  meas tran start when v(out)=$&high fall=$&k td=$&settle
  meas tran stop when v(out)=$&low fall=1 td=$&start
  let failed = failed + (start lt 0) + (stop lt 0)
  let falltimes[k - 1] = stop - start
  let k = k + 1
end

* FIGURES
let period = (rises[cycles] - rises[0]) / cycles
let hightime = mean(falls - rises[0, cycles - 1])
let hightime = hightime + period * (hightime lt 0)
let from = rises[0]
let to = rises[cycles]
let current = 1
meas tran current avg i(vbuf) from=$&from to=$&to
let failed = failed + (current ge 0)
let duty = 100 * hightime / period
let rise = 1e12 * mean(risetimes)
let fall = 1e12 * mean(falltimes)
let power = -1e3 * current * supply
let freq = 1e-9 / period
echo "outbuf: period $&freq GHz, $&failed failed measures"
if failed > 0
  echo "outbuf: FAILED, a measure found no edge or no current"
  quit 1
end
echo "duty_pct = $&duty"
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "power_mw = $&power"
.endc
.end
