.subckt dco vdd vss vbp c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 t0p t0n t2p t2n

* SUPPLY SOURCE
* 226 units of the bias block's PMOS mirror (8u/0.5u ng=2 at 50 uA), 12 mA into the four taps (tt);
* the drain-gate peak grows with frequency and reached 1.65 V at the top of the band at ff with 244 units
XMS vt vbp vdd vdd sg13_lv_pmos w=1808u l=0.5u ng=452

* TAP DECOUPLING
* 3.75 pF a tap keeps the second-harmonic tap ripple near 5 ohm
XCT0 vt vss cap_cmim w=50u l=50u
XCT1 vt vss cap_cmim w=50u l=50u
XCT2 vt vss cap_cmim w=50u l=50u
XCT3 vt vss cap_cmim w=50u l=50u
Cwvt vt vss 30f

* COILS
* corner i joins core i's p side to core i-1's n side
XL0 d0p d3n vt t0p g3n vg vss coil_pi
XL1 d1p d0n vt g1p t0n vg vss coil_pi
XL2 d2p d1n vt t2p g1n vg vss coil_pi
XL3 d3p d2n vt g3p t2n vg vss coil_pi

* GATE BIAS
* the gate coils return to vt through 160 ohm; the wanted mode carries no current here, while
* the common mode of the gate coils (near 24 GHz with the gates in antiphase to the drains) is damped
XRG vg vt vss rppd w=2u l=1u b=0
Cwvg vg vss 20f

* CORES AND BANKS
Xcore vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n t0p t0n g1p g1n t2p t2n g3p g3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dco_core
Xcoarse vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n c0 c1 c2 c3 c4 c5 dco_coarse

* DUMMY TAP LOADS
* the same input as a tap consumer: 30 fF MIM into 8 um of gate, self-biased by rppd
XCY1p g1p y1p cap_cmim w=4.5u l=4.5u
XRY1p y1p vt vss rppd w=0.5u l=20u b=0
XMY1p vss y1p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XCY1n g1n y1n cap_cmim w=4.5u l=4.5u
XRY1n y1n vt vss rppd w=0.5u l=20u b=0
XMY1n vss y1n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XCY3p g3p y3p cap_cmim w=4.5u l=4.5u
XRY3p y3p vt vss rppd w=0.5u l=20u b=0
XMY3p vss y3p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XCY3n g3n y3n cap_cmim w=4.5u l=4.5u
XRY3n y3n vt vss rppd w=0.5u l=20u b=0
XMY3n vss y3n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends dco
