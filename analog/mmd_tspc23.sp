* TSPC 2/3 cell, the second stage of the multi-modulus divider
.subckt mmd_tspc23 vdd vss clk p mod_in rs a mo

* NEXT-STATE LOGIC
* State a b runs 10, 00, then 01 when mod_in and p are high at the end of
* 00, else back to 10. mo is registered mod_in in state 00. Folding the
* reset and B into z keeps a's own loop to two inverters.
XMN1 n00 a x1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 x1 b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN3 n00 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN4 n00 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO1 oab n00 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2 oab n00 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMM1 mcb mod_in x2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMM2 x2 p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMM3 mcb mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMM4 mcb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI1 mib mod_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 mib mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMR1 rsn rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2 rsn rs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMZ1 z rsn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; z = not(rsn and (b or mcb))
XMZ2 z b x3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMZ3 x3 mcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMZ4 z rsn x4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMZ5 x4 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMZ6 x4 mcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* FLOP A
* Each flop's first stage is a clocked NOR, so q takes the NOR of its two
* inputs on the rising clock edge. The three-high PMOS stack is sized up
* as in the plain TSPC /2, for 2.4 GHz at ff and 2.2 GHz at ss.
XMA1 ca1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMA2 ca2 a ca1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMA3 na1 z ca2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMA4 na1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA5 na1 z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMA6 na2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMA7 na2 na1 ca3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMA8 ca3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMA9 qa na2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMA10 qa clk ca4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMA11 ca4 na2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMA12 qan qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; qa floats while clk is low
XMA13 qan qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA14 a qan vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; the next cell's clock and this cell's logic
XMA15 a qan vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* FLOP B
XMB1 cb1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMB2 cb2 oab cb1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMB3 nb1 mcb cb2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMB4 nb1 oab vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB5 nb1 mcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB6 nb2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB7 nb2 nb1 cb3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB8 cb3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB9 qb nb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB10 qb clk cb4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB11 cb4 nb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB12 qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB13 qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB14 b qbn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB15 b qbn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FLOP MO
XMC1 cc1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC2 cc2 oab cc1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC3 nc1 mib cc2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMC4 nc1 oab vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMC5 nc1 mib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMC6 nc2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC7 nc2 nc1 cc3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC8 cc3 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC9 qm nc2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC10 qm clk cc4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC11 cc4 nc2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMC12 qmn qm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC13 qmn qm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMC14 mo qmn vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; the output flop and the swallow register
XMC15 mo qmn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRE LOADS
CWA a vss 3f
CWB b vss 1f
CWM mo vss 2f
CWZ z vss 1f
.ends mmd_tspc23
