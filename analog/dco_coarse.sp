.subckt dco_coarse vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n g0p g0n g1p g1n g2p g2n g3p g3n c0 c1 c2 c3 c4 c5

* BIT SIZES
* MIM pairs of 9.8 fF times 2^b a core, about 5 fF differential; bits 3 to 5 move 15% of their
* weight to the gate nodes (gate MIM 0.0975 of drain MIM, the Cg/Cd of the class-F tank)
* switches 0.4 um per fF of MIM for Q near 40

* BIT 0
XCD0C0a d0p D0C0_a cap_cmim w=2.5u l=2.5u
XCD0C0b d0n D0C0_b cap_cmim w=2.5u l=2.5u
XMD0C0 D0C0_a D0C0_g D0C0_b vss sg13_lv_nmos w=4u l=0.13u ng=2
XRD0C0a D0C0_a D0C0_s vss rppd w=0.5u l=38u b=0
XRD0C0b D0C0_b D0C0_s vss rppd w=0.5u l=38u b=0
XMD0C0gn D0C0_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C0gp D0C0_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0C0sn D0C0_s D0C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C0sp D0C0_s D0C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD0C1a d1p D0C1_a cap_cmim w=2.5u l=2.5u
XCD0C1b d1n D0C1_b cap_cmim w=2.5u l=2.5u
XMD0C1 D0C1_a D0C1_g D0C1_b vss sg13_lv_nmos w=4u l=0.13u ng=2
XRD0C1a D0C1_a D0C1_s vss rppd w=0.5u l=38u b=0
XRD0C1b D0C1_b D0C1_s vss rppd w=0.5u l=38u b=0
XMD0C1gn D0C1_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C1gp D0C1_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0C1sn D0C1_s D0C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C1sp D0C1_s D0C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD0C2a d2p D0C2_a cap_cmim w=2.5u l=2.5u
XCD0C2b d2n D0C2_b cap_cmim w=2.5u l=2.5u
XMD0C2 D0C2_a D0C2_g D0C2_b vss sg13_lv_nmos w=4u l=0.13u ng=2
XRD0C2a D0C2_a D0C2_s vss rppd w=0.5u l=38u b=0
XRD0C2b D0C2_b D0C2_s vss rppd w=0.5u l=38u b=0
XMD0C2gn D0C2_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C2gp D0C2_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0C2sn D0C2_s D0C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C2sp D0C2_s D0C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD0C3a d3p D0C3_a cap_cmim w=2.5u l=2.5u
XCD0C3b d3n D0C3_b cap_cmim w=2.5u l=2.5u
XMD0C3 D0C3_a D0C3_g D0C3_b vss sg13_lv_nmos w=4u l=0.13u ng=2
XRD0C3a D0C3_a D0C3_s vss rppd w=0.5u l=38u b=0
XRD0C3b D0C3_b D0C3_s vss rppd w=0.5u l=38u b=0
XMD0C3gn D0C3_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C3gp D0C3_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0C3sn D0C3_s D0C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0C3sp D0C3_s D0C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1

* BIT 1
XCD1C0a d0p D1C0_a cap_cmim w=3.53u l=3.53u
XCD1C0b d0n D1C0_b cap_cmim w=3.53u l=3.53u
XMD1C0 D1C0_a D1C0_g D1C0_b vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD1C0a D1C0_a D1C0_s vss rppd w=0.5u l=38u b=0
XRD1C0b D1C0_b D1C0_s vss rppd w=0.5u l=38u b=0
XMD1C0gn D1C0_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C0gp D1C0_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1C0sn D1C0_s D1C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C0sp D1C0_s D1C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD1C1a d1p D1C1_a cap_cmim w=3.53u l=3.53u
XCD1C1b d1n D1C1_b cap_cmim w=3.53u l=3.53u
XMD1C1 D1C1_a D1C1_g D1C1_b vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD1C1a D1C1_a D1C1_s vss rppd w=0.5u l=38u b=0
XRD1C1b D1C1_b D1C1_s vss rppd w=0.5u l=38u b=0
XMD1C1gn D1C1_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C1gp D1C1_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1C1sn D1C1_s D1C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C1sp D1C1_s D1C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD1C2a d2p D1C2_a cap_cmim w=3.53u l=3.53u
XCD1C2b d2n D1C2_b cap_cmim w=3.53u l=3.53u
XMD1C2 D1C2_a D1C2_g D1C2_b vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD1C2a D1C2_a D1C2_s vss rppd w=0.5u l=38u b=0
XRD1C2b D1C2_b D1C2_s vss rppd w=0.5u l=38u b=0
XMD1C2gn D1C2_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C2gp D1C2_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1C2sn D1C2_s D1C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C2sp D1C2_s D1C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD1C3a d3p D1C3_a cap_cmim w=3.53u l=3.53u
XCD1C3b d3n D1C3_b cap_cmim w=3.53u l=3.53u
XMD1C3 D1C3_a D1C3_g D1C3_b vss sg13_lv_nmos w=8u l=0.13u ng=4
XRD1C3a D1C3_a D1C3_s vss rppd w=0.5u l=38u b=0
XRD1C3b D1C3_b D1C3_s vss rppd w=0.5u l=38u b=0
XMD1C3gn D1C3_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C3gp D1C3_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1C3sn D1C3_s D1C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1C3sp D1C3_s D1C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1

