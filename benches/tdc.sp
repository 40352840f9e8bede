Bomrell TDC thresholds by bisection of the phase error

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/tdc.sp
.include analog/bias.sp
.include analog/dtc.sp

.param vdd=1.2
.option method=trap
* Keep trtol at 1. At the default of 7 the latch decisions drift by up to 10 ps
* and the thresholds come out out of order.
.option trtol=1

* SUPPLIES
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vdtc vdd_dtc 0 {vdd}
Iref vdd_aux iref 50u
Xbias vdd_aux 0 iref vbn vbp 0 bias  ; settle switch open

* CLOCK EDGES
* Both sources start as two periods of 125 MHz for the power run. Every
* comparison after it is a fresh transient with one rising edge on each pin,
* and the control block moves the stop edge with alter.
Vref ref_in 0 PULSE(0 {vdd} 200p 30p 30p 3.97n 8n)
Vdiv div_in 0 PULSE({vdd} 0 200p 30p 30p 3.97n 8n)
Xdiv stop div_in vdd_aux 0 sg13g2_inv_2

* REFERENCE DRIVE
* ref is driven and loaded as ref_clk is in the loop's analog top (an inv_2,
* an inv_4, the logic's inv_1 and 3 fF of wire). Behind one inv_2 the DTC at
* code 0 was 1.1 ps slower, which left a threshold of the loop off the top's.
Xref_in ref_b ref_in vdd_aux 0 sg13g2_inv_2
Xref ref ref_b vdd_aux 0 sg13g2_inv_4
Xref_logic ref_logic_b ref vdd_aux 0 sg13g2_inv_1
Xref_logic2 ref_logic ref_logic_b vdd_aux 0 sg13g2_inv_1
Cref ref 0 3f  ; wire-load estimate
Cstart start 0 3f  ; wire-load estimate
Cstop stop 0 3f  ; wire-load estimate

* START SOURCE
* The DTC at the integer-mode code 0 drives the start line. Phase errors and
* thresholds are taken at its input (ref), as the loop sees ref_clk.
Xdtc vdd_dtc 0 vbn ref start 0 0 0 0 0 0 0 0 0 0 0 dtc

* DEVICE UNDER TEST
Xdut vdd_dut 0 start stop q0 q1 q2 q3 q4 q5 q6 q7 tdc

* OPERATING POINT GUESS
* Each transient starts from the operating point. Without a guess its first
* Newton pass fails and gmin stepping takes about 280 iterations, a sixth of a
* comparison. The guess is the state that stepping reached at tt (lines at
* rest, latches precharged, every q at 1). At ss stepping left four hold
* latches between their states, so the guess also fixes where they start.
.nodeset v(xdut.sb0)={vdd} v(xdut.st_0)=0 v(xdut.sm1)={vdd} v(xdut.st_1)=0 v(xdut.sm2)={vdd} v(xdut.st_2)=0
+ v(xdut.sm3)={vdd} v(xdut.st_3)=0 v(xdut.sm4)={vdd} v(xdut.st_4)=0 v(xdut.sm5)={vdd} v(xdut.st_5)=0
+ v(xdut.sm6)={vdd} v(xdut.st_6)=0 v(xdut.sm7)={vdd} v(xdut.st_7)=0 v(xdut.sm8)={vdd} v(xdut.st_8)=0
+ v(xdut.sm9)={vdd} v(xdut.st_9)=0 v(xdut.sm10)={vdd} v(xdut.st_10)=0 v(xdut.sm11)={vdd} v(xdut.st_11)=0
.nodeset v(xdut.fb0)={vdd} v(xdut.ft_0)=0 v(xdut.fm1)={vdd} v(xdut.ft_1)=0 v(xdut.fm2)={vdd} v(xdut.ft_2)=0
+ v(xdut.fm3)={vdd} v(xdut.ft_3)=0 v(xdut.fm4)={vdd} v(xdut.ft_4)=0 v(xdut.fm5)={vdd} v(xdut.ft_5)=0
+ v(xdut.fm6)={vdd} v(xdut.ft_6)=0 v(xdut.fm7)={vdd} v(xdut.ft_7)=0 v(xdut.fm8)={vdd} v(xdut.ft_8)=0
+ v(xdut.fm9)={vdd} v(xdut.ft_9)=0 v(xdut.fm10)={vdd} v(xdut.ft_10)=0
.nodeset v(xdut.tail0)={vdd} v(xdut.on0)={vdd} v(xdut.op0)={vdd} v(q0)={vdd} v(xdut.qn0)=0
+ v(xdut.tail1)={vdd} v(xdut.on1)={vdd} v(xdut.op1)={vdd} v(q1)={vdd} v(xdut.qn1)=0
+ v(xdut.tail2)={vdd} v(xdut.on2)={vdd} v(xdut.op2)={vdd} v(q2)={vdd} v(xdut.qn2)=0
+ v(xdut.tail3)={vdd} v(xdut.on3)={vdd} v(xdut.op3)={vdd} v(q3)={vdd} v(xdut.qn3)=0
+ v(xdut.tail4)={vdd} v(xdut.on4)={vdd} v(xdut.op4)={vdd} v(q4)={vdd} v(xdut.qn4)=0
+ v(xdut.tail5)={vdd} v(xdut.on5)={vdd} v(xdut.op5)={vdd} v(q5)={vdd} v(xdut.qn5)=0
+ v(xdut.tail6)={vdd} v(xdut.on6)={vdd} v(xdut.op6)={vdd} v(q6)={vdd} v(xdut.qn6)=0
+ v(xdut.tail7)={vdd} v(xdut.on7)={vdd} v(xdut.op7)={vdd} v(q7)={vdd} v(xdut.qn7)=0

