Bomrell TDC threshold sweep

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include analog/tdc.sp

.param vdd=1.2
.param period=1.5n width=700p step=0.5p first=-40p
.csparam period={period}
.csparam count=161
.option method=trap
* Keep trtol at 1. At the default of 7 the latch decisions drift by up to 10 ps
* and the thresholds come out out of order.
.option trtol=1

* SUPPLIES
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}

* CLOCK EDGES
* The stop source runs one step slower than the start source, so e grows by
* one step every comparison. The high time is cut to 700 ps to keep the run
* short, which still gives every latch over 400 ps to resolve.
Vref ref_in 0 PULSE({vdd} 0 1n 30p 30p {width} {period})
Vdiv div_in 0 PULSE({vdd} 0 {1n+first} 30p 30p {width} {period+step})
Xref start ref_in vdd_aux 0 sg13g2_inv_2
Xdiv stop div_in vdd_aux 0 sg13g2_inv_2
Cstart start 0 3f  ; wire-load estimate
Cstop stop 0 3f  ; wire-load estimate

* DEVICE UNDER TEST
Xdut vdd_dut 0 start stop q0 q1 q2 q3 q4 q5 q6 q7 tdc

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
let stop_time = 1.5n + count * period
tran 100p $&stop_time 0 400p

* PIN TIMING
* e is taken at the TDC pins. The first and last comparisons fix its start and
* its increment. The measures go to /dev/null, since every printed name = value
* line is read as a figure.
let half = mean(v(vdd_dut)) / 2
let last = count
meas tran start_first when v(start)=$&half rise=1 > /dev/null
meas tran stop_first when v(stop)=$&half rise=1 > /dev/null
meas tran start_last when v(start)=$&half rise=$&last > /dev/null
meas tran stop_last when v(stop)=$&half rise=$&last > /dev/null
let e_first = stop_first - start_first
let e_step = (stop_last - start_last - e_first) / (count - 1)
meas tran supply avg i(vdut) from=1n to=$&stop_last > /dev/null
let power = -supply * 2 * half * period / 8n

* SAMPLED OUTPUTS
* Each comparison is read 1.4 ns after its start edge, just ahead of the next.
* linearize opens a new plot, so the scalars are carried over in a variable.
set carried = ( $&half $&e_first $&e_step $&power )
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let grid = time[1] - time[0]
let half = $carried[1]
let e_first = $carried[2]
let e_step = $carried[3]
let power = $carried[4]
let ones = vector(count) * 0
let zeros = vector(8) * 0
let flips = vector(8) * 0
let bit = 0
foreach output v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  let level = $output
  let k = 0
  let previous = 0
  while k lt count
    let index = floor((1n + k * period + 1.4n) / grid + 0.5)
    let high = level[index] gt half
    let ones[k] = ones[k] + high
    let zeros[bit] = zeros[bit] + 1 - high
    if (k gt 0) and (high ne previous)
      let flips[bit] = flips[bit] + 1
    end
    let previous = high
    let k = k + 1
  end
  let bit = bit + 1
end

* THRESHOLDS
* A threshold sits between the last comparison that reads 0 and the first that
* reads 1. One missing or blurred over more than one flip pair is reported as
* failed, and so is the step.
let theta = vector(8) * 0
let found = 1
let bit = 0
while bit lt 8
  let n0 = zeros[bit]
  let theta[bit] = (e_first + (n0 - 0.5) * e_step) * 1e12
  let value = theta[bit]
  set name = $&bit
  if (n0 eq 0) or (n0 eq count) or (flips[bit] gt 3)
    echo "t{$name}_ps = failed"
    let found = 0
  else
    echo "t{$name}_ps = $&value"
  end
  let bit = bit + 1
end
let step = 0
let bit = 1
while bit lt 8
  let gap = theta[bit] - theta[bit - 1]
  if gap gt step
    let step = gap
  end
  let bit = bit + 1
end
let offset = theta[3]
if found
  echo "step_ps = $&step"
else
  echo "step_ps = failed"
end
if (zeros[3] eq 0) or (zeros[3] eq count) or (flips[3] gt 3)
  echo "offset_ps = failed"
else
  echo "offset_ps = $&offset"
end

* CODES NEXT TO LOCK
let minus = 0
let plus = 0
let k = 0
while k lt count
  if ones[k] eq 3
    let minus = minus + 1
  end
  if ones[k] eq 4
    let plus = plus + 1
  end
  let k = k + 1
end
let width_minus = minus * e_step * 1e12
let width_plus = plus * e_step * 1e12
echo "width_m1_ps = $&width_minus"
echo "width_p1_ps = $&width_plus"
let power_mw = power * 1e3
echo "power_mw = $&power_mw"
.endc
.end