* BIT 2
XCD2C0a d0p D2C0_a cap_cmim w=5.0u l=5.0u
XCD2C0b d0n D2C0_b cap_cmim w=5.0u l=5.0u
XMD2C0 D2C0_a D2C0_g D2C0_b vss sg13_lv_nmos w=16u l=0.13u ng=8
XRD2C0a D2C0_a D2C0_s vss rppd w=0.5u l=38u b=0
XRD2C0b D2C0_b D2C0_s vss rppd w=0.5u l=38u b=0
XMD2C0gn D2C0_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C0gp D2C0_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2C0sn D2C0_s D2C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C0sp D2C0_s D2C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD2C1a d1p D2C1_a cap_cmim w=5.0u l=5.0u
XCD2C1b d1n D2C1_b cap_cmim w=5.0u l=5.0u
XMD2C1 D2C1_a D2C1_g D2C1_b vss sg13_lv_nmos w=16u l=0.13u ng=8
XRD2C1a D2C1_a D2C1_s vss rppd w=0.5u l=38u b=0
XRD2C1b D2C1_b D2C1_s vss rppd w=0.5u l=38u b=0
XMD2C1gn D2C1_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C1gp D2C1_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2C1sn D2C1_s D2C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C1sp D2C1_s D2C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD2C2a d2p D2C2_a cap_cmim w=5.0u l=5.0u
XCD2C2b d2n D2C2_b cap_cmim w=5.0u l=5.0u
XMD2C2 D2C2_a D2C2_g D2C2_b vss sg13_lv_nmos w=16u l=0.13u ng=8
XRD2C2a D2C2_a D2C2_s vss rppd w=0.5u l=38u b=0
XRD2C2b D2C2_b D2C2_s vss rppd w=0.5u l=38u b=0
XMD2C2gn D2C2_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C2gp D2C2_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2C2sn D2C2_s D2C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C2sp D2C2_s D2C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD2C3a d3p D2C3_a cap_cmim w=5.0u l=5.0u
XCD2C3b d3n D2C3_b cap_cmim w=5.0u l=5.0u
XMD2C3 D2C3_a D2C3_g D2C3_b vss sg13_lv_nmos w=16u l=0.13u ng=8
XRD2C3a D2C3_a D2C3_s vss rppd w=0.5u l=38u b=0
XRD2C3b D2C3_b D2C3_s vss rppd w=0.5u l=38u b=0
XMD2C3gn D2C3_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C3gp D2C3_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2C3sn D2C3_s D2C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2C3sp D2C3_s D2C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1

