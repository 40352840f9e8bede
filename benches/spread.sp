Bomrell phase spread of the four DCO cores under mismatch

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
* The DCO has its own source, so the post script can check its current for drift.
VDD vdd 0 {vdd}
VDCO vdco 0 {vdd}

* BIAS
IREF vdd iref 50u
XBIAS vdd 0 iref vbn vbp 0 bias  ; settle switch open
* zero-current probe for the AC run that finds the bias pole
IPOLE 0 vbp DC 0 AC 1

* CODES
* Coarse 36 and fine 16 is the lock code at tt, the corner of the mismatch
* samples. Every pin is tied through 1 kohm as in the tuning bench.
Rc0 c0 0 1k
Rc1 c1 0 1k
Rc2 c2 vdd 1k
Rc3 c3 0 1k
Rc4 c4 0 1k
Rc5 c5 vdd 1k
Rf0 f0 vdd 1k
Rf1 f1 vdd 1k
Rf2 f2 vdd 1k
Rf3 f3 vdd 1k
Rf4 f4 vdd 1k
Rf5 f5 vdd 1k
Rf6 f6 vdd 1k
Rf7 f7 vdd 1k
Rf8 f8 vdd 1k
Rf9 f9 vdd 1k
Rf10 f10 vdd 1k
Rf11 f11 vdd 1k
Rf12 f12 vdd 1k
Rf13 f13 vdd 1k
Rf14 f14 vdd 1k
Rf15 f15 vdd 1k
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

* OSCILLATOR
* Cores 1 and 3 carry their dummy tap loads inside dco.
XDCO vdco 0 vbp c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 t0p t0n t2p t2n dco

* CORE 0 TAP INTO THE DIVIDER
* Only the first cell loads the tap, and it divides by 2 with mc low.
XCML vdd 0 vbn t0p t0n 0 clk2g mmd_cml23
XCLK2 clk2b clk2g vdd 0 sg13g2_inv_2       $ stands for the chain's clock inputs on clk2g
CCLK2 clk2g 0 5f                           $ wire-load estimate

* CORE 2 TAP INTO THE OUTPUT BUFFER
XBUF vdd 0 vbn t2p t2n ser_clk outbuf
XPIN pin_out ser_clk vdd 0 sg13g2_inv_8
CPIN ser_clk 0 50f                         $ pin wire
CSER pin_out 0 20f                         $ the serializer's clock net

* START-UP KICK
* a 60 ps current pulse across both taps in the polarity of the in-phase mode
IK0 t0n t0p PULSE(0 1m 20p 10p 10p 40p 1)
IK2 t2n t2p PULSE(0 1m 20p 10p 10p 40p 1)

.save v(xdco.d0p) v(xdco.d0n) v(xdco.d1p) v(xdco.d1n) v(xdco.d2p) v(xdco.d2n) v(xdco.d3p) v(xdco.d3n)
.save v(t0p) v(t0n) v(xdco.g1p) v(xdco.g1n) v(t2p) v(t2n) v(xdco.g3p) v(xdco.g3n)
.save i(vdco) v(vbp)

* 5 ps is 50 steps a cycle at 4 GHz. The post script reads the last 3 ns,
* after the same settling checks as the tuning bench's runs.
.tran 5p 16n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata spread_drains.txt v(xdco.d0p) v(xdco.d0n) v(xdco.d1p) v(xdco.d1n) v(xdco.d2p) v(xdco.d2n) v(xdco.d3p) v(xdco.d3n)
wrdata spread_gates.txt v(t0p) v(t0n) v(xdco.g1p) v(xdco.g1n) v(t2p) v(t2n) v(xdco.g3p) v(xdco.g3n)
wrdata spread_supply.txt i(vdco) v(vbp)
ac dec 20 1e6 1e10
let zbias = mag(v(vbp))
wrdata spread_bias.txt zbias
.endc
.end
