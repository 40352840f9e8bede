* Bias: current mirrors from the 50 uA reference
.subckt bias vdd vss iref vbn vbp

* NMOS REFERENCE
* unit of every NMOS mirror: w=2u l=0.5u at 50 uA; long channel for output resistance
XMN0 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Cwi iref vss 5f  ; wire from the pad

* PMOS REFERENCE
* 32 NMOS units feed 32 PMOS units (8u/0.5u ng=2 at 50 uA, the unit of the DCO's supply source).
* vbp carries the supply source's 1808/0.5 um gate, about 11 pF with its Miller share, so the
* diode's 12 mS sets a pole near 1.2 ns. There is no RC filter, because the DCO's start-up and
* every code change kick vt, and the source's Cgd carries the kick onto vbp: with one unit and
* 5 kohm the pole sat near 2 MHz and the current recovered over some 300 ns. The 32 units also cut
* the noise gain of the mirror from 226 to 7.
XMN1 vbp iref vss vss sg13_lv_nmos w=64u l=0.5u ng=32
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=256u l=0.5u ng=64
Cwp vbp vss 20f  ; wire to the DCO

* NMOS OUTPUT
* vbn is rebuilt from vbp in a diode of its own, so that the kicks of the CML tails on vbn never
* reach iref and the DCO's leg; two units keep its pole near 1 ns under about 1 pF of tail gates
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMN2 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
Cwn vbn vss 20f  ; wire to the divider and buffer
.ends bias