* BIT 3
XCD3C0a d0p D3C0_a cap_cmim w=6.51u l=6.51u
XCD3C0b d0n D3C0_b cap_cmim w=6.51u l=6.51u
XMD3C0 D3C0_a D3C0_g D3C0_b vss sg13_lv_nmos w=26u l=0.13u ng=13
XRD3C0a D3C0_a D3C0_s vss rppd w=0.5u l=38u b=0
XRD3C0b D3C0_b D3C0_s vss rppd w=0.5u l=38u b=0
XMD3C0gn D3C0_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C0gp D3C0_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD3C0sn D3C0_s D3C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C0sp D3C0_s D3C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG3C0a g0p G3C0_a cap_cmim w=2.0u l=2.0u
XCG3C0b g0n G3C0_b cap_cmim w=2.0u l=2.0u
XMG3C0 G3C0_a G3C0_g G3C0_b vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRG3C0a G3C0_a G3C0_s vss rppd w=0.5u l=95u b=0
XRG3C0b G3C0_b G3C0_s vss rppd w=0.5u l=95u b=0
XMG3C0gn G3C0_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C0gp G3C0_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG3C0sn G3C0_s G3C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C0sp G3C0_s G3C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD3C1a d1p D3C1_a cap_cmim w=6.51u l=6.51u
XCD3C1b d1n D3C1_b cap_cmim w=6.51u l=6.51u
XMD3C1 D3C1_a D3C1_g D3C1_b vss sg13_lv_nmos w=26u l=0.13u ng=13
XRD3C1a D3C1_a D3C1_s vss rppd w=0.5u l=38u b=0
XRD3C1b D3C1_b D3C1_s vss rppd w=0.5u l=38u b=0
XMD3C1gn D3C1_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C1gp D3C1_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD3C1sn D3C1_s D3C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C1sp D3C1_s D3C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG3C1a g1p G3C1_a cap_cmim w=2.0u l=2.0u
XCG3C1b g1n G3C1_b cap_cmim w=2.0u l=2.0u
XMG3C1 G3C1_a G3C1_g G3C1_b vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRG3C1a G3C1_a G3C1_s vss rppd w=0.5u l=95u b=0
XRG3C1b G3C1_b G3C1_s vss rppd w=0.5u l=95u b=0
XMG3C1gn G3C1_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C1gp G3C1_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG3C1sn G3C1_s G3C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C1sp G3C1_s G3C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD3C2a d2p D3C2_a cap_cmim w=6.51u l=6.51u
XCD3C2b d2n D3C2_b cap_cmim w=6.51u l=6.51u
XMD3C2 D3C2_a D3C2_g D3C2_b vss sg13_lv_nmos w=26u l=0.13u ng=13
XRD3C2a D3C2_a D3C2_s vss rppd w=0.5u l=38u b=0
XRD3C2b D3C2_b D3C2_s vss rppd w=0.5u l=38u b=0
XMD3C2gn D3C2_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C2gp D3C2_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD3C2sn D3C2_s D3C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C2sp D3C2_s D3C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG3C2a g2p G3C2_a cap_cmim w=2.0u l=2.0u
XCG3C2b g2n G3C2_b cap_cmim w=2.0u l=2.0u
XMG3C2 G3C2_a G3C2_g G3C2_b vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRG3C2a G3C2_a G3C2_s vss rppd w=0.5u l=95u b=0
XRG3C2b G3C2_b G3C2_s vss rppd w=0.5u l=95u b=0
XMG3C2gn G3C2_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C2gp G3C2_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG3C2sn G3C2_s G3C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C2sp G3C2_s G3C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD3C3a d3p D3C3_a cap_cmim w=6.51u l=6.51u
XCD3C3b d3n D3C3_b cap_cmim w=6.51u l=6.51u
XMD3C3 D3C3_a D3C3_g D3C3_b vss sg13_lv_nmos w=26u l=0.13u ng=13
XRD3C3a D3C3_a D3C3_s vss rppd w=0.5u l=38u b=0
XRD3C3b D3C3_b D3C3_s vss rppd w=0.5u l=38u b=0
XMD3C3gn D3C3_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C3gp D3C3_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD3C3sn D3C3_s D3C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3C3sp D3C3_s D3C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG3C3a g3p G3C3_a cap_cmim w=2.0u l=2.0u
XCG3C3b g3n G3C3_b cap_cmim w=2.0u l=2.0u
XMG3C3 G3C3_a G3C3_g G3C3_b vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRG3C3a G3C3_a G3C3_s vss rppd w=0.5u l=95u b=0
XRG3C3b G3C3_b G3C3_s vss rppd w=0.5u l=95u b=0
XMG3C3gn G3C3_g c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C3gp G3C3_g c3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG3C3sn G3C3_s G3C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG3C3sp G3C3_s G3C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1

