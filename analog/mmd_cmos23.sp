* Static CMOS 2/3 cell for the slow stages of the multi-modulus divider
.subckt mmd_cmos23 vdd vss clk p mod_in en ra sa rb rm sm a mo mob

* ENABLE
* With en low the cell reads as state 00 with p low, so every clock edge
* takes it to 10 and sets mo. The range extension uses this to park the
* last cell where a long cycle must find it.
XMEA1 aen a xea vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEA2 xea en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEA3 aen a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEA4 aen en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEA5 ae aen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEA6 ae aen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMEB1 ben b xeb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEB2 xeb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEB3 ben b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEB4 ben en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEB5 be ben vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEB6 be ben vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMEP1 pen p xep vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP2 xep en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP3 pen p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEP4 pen en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEP5 pe pen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEP6 pe pen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NEXT-STATE LOGIC
XMC1 mcb mod_in xc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMC2 xc pe vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMC3 mcb mod_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMC4 mcb pe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI1 mib mod_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 mib mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

XMZ1 z be xz vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; z = nor(be, mcb)
XMZ2 xz mcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMZ3 z be vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMZ4 z mcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDA1 da ae xda vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; da = nor(ae, z)
XMDA2 xda z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMDA3 da ae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDA4 da z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDB1 db ae xdb1 vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; db = nor(ae, be, mcb)
XMDB2 xdb1 be xdb2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMDB3 xdb2 mcb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMDB4 db ae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDB5 db be vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDB6 db mcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDM1 dm ae xdm1 vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; dm = nor(ae, be, mib)
XMDM2 xdm1 be xdm2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMDM3 xdm2 mib vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMDM4 dm ae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDM5 dm be vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDM6 dm mib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* STATE
XFA vdd vss clk da ra sa a an mmd_dff
XFB vdd vss clk db rb vss b bn mmd_dff
XFM vdd vss clk dm rm sm mo mob mmd_dff

* WIRE LOADS
CWA a vss 2f
CWM mo vss 1f
.ends mmd_cmos23
