* Digital-to-time converter: a current-starved ramp into a switched MIM bank, 11 bits
.subckt dtc vdd vss vbn in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10

* BIAS
* The ramp current is mirrored from vbn through a local PMOS diode and an RC
* filter. The filter keeps the mirrors' noise off the ramp, and its time
* constant, far longer than a reference period, makes the source's gate follow
* only the switch node's swing. That swing ends each cycle where it began, so
* one edge does not move the next.
XMbn pd vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; two units of the vbn mirror, 100 uA
XMbd pd pd vdd vdd sg13_lv_pmos w=32u l=1u ng=4  ; the bias block's current density at twice its length, so pd sits near 0.5 V and the vbn mirror stays saturated
XRg pd pg vss rppd w=0.5u l=1925u b=0  ; 1 Mohm
XCg pg vdd cap_cmim w=60u l=60u  ; 5.4 pF, with the source's gates a pole near 20 kHz
Cwpd pd vss 2f  ; wire-load estimates
Cwpg pg vss 5f

* EDGE DRIVER
XMi1n a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; 5 fF on ref_clk; at 2 um the delay moved 4.8 ps between the benches' ref_clk buffers
XMi1p a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; twice the NMOS, threshold near mid-rail
XMi2n b a vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; middle of the taper, 8 times the input and a quarter of the driver
XMi2p b a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; twice the NMOS
XMi3n g b vss vss sg13_lv_nmos w=32u l=0.13u ng=16  ; drives about 0.4 pF of switch and reset gates
XMi3p g b vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32  ; twice the NMOS
Cwa a vss 1f  ; wire-load estimates
Cwb b vss 1f
Cwg g vss 5f

* RAMP
XMsrc m pg vdd vdd sg13_lv_pmos w=688u l=1u ng=86  ; 21.5 times the diode, about 2.3 mA at tt, which sets the LSB; 1 um for its flicker noise
XMsw ramp g m vdd sg13_lv_pmos w=200u l=0.13u ng=100  ; drops about 0.15 V at the crossing, so the source stays saturated at ss
XMrst ramp g vss vss sg13_lv_nmos w=40u l=0.13u ng=8  ; empties the full bank to under 1 mV before the next edge at ss
Cwm m vss 10f  ; wire-load estimates
Cwr ramp vss 20f  ; the feed over the bank, about 150 um

* COMPARATOR
XMc1n c ramp vss vss sg13_lv_nmos w=32u l=0.2u ng=8  ; wide and 0.2 um long for its noise on the slow ramp, 0.1 pF on the ramp
XMc1p c ramp vdd vdd sg13_lv_pmos w=64u l=0.2u ng=16  ; twice the NMOS
XMc2n out c vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; drives the TDC's start stage and its wire
XMc2p out c vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  ; twice the NMOS
Cwc c vss 1f  ; wire-load estimate

* THERMOMETER DECODER
* d10 to d8 switch seven equal units of 256 LSB, so a major carry never
* changes more than one unit and the curve stays monotonic.
Xt1 t1 d10 d9 d8 vdd vss sg13g2_or3_1
Xt2 t2 d10 d9 vdd vss sg13g2_or2_1
Xt3 t3 d9 d8 d10 vdd vss sg13g2_a21o_1
Xt5n t5n d9 d8 d10 vdd vss sg13g2_o21ai_1
Xt5 t5 t5n vdd vss sg13g2_inv_1
Xt6 t6 d10 d9 vdd vss sg13g2_and2_1
Xt7 t7 d10 d9 d8 vdd vss sg13g2_and3_1
Xg1 e1 t1 vdd vss sg13g2_buf_4  ; 128 um of switch gate each
Xg2 e2 t2 vdd vss sg13g2_buf_4
Xg3 e3 t3 vdd vss sg13g2_buf_4
Xg4 e4 d10 vdd vss sg13g2_buf_4
Xg5 e5 t5 vdd vss sg13g2_buf_4
Xg6 e6 t6 vdd vss sg13g2_buf_4
Xg7 e7 t7 vdd vss sg13g2_buf_4

