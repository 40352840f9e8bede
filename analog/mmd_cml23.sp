* CML 2/3 cell, the first stage of the multi-modulus divider
.subckt mmd_cml23 vdd vss vbn inp inn mc out

* INPUT COUPLING
* one 30 fF MIM and a 6.2 kohm rppd a side, as every tap consumer has
XCIP inp ckp cap_cmim w=4.5u l=4.5u
XCIN inn ckn cap_cmim w=4.5u l=4.5u
XRBP ckp vcb vss rppd w=1u l=24u b=0
XRBN ckn vcb vss rppd w=1u l=24u b=0

* CLOCK GATE BIAS
* Four latches share the 8 um of clock gate a side, so each clock device is
* 2 um. The replica diode is a clock device fed with one vbn unit, so the
* clock devices sit at 50 uA between edges and the tap's swing switches them.
XMCB1 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMCB2 pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMCB3 vcb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMCB4 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one clock device
XCCB vcb vss cap_cmim w=8u l=8u

* FORCE BIAS
XMFB1 vfb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; one vbn unit
XMFB2 vfb vfb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; replica unit at 50 uA
XCFB vfb vss cap_cmim w=10u l=10u  ; 150 fF, the tail's gate charge

* A MASTER
XMCM1 km ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; 2 um a clock device keeps 8 um a tap side
XMCM2 hm ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDM1 mp sn km vss sg13_lv_nmos w=4u l=0.13u ng=4   ; wide for low current density
XMDM2 mn sp km vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHM1 mp mn hm vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHM2 mn mp hm vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLM1 vdd mp vss rppd w=2u l=12u b=0                 ; 1.56 kohm, gain above 3 in weak inversion
XRLM2 vdd mn vss rppd w=2u l=12u b=0

* A SLAVE
XMCS1 ks ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCS2 hs ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDS1 sp mp ks vss sg13_lv_nmos w=4u l=0.13u ng=4
XMDS2 sn mn ks vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHS1 sp sn hs vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHS2 sn sp hs vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLS1 vdd sp vss rppd w=2u l=12u b=0
XRLS2 vdd sn vss rppd w=2u l=12u b=0

* B MASTER
* B is A one input period late, so it is high only in the first low period
* of A, the one that a swallow extends.
XMCBM1 kbm ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCBM2 hbm ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDBM1 bmp sp kbm vss sg13_lv_nmos w=4u l=0.13u ng=4  ; as the A latches
XMDBM2 bmn sn kbm vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHBM1 bmp bmn hbm vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHBM2 bmn bmp hbm vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLBM1 vdd bmp vss rppd w=2u l=19u b=0                ; 2.5 kohm, swing to steer the swallow pair
XRLBM2 vdd bmn vss rppd w=2u l=19u b=0

* B SLAVE
XMCBS1 kbs ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCBS2 hbs ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDBS1 bsp bmp kbs vss sg13_lv_nmos w=4u l=0.13u ng=4
XMDBS2 bsn bmn kbs vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHBS1 bsp bsn hbs vss sg13_lv_nmos w=4u l=0.13u ng=4
XMHBS2 bsn bsp hbs vss sg13_lv_nmos w=4u l=0.13u ng=4
XRLBS1 vdd bsp vss rppd w=2u l=19u b=0
XRLBS2 vdd bsn vss rppd w=2u l=19u b=0

* SWALLOW
* While mc and B are high, the swallow pair pulls mn down harder than the
* data pair pulls mp at the clock's peak (about 300 uA), so the master keeps
* its last value and A stays low for one more input period.
* The tail runs all the time and mc only steers its current between the
* swallow pair and vdd. A tail gate switched from mc settled 170 to 250 ps
* after mc, which is later than the tracking phase it must act in.
XMI1 mcb mc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI2 mcb mc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; drives the 4 um steering gate
XMFT kt vfb vss vss sg13_lv_nmos w=6u l=0.13u ng=4    ; six replica units, about 400 uA
XMSE kf mc kt vss sg13_lv_nmos w=4u l=0.13u ng=2      ; full CMOS swing, so a switch
XMSD vdd mcb kt vss sg13_lv_nmos w=4u l=0.13u ng=2
XMFP mn bsp kf vss sg13_lv_nmos w=8u l=0.13u ng=4     ; wide, so B's swing steers the whole tail
XMFN vdd bsn kf vss sg13_lv_nmos w=8u l=0.13u ng=4

* CML TO CMOS
XMTA ta vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6   ; 300 uA, six vbn units
XMA1 ap sp ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XMA2 an sn ta vss sg13_lv_nmos w=2u l=0.13u ng=2
XMA3 ap ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMA4 an ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1 bn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB2 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMO1 out bn vss vss sg13_lv_nmos w=3u l=0.13u ng=2   ; drives the clock gates of cell 1, the retiming flops and the output flop
XMO2 out bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* WIRE LOADS
CWCP ckp vss 2f
CWCN ckn vss 2f
CWMP mp vss 2f
CWMN mn vss 2f
CWSP sp vss 3f
CWSN sn vss 3f
CWBP bsp vss 2f
CWBN bsn vss 2f
CWKT kt vss 1f
CWMB mcb vss 1f
CWOUT out vss 4f
.ends mmd_cml23
