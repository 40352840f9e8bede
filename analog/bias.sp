* Bias: current mirrors from the 50 uA reference
.subckt bias vdd vss iref vbn vbp

* NMOS REFERENCE
XMN0 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1  ; mirror unit at 50 uA, long for output resistance
Cwi iref vss 5f  ; wire from the pad

* PMOS DIODE
* vbp has no RC filter. The DCO's start-up and each code change step vt, and the supply source's
* Cgd carries each step onto vbp. With a 5 kohm, 2 pF filter and one diode unit the pole sat near
* 2 MHz and the DCO current took some 300 ns to recover.
XMN1 vbp iref vss vss sg13_lv_nmos w=64u l=0.5u ng=32  ; 32 units, 1.6 mA
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=256u l=0.5u ng=64  ; 32 supply-source units: 11.5 mS on the source's 14 pF puts the pole near 1.2 ns, noise gain 226/32
Cwp vbp vss 20f  ; wire to the DCO

* NMOS OUTPUT
* vbn has a diode of its own, so that the CML tails' kicks on it never reach the DCO's leg
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  ; two units, 100 uA
XMN2 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; two units, pole near 1 ns under about 1 pF of tail gates
Cwn vbn vss 20f  ; wire to the divider and buffer
.ends bias
