.subckt dco_coarse vdd vss vt d0p d0n d1p d1n d2p d2n d3p d3n c0 c1 c2 c3 c4 c5

* BIT SIZES
* MIM sides are solved on the bank alone (0.57 V, 4 GHz drive, tt, with the wire loads below) so
* that bit b steps 2^b times bit 0, 4.77 fF differential a core; bit 0 is 1% heavy so that the major
* carries sit near -0.02 LSB at tt and stay under +0.05 LSB at ff
* bit 0 is 4% lighter than the 4.97 fF it stepped before, which gives the fine span its margin at
* ss with fast passives (1.96 coarse steps there with the old bank)
* the bias resistors of bit b > 0 load an open switch 2^(b-1) times as much as bit 0's, so a major carry
* leaves the tank loss unchanged; unequal loss moved the amplitude, and with it the frequency, by 0.2 LSB
* switches about 0.4 um per fF of MIM in 2 um fingers
* one pair of drivers a bit serves all four cores
* an open bit's bias node D_s is pulled to vt by the PMOS and by an NMOS on the code pin (XMDbst), a
* fifth of the bit's switch width: the PMOS alone (0.5 um, |Vgs| = vt) left D_s of bits 4 and 5 10 to
* 16 mV above vt 58 ns after start-up at ss, on a time constant of 50 to 90 ns that moved the
* frequency about 4 kHz a ns (DCO design failures, coarse bank nodes still moving after start-up);
* a closed bit's D_s is pulled to vss by an NMOS (XMDbsn) of a twentieth of the switch width

* WIRE LOADS
* The bank is not drawn. Its wiring is estimated for rows drawn like the fine bank's and scaled from
* the extracted fine unit (1.99 um MIM pair, 1.5u switch), whose switch nodes carry 3.4 and 2.6 fF.
* Couplings are placed between the nets that the extraction couples.
* - A to B: 0.205 fF a finger for the switch's own source and drain strips (Magic on the kit's
*   nmos with 2 um fingers, 0.153 fF for the 1.5u finger), 0.53 fF for the B strap along A's plate,
*   scaled by the plate's side, and 0.62 fF of via stacks and Metal1 that every unit has
* - each node to vss: the strips (0.09 fF and 0.0064 fF a finger), 0.18 fF of straps and heads,
*   0.42 fF for the Metal5 plate weighed by Magic's area (7.1 aF/um2) and fringe (27.5 aF/um)
*   figures, and 0.33 fF to the neighbouring rows' nodes, taken to vss and scaled by the side
* - each plate to its drain column: 0.43 fF, scaled by the area of the plate's 0.6 um rim

* FEED
* each drain column runs over the six rows (68 um at the fine rows' pitch less the fine MIM, plus
* each coarse MIM side) and 60 um on to the drain exit, 3 um of TopMetal1 at 0.092 fF/um to vss
* (Magic's area and fringe figures, as for the fine bank's dp column); dp and dn run 1.7 um apart
* over the rows, 78 aF/um by the TopMetal1 sidewall figure
Cwd0p d0p vss 12f
Cwd0n d0n vss 12f
Cwd0pn d0p d0n 5f
Cwd1p d1p vss 12f
Cwd1n d1n vss 12f
Cwd1pn d1p d1n 5f
Cwd2p d2p vss 12f
Cwd2n d2n vss 12f
Cwd2pn d2p d2n 5f
Cwd3p d3p vss 12f
Cwd3n d3n vss 12f
Cwd3pn d3p d3n 5f