* BIT 4
XCD4C0a d0p D4C0_a cap_cmim w=9.22u l=9.22u
XCD4C0b d0n D4C0_b cap_cmim w=9.22u l=9.22u
XMD4C0 D4C0_a D4C0_g D4C0_b vss sg13_lv_nmos w=52u l=0.13u ng=26
XRD4C0a D4C0_a D4C0_s vss rppd w=0.5u l=38u b=0
XRD4C0b D4C0_b D4C0_s vss rppd w=0.5u l=38u b=0
XMD4C0gn D4C0_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C0gp D4C0_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD4C0sn D4C0_s D4C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C0sp D4C0_s D4C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG4C0a g0p G4C0_a cap_cmim w=2.84u l=2.84u
XCG4C0b g0n G4C0_b cap_cmim w=2.84u l=2.84u
XMG4C0 G4C0_a G4C0_g G4C0_b vss sg13_lv_nmos w=5u l=0.13u ng=2
XRG4C0a G4C0_a G4C0_s vss rppd w=0.5u l=95u b=0
XRG4C0b G4C0_b G4C0_s vss rppd w=0.5u l=95u b=0
XMG4C0gn G4C0_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C0gp G4C0_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG4C0sn G4C0_s G4C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C0sp G4C0_s G4C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD4C1a d1p D4C1_a cap_cmim w=9.22u l=9.22u
XCD4C1b d1n D4C1_b cap_cmim w=9.22u l=9.22u
XMD4C1 D4C1_a D4C1_g D4C1_b vss sg13_lv_nmos w=52u l=0.13u ng=26
XRD4C1a D4C1_a D4C1_s vss rppd w=0.5u l=38u b=0
XRD4C1b D4C1_b D4C1_s vss rppd w=0.5u l=38u b=0
XMD4C1gn D4C1_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C1gp D4C1_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD4C1sn D4C1_s D4C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C1sp D4C1_s D4C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG4C1a g1p G4C1_a cap_cmim w=2.84u l=2.84u
XCG4C1b g1n G4C1_b cap_cmim w=2.84u l=2.84u
XMG4C1 G4C1_a G4C1_g G4C1_b vss sg13_lv_nmos w=5u l=0.13u ng=2
XRG4C1a G4C1_a G4C1_s vss rppd w=0.5u l=95u b=0
XRG4C1b G4C1_b G4C1_s vss rppd w=0.5u l=95u b=0
XMG4C1gn G4C1_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C1gp G4C1_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG4C1sn G4C1_s G4C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C1sp G4C1_s G4C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD4C2a d2p D4C2_a cap_cmim w=9.22u l=9.22u
XCD4C2b d2n D4C2_b cap_cmim w=9.22u l=9.22u
XMD4C2 D4C2_a D4C2_g D4C2_b vss sg13_lv_nmos w=52u l=0.13u ng=26
XRD4C2a D4C2_a D4C2_s vss rppd w=0.5u l=38u b=0
XRD4C2b D4C2_b D4C2_s vss rppd w=0.5u l=38u b=0
XMD4C2gn D4C2_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C2gp D4C2_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD4C2sn D4C2_s D4C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C2sp D4C2_s D4C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG4C2a g2p G4C2_a cap_cmim w=2.84u l=2.84u
XCG4C2b g2n G4C2_b cap_cmim w=2.84u l=2.84u
XMG4C2 G4C2_a G4C2_g G4C2_b vss sg13_lv_nmos w=5u l=0.13u ng=2
XRG4C2a G4C2_a G4C2_s vss rppd w=0.5u l=95u b=0
XRG4C2b G4C2_b G4C2_s vss rppd w=0.5u l=95u b=0
XMG4C2gn G4C2_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C2gp G4C2_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG4C2sn G4C2_s G4C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C2sp G4C2_s G4C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD4C3a d3p D4C3_a cap_cmim w=9.22u l=9.22u
XCD4C3b d3n D4C3_b cap_cmim w=9.22u l=9.22u
XMD4C3 D4C3_a D4C3_g D4C3_b vss sg13_lv_nmos w=52u l=0.13u ng=26
XRD4C3a D4C3_a D4C3_s vss rppd w=0.5u l=38u b=0
XRD4C3b D4C3_b D4C3_s vss rppd w=0.5u l=38u b=0
XMD4C3gn D4C3_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C3gp D4C3_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD4C3sn D4C3_s D4C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4C3sp D4C3_s D4C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG4C3a g3p G4C3_a cap_cmim w=2.84u l=2.84u
XCG4C3b g3n G4C3_b cap_cmim w=2.84u l=2.84u
XMG4C3 G4C3_a G4C3_g G4C3_b vss sg13_lv_nmos w=5u l=0.13u ng=2
XRG4C3a G4C3_a G4C3_s vss rppd w=0.5u l=95u b=0
XRG4C3b G4C3_b G4C3_s vss rppd w=0.5u l=95u b=0
XMG4C3gn G4C3_g c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C3gp G4C3_g c4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG4C3sn G4C3_s G4C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG4C3sp G4C3_s G4C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1

