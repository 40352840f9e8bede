* Output buffer: DCO core 2 tap to the serializer clock pin
.subckt outbuf vdd vss vbn inp inn out

* TAP COUPLING
* The bias resistors stay above 5 kohm at res bcs.
XCINP inp gp cap_cmim w=4.5u l=4.5u             $ 30 fF tap load
XCINN inn gn cap_cmim w=4.5u l=4.5u
XRINP gp cm vss rppd w=0.5u l=12u b=0           $ 6.4 kohm, corner near 0.8 GHz
XRINN gn cm vss rppd w=0.5u l=12u b=0
CWGP gp vss 2f                                  $ wire-load estimate
CWGN gn vss 2f                                  $ wire-load estimate

* INPUT COMMON MODE
* The pair gates sit half a load drop below vdd, above the first stage's
* output level, so the first tail keeps its headroom at ss. The drop tracks
* the load resistors over the rppd corners.
XRCM vdd cm vss rppd w=0.5u l=5u b=0            $ 2.7 kohm, half the load drop at 50 uA
XMCM cm vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ one mirror unit
XCCM cm vss cap_cmim w=10u l=10u                $ 150 fF against the tap common mode

* FIRST CML STAGE
XM1 on gp tail vss sg13_lv_nmos w=8u l=0.13u ng=4     $ 8 um gate limit of the tap
XM2 op gn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
XMT tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20  $ 20 units, 1 mA
XRLP vdd op vss rppd w=2u l=4u b=0              $ 555 ohm, gain near 1.5 at 4 GHz
XRLN vdd on vss rppd w=2u l=4u b=0
CWOP op vss 3f                                  $ wire-load estimate
CWON on vss 3f                                  $ wire-load estimate

* SECOND CML STAGE
* The inverters below have a gain near one at 4 GHz at ss, so this stage
* hands them about 0.6 V a side.
XM3 qn op tail2 vss sg13_lv_nmos w=24u l=0.13u ng=12  $ wide for low Vgs, keeps tail2 near 0.2 V at ss
XM4 qp on tail2 vss sg13_lv_nmos w=24u l=0.13u ng=12
XMT2 tail2 vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=40  $ 40 units, 2 mA
XRLQP vdd qp vss rppd w=2u l=3u b=0             $ 425 ohm, 0.85 V at full switching
XRLQN vdd qn vss rppd w=2u l=3u b=0
CWQP qp vss 3f                                  $ wire-load estimate
CWQN qn vss 3f                                  $ wire-load estimate

* CML TO CMOS
* Each side is AC coupled into an inverter held at its own threshold by a
* feedback resistor, so the crossings stay centred whatever the corner.
* The inverters up to c keep the same 2:1 ratio, so each threshold matches
* that bias.
XCCP qp ap cap_cmim w=10u l=10u                 $ 150 fF, about 8 times the inverter input
XCCN qn an cap_cmim w=10u l=10u
XRFP ap bp vss rppd w=0.5u l=40u b=0            $ 21 kohm self-bias
XRFN an bn vss rppd w=0.5u l=40u b=0
XMAPN bp ap vss vss sg13_lv_nmos w=3u l=0.13u ng=2    $ fanout 1.5 into the next stage
XMAPP bp ap vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMANN bn an vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMANP bn an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
CWAP ap vss 1f                                  $ wire-load estimate
CWAN an vss 1f                                  $ wire-load estimate
CWBP bp vss 1f                                  $ wire-load estimate
CWBN bn vss 1f                                  $ wire-load estimate

XMBPN cp bp vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3  $ fanout 1.5 into the gain stage
XMBPP cp bp vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6
XMBNN cn bn vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMBNP cn bn vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6

* CROSS COUPLING
* A weak back-to-back pair averages the two sides. The common-mode ripple of
* the CML stages moves the duty of each side in opposite directions, and this
* pair cancels most of it. Stronger pairs slowed the edges at ss.
XMXPN cn cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ a quarter of the stage that drives c
XMXPP cn cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMXNN cp cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXNP cp cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
CWCP cp vss 2f                                  $ wire-load estimate
CWCN cn vss 2f                                  $ wire-load estimate

* GAIN STAGE
* One more inverter before the drivers, because at ss and 4.5 GHz the stages
* above leave c short of the rails. The cn side drives an equal dummy so that
* both sides carry the same load.
XMGN en cp vss vss sg13_lv_nmos w=6u l=0.13u ng=4     $ fanout 1.4 into the drivers
XMGP en cp vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=7  $ 1.75:1 sets the duty at tt
XMGDN dummy cn vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XMGDP dummy cn vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=7
CWEN en vss 2f                                  $ wire-load estimate
CWDUMMY dummy vss 2f                            $ wire-load estimate

* DRIVERS
* The corrector's trimmed delay stage is to be placed between en and dn.
XMDN dn en vss vss sg13_lv_nmos w=7.5u l=0.13u ng=5   $ fanout 3 into the last driver
XMDP dn en vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10
XMEN out dn vss vss sg13_lv_nmos w=15u l=0.13u ng=10  $ 20 ps edges into 70 fF of pin and wire
XMEP out dn vdd vdd sg13_lv_pmos w=30u l=0.13u ng=20
CWDN dn vss 2f                                  $ wire-load estimate
CWOUT out vss 5f                                $ wire-load estimate
.ends outbuf