* BIT 0
XMD0gn D0_g c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0gp D0_g c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD0sn D0_s D0_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD0sp D0_s D0_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD0st D0_s c0 vt vss sg13_lv_nmos w=1u l=0.13u ng=1
XCD0C0a d0p D0C0_a cap_cmim w=3.275u l=3.275u
XCD0C0b d0n D0C0_b cap_cmim w=3.275u l=3.275u
XMD0C0 D0C0_a D0_g D0C0_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C0a D0C0_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C0b D0C0_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C1a d1p D0C1_a cap_cmim w=3.275u l=3.275u
XCD0C1b d1n D0C1_b cap_cmim w=3.275u l=3.275u
XMD0C1 D0C1_a D0_g D0C1_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C1a D0C1_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C1b D0C1_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C2a d2p D0C2_a cap_cmim w=3.275u l=3.275u
XCD0C2b d2n D0C2_b cap_cmim w=3.275u l=3.275u
XMD0C2 D0C2_a D0_g D0C2_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C2a D0C2_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C2b D0C2_b D0_s vss rppd w=0.5u l=95u b=0
XCD0C3a d3p D0C3_a cap_cmim w=3.275u l=3.275u
XCD0C3b d3n D0C3_b cap_cmim w=3.275u l=3.275u
XMD0C3 D0C3_a D0_g D0C3_b vss sg13_lv_nmos w=6u l=0.13u ng=3
XRD0C3a D0C3_a D0_s vss rppd w=0.5u l=95u b=0
XRD0C3b D0C3_b D0_s vss rppd w=0.5u l=95u b=0
* wiring of 3 fingers and a 4.47 um plate: A to B, each node to vss, each plate to its column
CwD0C0ab D0C0_a D0C0_b 1.98f
CwD0C0a D0C0_a vss 1.38f
CwD0C0b D0C0_b vss 1.38f
CwD0C0pa d0p D0C0_a 0.64f
CwD0C0nb d0n D0C0_b 0.64f
CwD0C1ab D0C1_a D0C1_b 1.98f
CwD0C1a D0C1_a vss 1.38f
CwD0C1b D0C1_b vss 1.38f
CwD0C1pa d1p D0C1_a 0.64f
CwD0C1nb d1n D0C1_b 0.64f
CwD0C2ab D0C2_a D0C2_b 1.98f
CwD0C2a D0C2_a vss 1.38f
CwD0C2b D0C2_b vss 1.38f
CwD0C2pa d2p D0C2_a 0.64f
CwD0C2nb d2n D0C2_b 0.64f
CwD0C3ab D0C3_a D0C3_b 1.98f
CwD0C3a D0C3_a vss 1.38f
CwD0C3b D0C3_b vss 1.38f
CwD0C3pa d3p D0C3_a 0.64f
CwD0C3nb d3n D0C3_b 0.64f

* BIT 1
XMD1gn D1_g c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1gp D1_g c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD1sn D1_s D1_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD1sp D1_s D1_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD1st D1_s c1 vt vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XCD1C0a d0p D1C0_a cap_cmim w=4.430u l=4.430u
XCD1C0b d0n D1C0_b cap_cmim w=4.430u l=4.430u
XMD1C0 D1C0_a D1_g D1C0_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C0a D1C0_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C0b D1C0_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C1a d1p D1C1_a cap_cmim w=4.430u l=4.430u
XCD1C1b d1n D1C1_b cap_cmim w=4.430u l=4.430u
XMD1C1 D1C1_a D1_g D1C1_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C1a D1C1_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C1b D1C1_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C2a d2p D1C2_a cap_cmim w=4.430u l=4.430u
XCD1C2b d2n D1C2_b cap_cmim w=4.430u l=4.430u
XMD1C2 D1C2_a D1_g D1C2_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C2a D1C2_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C2b D1C2_b D1_s vss rppd w=0.5u l=115u b=0
XCD1C3a d3p D1C3_a cap_cmim w=4.430u l=4.430u
XCD1C3b d3n D1C3_b cap_cmim w=4.430u l=4.430u
XMD1C3 D1C3_a D1_g D1C3_b vss sg13_lv_nmos w=12u l=0.13u ng=6
XRD1C3a D1C3_a D1_s vss rppd w=0.5u l=115u b=0
XRD1C3b D1C3_b D1_s vss rppd w=0.5u l=115u b=0
* wiring of 6 fingers and a 5.63 um plate: A to B, each node to vss, each plate to its column
CwD1C0ab D1C0_a D1C0_b 2.79f
CwD1C0a D1C0_a vss 1.73f
CwD1C0b D1C0_b vss 1.73f
CwD1C0pa d0p D1C0_a 0.84f
CwD1C0nb d0n D1C0_b 0.84f
CwD1C1ab D1C1_a D1C1_b 2.79f
CwD1C1a D1C1_a vss 1.73f
CwD1C1b D1C1_b vss 1.73f
CwD1C1pa d1p D1C1_a 0.84f
CwD1C1nb d1n D1C1_b 0.84f
CwD1C2ab D1C2_a D1C2_b 2.79f
CwD1C2a D1C2_a vss 1.73f
CwD1C2b D1C2_b vss 1.73f
CwD1C2pa d2p D1C2_a 0.84f
CwD1C2nb d2n D1C2_b 0.84f
CwD1C3ab D1C3_a D1C3_b 2.79f
CwD1C3a D1C3_a vss 1.73f
CwD1C3b D1C3_b vss 1.73f
CwD1C3pa d3p D1C3_a 0.84f
CwD1C3nb d3n D1C3_b 0.84f