* BIT 5
XCD5C0a d0p D5C0_a cap_cmim w=13.03u l=13.03u
XCD5C0b d0n D5C0_b cap_cmim w=13.03u l=13.03u
XMD5C0 D5C0_a D5C0_g D5C0_b vss sg13_lv_nmos w=104u l=0.13u ng=52
XRD5C0a D5C0_a D5C0_s vss rppd w=0.5u l=38u b=0
XRD5C0b D5C0_b D5C0_s vss rppd w=0.5u l=38u b=0
XMD5C0gn D5C0_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C0gp D5C0_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD5C0sn D5C0_s D5C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C0sp D5C0_s D5C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG5C0a g0p G5C0_a cap_cmim w=4.03u l=4.03u
XCG5C0b g0n G5C0_b cap_cmim w=4.03u l=4.03u
XMG5C0 G5C0_a G5C0_g G5C0_b vss sg13_lv_nmos w=10u l=0.13u ng=4
XRG5C0a G5C0_a G5C0_s vss rppd w=0.5u l=95u b=0
XRG5C0b G5C0_b G5C0_s vss rppd w=0.5u l=95u b=0
XMG5C0gn G5C0_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C0gp G5C0_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG5C0sn G5C0_s G5C0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C0sp G5C0_s G5C0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD5C1a d1p D5C1_a cap_cmim w=13.03u l=13.03u
XCD5C1b d1n D5C1_b cap_cmim w=13.03u l=13.03u
XMD5C1 D5C1_a D5C1_g D5C1_b vss sg13_lv_nmos w=104u l=0.13u ng=52
XRD5C1a D5C1_a D5C1_s vss rppd w=0.5u l=38u b=0
XRD5C1b D5C1_b D5C1_s vss rppd w=0.5u l=38u b=0
XMD5C1gn D5C1_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C1gp D5C1_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD5C1sn D5C1_s D5C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C1sp D5C1_s D5C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG5C1a g1p G5C1_a cap_cmim w=4.03u l=4.03u
XCG5C1b g1n G5C1_b cap_cmim w=4.03u l=4.03u
XMG5C1 G5C1_a G5C1_g G5C1_b vss sg13_lv_nmos w=10u l=0.13u ng=4
XRG5C1a G5C1_a G5C1_s vss rppd w=0.5u l=95u b=0
XRG5C1b G5C1_b G5C1_s vss rppd w=0.5u l=95u b=0
XMG5C1gn G5C1_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C1gp G5C1_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG5C1sn G5C1_s G5C1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C1sp G5C1_s G5C1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD5C2a d2p D5C2_a cap_cmim w=13.03u l=13.03u
XCD5C2b d2n D5C2_b cap_cmim w=13.03u l=13.03u
XMD5C2 D5C2_a D5C2_g D5C2_b vss sg13_lv_nmos w=104u l=0.13u ng=52
XRD5C2a D5C2_a D5C2_s vss rppd w=0.5u l=38u b=0
XRD5C2b D5C2_b D5C2_s vss rppd w=0.5u l=38u b=0
XMD5C2gn D5C2_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C2gp D5C2_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD5C2sn D5C2_s D5C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C2sp D5C2_s D5C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG5C2a g2p G5C2_a cap_cmim w=4.03u l=4.03u
XCG5C2b g2n G5C2_b cap_cmim w=4.03u l=4.03u
XMG5C2 G5C2_a G5C2_g G5C2_b vss sg13_lv_nmos w=10u l=0.13u ng=4
XRG5C2a G5C2_a G5C2_s vss rppd w=0.5u l=95u b=0
XRG5C2b G5C2_b G5C2_s vss rppd w=0.5u l=95u b=0
XMG5C2gn G5C2_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C2gp G5C2_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG5C2sn G5C2_s G5C2_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C2sp G5C2_s G5C2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCD5C3a d3p D5C3_a cap_cmim w=13.03u l=13.03u
XCD5C3b d3n D5C3_b cap_cmim w=13.03u l=13.03u
XMD5C3 D5C3_a D5C3_g D5C3_b vss sg13_lv_nmos w=104u l=0.13u ng=52
XRD5C3a D5C3_a D5C3_s vss rppd w=0.5u l=38u b=0
XRD5C3b D5C3_b D5C3_s vss rppd w=0.5u l=38u b=0
XMD5C3gn D5C3_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C3gp D5C3_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD5C3sn D5C3_s D5C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5C3sp D5C3_s D5C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XCG5C3a g3p G5C3_a cap_cmim w=4.03u l=4.03u
XCG5C3b g3n G5C3_b cap_cmim w=4.03u l=4.03u
XMG5C3 G5C3_a G5C3_g G5C3_b vss sg13_lv_nmos w=10u l=0.13u ng=4
XRG5C3a G5C3_a G5C3_s vss rppd w=0.5u l=95u b=0
XRG5C3b G5C3_b G5C3_s vss rppd w=0.5u l=95u b=0
XMG5C3gn G5C3_g c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C3gp G5C3_g c5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMG5C3sn G5C3_s G5C3_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG5C3sp G5C3_s G5C3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dco_coarse