* CAPTURE LOADS
* An inv_1 input is a little heavier than the D pin of sg13g2_dfrbp_1
Xld0 qn0 q0 vdd_aux 0 sg13g2_inv_1
Xld1 qn1 q1 vdd_aux 0 sg13g2_inv_1
Xld2 qn2 q2 vdd_aux 0 sg13g2_inv_1
Xld3 qn3 q3 vdd_aux 0 sg13g2_inv_1
Xld4 qn4 q4 vdd_aux 0 sg13g2_inv_1
Xld5 qn5 q5 vdd_aux 0 sg13g2_inv_1
Xld6 qn6 q6 vdd_aux 0 sg13g2_inv_1
Xld7 qn7 q7 vdd_aux 0 sg13g2_inv_1
Cq0 q0 0 5f  ; wire-load estimate
Cq1 q1 0 5f  ; wire-load estimate
Cq2 q2 0 5f  ; wire-load estimate
Cq3 q3 0 5f  ; wire-load estimate
Cq4 q4 0 5f  ; wire-load estimate
Cq5 q5 0 5f  ; wire-load estimate
Cq6 q6 0 5f  ; wire-load estimate
Cq7 q7 0 5f  ; wire-load estimate

.control
* SETTINGS
* Every scalar lives in the const plot, since each transient opens a plot of
* its own and is destroyed once read.
setplot const
let lead = 200p
let run_time = 4.2n
let settle_time = 3.7n
let coarse_pitch = 8p
let coarse_bottom = -48p
let coarse_top = 64p
let resolution = 0.5p
let budget = 60
let errors = vector(budget) * 0
let offsets = vector(budget) * 0
let readings = vector(8 * budget) * 0
let low = vector(8) * 0
let high = vector(8) * 0
let alive = vector(8) * 0
let moving = vector(8 * budget) * 0
let runs = 0
let coarse_count = 0
* phase 0 at e = 0, 1 coarse down, 2 coarse up, 3 bisection
let phase = 0
let steps_down = 0
let steps_up = 0
let ones = 0
let top_seen = 0
let broken = 0
let power = 0
let supply = 0
let middle = 0
let dtc_delay = 0

* POWER RUN
* Two periods at e = 0, and the charge of the second one. The first brings
* the lines and the hold latches from the operating point to the state they
* keep from one reference cycle to the next.
tran 100p 16.2n 0 400p
if time[length(time) - 1] lt 16.2n - 1p
  destroy $curplot
  tran 100p 16.2n 0 5p
end
let vsup = v(vdd_dut)[0]
let half = vsup / 2
let cycle = 0
meas tran cycle integ i(vdut) from=8.2n to=16.2n > /dev/null
let power[0] = -vsup * cycle / 8n
let supply[0] = vsup
let middle[0] = half
let ref_edge = -1
let dtc_edge = -1
meas tran ref_edge when v(ref)=$&half rise=2 > /dev/null
meas tran dtc_edge when v(start)=$&half rise=2 > /dev/null
let dtc_delay[0] = dtc_edge - ref_edge
if (ref_edge lt 0) or (dtc_edge lt ref_edge)
  let broken = 1