* BIT 2
XMD2gn D2_g c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2gp D2_g c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMD2sn D2_s D2_g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD2sp D2_s D2_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD2st D2_s c2 vt vss sg13_lv_nmos w=4u l=0.13u ng=2
XCD2C0a d0p D2C0_a cap_cmim w=5.925u l=5.925u
XCD2C0b d0n D2C0_b cap_cmim w=5.925u l=5.925u
XMD2C0 D2C0_a D2_g D2C0_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C0a D2C0_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C0b D2C0_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C1a d1p D2C1_a cap_cmim w=5.925u l=5.925u
XCD2C1b d1n D2C1_b cap_cmim w=5.925u l=5.925u
XMD2C1 D2C1_a D2_g D2C1_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C1a D2C1_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C1b D2C1_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C2a d2p D2C2_a cap_cmim w=5.925u l=5.925u
XCD2C2b d2n D2C2_b cap_cmim w=5.925u l=5.925u
XMD2C2 D2C2_a D2_g D2C2_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C2a D2C2_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C2b D2C2_b D2_s vss rppd w=0.5u l=67.5u b=0
XCD2C3a d3p D2C3_a cap_cmim w=5.925u l=5.925u
XCD2C3b d3n D2C3_b cap_cmim w=5.925u l=5.925u
XMD2C3 D2C3_a D2_g D2C3_b vss sg13_lv_nmos w=20u l=0.13u ng=10
XRD2C3a D2C3_a D2_s vss rppd w=0.5u l=67.5u b=0
XRD2C3b D2C3_b D2_s vss rppd w=0.5u l=67.5u b=0
* wiring of 10 fingers and a 7.12 um plate: A to B, each node to vss, each plate to its column
CwD2C0ab D2C0_a D2C0_b 3.85f
CwD2C0a D2C0_a vss 2.21f
CwD2C0b D2C0_b vss 2.21f
CwD2C0pa d0p D2C0_a 1.08f
CwD2C0nb d0n D2C0_b 1.08f
CwD2C1ab D2C1_a D2C1_b 3.85f
CwD2C1a D2C1_a vss 2.21f
CwD2C1b D2C1_b vss 2.21f
CwD2C1pa d1p D2C1_a 1.08f
CwD2C1nb d1n D2C1_b 1.08f
CwD2C2ab D2C2_a D2C2_b 3.85f
CwD2C2a D2C2_a vss 2.21f
CwD2C2b D2C2_b vss 2.21f
CwD2C2pa d2p D2C2_a 1.08f
CwD2C2nb d2n D2C2_b 1.08f
CwD2C3ab D2C3_a D2C3_b 3.85f
CwD2C3a D2C3_a vss 2.21f
CwD2C3b D2C3_b vss 2.21f
CwD2C3pa d3p D2C3_a 1.08f
CwD2C3nb d3n D2C3_b 1.08f

