.subckt dcc vdd vss vbn in trim0 trim1 trim2 trim3 trim4 trim5 out duty_hi

* TRIM COMPLEMENTS
XTN0 tb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP0 tb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
XTN1 tb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP1 tb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
XTN2 tb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP2 tb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
XTN3 tb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP3 tb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
XTN4 tb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP4 tb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
XTN5 tb5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ static level, a small inverter serves
XTP5 tb5 trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ twice the NMOS, trip near mid-rail
CWTB tb5 vss 2f                                          $ wire-load estimate, the longest line

* TRIMMED STAGE
* Each leg's switch takes the complement, so a bit at 1 adds its leg to the
* pull-up and takes the matching leg out of the pull-down. Both edges of t
* then move the same way, and the pin's high time grows with the code.
XNB t in vss vss sg13_lv_nmos w=4u l=0.13u ng=2            $ base, sets the step near code 32 to 0.33% at tt
XPB t in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4            $ 1.5 times the NMOS base puts code 32 near 50%
XNI0 t in sn0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1        $ unit leg at the narrowest finger
XNS0 sn0 tb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ switch twice the leg, so the leg sets the strength
XNI1 t in sn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2         $ bit 1, 2 units
XNS1 sn1 tb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2      $ twice its leg
XNI2 t in sn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4         $ bit 2, 4 units
XNS2 sn2 tb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4      $ twice its leg
XNI3 t in sn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8         $ bit 3, 8 units
XNS3 sn3 tb3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8      $ twice its leg
XNI4 t in sn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16        $ bit 4, 16 units
XNS4 sn4 tb4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16     $ twice its leg
XNI5 t in sn5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32        $ bit 5, 32 units
XNS5 sn5 tb5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32     $ twice its leg
XPI0 t in sp0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         $ twice the NMOS unit for equal strength
XPS0 sp0 tb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ twice its leg
XPI1 t in sp1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2         $ bit 1, 2 units
XPS1 sp1 tb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2      $ twice its leg
XPI2 t in sp2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=4         $ bit 2, 4 units
XPS2 sp2 tb2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=4      $ twice its leg
XPI3 t in sp3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=8         $ bit 3, 8 units
XPS3 sp3 tb3 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8      $ twice its leg
XPI4 t in sp4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=16        $ bit 4, 16 units
XPS4 sp4 tb4 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=16     $ twice its leg
XPI5 t in sp5 vdd sg13_lv_pmos w=9.6u l=0.13u ng=32        $ bit 5, 32 units
XPS5 sp5 tb5 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=32    $ twice its leg
CWIN in vss 3f                                           $ wire-load estimate
CWT t vss 3f                                             $ wire-load estimate

* PIN DRIVERS
XD1N d t vss vss sg13_lv_nmos w=5u l=0.13u ng=2            $ fanout 3 into the pin driver
XD1P d t vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4           $ twice the NMOS for alike edges
XD2N out d vss vss sg13_lv_nmos w=15u l=0.13u ng=10        $ 20 ps edges into 70 fF of pin and wire
XD2P out d vdd vdd sg13_lv_pmos w=30u l=0.13u ng=20        $ 2:1 keeps the edges alike for the detector
CWD d vss 2f                                             $ wire-load estimate
CWOUT out vss 5f                                         $ wire-load estimate

* PIN FILTER
XRS1 out fs1 vss rppd w=0.5u l=19u b=0                   $ 10 kohm, draws no DC from the pin
XCS1 fs1 vss cap_cmim w=7u l=7u                          $ 73 fF, first pole near 200 MHz
XRS2 fs1 fs2 vss rppd w=0.5u l=19u b=0                     $ 10 kohm, second pole with XCS2 and the gate
XCS2 fs2 vss cap_cmim w=5u l=5u                          $ 38 fF beside the comparator's gate

* HALF-SUPPLY REFERENCE
* The divider's ratio alone sets the threshold, so its two resistors are wide
* and long. The filter after it has the pin filter's capacitors and a quarter
* of its resistance, because the comparator's gate kicks this side when the
* trim steps far and it must recover inside one wait.
XRDT vdd half vss rppd w=1u l=40u b=0                    $ 10.4 kohm, 55 uA
XRDB half vss vss rppd w=1u l=40u b=0                      $ the divider's other half, the same size
XRR1 half fr1 vss rppd w=0.5u l=5u b=0                   $ 2.6 kohm, no DC current
XCR1 fr1 vss cap_cmim w=7u l=7u                            $ as the pin filter
XRR2 fr1 fr2 vss rppd w=0.5u l=5u b=0                      $ as XRR1
XCR2 fr2 vss cap_cmim w=5u l=5u                            $ as the pin filter
CWHALF half vss 2f                                       $ wire-load estimate

* COMPARATOR
XMIS ds fs2 tail vss sg13_lv_nmos w=8u l=1u ng=2           $ 8 um2 a side, about 2 mV of offset sigma
XMIR dr fr2 tail vss sg13_lv_nmos w=8u l=1u ng=2           $ matched to XMIS
XMT tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2         $ two mirror units, 100 uA
XMLS ds ds vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           $ 50 uA at a modest overdrive
XMLR dr ds vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           $ matched to XMLS
XMAN o dr vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1          $ small gate on dr, so dr swings fast
XMAP o dr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1            $ long, to keep the current low while dr sits near its trip
XMHN duty_hi o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ drives the synchroniser's first flop
XMHP duty_hi o vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ twice the NMOS, trip near mid-rail
CWDS ds vss 1f                                           $ wire-load estimate
CWDR dr vss 1f                                           $ wire-load estimate
CWO o vss 1f                                             $ wire-load estimate
.ends dcc