end
destroy $curplot
setplot const
if power le 0
  let broken = 1
end

* The pins stay high to the end of every comparison. The logic captures q on
* the falling edge of ref_clk, so in the chip no falling edge comes before the
* read, and a falling edge inside the run would only cost time.
alter @vref[pulse] = [ 0 $&supply $&lead 30p 30p 8n 16n ]

* COMPARISONS
* The coarse pass starts at e = 0 and steps by coarse_pitch, first down until
* every output reads 0, then up until every output reads 1, within the
* coarse_bottom to coarse_top grid. Each later comparison halves the widest
* open bracket of a threshold, and its eight outputs narrow every bracket that
* it falls in. The thresholds are kept in source delay, and the pin offset
* measured on every run is added at the end.
while runs lt budget
  if phase eq 0
    let shift = 0
  end
  if phase eq 1
    let steps_down = steps_down + 1
    let shift = -steps_down * coarse_pitch
  end
  if phase eq 2
    let steps_up = steps_up + 1
    let shift = steps_up * coarse_pitch
  end
  if phase eq 3
    let widest = 0
    let pick = -1
    let bit = 0
    while bit lt 8
      let width = high[bit] - low[bit]
      if alive[bit] and (width gt resolution) and (width gt widest)
        let widest = width
        let pick = bit
      end
      let bit = bit + 1
    end
    if pick lt 0
      break
    end
    let shift = (low[pick] + high[pick]) / 2
  end
  let delay = lead + dtc_delay + shift
  alter @vdiv[pulse] = [ $&supply 0 $&delay 30p 30p 8n 16n ]

  * The step limit of 50 ps avoids a stop ("Timestep too small" at xdut.sb0)
  * seen with 400 ps. A run that still stops early is run again with 5 ps, and
  * a second stop voids the deck.
  tran 100p $&run_time 0 50p
  if time[length(time) - 1] lt run_time - 1p
    destroy $curplot
    tran 100p $&run_time 0 5p
    if time[length(time) - 1] lt run_time - 1p
      let broken[0] = 1
    end
  end
  let start_edge = -1
  let stop_edge = -1
  meas tran start_edge when v(ref)=$&middle rise=1 > /dev/null
  meas tran stop_edge when v(stop)=$&middle rise=1 > /dev/null
  let last = length(time) - 1
  let level = vector(8) * 0
  let level[0] = v(q0)[last]
  let level[1] = v(q1)[last]
  let level[2] = v(q2)[last]
  let level[3] = v(q3)[last]
  let level[4] = v(q4)[last]
  let level[5] = v(q5)[last]
  let level[6] = v(q6)[last]
  let level[7] = v(q7)[last]

  * The outputs are read 4 ns after the start edge, where the logic captures
  * them. Near a threshold the sense amplifier can take over 1 ns to resolve,
  * so every output is also read 500 ps earlier, and a change in between is
  * kept and sized at the end.
  let early = vector(8) * 0
  foreach bit 0 1 2 3 4 5 6 7
    let before = -10
    meas tran before find v(q$bit) at=$&settle_time > /dev/null
    let early[$bit] = before
  end
  if (start_edge lt 0) or (stop_edge lt 0)
    let broken[0] = 1
  end
  let offsets[runs] = stop_edge - start_edge - shift
  let errors[runs] = shift
  let bit = 0
  while bit lt 8
    let high_level = level[bit] gt middle
    let readings[8 * runs + bit] = high_level
    if (early[bit] lt -5) or ((early[bit] gt middle) ne high_level)
      let moving[8 * runs + bit] = 1
    end
    if (phase eq 3) and alive[bit] and (shift gt low[bit]) and (shift lt high[bit])
      if high_level
        let high[bit] = shift
      else
        let low[bit] = shift
      end
    end
    let bit = bit + 1
  end
  destroy $curplot
  setplot const
  let ones = 0
  let bit = 0
  while bit lt 8
    let ones = ones + readings[8 * runs + bit]
    let bit = bit + 1
  end
  let runs = runs + 1

  * coarse pass
  if phase eq 2
    if (ones eq 8) or (shift gt coarse_top - 1p)
      let phase = 3
    end
  end
  if phase eq 1
    if (ones eq 0) or (shift lt coarse_bottom + 1p)
      let phase = 2 + top_seen
    end
  end
  if phase eq 0
    let phase = 1
    if ones eq 0
      let phase = 2
    end
    if ones eq 8
      let top_seen = 1
    end
  end

  * brackets from the coarse pass
  if (phase eq 3) and (coarse_count eq 0)
    let coarse_count = runs
    let bit = 0
    while bit lt 8
      let low[bit] = coarse_bottom - coarse_pitch
      let high[bit] = coarse_top + coarse_pitch
      let zero = 0
      let one = 0
      let k = 0
      while k lt coarse_count
        if readings[8 * k + bit] gt 0
          let one = 1
          if errors[k] lt high[bit]
            let high[bit] = errors[k]
          end
        else
          let zero = 1
          if errors[k] gt low[bit]
            let low[bit] = errors[k]
          end
        end
        let k = k + 1
      end
      let alive[bit] = zero * one * (high[bit] gt low[bit])
      let bit = bit + 1
    end
  end
