* Bias: current mirrors from the 50 uA reference
.subckt bias vdd vss iref vbn vbp settle

* REFERENCE
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=1  ; mirror unit at 50 uA, long for low flicker
Cwi iref vss 5f  ; wire from the pad

* REFERENCE FILTER
* The reference diode's noise reaches the DCO's source 226 times over, so the NMOS mirror's gate
* is filtered. Its own gates (96 units) are most of the capacitor, and they sit on the diode node
* below, whose low impedance keeps the supply tap's steps off them.
XRF iref nf vss rppd w=0.5u l=480u b=0  ; 250 kohm, pole at 13 to 18 kHz over the corners with the gates
XCF nf vss cap_cmim w=140u l=140u  ; 29 pF, with about 18 pF of XMN1's gates beside it
Cwf nf vss 20f  ; wire along the mirror

* SETTLE SWITCH
* The sequencer holds it closed through reset and the bias wait, so the filter starts from the
* diode's voltage within the bias wait of any power-up or reset.
XMSN settle_b settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; inverter for the PMOS gate, a few fF of load
XMSP settle_b settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMTN iref settle nf vss sg13_lv_nmos w=3u l=0.13u ng=1  ; settles the filter within the bias wait at ss and -40 C
XMTP iref settle_b nf vdd sg13_lv_pmos w=6u l=0.13u ng=1  ; twice the NMOS for its lower mobility

* PMOS DIODE
XMN1 vbp nf vss vss sg13_lv_nmos w=768u l=2u ng=96  ; 96 units, 4.8 mA
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=768u l=0.5u ng=192  ; 96 supply-source units: noise gain 226/96
Cwp vbp vss 20f  ; wire to the DCO

* NMOS OUTPUT
* vbn has a diode of its own, so that the CML tails' kicks on it never reach the DCO's leg
XMP1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  ; two units, 100 uA
XMN2 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; two units, pole near 1 ns under about 1 pF of tail gates
Cwn vbn vss 20f  ; wire to the divider and buffer
.ends bias