* BIT 3
XMD3gn D3_g c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMD3gp D3_g c3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
XMD3sn D3_s D3_g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMD3sp D3_s D3_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD3st D3_s c3 vt vss sg13_lv_nmos w=8u l=0.13u ng=4
XCD3C0a d0p D3C0_a cap_cmim w=8.230u l=8.230u
XCD3C0b d0n D3C0_b cap_cmim w=8.230u l=8.230u
XMD3C0 D3C0_a D3_g D3C0_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C0a D3C0_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C0b D3C0_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C1a d1p D3C1_a cap_cmim w=8.230u l=8.230u
XCD3C1b d1n D3C1_b cap_cmim w=8.230u l=8.230u
XMD3C1 D3C1_a D3_g D3C1_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C1a D3C1_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C1b D3C1_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C2a d2p D3C2_a cap_cmim w=8.230u l=8.230u
XCD3C2b d2n D3C2_b cap_cmim w=8.230u l=8.230u
XMD3C2 D3C2_a D3_g D3C2_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C2a D3C2_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C2b D3C2_b D3_s vss rppd w=0.5u l=35.5u b=0
XCD3C3a d3p D3C3_a cap_cmim w=8.230u l=8.230u
XCD3C3b d3n D3C3_b cap_cmim w=8.230u l=8.230u
XMD3C3 D3C3_a D3_g D3C3_b vss sg13_lv_nmos w=40u l=0.13u ng=20
XRD3C3a D3C3_a D3_s vss rppd w=0.5u l=35.5u b=0
XRD3C3b D3C3_b D3_s vss rppd w=0.5u l=35.5u b=0
* wiring of 20 fingers and a 9.43 um plate: A to B, each node to vss, each plate to its column
CwD3C0ab D3C0_a D3C0_b 6.29f
CwD3C0a D3C0_a vss 3.04f
CwD3C0b D3C0_b vss 3.04f
CwD3C0pa d0p D3C0_a 1.47f
CwD3C0nb d0n D3C0_b 1.47f
CwD3C1ab D3C1_a D3C1_b 6.29f
CwD3C1a D3C1_a vss 3.04f
CwD3C1b D3C1_b vss 3.04f
CwD3C1pa d1p D3C1_a 1.47f
CwD3C1nb d1n D3C1_b 1.47f
CwD3C2ab D3C2_a D3C2_b 6.29f
CwD3C2a D3C2_a vss 3.04f
CwD3C2b D3C2_b vss 3.04f
CwD3C2pa d2p D3C2_a 1.47f
CwD3C2nb d2n D3C2_b 1.47f
CwD3C3ab D3C3_a D3C3_b 6.29f
CwD3C3a D3C3_a vss 3.04f
CwD3C3b D3C3_b vss 3.04f
CwD3C3pa d3p D3C3_a 1.47f
CwD3C3nb d3n D3C3_b 1.47f

* BIT 4
XMD4gn D4_g c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
XMD4gp D4_g c4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=4
XMD4sn D4_s D4_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMD4sp D4_s D4_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD4st D4_s c4 vt vss sg13_lv_nmos w=16u l=0.13u ng=8
XCD4C0a d0p D4C0_a cap_cmim w=11.555u l=11.555u
XCD4C0b d0n D4C0_b cap_cmim w=11.555u l=11.555u
XMD4C0 D4C0_a D4_g D4C0_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C0a D4C0_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C0b D4C0_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C1a d1p D4C1_a cap_cmim w=11.555u l=11.555u
XCD4C1b d1n D4C1_b cap_cmim w=11.555u l=11.555u
XMD4C1 D4C1_a D4_g D4C1_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C1a D4C1_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C1b D4C1_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C2a d2p D4C2_a cap_cmim w=11.555u l=11.555u
XCD4C2b d2n D4C2_b cap_cmim w=11.555u l=11.555u
XMD4C2 D4C2_a D4_g D4C2_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C2a D4C2_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C2b D4C2_b D4_s vss rppd w=0.5u l=18u b=0
XCD4C3a d3p D4C3_a cap_cmim w=11.555u l=11.555u
XCD4C3b d3n D4C3_b cap_cmim w=11.555u l=11.555u
XMD4C3 D4C3_a D4_g D4C3_b vss sg13_lv_nmos w=80u l=0.13u ng=40
XRD4C3a D4C3_a D4_s vss rppd w=0.5u l=18u b=0
XRD4C3b D4C3_b D4_s vss rppd w=0.5u l=18u b=0
* wiring of 40 fingers and a 12.75 um plate: A to B, each node to vss, each plate to its column
CwD4C0ab D4C0_a D4C0_b 10.94f
CwD4C0a D4C0_a vss 4.40f
CwD4C0b D4C0_b vss 4.40f
CwD4C0pa d0p D4C0_a 2.02f
CwD4C0nb d0n D4C0_b 2.02f
CwD4C1ab D4C1_a D4C1_b 10.94f
CwD4C1a D4C1_a vss 4.40f
CwD4C1b D4C1_b vss 4.40f
CwD4C1pa d1p D4C1_a 2.02f
CwD4C1nb d1n D4C1_b 2.02f
CwD4C2ab D4C2_a D4C2_b 10.94f
CwD4C2a D4C2_a vss 4.40f
CwD4C2b D4C2_b vss 4.40f
CwD4C2pa d2p D4C2_a 2.02f
CwD4C2nb d2n D4C2_b 2.02f
CwD4C3ab D4C3_a D4C3_b 10.94f
CwD4C3a D4C3_a vss 4.40f
CwD4C3b D4C3_b vss 4.40f
CwD4C3pa d3p D4C3_a 2.02f
CwD4C3nb d3n D4C3_b 2.02f

