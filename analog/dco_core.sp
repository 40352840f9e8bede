.subckt dco_core vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n g0p g0n g1p g1n g2p g2n g3p g3n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31

* CROSS-COUPLED PAIRS
* 24u: gm 10 mS a device at 1.5 mA (tt), gm*Rp = 4.5 with Rp 440 ohm differential, twice the start-up minimum
XM0p d0p g0n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM0n d0n g0p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM1p d1p g1n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM1n d1n g1p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM2p d2p g2n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM2n d2n g2p vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM3p d3p g3n vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XM3n d3n g3p vss vss sg13_lv_nmos w=24u l=0.13u ng=8

* COUPLING WIRES
* about 5 ohm, the optimum of the mode-rejection resistor for 0.35 nH trunk and 0.1 nH legs at 4 GHz
* (gate wires scaled by Lg/Ld)
* drawn at 0.5u, the least rppd length (Rppd.e), and widened to keep 4.9 and 17.4 ohm with the heads
XRD0 d0p d3n vss rppd w=40.5u l=0.5u b=0
XRD1 d1p d0n vss rppd w=40.5u l=0.5u b=0
XRD2 d2p d1n vss rppd w=40.5u l=0.5u b=0
XRD3 d3p d2n vss rppd w=40.5u l=0.5u b=0
XRG0 g0p g3n vss rppd w=11.5u l=0.5u b=0
XRG1 g1p g0n vss rppd w=11.5u l=0.5u b=0
XRG2 g2p g1n vss rppd w=11.5u l=0.5u b=0
XRG3 g3p g2n vss rppd w=11.5u l=0.5u b=0

* FIXED TANK
* drain MIM puts coarse 32, fine 16 at 3.96 GHz (tt), a little low so that ff, 5% faster, still reaches 3.9 GHz
* 18.98u was 38 fF a core below the 19.64u of the unwired schematic: the extracted wiring added
* 7.7 coarse LSB (4.98 fF each) at tt and pushed the top of the band below 4.1 GHz at ss
* 18.295u takes off another 38 fF a core, which the coarse bank's estimated wiring and its larger
* MIMs add at the tt lock code (coarse 36)
* gate MIM holds the second resonance near 3f at mid band
XCD0 d0p d0n cap_cmim w=18.295u l=18.295u
XCD1 d1p d1n cap_cmim w=18.295u l=18.295u
XCD2 d2p d2n cap_cmim w=18.295u l=18.295u
XCD3 d3p d3n cap_cmim w=18.295u l=18.295u
XCG0 g0p g0n cap_cmim w=6.330u l=6.330u
XCG1 g1p g1n cap_cmim w=6.330u l=6.330u
XCG2 g2p g2n cap_cmim w=6.330u l=6.330u
XCG3 g3p g3n cap_cmim w=6.330u l=6.330u