end

* THRESHOLDS
* A threshold sits in the middle of its last bracket. It is failed if it was
* never crossed, if its bracket is still wider than the resolution, or if a
* reading disagrees with it by more than one bisection step, or more than once.
let pin = mean(offsets[0,runs - 1])
let theta = vector(8) * 0
let found = 1 - broken
let bit = 0
while bit lt 8
  let theta[bit] = ((low[bit] + high[bit]) / 2 + pin) * 1e12
  let value = theta[bit]
  let wrong = 0
  let far = 0
  let k = 0
  while k lt runs
    let r = readings[8 * k + bit]
    if ((errors[k] lt low[bit]) and r) or ((errors[k] gt high[bit]) and (r eq 0))
      let wrong = wrong + 1
      if (errors[k] lt low[bit] - 1p) or (errors[k] gt high[bit] + 1p)
        let far = 1
      end
    end
    let k = k + 1
  end
  set name = $&bit
  let bracket = (high[bit] - low[bit]) * 1e12
  echo "threshold $name: bracket $&bracket ps, $&wrong readings against it"
  if (alive[bit] eq 0) or (high[bit] - low[bit] gt resolution) or (wrong gt 1) or far or broken
    echo "t{$name}_ps = failed"
    let found = 0
  else
    echo "t{$name}_ps = $&value"
  end
  let bit = bit + 1
end

* SLOW DECISIONS
* The widest distance from its threshold at which an output was still moving
* 3.5 ns after the start edge.
let slow = 0
let k = 0
while k lt runs
  let bit = 0
  while bit lt 8
    if moving[8 * k + bit]
      let distance = abs((errors[k] + pin) * 1e12 - theta[bit])
      if distance gt slow
        let slow = distance
      end
    end
    let bit = bit + 1
  end
  let k = k + 1
end

* STEP
* The step is the largest gap between adjacent thresholds, and thresholds out
* of order fail it.
let step = 0
let bit = 1
while bit lt 8
  let gap = theta[bit] - theta[bit - 1]
  if gap le 0
    let found = 0
  end
  if gap gt step
    let step = gap
  end
  let bit = bit + 1
end
let offset = theta[3]
let width_minus = theta[3] - theta[2]
let width_plus = theta[4] - theta[3]
if found
  echo "step_ps = $&step"
  echo "offset_ps = $&offset"
  echo "width_m1_ps = $&width_minus"
  echo "width_p1_ps = $&width_plus"
else
  echo "step_ps = failed"
  echo "offset_ps = failed"
  echo "width_m1_ps = failed"
  echo "width_p1_ps = failed"
end
let power_mw = power * 1e3
if broken
  echo "power_mw = failed"
else
  echo "power_mw = $&power_mw"
end
if broken
  echo "slow_ps = failed"
else
  echo "slow_ps = $&slow"
end
echo "comparisons = $&runs"
let dtc_ps = dtc_delay * 1e12
if broken
  echo "dtc_delay_ps = failed"
else
  echo "dtc_delay_ps = $&dtc_ps"
end
.endc
.end
