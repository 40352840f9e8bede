Bomrell duty-cycle corrector: trim search and duty at the serializer clock pin

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/bias.sp
.include analog/outbuf.sp
.include analog/dcc.sp
.param vdd=1.2
.option method=trap klu

* CORE 2 TAP
* Peak swing a side at the lock code on the extracted core (tuning runs at tt,
* ss and ff), chosen here by the corner's supply. The tap's DC level is vt's.
* A corner that sets tapswing as a parameter overrides this rule, because
* signoff places its parameters after the deck's own. The crossings do that.
.param tapswing={vdd < 1.17 ? 0.697 : (vdd > 1.23 ? 0.755 : 0.725)}
.param tapdc=0.56
.param tapohms=109                              $ one side of the tank, measured at tt

* SUPPLIES
* The buffer and the corrector have their own sources, so that each one's power
* is read apart from the bias and the bench's drivers.
VBUF vbuf 0 {vdd}
VDCC vdcc 0 {vdd}
VAUX vaux 0 {vdd}

* BIAS
IREF vaux iref 50u
XBIAS vaux 0 iref vbn vbp 0 bias  ; settle switch open

* TAP SOURCE
VTP tp 0 sin({tapdc} {tapswing} 4e9)
VTN tn 0 sin({tapdc} {-tapswing} 4e9)
RTP tp inp {tapohms}
RTN tn inn {tapohms}

* BUFFER AND CORRECTOR
XBUF vbuf 0 vbn inp inn bufout outbuf
XDCC vdcc 0 vbn bufout trim0 trim1 trim2 trim3 trim4 trim5 ser_clk duty_hi dcc

* TRIM DRIVERS
* The search alters these levels while the transient is stopped, and the kit
* buffers give the pins the edges of a logic output.
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 0
VC4 code4 0 0
VC5 code5 0 {vdd}
XB0 trim0 code0 vaux 0 sg13g2_buf_1
XB1 trim1 code1 vaux 0 sg13g2_buf_1
XB2 trim2 code2 vaux 0 sg13g2_buf_1
XB3 trim3 code3 vaux 0 sg13g2_buf_1
XB4 trim4 code4 vaux 0 sg13g2_buf_1
XB5 trim5 code5 vaux 0 sg13g2_buf_1
CW0 trim0 0 5f                                  $ wire-load estimate
CW1 trim1 0 5f                                  $ wire-load estimate
CW2 trim2 0 5f                                  $ wire-load estimate
CW3 trim3 0 5f                                  $ wire-load estimate
CW4 trim4 0 5f                                  $ wire-load estimate
CW5 trim5 0 5f                                  $ wire-load estimate

* DETECTOR OUTPUT
XSYNC duty_hi_b duty_hi vaux 0 sg13g2_inv_1     $ stands for the synchroniser's first flop
CWHI duty_hi 0 5f                               $ wire-load estimate

* SERIALIZER CLOCK PIN
CPIN ser_clk 0 50f                              $ pin wire
XPIN ser ser_clk vaux 0 sg13g2_inv_8
CSER ser 0 20f                                  $ the serializer's clock net

* The filters start at half the supply, where they end after the trim, so the
* first wait need not cover their charging from the operating point.
.ic v(xdcc.fs1)={vdd/2} v(xdcc.fs2)={vdd/2} v(xdcc.fr1)={vdd/2} v(xdcc.fr2)={vdd/2}

.save v(ser_clk) v(duty_hi) i(vbuf) i(vdcc) v(xdcc.fs2) v(xdcc.fr2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdcc[dc]
let mid = supply / 2

* SCHEDULE
* The wait is five time constants of the detector's filters (2.3 ns, the sum
* of their RC products) and a little for the comparator. The duty is read over
* the last 4 ns, 16 cycles, of the wait at the final code.
let wait = 12n
let window = 4n
let stop = 7 * wait

* SEARCH
* Bit 5 is set from the start. Each bit is read a wait after it was set and
* cleared when duty_hi says the duty is above 50%, then the next bit is set.
let code = 32
let bit = 5
let at = wait
echo "supply = $&supply" > dcc_search.txt
let from = wait - window
echo "untrimmed_from = $&from" >> dcc_search.txt
echo "untrimmed_to = $&at" >> dcc_search.txt
stop when time > $&at
tran 5p $&stop 0 5p
while bit >= 0
  let last = length(time) - 1
  let high = v(duty_hi)[last] gt mid
  let now = time[last]
  echo "bit $&bit at $&now high $&high code $&code" >> dcc_search.txt
  if high
    let code = code - 2 ^ bit
  end
  if bit > 0
    let code = code + 2 ^ (bit - 1)
  end
  let level = supply * (floor(code) % 2)
  alter vc0 dc = $&level
  let level = supply * (floor(code / 2) % 2)
  alter vc1 dc = $&level
  let level = supply * (floor(code / 4) % 2)
  alter vc2 dc = $&level
  let level = supply * (floor(code / 8) % 2)
  alter vc3 dc = $&level
  let level = supply * (floor(code / 16) % 2)
  alter vc4 dc = $&level
  let level = supply * (floor(code / 32) % 2)
  alter vc5 dc = $&level
  let at = at + wait
  delete all
  if bit > 0
    stop when time > $&at
  end
  resume
  let bit = bit - 1
end

* FIGURES
let last = length(time) - 1
let high = v(duty_hi)[last] gt mid
let to = time[last]
let from = to - window
let bufcurrent = 1
let dcccurrent = 1
meas tran bufcurrent avg i(vbuf) from=$&from to=$&to
meas tran dcccurrent avg i(vdcc) from=$&from to=$&to
echo "trimmed_from = $&from" >> dcc_search.txt
echo "trimmed_to = $&to" >> dcc_search.txt
wrdata dcc_pin.txt v(ser_clk)
if (bufcurrent ge 0) | (dcccurrent ge 0)
  echo "dcc: FAILED, no supply current in the window"
  quit 1
end
let dccpower = -1e3 * dcccurrent * supply
let bufpower = -1e3 * bufcurrent * supply
let tapsource = @vtp[sin]
let swing = tapsource[1]
echo "trim_code = $&code"
echo "end_decision = $&high"
echo "dcc_power_mw = $&dccpower"
echo "buffer_power_mw = $&bufpower"
echo "tap_swing_v = $&swing"
.endc
.end