* FINE BANK
* unit k in core k mod 4, 1.34 fF differential on against off, 0.68 MHz at 4 GHz (tt)
* an open switch leaves half of the MIM in the tank, mostly through the bias resistors' own capacitance
* 1.99u: the drawn switch nodes carry about 2 fF more (1.3 fF of it between A and B), which cut
* the unit to 0.835 of its schematic step at 1.875u; 1.99u gives the schematic step back
* 95u bias resistors keep the off-state loss of all 32 units near 11 kohm differential
* off nodes sit at vt to keep the junctions reverse biased
XCF0a d0p F0_a cap_cmim w=1.990u l=1.990u
XCF0b d0n F0_b cap_cmim w=1.990u l=1.990u
XMF0 F0_a F0_g F0_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF0a F0_a F0_s vss rppd w=0.5u l=95u b=0
XRF0b F0_b F0_s vss rppd w=0.5u l=95u b=0
XMF0gn F0_g f0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF0gp F0_g f0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF0sn F0_s F0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF0sp F0_s F0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF1a d1p F1_a cap_cmim w=1.990u l=1.990u
XCF1b d1n F1_b cap_cmim w=1.990u l=1.990u
XMF1 F1_a F1_g F1_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF1a F1_a F1_s vss rppd w=0.5u l=95u b=0
XRF1b F1_b F1_s vss rppd w=0.5u l=95u b=0
XMF1gn F1_g f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1gp F1_g f1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF1sn F1_s F1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1sp F1_s F1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF2a d2p F2_a cap_cmim w=1.990u l=1.990u
XCF2b d2n F2_b cap_cmim w=1.990u l=1.990u
XMF2 F2_a F2_g F2_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF2a F2_a F2_s vss rppd w=0.5u l=95u b=0
XRF2b F2_b F2_s vss rppd w=0.5u l=95u b=0
XMF2gn F2_g f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2gp F2_g f2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF2sn F2_s F2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2sp F2_s F2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF3a d3p F3_a cap_cmim w=1.990u l=1.990u
XCF3b d3n F3_b cap_cmim w=1.990u l=1.990u
XMF3 F3_a F3_g F3_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF3a F3_a F3_s vss rppd w=0.5u l=95u b=0
XRF3b F3_b F3_s vss rppd w=0.5u l=95u b=0
XMF3gn F3_g f3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF3gp F3_g f3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF3sn F3_s F3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF3sp F3_s F3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF4a d0p F4_a cap_cmim w=1.990u l=1.990u
XCF4b d0n F4_b cap_cmim w=1.990u l=1.990u
XMF4 F4_a F4_g F4_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF4a F4_a F4_s vss rppd w=0.5u l=95u b=0
XRF4b F4_b F4_s vss rppd w=0.5u l=95u b=0
XMF4gn F4_g f4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF4gp F4_g f4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF4sn F4_s F4_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF4sp F4_s F4_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF5a d1p F5_a cap_cmim w=1.990u l=1.990u
XCF5b d1n F5_b cap_cmim w=1.990u l=1.990u
XMF5 F5_a F5_g F5_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF5a F5_a F5_s vss rppd w=0.5u l=95u b=0
XRF5b F5_b F5_s vss rppd w=0.5u l=95u b=0
XMF5gn F5_g f5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF5gp F5_g f5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF5sn F5_s F5_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF5sp F5_s F5_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF6a d2p F6_a cap_cmim w=1.990u l=1.990u
XCF6b d2n F6_b cap_cmim w=1.990u l=1.990u
XMF6 F6_a F6_g F6_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF6a F6_a F6_s vss rppd w=0.5u l=95u b=0
XRF6b F6_b F6_s vss rppd w=0.5u l=95u b=0
XMF6gn F6_g f6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF6gp F6_g f6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF6sn F6_s F6_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF6sp F6_s F6_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF7a d3p F7_a cap_cmim w=1.990u l=1.990u
XCF7b d3n F7_b cap_cmim w=1.990u l=1.990u
XMF7 F7_a F7_g F7_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF7a F7_a F7_s vss rppd w=0.5u l=95u b=0
XRF7b F7_b F7_s vss rppd w=0.5u l=95u b=0
XMF7gn F7_g f7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF7gp F7_g f7 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF7sn F7_s F7_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF7sp F7_s F7_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF8a d0p F8_a cap_cmim w=1.990u l=1.990u
XCF8b d0n F8_b cap_cmim w=1.990u l=1.990u
XMF8 F8_a F8_g F8_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF8a F8_a F8_s vss rppd w=0.5u l=95u b=0
XRF8b F8_b F8_s vss rppd w=0.5u l=95u b=0
XMF8gn F8_g f8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF8gp F8_g f8 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF8sn F8_s F8_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF8sp F8_s F8_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF9a d1p F9_a cap_cmim w=1.990u l=1.990u
XCF9b d1n F9_b cap_cmim w=1.990u l=1.990u
XMF9 F9_a F9_g F9_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF9a F9_a F9_s vss rppd w=0.5u l=95u b=0
XRF9b F9_b F9_s vss rppd w=0.5u l=95u b=0
XMF9gn F9_g f9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF9gp F9_g f9 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF9sn F9_s F9_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF9sp F9_s F9_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF10a d2p F10_a cap_cmim w=1.990u l=1.990u
XCF10b d2n F10_b cap_cmim w=1.990u l=1.990u
XMF10 F10_a F10_g F10_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF10a F10_a F10_s vss rppd w=0.5u l=95u b=0
XRF10b F10_b F10_s vss rppd w=0.5u l=95u b=0
XMF10gn F10_g f10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF10gp F10_g f10 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF10sn F10_s F10_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF10sp F10_s F10_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF11a d3p F11_a cap_cmim w=1.990u l=1.990u
XCF11b d3n F11_b cap_cmim w=1.990u l=1.990u
XMF11 F11_a F11_g F11_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF11a F11_a F11_s vss rppd w=0.5u l=95u b=0
XRF11b F11_b F11_s vss rppd w=0.5u l=95u b=0
XMF11gn F11_g f11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF11gp F11_g f11 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF11sn F11_s F11_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF11sp F11_s F11_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF12a d0p F12_a cap_cmim w=1.990u l=1.990u
XCF12b d0n F12_b cap_cmim w=1.990u l=1.990u
XMF12 F12_a F12_g F12_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF12a F12_a F12_s vss rppd w=0.5u l=95u b=0
XRF12b F12_b F12_s vss rppd w=0.5u l=95u b=0
XMF12gn F12_g f12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF12gp F12_g f12 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF12sn F12_s F12_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF12sp F12_s F12_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF13a d1p F13_a cap_cmim w=1.990u l=1.990u
XCF13b d1n F13_b cap_cmim w=1.990u l=1.990u
XMF13 F13_a F13_g F13_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF13a F13_a F13_s vss rppd w=0.5u l=95u b=0
XRF13b F13_b F13_s vss rppd w=0.5u l=95u b=0
XMF13gn F13_g f13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF13gp F13_g f13 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF13sn F13_s F13_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF13sp F13_s F13_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF14a d2p F14_a cap_cmim w=1.990u l=1.990u
XCF14b d2n F14_b cap_cmim w=1.990u l=1.990u
XMF14 F14_a F14_g F14_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF14a F14_a F14_s vss rppd w=0.5u l=95u b=0
XRF14b F14_b F14_s vss rppd w=0.5u l=95u b=0
XMF14gn F14_g f14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF14gp F14_g f14 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF14sn F14_s F14_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF14sp F14_s F14_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF15a d3p F15_a cap_cmim w=1.990u l=1.990u
XCF15b d3n F15_b cap_cmim w=1.990u l=1.990u
XMF15 F15_a F15_g F15_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF15a F15_a F15_s vss rppd w=0.5u l=95u b=0
XRF15b F15_b F15_s vss rppd w=0.5u l=95u b=0
XMF15gn F15_g f15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF15gp F15_g f15 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF15sn F15_s F15_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF15sp F15_s F15_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF16a d0p F16_a cap_cmim w=1.990u l=1.990u
XCF16b d0n F16_b cap_cmim w=1.990u l=1.990u
XMF16 F16_a F16_g F16_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF16a F16_a F16_s vss rppd w=0.5u l=95u b=0
XRF16b F16_b F16_s vss rppd w=0.5u l=95u b=0
XMF16gn F16_g f16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF16gp F16_g f16 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF16sn F16_s F16_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF16sp F16_s F16_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF17a d1p F17_a cap_cmim w=1.990u l=1.990u
XCF17b d1n F17_b cap_cmim w=1.990u l=1.990u
XMF17 F17_a F17_g F17_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF17a F17_a F17_s vss rppd w=0.5u l=95u b=0
XRF17b F17_b F17_s vss rppd w=0.5u l=95u b=0
XMF17gn F17_g f17 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF17gp F17_g f17 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF17sn F17_s F17_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF17sp F17_s F17_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF18a d2p F18_a cap_cmim w=1.990u l=1.990u
XCF18b d2n F18_b cap_cmim w=1.990u l=1.990u
XMF18 F18_a F18_g F18_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF18a F18_a F18_s vss rppd w=0.5u l=95u b=0
XRF18b F18_b F18_s vss rppd w=0.5u l=95u b=0
XMF18gn F18_g f18 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF18gp F18_g f18 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF18sn F18_s F18_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF18sp F18_s F18_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF19a d3p F19_a cap_cmim w=1.990u l=1.990u
XCF19b d3n F19_b cap_cmim w=1.990u l=1.990u
XMF19 F19_a F19_g F19_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF19a F19_a F19_s vss rppd w=0.5u l=95u b=0
XRF19b F19_b F19_s vss rppd w=0.5u l=95u b=0
XMF19gn F19_g f19 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF19gp F19_g f19 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF19sn F19_s F19_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF19sp F19_s F19_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF20a d0p F20_a cap_cmim w=1.990u l=1.990u
XCF20b d0n F20_b cap_cmim w=1.990u l=1.990u
XMF20 F20_a F20_g F20_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF20a F20_a F20_s vss rppd w=0.5u l=95u b=0
XRF20b F20_b F20_s vss rppd w=0.5u l=95u b=0
XMF20gn F20_g f20 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF20gp F20_g f20 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF20sn F20_s F20_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF20sp F20_s F20_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF21a d1p F21_a cap_cmim w=1.990u l=1.990u
XCF21b d1n F21_b cap_cmim w=1.990u l=1.990u
XMF21 F21_a F21_g F21_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF21a F21_a F21_s vss rppd w=0.5u l=95u b=0
XRF21b F21_b F21_s vss rppd w=0.5u l=95u b=0
XMF21gn F21_g f21 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF21gp F21_g f21 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF21sn F21_s F21_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF21sp F21_s F21_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF22a d2p F22_a cap_cmim w=1.990u l=1.990u
XCF22b d2n F22_b cap_cmim w=1.990u l=1.990u
XMF22 F22_a F22_g F22_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF22a F22_a F22_s vss rppd w=0.5u l=95u b=0
XRF22b F22_b F22_s vss rppd w=0.5u l=95u b=0
XMF22gn F22_g f22 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF22gp F22_g f22 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF22sn F22_s F22_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF22sp F22_s F22_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF23a d3p F23_a cap_cmim w=1.990u l=1.990u
XCF23b d3n F23_b cap_cmim w=1.990u l=1.990u
XMF23 F23_a F23_g F23_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF23a F23_a F23_s vss rppd w=0.5u l=95u b=0
XRF23b F23_b F23_s vss rppd w=0.5u l=95u b=0
XMF23gn F23_g f23 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF23gp F23_g f23 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF23sn F23_s F23_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF23sp F23_s F23_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF24a d0p F24_a cap_cmim w=1.990u l=1.990u
XCF24b d0n F24_b cap_cmim w=1.990u l=1.990u
XMF24 F24_a F24_g F24_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF24a F24_a F24_s vss rppd w=0.5u l=95u b=0
XRF24b F24_b F24_s vss rppd w=0.5u l=95u b=0
XMF24gn F24_g f24 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF24gp F24_g f24 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF24sn F24_s F24_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF24sp F24_s F24_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF25a d1p F25_a cap_cmim w=1.990u l=1.990u
XCF25b d1n F25_b cap_cmim w=1.990u l=1.990u
XMF25 F25_a F25_g F25_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF25a F25_a F25_s vss rppd w=0.5u l=95u b=0
XRF25b F25_b F25_s vss rppd w=0.5u l=95u b=0
XMF25gn F25_g f25 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF25gp F25_g f25 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF25sn F25_s F25_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF25sp F25_s F25_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF26a d2p F26_a cap_cmim w=1.990u l=1.990u
XCF26b d2n F26_b cap_cmim w=1.990u l=1.990u
XMF26 F26_a F26_g F26_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF26a F26_a F26_s vss rppd w=0.5u l=95u b=0
XRF26b F26_b F26_s vss rppd w=0.5u l=95u b=0
XMF26gn F26_g f26 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF26gp F26_g f26 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF26sn F26_s F26_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF26sp F26_s F26_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF27a d3p F27_a cap_cmim w=1.990u l=1.990u
XCF27b d3n F27_b cap_cmim w=1.990u l=1.990u
XMF27 F27_a F27_g F27_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF27a F27_a F27_s vss rppd w=0.5u l=95u b=0
XRF27b F27_b F27_s vss rppd w=0.5u l=95u b=0
XMF27gn F27_g f27 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF27gp F27_g f27 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF27sn F27_s F27_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF27sp F27_s F27_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF28a d0p F28_a cap_cmim w=1.990u l=1.990u
XCF28b d0n F28_b cap_cmim w=1.990u l=1.990u
XMF28 F28_a F28_g F28_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF28a F28_a F28_s vss rppd w=0.5u l=95u b=0
XRF28b F28_b F28_s vss rppd w=0.5u l=95u b=0
XMF28gn F28_g f28 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF28gp F28_g f28 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF28sn F28_s F28_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF28sp F28_s F28_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF29a d1p F29_a cap_cmim w=1.990u l=1.990u
XCF29b d1n F29_b cap_cmim w=1.990u l=1.990u
XMF29 F29_a F29_g F29_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF29a F29_a F29_s vss rppd w=0.5u l=95u b=0
XRF29b F29_b F29_s vss rppd w=0.5u l=95u b=0
XMF29gn F29_g f29 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF29gp F29_g f29 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF29sn F29_s F29_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF29sp F29_s F29_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF30a d2p F30_a cap_cmim w=1.990u l=1.990u
XCF30b d2n F30_b cap_cmim w=1.990u l=1.990u
XMF30 F30_a F30_g F30_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF30a F30_a F30_s vss rppd w=0.5u l=95u b=0
XRF30b F30_b F30_s vss rppd w=0.5u l=95u b=0
XMF30gn F30_g f30 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF30gp F30_g f30 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF30sn F30_s F30_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF30sp F30_s F30_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCF31a d3p F31_a cap_cmim w=1.990u l=1.990u
XCF31b d3n F31_b cap_cmim w=1.990u l=1.990u
XMF31 F31_a F31_g F31_b vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRF31a F31_a F31_s vss rppd w=0.5u l=95u b=0
XRF31b F31_b F31_s vss rppd w=0.5u l=95u b=0
XMF31gn F31_g f31 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF31gp F31_g f31 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMF31sn F31_s F31_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF31sp F31_s F31_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dco_core