* BINARY DRIVERS
Xb0 f0 d0 vdd vss sg13g2_buf_1
Xb1 f1 d1 vdd vss sg13g2_buf_1
Xb2 f2 d2 vdd vss sg13g2_buf_1
Xb3 f3 d3 vdd vss sg13g2_buf_1
Xb4 f4 d4 vdd vss sg13g2_buf_1
Xb5 f5 d5 vdd vss sg13g2_buf_2
Xb6 f6 d6 vdd vss sg13g2_buf_2
Xb7 f7 d7 vdd vss sg13g2_buf_4  ; drives 64 um of switch gate, as the unit buffers drive 128
Cwe1 e1 vss 5f  ; wire-load estimates of the gate lines
Cwe2 e2 vss 5f
Cwe3 e3 vss 5f
Cwe4 e4 vss 5f
Cwe5 e5 vss 5f
Cwe6 e6 vss 5f
Cwe7 e7 vss 5f
Cwf0 f0 vss 2f
Cwf1 f1 vss 2f
Cwf2 f2 vss 2f
Cwf3 f3 vss 2f
Cwf4 f4 vss 2f
Cwf5 f5 vss 3f
Cwf6 f6 vss 3f
Cwf7 f7 vss 5f

* BINARY BITS
* The MIM sides are solved with the kit's perimeter term (40 aF/um) so that
* bit b is 2^b times bit 0 (2.35 fF, 1.2 um) at the typical cap corner. Every
* switch is 0.5 um wide per 2.35 fF and pulls the bottom plate to vss, so an
* open bit's plate rides up with the ramp and its junction is never forward
* biased. An open bit still loads the ramp with its switch's junction in
* series, about a fifth of its MIM.
XC0 ramp x0 cap_cmim w=1.2u l=1.2u
XC1 ramp x1 cap_cmim w=1.718u l=1.718u
XC2 ramp x2 cap_cmim w=2.452u l=2.452u
XC3 ramp x3 cap_cmim w=3.489u l=3.489u
XC4 ramp x4 cap_cmim w=4.956u l=4.956u
XC5 ramp x5 cap_cmim w=7.03u l=7.03u
XC6 ramp x6 cap_cmim w=9.964u l=9.964u
XC7 ramp x7 cap_cmim w=14.114u l=14.114u
XS0 x0 f0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1 x1 f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2 x2 f2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XS3 x3 f3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XS4 x4 f4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XS5 x5 f5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XS6 x6 f6 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XS7 x7 f7 vss vss sg13_lv_nmos w=64u l=0.13u ng=32
Cwx0 x0 vss 0.1f  ; wire-load estimates, plate to switch, scaled with the plate
Cwx1 x1 vss 0.2f
Cwx2 x2 vss 0.4f
Cwx3 x3 vss 0.8f
Cwx4 x4 vss 1.6f
Cwx5 x5 vss 3.2f
Cwx6 x6 vss 6.4f
Cwx7 x7 vss 12.8f

* THERMOMETER UNITS
XU1 ramp y1 cap_cmim w=19.982u l=19.982u  ; 256 times bit 0
XU2 ramp y2 cap_cmim w=19.982u l=19.982u
XU3 ramp y3 cap_cmim w=19.982u l=19.982u
XU4 ramp y4 cap_cmim w=19.982u l=19.982u
XU5 ramp y5 cap_cmim w=19.982u l=19.982u
XU6 ramp y6 cap_cmim w=19.982u l=19.982u
XU7 ramp y7 cap_cmim w=19.982u l=19.982u
XT1 y1 e1 vss vss sg13_lv_nmos w=128u l=0.13u ng=64  ; 0.5 um per 2.35 fF, as the binary bits
XT2 y2 e2 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XT3 y3 e3 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XT4 y4 e4 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XT5 y5 e5 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XT6 y6 e6 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
XT7 y7 e7 vss vss sg13_lv_nmos w=128u l=0.13u ng=64
Cwy1 y1 vss 25.6f  ; wire-load estimates, as the binary plates
Cwy2 y2 vss 25.6f
Cwy3 y3 vss 25.6f
Cwy4 y4 vss 25.6f
Cwy5 y5 vss 25.6f
Cwy6 y6 vss 25.6f
Cwy7 y7 vss 25.6f
.ends dtc
