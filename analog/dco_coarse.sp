.subckt dco_coarse vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n c0 c1 c2 c3 c4 c5

* BIT SIZES
* MIM sides are solved on the bank alone (0.57 V, 4 GHz drive, tt) so that bit b steps 2^b times bit 0,
* 4.92 fF differential a core; bit 0 is 1% heavy so that the major carries sit near -0.02 LSB
* at tt and stay under +0.05 LSB at ff
* the bias resistors of bit b > 0 load an open switch 2^(b-1) times as much as bit 0's, so a major carry
* leaves the tank loss unchanged; unequal loss moved the amplitude, and with it the frequency, by 0.2 LSB
* switches 0.4 um per fF of MIM in 2 um fingers
* one pair of drivers a bit serves all four cores
* an open bit's bias node D_s is pulled to vt by the PMOS and by an NMOS on the code pin (XMDbst), a
* fifth of the bit's switch width: the PMOS alone (0.5 um, |Vgs| = vt) left D_s of bits 4 and 5 10 to
* 16 mV above vt 58 ns after start-up at ss, on a time constant of 50 to 90 ns that moved the
* frequency about 4 kHz a ns (DCO design failures, coarse bank nodes still moving after start-up);
* a closed bit's D_s is pulled to vss by an NMOS (XMDbsn) of a twentieth of the switch width

* BIT 0
XMD0gn D0_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0gp D0_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0sn D0_s D0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0sp D0_s D0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD0st D0_s c0 vt vss sg13_lv_nmos w=1u l=0.13u ng=1
XCD0C0a d0p D0C0_a cap_cmim w=3.160u l=3.160u
XCD0C0b d0n D0C0_b cap_cmim w=3.160u l=3.160u
XMD0C0 D0C0_a D0_g D0C0_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C0a D0C0_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C0b D0C0_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C1a d1p D0C1_a cap_cmim w=3.160u l=3.160u
XCD0C1b d1n D0C1_b cap_cmim w=3.160u l=3.160u
XMD0C1 D0C1_a D0_g D0C1_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C1a D0C1_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C1b D0C1_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C2a d2p D0C2_a cap_cmim w=3.160u l=3.160u
XCD0C2b d2n D0C2_b cap_cmim w=3.160u l=3.160u
XMD0C2 D0C2_a D0_g D0C2_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C2a D0C2_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C2b D0C2_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C3a d3p D0C3_a cap_cmim w=3.160u l=3.160u
XCD0C3b d3n D0C3_b cap_cmim w=3.160u l=3.160u
XMD0C3 D0C3_a D0_g D0C3_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C3a D0C3_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C3b D0C3_b D0_s vss rppd w=0.5u l=95u b=0

* BIT 1
XMD1gn D1_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1gp D1_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1sn D1_s D1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1sp D1_s D1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD1st D1_s c1 vt vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XCD1C0a d0p D1C0_a cap_cmim w=4.295u l=4.295u
XCD1C0b d0n D1C0_b cap_cmim w=4.295u l=4.295u
XMD1C0 D1C0_a D1_g D1C0_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C0a D1C0_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C0b D1C0_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C1a d1p D1C1_a cap_cmim w=4.295u l=4.295u
XCD1C1b d1n D1C1_b cap_cmim w=4.295u l=4.295u
XMD1C1 D1C1_a D1_g D1C1_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C1a D1C1_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C1b D1C1_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C2a d2p D1C2_a cap_cmim w=4.295u l=4.295u
XCD1C2b d2n D1C2_b cap_cmim w=4.295u l=4.295u
XMD1C2 D1C2_a D1_g D1C2_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C2a D1C2_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C2b D1C2_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C3a d3p D1C3_a cap_cmim w=4.295u l=4.295u
XCD1C3b d3n D1C3_b cap_cmim w=4.295u l=4.295u
XMD1C3 D1C3_a D1_g D1C3_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C3a D1C3_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C3b D1C3_b D1_s vss rppd w=0.5u l=115u b=0

* BIT 2
XMD2gn D2_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2gp D2_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2sn D2_s D2_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD2sp D2_s D2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD2st D2_s c2 vt vss sg13_lv_nmos w=4u l=0.13u ng=2
XCD2C0a d0p D2C0_a cap_cmim w=5.765u l=5.765u
XCD2C0b d0n D2C0_b cap_cmim w=5.765u l=5.765u
XMD2C0 D2C0_a D2_g D2C0_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C0a D2C0_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C0b D2C0_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C1a d1p D2C1_a cap_cmim w=5.765u l=5.765u
XCD2C1b d1n D2C1_b cap_cmim w=5.765u l=5.765u
XMD2C1 D2C1_a D2_g D2C1_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C1a D2C1_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C1b D2C1_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C2a d2p D2C2_a cap_cmim w=5.765u l=5.765u
XCD2C2b d2n D2C2_b cap_cmim w=5.765u l=5.765u
XMD2C2 D2C2_a D2_g D2C2_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C2a D2C2_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C2b D2C2_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C3a d3p D2C3_a cap_cmim w=5.765u l=5.765u
XCD2C3b d3n D2C3_b cap_cmim w=5.765u l=5.765u
XMD2C3 D2C3_a D2_g D2C3_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C3a D2C3_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C3b D2C3_b D2_s vss rppd w=0.5u l=67.5u b=0

