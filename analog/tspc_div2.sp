* TSPC divide-by-2 with retimed synchronous reset
.subckt tspc_div2 vdd vss clk rst out

* RESET RETIMING
* Two flops take rst onto clk, so the count starts on a clock edge whatever
* the phase of rst, and the reset timing to div_clk stays fixed. The first
* flop samples on the falling edge of clk, which takes half a clock period
* off the restart and centres the first div_clk edge on ref_clk. The second
* flop's output floats while clk is low, so two static inverters drive rs to
* keep the toggle flop's switching from coupling into it.
XMK1 clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK2 clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XMA1 a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA2 a2 clkn a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA3 a2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA4 a3 clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA5 a3 a2 a4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA6 a4 clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA7 rsb a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA8 rsb clkn a5 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA9 a5 a3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

XMB1 b1 rsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB2 b2 clk b1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB3 b2 rsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB4 b3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB5 b3 b2 b4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB6 b4 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB7 rq b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB8 rq clk b5 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB9 b5 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB10 rn rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB11 rn rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB12 rs rn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB13 rs rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* TOGGLE FLOP
* The first stage is a clocked NOR of the fed-back output and rs, so a
* retimed reset forces q low on each clock edge. Its three-high PMOS stack
* is sized up to keep the p-latch fast at 2.4 GHz.
XMC1 c1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC2 c2 q c1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC3 n1 rs c2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC4 n1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMC5 n1 rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC6 n2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC7 n2 n1 c3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC8 c3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC9 q n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC10 q clk c4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC11 c4 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* OUTPUT BUFFER
XMD1 qn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMD3 out qn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD4 out qn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRE LOADS
* wire-load estimates
CWQ q vss 1f
CWRS rs vss 1f
CWOUT out vss 2f
.ends tspc_div2
