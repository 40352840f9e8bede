* Bias: current mirrors from the 50 uA reference
.subckt bias vdd vss iref vbn vbp

* NMOS REFERENCE
* unit of every NMOS mirror: w=2u l=0.5u at 50 uA; long channel for output resistance
XMN0 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* NMOS GATE FILTER
* 5 kohm with 2 pF keeps the pole near 16 MHz, below the loop's reference spur
XRN iref vbn vss rppd w=1u l=19u b=0
XCN vbn vss cap_cmim w=36.5u l=36.5u

* PMOS REFERENCE
* unit of every PMOS mirror: w=8u l=0.5u ng=2 at 50 uA
XMN1 pref vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMP0 pref pref vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* PMOS GATE FILTER
XRP pref vbp vss rppd w=1u l=19u b=0
XCP vdd vbp cap_cmim w=36.5u l=36.5u
.ends bias
