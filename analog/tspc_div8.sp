* TSPC divide-by-8, a four-stage twisted ring with a static reset state
.subckt tspc_div8 vdd vss clk rst out

* CLOCK AND RESET BUFFERS
XMK1 kn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK2 kn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK3 ck kn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; drives the sixteen flop clock gates
XMK4 ck kn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMR1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RING
* Each flop inverts, so the ring carries one inverter (d0) to make a twisted
* ring of period 8. The clock is low throughout reset, because tspc_div2
* holds its output low, so each reset device sets a node that no flop drives.
* Every flop uses 1 um devices, enough for 1.2 GHz at ss, with a 0.5 um
* first-stage NMOS.
XMF0_1 f0a d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF0_2 f0b ck f0a vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF0_3 f0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF0_4 f0c ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF0_5 f0c f0b f0d vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF0_6 f0d ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF0_7 q0 f0c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF0_8 q0 ck f0e vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF0_9 f0e f0c vss vss sg13_lv_nmos w=1u l=0.13u ng=1

XMF1_1 f1a q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF1_2 f1b ck f1a vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF1_3 f1b q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1_4 f1c ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF1_5 f1c f1b f1d vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF1_6 f1d ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF1_7 q1 f1c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF1_8 q1 ck f1e vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF1_9 f1e f1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1

XMF2_1 f2a q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2_2 f2b ck f2a vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2_3 f2b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2_4 f2c ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2_5 f2c f2b f2d vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF2_6 f2d ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF2_7 q2 f2c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF2_8 q2 ck f2e vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF2_9 f2e f2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1

XMF3_1 f3a q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF3_2 f3b ck f3a vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF3_3 f3b q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF3_4 f3c ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF3_5 f3c f3b f3d vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF3_6 f3d ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF3_7 q3 f3c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMF3_8 q3 ck f3e vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF3_9 f3e f3c vss vss sg13_lv_nmos w=1u l=0.13u ng=1

XMI1 d0 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 d0 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RESET STATE
* q0..q3 = 1 1 0 1 puts the seventh rising clock edge after release on the
* rising edge of q3, which lands div_clk next to the following ref_clk edge.
XMS0 q0 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1 q1 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2 q2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3 q3 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT BUFFER
* Four stages where two would do. The extra delay centres the first div_clk
* edge between the slow and fast corners, whose chain delays differ by
* about 280 ps. The stages taper up so that div_clk reaches the TDC with the
* edge of its threshold bench (an inv_2 from a sharp edge, 26 to 28 ps 10-90%
* at tt); at 0.5/1 um before a 2/4 um output it was 49 ps and the stop line
* started late by 3 to 7 ps.
XMO1 o1 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; light load on q3
XMO2 o1 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMO5 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; taper of about 2 a stage
XMO6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO7 qn o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMO8 qn o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMO3 out qn vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; 29 ps at tt and 22 ps at ff into the TDC stop, 5 fF of wire and the logic's inv_1
XMO4 out qn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* WIRE LOADS
* wire-load estimates
CWCK ck vss 4f
CWQ3 q3 vss 1f
CWOUT out vss 2f
.ends tspc_div8
