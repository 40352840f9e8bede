Bomrell loop logic in d_cosim, smoke test at 125 MHz

* The .model line of the compiled logic comes from make cosim, which writes
* the absolute path of the .vvp file into it.
.include ../build/cosim/bomrell_cosim.mod

.param vdd=1.2

* SOURCES
* Clocks through 50 ohm into a 20 fF pin load. The 50 ps edges are placed
* 25 ps early, so the bridge's mid-rail crossing falls on 4 ns + k * 8 ns
* for ref_clk and 1 ns + k * 8 ns for div_clk.
vvdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 3.975n 50p 50p 3.95n 8n)
rref ref_src ref_clk 50
cref ref_clk 0 20f
vdiv div_src 0 pulse(0 {vdd} 0.975n 50p 50p 3.95n 8n)
rdiv div_src div_clk 50
cdiv div_clk 0 20f
vrst rst_n 0 pwl(0 0 49.975n 0 50.025n {vdd})

* ANALOG TO DIGITAL
* tdc_q is held at 8'hFF (code +9), so the loop stays in acquire.
aref [div_clk rst_n ref_clk vdd vdd vdd vdd vdd vdd vdd vdd]
+ [d_div_clk d_rst_n d_ref_clk q7 q6 q5 q4 q3 q2 q1 q0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* The first pin of a d_cosim vector is the most significant bit of the port.
acosim [d_div_clk d_rst_n d_ref_clk q7 q6 q5 q4 q3 q2 q1 q0] [f31 f30 f29 f28 f27 f26 f25 f24
+ f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 s31 s30 s29
+ s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3
+ s2 s1 s0 t7 t6 t5 t4 t3 t2 t1 t0] bomrell_cosim

* DIGITAL TO ANALOG
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
afine [f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8
+ f7 f6 f5 f4 f3 f2 f1 f0] [fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog
ainteg [s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] [integ17 integ16 integ15
+ integ14 integ13 integ12 integ11 integ10 integ9 integ8 integ7 integ6 integ5 integ4 integ3 integ2
+ integ1 integ0] to_analog
acoarse [s23 s22 s21 s20 s19 s18] [coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] to_analog
alock [s31 s30 s29] [lock div_rst track] to_analog
astate [t7 t6 t3 t2 t1 t0] [cal_fail loop_enable state3 state2 state1 state0] to_analog

* Fine count and integrator (LSB of the 12-bit fraction), rebuilt from the bridged bits.
bfine fine_count 0 v = ( v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6)
+ + v(fine7) + v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) +
+ v(fine15) + v(fine16) + v(fine17) + v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) +
+ v(fine23) + v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29) + v(fine30) +
+ v(fine31)) / {vdd}
binteg integ_lsb 0 v = ( v(integ0)*1 + v(integ1)*2 + v(integ2)*4 + v(integ3)*8 + v(integ4)*16 +
+ v(integ5)*32 + v(integ6)*64 + v(integ7)*128 + v(integ8)*256 + v(integ9)*512 + v(integ10)*1024 +
+ v(integ11)*2048 + v(integ12)*4096 + v(integ13)*8192 + v(integ14)*16384 + v(integ15)*32768 +
+ v(integ16)*65536 + v(integ17)*131072) / {vdd}
bcoarse coarse_code 0 v = ( v(coarse0)*1 + v(coarse1)*2 + v(coarse2)*4 + v(coarse3)*8 +
+ v(coarse4)*16 + v(coarse5)*32) / {vdd}
bstate state_code 0 v = ( v(state0)*1 + v(state1)*2 + v(state2)*4 + v(state3)*8) / {vdd}
rstate state_code 0 1meg
rfine fine_count 0 1meg
rinteg integ_lsb 0 1meg
rcoarse coarse_code 0 1meg

.control
set num_threads=1
tran 0.1n 6.1u
* The wrapper leaves reset in manual mode with a 256-cycle bias wait. The
* loop enable rises on the 265th rising edge after rst_n (2164 ns) and the
* integrator takes 144 LSB a cycle from 2172 ns, clamped at 32 units. The
* fine counts are the Icarus testbench's values at the same instants.
let want4 = 65536 + 144 * 229
let want5 = 65536 + 144 * 354
let want6 = 131072
meas tran integ4 find v(integ_lsb) at=4u
meas tran integ5 find v(integ_lsb) at=5u
meas tran integ6 find v(integ_lsb) at=6u
meas tran fine4 find v(fine_count) at=4u
meas tran fine5 find v(fine_count) at=5u
meas tran fine6 find v(fine_count) at=6u
meas tran coarse6 find v(coarse_code) at=6u
meas tran state1 find v(state_code) at=1u
meas tran state6 find v(state_code) at=6u
meas tran divrst1 find v(div_rst) at=1u
meas tran enable_rise when v(loop_enable)={vdd/2} rise=1
meas tran divrst_fall when v(div_rst)={vdd/2} fall=1
let failures = 0
if abs(integ4 - want4) > 0.25
  let failures = failures + 1
end
if abs(integ5 - want5) > 0.25
  let failures = failures + 1
end
if abs(integ6 - want6) > 0.25
  let failures = failures + 1
end
if abs(fine4 - 26) > 0.01
  let failures = failures + 1
end
if abs(fine5 - 30) > 0.01
  let failures = failures + 1
end
if abs(fine6 - 32) > 0.01
  let failures = failures + 1
end
if abs(coarse6 - 32) > 0.01
  let failures = failures + 1
end
if abs(state1 - 1) > 0.01
  let failures = failures + 1
end
if abs(state6 - 4) > 0.01
  let failures = failures + 1
end
if abs(divrst1 - {vdd}) > 0.01
  let failures = failures + 1
end
if abs(enable_rise - 2164.0e-9) > 0.1e-9
  let failures = failures + 1
end
echo "cosim_smoke integrator LSB at 4, 5, 6 us: $&integ4 $&integ5 $&integ6"
echo "cosim_smoke expected:                     $&want4 $&want5 $&want6"
echo "cosim_smoke fine count at 4, 5, 6 us: $&fine4 $&fine5 $&fine6 (expected 26 30 32)"
echo "cosim_smoke state at 1 and 6 us: $&state1 $&state6 (expected 1 4), coarse $&coarse6"
echo "cosim_smoke loop enable at $&enable_rise s (expected 2.164e-06), div_rst falls at $&divrst_fall s"
echo "cosim_smoke failures=$&failures"
if failures > 0
  quit 1
end
.endc

.end