* BIT 5
XMD5gn D5_g c5 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
XMD5gp D5_g c5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=8
XMD5sn D5_s D5_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMD5sp D5_s D5_g vt vt sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD5st D5_s c5 vt vss sg13_lv_nmos w=31.5u l=0.13u ng=16
XCD5C0a d0p D5C0_a cap_cmim w=16.280u l=16.280u
XCD5C0b d0n D5C0_b cap_cmim w=16.280u l=16.280u
XMD5C0 D5C0_a D5_g D5C0_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C0a D5C0_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C0b D5C0_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C1a d1p D5C1_a cap_cmim w=16.280u l=16.280u
XCD5C1b d1n D5C1_b cap_cmim w=16.280u l=16.280u
XMD5C1 D5C1_a D5_g D5C1_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C1a D5C1_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C1b D5C1_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C2a d2p D5C2_a cap_cmim w=16.280u l=16.280u
XCD5C2b d2n D5C2_b cap_cmim w=16.280u l=16.280u
XMD5C2 D5C2_a D5_g D5C2_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C2a D5C2_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C2b D5C2_b D5_s vss rppd w=0.5u l=9u b=0
XCD5C3a d3p D5C3_a cap_cmim w=16.280u l=16.280u
XCD5C3b d3n D5C3_b cap_cmim w=16.280u l=16.280u
XMD5C3 D5C3_a D5_g D5C3_b vss sg13_lv_nmos w=158u l=0.13u ng=79
XRD5C3a D5C3_a D5_s vss rppd w=0.5u l=9u b=0
XRD5C3b D5C3_b D5_s vss rppd w=0.5u l=9u b=0
* wiring of 79 fingers and a 17.48 um plate: A to B, each node to vss, each plate to its column
CwD5C0ab D5C0_a D5C0_b 19.72f
CwD5C0a D5C0_a vss 6.68f
CwD5C0b D5C0_b vss 6.68f
CwD5C0pa d0p D5C0_a 2.80f
CwD5C0nb d0n D5C0_b 2.80f
CwD5C1ab D5C1_a D5C1_b 19.72f
CwD5C1a D5C1_a vss 6.68f
CwD5C1b D5C1_b vss 6.68f
CwD5C1pa d1p D5C1_a 2.80f
CwD5C1nb d1n D5C1_b 2.80f
CwD5C2ab D5C2_a D5C2_b 19.72f
CwD5C2a D5C2_a vss 6.68f
CwD5C2b D5C2_b vss 6.68f
CwD5C2pa d2p D5C2_a 2.80f
CwD5C2nb d2n D5C2_b 2.80f
CwD5C3ab D5C3_a D5C3_b 19.72f
CwD5C3a D5C3_a vss 6.68f
CwD5C3b D5C3_b vss 6.68f
CwD5C3pa d3p D5C3_a 2.80f
CwD5C3nb d3n D5C3_b 2.80f
.ends dco_coarse