* BIT 3
XMD3gn D3_g c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMD3gp D3_g c3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
XMD3sn D3_s D3_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMD3sp D3_s D3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD3st D3_s c3 vt vss sg13_lv_nmos w=8u l=0.13u ng=4
XCD3C0a d0p D3C0_a cap_cmim w=8.040u l=8.040u
XCD3C0b d0n D3C0_b cap_cmim w=8.040u l=8.040u
XMD3C0 D3C0_a D3_g D3C0_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C0a D3C0_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C0b D3C0_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C1a d1p D3C1_a cap_cmim w=8.040u l=8.040u
XCD3C1b d1n D3C1_b cap_cmim w=8.040u l=8.040u
XMD3C1 D3C1_a D3_g D3C1_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C1a D3C1_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C1b D3C1_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C2a d2p D3C2_a cap_cmim w=8.040u l=8.040u
XCD3C2b d2n D3C2_b cap_cmim w=8.040u l=8.040u
XMD3C2 D3C2_a D3_g D3C2_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C2a D3C2_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C2b D3C2_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C3a d3p D3C3_a cap_cmim w=8.040u l=8.040u
XCD3C3b d3n D3C3_b cap_cmim w=8.040u l=8.040u
XMD3C3 D3C3_a D3_g D3C3_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C3a D3C3_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C3b D3C3_b D3_s vss rppd w=0.5u l=35.5u b=0

* BIT 4
XMD4gn D4_g c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
XMD4gp D4_g c4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=4
XMD4sn D4_s D4_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMD4sp D4_s D4_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD4st D4_s c4 vt vss sg13_lv_nmos w=16u l=0.13u ng=8
XCD4C0a d0p D4C0_a cap_cmim w=11.330u l=11.330u
XCD4C0b d0n D4C0_b cap_cmim w=11.330u l=11.330u
XMD4C0 D4C0_a D4_g D4C0_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C0a D4C0_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C0b D4C0_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C1a d1p D4C1_a cap_cmim w=11.330u l=11.330u
XCD4C1b d1n D4C1_b cap_cmim w=11.330u l=11.330u
XMD4C1 D4C1_a D4_g D4C1_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C1a D4C1_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C1b D4C1_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C2a d2p D4C2_a cap_cmim w=11.330u l=11.330u
XCD4C2b d2n D4C2_b cap_cmim w=11.330u l=11.330u
XMD4C2 D4C2_a D4_g D4C2_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C2a D4C2_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C2b D4C2_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C3a d3p D4C3_a cap_cmim w=11.330u l=11.330u
XCD4C3b d3n D4C3_b cap_cmim w=11.330u l=11.330u
XMD4C3 D4C3_a D4_g D4C3_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C3a D4C3_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C3b D4C3_b D4_s vss rppd w=0.5u l=18u b=0

* BIT 5
XMD5gn D5_g c5 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
XMD5gp D5_g c5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=8
XMD5sn D5_s D5_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMD5sp D5_s D5_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD5st D5_s c5 vt vss sg13_lv_nmos w=31.5u l=0.13u ng=16
XCD5C0a d0p D5C0_a cap_cmim w=16.010u l=16.010u
XCD5C0b d0n D5C0_b cap_cmim w=16.010u l=16.010u
XMD5C0 D5C0_a D5_g D5C0_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C0a D5C0_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C0b D5C0_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C1a d1p D5C1_a cap_cmim w=16.010u l=16.010u
XCD5C1b d1n D5C1_b cap_cmim w=16.010u l=16.010u
XMD5C1 D5C1_a D5_g D5C1_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C1a D5C1_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C1b D5C1_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C2a d2p D5C2_a cap_cmim w=16.010u l=16.010u
XCD5C2b d2n D5C2_b cap_cmim w=16.010u l=16.010u
XMD5C2 D5C2_a D5_g D5C2_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C2a D5C2_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C2b D5C2_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C3a d3p D5C3_a cap_cmim w=16.010u l=16.010u
XCD5C3b d3n D5C3_b cap_cmim w=16.010u l=16.010u
XMD5C3 D5C3_a D5_g D5C3_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C3a D5C3_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C3b D5C3_b D5_s vss rppd w=0.5u l=9u b=0
.ends dco_coarse
