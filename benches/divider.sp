Bomrell divider chain count at 1.05 times the DCO's highest frequency

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/cml_div2.sp
.include analog/tspc_div2.sp
.include analog/tspc_div8.sp

.param vdd=1.2
* benches/divider.py sets the drive from a DCO run at the corner; these are
* the values at tt
.param fin=4.53e9
.param swing=0.80
.param tapdc=0.56
.param rsrc=109
.param trelease=1n

* SUPPLIES
* The chain has its own supply, so power_mw leaves out the bias and the loads.
VCHAIN vddc 0 {vdd}
VAUX vdda 0 {vdd}

* BIAS
IREF vdda iref 50u
XBIAS vdda 0 iref vbn vbp 0 bias  ; settle switch open

* TAP DRIVE
* core 0's tap: its loaded swing and DC level, behind the tap's own source
* resistance; the pin then swings a few percent less than on the DCO
VTP tp 0 sin({tapdc} {swing} {fin} 0 0 0)
VTN tn 0 sin({tapdc} {swing} {fin} 0 0 180)
RTP tp inp {rsrc}
RTN tn inn {rsrc}

* RESET
* rst is high from the start and falls at trelease, through a kit inverter
VRST rstin 0 pulse(0 {vdd} {trelease} 20p 20p 1 2)
XRST rst rstin vdda 0 sg13g2_inv_1

* CHAIN
XCML vddc 0 vbn inp inn clk2 cml_div2
XDIV2 vddc 0 clk2 rst clk1 tspc_div2
XDIV8 vddc 0 clk1 rst div_clk tspc_div8

* TDC STOP LOAD
XLOAD1 stop1 div_clk vdda 0 sg13g2_inv_2
XLOAD2 stop2 div_clk vdda 0 sg13g2_inv_2
CWIRE div_clk 0 20f
CSTOP1 stop1 0 5f
CSTOP2 stop2 0 5f

.option method=trap
* 60 ns holds seven div_clk periods down to 4.2 GHz
.tran 4p 60n
.csparam drive={fin}

.control
set num_threads=1
run

* DIV_CLK PERIODS
* Rising edges 2 to 7 after release give five periods. A period off by more
* than half a cycle counts as an error. A missing edge fails its measure, which
* ngspice reports as an error, so the run is void.
let nominal = 32/drive
let errors = 0
let first = -1
meas tran first when v(div_clk)=0.6 rise=2 from=1n
let previous = first
let k = 0
let period_sum = 0
let good = 0
repeat 5
  let k = k + 1
  let edge = -1
  let index = k + 2
  meas tran edge when v(div_clk)=0.6 rise=$&index from=1n
  if previous > 0 and edge > previous
    let cycles = (edge - previous)/nominal*32
    if abs(cycles - 32) > 0.5
      let errors = errors + 1
    else
      let period_sum = period_sum + edge - previous
      let good = good + 1
    end
  else
    let errors = errors + 1
  end
  let previous = edge
end
echo "count_errors = $&errors"
meas tran pin_swing pp v(inp) from=5n to=10n
let pin_swing_v = pin_swing/2
echo "pin_swing_v = $&pin_swing_v"
if good > 0
  let period_ns = period_sum/good*1e9
  echo "period_ns = $&period_ns"
end

* CHAIN POWER
let pstart = first
let pstop = previous
if pstart > 0 and pstop > pstart
  let pchain = -v(vddc)*i(vchain)
  meas tran pavg avg pchain from=$&pstart to=$&pstop
  let power_mw = pavg*1e3
  echo "power_mw = $&power_mw"
end
.endc
.end
