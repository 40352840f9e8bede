* CML divide-by-2 with its CMOS converter
.subckt cml_div2 vdd vss vbn inp inn out

* INPUT COUPLING
* one 30 fF MIM and a 6.2 kohm rppd a side, as every tap consumer has
XCIP inp ckp cap_cmim w=4.5u l=4.5u
XCIN inn ckn cap_cmim w=4.5u l=4.5u
XRBP ckp vcb vss rppd w=1u l=24u b=0
XRBN ckn vcb vss rppd w=1u l=24u b=0

* CLOCK GATE BIAS
* The clock devices are the latch tails, so the stack has three levels and
* still fits 1.14 V with the slow corner's threshold. Their gates sit at the
* voltage of a replica diode fed with one vbn unit (50 uA), which holds each
* clock device near 100 uA and in weak inversion, where the steep
* current-voltage curve switches it fully with the small tap swing.
XMCB1 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMCB2 pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMCB3 vcb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMCB4 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u ng=2  ; half a clock device
XCCB vcb vss cap_cmim w=8u l=8u

* MASTER LATCH
XMCM1 km ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; 4 um a clock device keeps 8 um a tap side
XMCM2 hm ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDM1 mp sn km vss sg13_lv_nmos w=4u l=0.13u ng=4   ; wide for low current density
XMDM2 mn sp km vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHM1 mp mn hm vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHM2 mn mp hm vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLM1 vdd mp vss rppd w=2u l=12u b=0                 ; 1.56 kohm, gain above 3 in weak inversion
XRLM2 vdd mn vss rppd w=2u l=12u b=0

* SLAVE LATCH
XMCS1 ks ckn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMCS2 hs ckp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDS1 sp mp ks vss sg13_lv_nmos w=4u l=0.13u ng=4
XMDS2 sn mn ks vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHS1 sp sn hs vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHS2 sn sp hs vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLS1 vdd sp vss rppd w=2u l=12u b=0
XRLS2 vdd sn vss rppd w=2u l=12u b=0

* CML TO CMOS
XMTA ta vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6   ; 300 uA, six vbn units
XMA1 ap sp ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XMA2 an sn ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XMA3 ap ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMA4 an ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1 bn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB2 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO1 out bn vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; drives the TSPC /2 clock gates
XMO2 out bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* WIRE LOADS
* wire-load estimates
CWCP ckp vss 2f
CWCN ckn vss 2f
CWMP mp vss 2f
CWMN mn vss 2f
CWSP sp vss 3f
CWSN sn vss 3f
CWOUT out vss 3f
.ends cml_div2
