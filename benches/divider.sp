Bomrell multi-modulus divider stepped through every modulus at 1.05 times the DCO's highest frequency

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/mmd_dff.sp
.include analog/mmd_cmos23.sp
.include analog/mmd_tspc23.sp
.include analog/mmd_cml23.sp
.include analog/mmd.sp

.param vdd=1.2
* benches/divider.py sets the drive from a DCO run at the corner; these are
* the values at tt
.param fin=4.53e9
.param swing=0.80
.param tapdc=0.56
.param rsrc=109
.param trelease=5n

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
* rst is high from the start and falls at trelease, through a kit inverter.
* The chain runs for 5 ns first, so that the modulus registers load.
VRST rstin 0 pulse(0 {vdd} {trelease} 20p 20p 1 2)
XRST rst rstin vdda 0 sg13g2_inv_1

* MODULUS WORD
* The control block sets the word's sources on div_clk's rising edges, as
* the logic would on the reference edge next to them. Each bit reaches its
* pin through a kit buffer. The word starts at 32.
VW0 w0 0 0
VW1 w1 0 0
VW2 w2 0 0
VW3 w3 0 0
VW4 w4 0 0
VW5 w5 0 {vdd}
XB0 m0 w0 vdda 0 sg13g2_buf_1
XB1 m1 w1 vdda 0 sg13g2_buf_1
XB2 m2 w2 vdda 0 sg13g2_buf_1
XB3 m3 w3 vdda 0 sg13g2_buf_1
XB4 m4 w4 vdda 0 sg13g2_buf_1
XB5 m5 w5 vdda 0 sg13g2_buf_1

* CHAIN
XMMD vddc 0 vbn inp inn rst m0 m1 m2 m3 m4 m5 div_clk mmd

* TDC STOP LOAD
XLOAD1 stop1 div_clk vdda 0 sg13g2_inv_2
XLOAD2 stop2 div_clk vdda 0 sg13g2_inv_2
CWIRE div_clk 0 20f
CSTOP1 stop1 0 5f
CSTOP2 stop2 0 5f

.option method=trap
.csparam drive={fin}
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MODULUS PATTERN
* Two cycles at 32 after the release, then every modulus from 28 to 36 and
* 31 and 32 alternating. div_clk rising edge k sets word k, which governs
* the period from edge k + 2 to edge k + 3, so the last three words only
* hold the run's end.
compose pattern values 32 32 28 29 30 31 32 33 34 35 36 31 32 31 32 32 32
let count = length(pattern)
let cycles = 0
let k = 0
repeat $&count
  let cycles = cycles + pattern[k]
  let k = k + 1
end
let stop_time = (cycles + 40)/drive + 10e-9

* RUN
* The run stops on each div_clk rising edge and the sources take the next word.
let half = supply/2
stop when time > 5e-9
tran 4p $&stop_time 0 4p
let k = 0
repeat $&count
  delete all
  stop when v(div_clk) < $&half
  resume
  delete all
  stop when v(div_clk) > $&half
  resume
  let word = pattern[k]
  let b5 = floor(word/32)
  let b4 = floor(word/16) - 2*floor(word/32)
  let b3 = floor(word/8) - 2*floor(word/16)
  let b2 = floor(word/4) - 2*floor(word/8)
  let b1 = floor(word/2) - 2*floor(word/4)
  let b0 = word - 2*floor(word/2)
  let level = b0*supply
  alter vw0 dc = $&level
  let level = b1*supply
  alter vw1 dc = $&level
  let level = b2*supply
  alter vw2 dc = $&level
  let level = b3*supply
  alter vw3 dc = $&level
  let level = b4*supply
  alter vw4 dc = $&level
  let level = b5*supply
  alter vw5 dc = $&level
  let k = k + 1
end
delete all
resume

* RECORD
* divider.py counts the periods from these columns; the chain's current is
* averaged here over the first two periods, both at 32.
let drive_diff = v(inp) - v(inn)
wrdata divider_edges.txt drive_diff v(div_clk) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5)
let first = -1
let third = -1
meas tran first when v(div_clk)=$&half rise=1 from=5n
meas tran third when v(div_clk)=$&half rise=3 from=5n
if first > 0 and third > first
  let pchain = -v(vddc)*i(vchain)
  meas tran pavg avg pchain from=$&first to=$&third
  let power_mw = pavg*1e3
  echo "power_mw = $&power_mw"
end
meas tran pin_swing pp v(inp) from=5n to=10n
let pin_swing_v = pin_swing/2
echo "pin_swing_v = $&pin_swing_v"
echo "divider_done = 1"
.endc
.end
