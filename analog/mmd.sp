* Multi-modulus divider: a CML 2/3 cell and four CMOS 2/3 cells, N = m5..m0 from 28 to 36
.subckt mmd vdd vss vbn inp inn rst m0 m1 m2 m3 m4 m5 div_clk

* CELL CHAIN
* Cell k is clocked by cell k-1's a and hands mo back to it. m5 is the
* range extension: while it is low, cell 3 reads its mod_in as high and
* cell 4 is parked by its enable, so cells 0 to 3 divide by 16 to 31.
X0 vdd vss vbn inp inn mcr clk2g mmd_cml23
X1 vdd vss clk2g s1 mo2 rs clk1g mo1 mmd_tspc23
X2 vdd vss clk1g s2 mo3 vdd vss rs rs rs vss a2 mo2 mo2b mmd_cmos23
X3 vdd vss a2 s3 mi3 vdd vss rs rs rs vss a3 mo3 mo3b mmd_cmos23
X4 vdd vss a3 s4 vdd e5 vss rs rs vss rs a4 mo4 mo4b mmd_cmos23
XMX1 mi3 mo4b xmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; mod_in of cell 3 = mo4 or not e5
XMX2 xmi e5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMX3 mi3 mo4b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMX4 mi3 e5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* RESET STATE
* Cell 1 at 00, cells 2 to 4 at 10 and mo4 high. From there the first
* output edge at N = 32 comes 27 input periods after cell 1's first edge,
* which puts it next to the reference edge after the release. Each cell
* set to 10 moves that edge by two input periods.

* RESET RETIMING
* One flop takes rst onto the rising edge of clk2g, so the count starts on
* a clock edge whatever the phase of rst. A second flop would put the
* first output edge a quarter of the restart window late. rs is driven by static inverters because a TSPC output floats while
* its clock is low.
XMK1 ckn clk2g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; the swallow register's clock
XMK2 ckn clk2g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMR1 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XMQ1 q1 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2 q2 clk2g q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ3 q2 rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ4 q3 clk2g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ5 q3 q2 q4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMQ6 q4 clk2g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMQ7 rq q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ8 rq clk2g q5 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMQ9 q5 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMQ10 rn rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQ11 rn rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ12 rs rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; eleven flop resets and two clock gates
XMQ13 rs rn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SWALLOW REGISTER
* mo1 and p0 are taken on the falling edge of clk2g, and cell 0 swallows in
* the period after the one that mo1 marks. mcr must not change inside a
* tracking phase of the A master while B is high, which would leave a runt
* on clk2g.
XMP1 mo1b mo1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 mo1b mo1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP3 p0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4 p0b s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMW1 w1 ckn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMW2 w2 mo1b w1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMW3 w3 p0b w2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMW4 w3 mo1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMW5 w3 p0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMW6 w4 ckn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMW7 w4 w3 w5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMW8 w5 ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMW9 wq w4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMW10 wq ckn w6 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMW11 w6 w4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMW12 wqn wq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMW13 wqn wq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMW14 mcr wqn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; cell 0's swallow gates
XMW15 mcr wqn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* OUTPUT FLOP
* div_clk rises on the clk2g edge that finds mo1 high, whatever the moduli
* of the cells above, and stays high for that period of clk2g (two or three
* input periods). The TDC holds its code in its own latches, so the short
* pulse is enough. mo3 cannot end a longer pulse, because it arrives from
* the slow cells at no fixed time against clk2g.
XMV1 v1 clk2g vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMV2 v2 rs v1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMV3 v3 mo1b v2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMV4 v3 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMV5 v3 mo1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMV6 v4 clk2g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMV7 v4 v3 v5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMV8 v5 clk2g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMV9 vq v4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMV10 vq clk2g v6 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMV11 v6 v4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMV12 vqn vq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMV13 vqn vq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMV14 dq vqn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; the div_clk buffer and the register clock
XMV15 dq vqn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* DIV_CLK BUFFER
* The stages taper up to the TDC's stop edge, as in the fixed divider.
XMO1 o1 dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2 o1 dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMO3 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMO4 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO5 o3 o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMO6 o3 o2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMO7 div_clk o3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; the TDC stop, 5 fF of wire and the logic's inv_1
XMO8 div_clk o3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* MODULUS REGISTERS
* The logic's word can change on any ref_clk edge, near div_clk. It is
* taken into the master register on mo3, in the middle of the cycle, and
* into the slave register on dq, once the last cell 0 read of the cycle is
* over. m5 goes on to e5 on the fall of a3, after the cycle's first cell 4
* edge and before cell 3 next reads it; an earlier or later change loses
* one cell 3 period across a range change. While rst or rs is high, clk2g
* clocks the master and slave registers, so the first cycle after a
* release runs on the word at the pins. e5 follows on the first fall of a3.
XMK3 gr rst xk1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; gr = nand(rst, clk2g)
XMK4 xk1 clk2g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK5 gr rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMK6 gr clk2g vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMK7 mclk mo3b xk2 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; mclk = nand(not mo3, gr), six flop clocks
XMK8 xk2 gr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMK9 mclk mo3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK10 mclk gr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK11 gs rs xk3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; gs = nand(rs, clk2g)
XMK12 xk3 clk2g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK13 gs rs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMK14 gs clk2g vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMK15 sclk vqn xk4 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; sclk = nand(not dq, gs)
XMK16 xk4 gs vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMK17 sclk vqn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK18 sclk gs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK19 eclk a3 xk5 vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; eclk = nor(a3, rs)
XMK20 xk5 rs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMK21 eclk a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK22 eclk rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XM0 vdd vss mclk m0 vss vss n0 n0b mmd_dff
XM1 vdd vss mclk m1 vss vss n1 n1b mmd_dff
XM2 vdd vss mclk m2 vss vss n2 n2b mmd_dff
XM3 vdd vss mclk m3 vss vss n3 n3b mmd_dff
XM4 vdd vss mclk m4 vss vss n4 n4b mmd_dff
XM5 vdd vss mclk m5 vss vss n5 n5b mmd_dff
XS0 vdd vss sclk n0 vss vss s0 s0b mmd_dff
XS1 vdd vss sclk n1 vss vss s1 s1b mmd_dff
XS2 vdd vss sclk n2 vss vss s2 s2b mmd_dff
XS3 vdd vss sclk n3 vss vss s3 s3b mmd_dff
XS4 vdd vss sclk n4 vss vss s4 s4b mmd_dff
XS5 vdd vss sclk n5 vss vss s5 s5b mmd_dff
XE5 vdd vss eclk s5 vss vss e5 e5b mmd_dff

* WIRE LOADS
CWC2 clk2g vss 5f
CWC1 clk1g vss 3f
CWRS rs vss 4f
CWMC mcr vss 2f
CWDQ dq vss 2f
CWMK mclk vss 3f
CWSK sclk vss 3f
CWOUT div_clk vss 2f
.ends mmd
