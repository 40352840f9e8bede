Outbuf bench: a 4 GHz DCO tap into the serializer clock pin

.param vdd=1.2
.param freq=4e9 amp=0.3 tapdc=0.6
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/outbuf.sp
.temp 27
.option method=trap

* SUPPLIES
* The buffer has its own source, so power_mw covers it and the pin load alone.
VBUF vdd 0 {vdd}
VAUX vaux 0 {vdd}

* BIAS
IREF vaux iref 50u
XBIAS vaux 0 iref vbn vbp bias

* TAP
* core 2 tap, 100 ohm per side
VTAPP tapp 0 sin({tapdc} {amp} {freq} 0 0 0)
VTAPN tapn 0 sin({tapdc} {amp} {freq} 0 0 180)
RTAPP tapp inp 100
RTAPN tapn inn 100

XDUT vdd 0 vbn inp inn out outbuf

* SERIALIZER CLOCK PIN
CPIN out 0 50f                                  $ pin wire
XPIN ser out vaux 0 sg13g2_inv_8
CSER ser 0 20f                                  $ the serializer's clock net

.control
set num_threads=1
* 5 ps is 50 steps a cycle at 4 GHz
tran 5p 11n 0 5p
let supply = v(vdd)[0]
let mid = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* EDGES
* Eight cycles after 8 ns. A fall that comes first pairs with the previous
* rise, so the mean high time is taken modulo the period. Every edge starts
* at -1 because a failed meas leaves its old value behind.
let settle = 8n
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
