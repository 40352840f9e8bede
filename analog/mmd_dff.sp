* Static flip-flop with asynchronous clear and set for the slow cells and the modulus registers
.subckt mmd_dff vdd vss clk d r s q qb

* CLOCK AND CONTROL INVERTERS
XMK1 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK2 ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMR1 rn r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2 rn r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS1 sn s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2 sn s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* MASTER
* The master's gate is OAI21 (a or s, and rn), so a clear leaves the master
* at 0 as well as the slave, and a release while clk is high keeps q low.
XMT1N d ckb a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT1P d clk a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMG1A g1x a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; two-high stack
XMG1B ab s g1x vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG1C ab rn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMG1D ab a g1y vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1E ab s g1y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG1F g1y rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF1N af ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; keeper, weak
XMF1P af ab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMT2N af clk a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT2P af ckb a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* SLAVE
XMT3N ab clk b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT3P ab ckb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMG2A g2x b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2B q r g2x vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMG2C q sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMG2D q b g2y vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG2E q r g2y vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2F g2y sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF2N qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2P qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMT4N qb ckb b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT4P qb clk b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* WIRE LOADS
CWA a vss 0.5f
CWB b vss 0.5f
CWQ q vss 1f
.ends mmd_dff
