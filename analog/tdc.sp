.subckt tdc vdd vss start stop q0 q1 q2 q3 q4 q5 q6 q7

* START LINE
XMsin0n sb0 start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small first gate keeps the ref_clk load near 2.5 fF
XMsin0p sb0 start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsin1n st_0 sb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; ramp into the line
XMsin1p st_0 sb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Every stage is skewed for the rising tap edge. The first inverter pulls the mid
* node down through a wide NMOS and the second pulls the tap up through a wide
* PMOS of 0.2 um length, because at 0.13 um the PMOS delay follows its length
* mismatch. The narrow devices only return the line between comparisons.
XMs1an sm1 st_0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1  ; its ratio to the 5.65 um stop stage sets the step
XMs1ap sm1 st_0 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1  ; returns the mid node
XMs1bn st_1 sm1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; returns the tap
XMs1bp st_1 sm1 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1  ; drives the tap
XMs2an sm2 st_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs2ap sm2 st_1 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs2bn st_2 sm2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs2bp st_2 sm2 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs3an sm3 st_2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs3ap sm3 st_2 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs3bn st_3 sm3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs3bp st_3 sm3 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs4an sm4 st_3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs4ap sm4 st_3 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs4bn st_4 sm4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs4bp st_4 sm4 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs5an sm5 st_4 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs5ap sm5 st_4 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs5bn st_5 sm5 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs5bp st_5 sm5 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs6an sm6 st_5 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs6ap sm6 st_5 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs6bn st_6 sm6 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs6bp st_6 sm6 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs7an sm7 st_6 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs7ap sm7 st_6 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs7bn st_7 sm7 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs7bp st_7 sm7 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs8an sm8 st_7 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs8ap sm8 st_7 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs8bn st_8 sm8 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs8bp st_8 sm8 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs9an sm9 st_8 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs9ap sm9 st_8 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs9bn st_9 sm9 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs9bp st_9 sm9 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs10an sm10 st_9 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs10ap sm10 st_9 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs10bn st_10 sm10 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs10bp st_10 sm10 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1
XMs11an sm11 st_10 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XMs11ap sm11 st_10 vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMs11bn st_11 sm11 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XMs11bp st_11 sm11 vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1

* STOP LINE
XMfin0n fb0 stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; same input buffer as the start line
XMfin0p fb0 stop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMfin1n ft_0 fb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMfin1p ft_0 fb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtrimf vss ft_0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; gate load that puts threshold 3 within 3 ps of the lock point at tt, ss and ff
XMf1an fm1 ft_0 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1  ; fast line, 1.13 times the start widths: 7.4 ps at ss, room for the flops' offsets under 12 ps
XMf1ap fm1 ft_0 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf1bn ft_1 fm1 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf1bp ft_1 fm1 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf2an fm2 ft_1 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf2ap fm2 ft_1 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf2bn ft_2 fm2 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf2bp ft_2 fm2 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf3an fm3 ft_2 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf3ap fm3 ft_2 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf3bn ft_3 fm3 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf3bp ft_3 fm3 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf4an fm4 ft_3 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf4ap fm4 ft_3 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf4bn ft_4 fm4 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf4bp ft_4 fm4 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf5an fm5 ft_4 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf5ap fm5 ft_4 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf5bn ft_5 fm5 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf5bp ft_5 fm5 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf6an fm6 ft_5 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf6ap fm6 ft_5 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf6bn ft_6 fm6 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf6bp ft_6 fm6 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf7an fm7 ft_6 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf7ap fm7 ft_6 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf7bn ft_7 fm7 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf7bp ft_7 fm7 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf8an fm8 ft_7 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf8ap fm8 ft_7 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf8bn ft_8 fm8 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf8bp ft_8 fm8 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf9an fm9 ft_8 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf9ap fm9 ft_8 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf9bn ft_9 fm9 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf9bp ft_9 fm9 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1
XMf10an fm10 ft_9 vss vss sg13_lv_nmos w=5.65u l=0.13u ng=1
XMf10ap fm10 ft_9 vdd vdd sg13_lv_pmos w=2.825u l=0.2u ng=1
XMf10bn ft_10 fm10 vss vss sg13_lv_nmos w=2.825u l=0.13u ng=1
XMf10bp ft_10 fm10 vdd vdd sg13_lv_pmos w=11.3u l=0.2u ng=1

* LINE LOADS
* Every line node drives one buffer input of the same size, so the two lines differ
* only in their inverters. Nodes without a flop drive a dummy buffer.
XMdsm1n x_sm1 sm1 vss vss sg13_lv_nmos w=4u l=0.15u ng=1  ; dummy, same as a data buffer
XMdsm1p x_sm1 sm1 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdst1n x_st1 st_1 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdst1p x_st1 st_1 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdsm2n x_sm2 sm2 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdsm2p x_sm2 sm2 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdst2n x_st2 st_2 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdst2p x_st2 st_2 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdsm11n x_sm11 sm11 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdsm11p x_sm11 sm11 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdst11n x_st11 st_11 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdst11p x_st11 st_11 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm1n x_fm1 fm1 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm1p x_fm1 fm1 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdft1n x_ft1 ft_1 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdft1p x_ft1 ft_1 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm2n x_fm2 fm2 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm2p x_fm2 fm2 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm3n x_fm3 fm3 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm3p x_fm3 fm3 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm4n x_fm4 fm4 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm4p x_fm4 fm4 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm5n x_fm5 fm5 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm5p x_fm5 fm5 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm6n x_fm6 fm6 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm6p x_fm6 fm6 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm7n x_fm7 fm7 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm7p x_fm7 fm7 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm8n x_fm8 fm8 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm8p x_fm8 fm8 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm9n x_fm9 fm9 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm9p x_fm9 fm9 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdfm10n x_fm10 fm10 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdfm10p x_fm10 fm10 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMdft10n x_ft10 ft_10 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMdft10p x_ft10 ft_10 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1

* LINE WIRES
* wire-load estimates, about 15 um of M2 from each node to its buffer (1.5 fF)
Cwst0 st_0 vss 1.5f
Cwsm1 sm1 vss 1.5f
Cwst1 st_1 vss 1.5f
Cwsm2 sm2 vss 1.5f
Cwst2 st_2 vss 1.5f
Cwsm3 sm3 vss 1.5f
Cwst3 st_3 vss 1.5f
Cwsm4 sm4 vss 1.5f
Cwst4 st_4 vss 1.5f
Cwsm5 sm5 vss 1.5f
Cwst5 st_5 vss 1.5f
Cwsm6 sm6 vss 1.5f
Cwst6 st_6 vss 1.5f
Cwsm7 sm7 vss 1.5f
Cwst7 st_7 vss 1.5f
Cwsm8 sm8 vss 1.5f
Cwst8 st_8 vss 1.5f
Cwsm9 sm9 vss 1.5f
Cwst9 st_9 vss 1.5f
Cwsm10 sm10 vss 1.5f
Cwst10 st_10 vss 1.5f
Cwsm11 sm11 vss 1.5f
Cwst11 st_11 vss 1.5f
Cwft0 ft_0 vss 1.5f
Cwfm1 fm1 vss 1.5f
Cwft1 ft_1 vss 1.5f
Cwfm2 fm2 vss 1.5f
Cwft2 ft_2 vss 1.5f
Cwfm3 fm3 vss 1.5f
Cwft3 ft_3 vss 1.5f
Cwfm4 fm4 vss 1.5f
Cwft4 ft_4 vss 1.5f
Cwfm5 fm5 vss 1.5f
Cwft5 ft_5 vss 1.5f
Cwfm6 fm6 vss 1.5f
Cwft6 ft_6 vss 1.5f
Cwfm7 fm7 vss 1.5f
Cwft7 ft_7 vss 1.5f
Cwfm8 fm8 vss 1.5f
Cwft8 ft_8 vss 1.5f
Cwfm9 fm9 vss 1.5f
Cwft9 ft_9 vss 1.5f
Cwfm10 fm10 vss 1.5f
Cwft10 ft_10 vss 1.5f
Cwsb sb0 vss 1f
Cwfb fb0 vss 1f

* FLOPS
* Flop i takes its data from start stage i+3 and its clock from stop stage i+2.

* STAGE 0
XMc0an cm0 ft_2 vss vss sg13_lv_nmos w=4u l=0.15u ng=1  ; 4 um, so its Vt mismatch moves the threshold little
XMc0ap cm0 ft_2 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc0bn ck0 cm0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc0bp ck0 cm0 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1  ; drives the clock edge, 0.2 um for its length mismatch
XMg0pn dp0 sm3 vss vss sg13_lv_nmos w=4u l=0.15u ng=1  ; data buffers keep latch kickback off the start line
XMg0pp dp0 sm3 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1  ; drives dp up, as wide as the NMOS
XMg0nn dn0 st_3 vss vss sg13_lv_nmos w=4u l=0.15u ng=1  ; drives dn down
XMg0np dn0 st_3 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt0 tail0 ck0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1  ; tail twice the input pair for a fast decision
XMi0p x0 dp0 tail0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi0n y0 dn0 tail0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl0p on0 op0 x0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl0n op0 on0 y0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk0p on0 op0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk0n op0 on0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr0on on0 ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; precharge, all five nodes to avoid memory
XMr0op op0 ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr0x x0 ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr0y y0 ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr0t tail0 ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; tail too, so the threshold does not follow the low time of the clock
XMb0sn set0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; buffers give both latch outputs the same load
XMb0sp set0 on0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb0rn rst0 op0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb0rp rst0 op0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq0a q0 rst0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; NOR hold latch
XMq0b q0 qn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq0c q0m rst0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq0d q0 qn0 q0m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn0a qn0 set0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn0b qn0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn0c qn0m set0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn0d qn0 q0 qn0m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck0 ck0 vss 2f  ; wire-load estimate, clock to tail and precharge gates
Cwcm0 cm0 vss 1f  ; wire-load estimates of the buffer outputs
Cwdp0 dp0 vss 1f
Cwdn0 dn0 vss 1f
Cwon0 on0 vss 0.5f  ; wire-load estimates inside the latch
Cwop0 op0 vss 0.5f
Cwq0 q0 vss 1f  ; wire-load estimate to the output pin

* STAGE 1
XMc1an cm1 ft_3 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc1ap cm1 ft_3 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc1bn ck1 cm1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc1bp ck1 cm1 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg1pn dp1 sm4 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg1pp dp1 sm4 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg1nn dn1 st_4 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg1np dn1 st_4 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt1 tail1 ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi1p x1 dp1 tail1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi1n y1 dn1 tail1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl1p on1 op1 x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl1n op1 on1 y1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk1p on1 op1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk1n op1 on1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr1on on1 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr1op op1 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr1x x1 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr1y y1 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr1t tail1 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb1sn set1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1sp set1 on1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb1rn rst1 op1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1rp rst1 op1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq1a q1 rst1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq1b q1 qn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq1c q1m rst1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq1d q1 qn1 q1m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn1a qn1 set1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn1b qn1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn1c qn1m set1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn1d qn1 q1 qn1m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck1 ck1 vss 2f
Cwcm1 cm1 vss 1f
Cwdp1 dp1 vss 1f
Cwdn1 dn1 vss 1f
Cwon1 on1 vss 0.5f
Cwop1 op1 vss 0.5f
Cwq1 q1 vss 1f

* STAGE 2
XMc2an cm2 ft_4 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc2ap cm2 ft_4 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc2bn ck2 cm2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc2bp ck2 cm2 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg2pn dp2 sm5 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg2pp dp2 sm5 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg2nn dn2 st_5 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg2np dn2 st_5 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt2 tail2 ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi2p x2 dp2 tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi2n y2 dn2 tail2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl2p on2 op2 x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl2n op2 on2 y2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk2p on2 op2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk2n op2 on2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr2on on2 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr2op op2 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr2x x2 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr2y y2 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr2t tail2 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb2sn set2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2sp set2 on2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb2rn rst2 op2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb2rp rst2 op2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq2a q2 rst2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq2b q2 qn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq2c q2m rst2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq2d q2 qn2 q2m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn2a qn2 set2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn2b qn2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn2c qn2m set2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn2d qn2 q2 qn2m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck2 ck2 vss 2f
Cwcm2 cm2 vss 1f
Cwdp2 dp2 vss 1f
Cwdn2 dn2 vss 1f
Cwon2 on2 vss 0.5f
Cwop2 op2 vss 0.5f
Cwq2 q2 vss 1f

* STAGE 3
XMc3an cm3 ft_5 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc3ap cm3 ft_5 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc3bn ck3 cm3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc3bp ck3 cm3 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg3pn dp3 sm6 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg3pp dp3 sm6 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg3nn dn3 st_6 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg3np dn3 st_6 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt3 tail3 ck3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi3p x3 dp3 tail3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi3n y3 dn3 tail3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl3p on3 op3 x3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl3n op3 on3 y3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk3p on3 op3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk3n op3 on3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr3on on3 ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr3op op3 ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr3x x3 ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr3y y3 ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr3t tail3 ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb3sn set3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb3sp set3 on3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb3rn rst3 op3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb3rp rst3 op3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq3a q3 rst3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq3b q3 qn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq3c q3m rst3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq3d q3 qn3 q3m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn3a qn3 set3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn3b qn3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn3c qn3m set3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn3d qn3 q3 qn3m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck3 ck3 vss 2f
Cwcm3 cm3 vss 1f
Cwdp3 dp3 vss 1f
Cwdn3 dn3 vss 1f
Cwon3 on3 vss 0.5f
Cwop3 op3 vss 0.5f
Cwq3 q3 vss 1f

* STAGE 4
XMc4an cm4 ft_6 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc4ap cm4 ft_6 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc4bn ck4 cm4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc4bp ck4 cm4 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg4pn dp4 sm7 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg4pp dp4 sm7 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg4nn dn4 st_7 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg4np dn4 st_7 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt4 tail4 ck4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi4p x4 dp4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi4n y4 dn4 tail4 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl4p on4 op4 x4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl4n op4 on4 y4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk4p on4 op4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk4n op4 on4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr4on on4 ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr4op op4 ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr4x x4 ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr4y y4 ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr4t tail4 ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb4sn set4 on4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb4sp set4 on4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb4rn rst4 op4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb4rp rst4 op4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq4a q4 rst4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq4b q4 qn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq4c q4m rst4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq4d q4 qn4 q4m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn4a qn4 set4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn4b qn4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn4c qn4m set4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn4d qn4 q4 qn4m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck4 ck4 vss 2f
Cwcm4 cm4 vss 1f
Cwdp4 dp4 vss 1f
Cwdn4 dn4 vss 1f
Cwon4 on4 vss 0.5f
Cwop4 op4 vss 0.5f
Cwq4 q4 vss 1f

* STAGE 5
XMc5an cm5 ft_7 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc5ap cm5 ft_7 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc5bn ck5 cm5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc5bp ck5 cm5 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg5pn dp5 sm8 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg5pp dp5 sm8 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg5nn dn5 st_8 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg5np dn5 st_8 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt5 tail5 ck5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi5p x5 dp5 tail5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi5n y5 dn5 tail5 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl5p on5 op5 x5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl5n op5 on5 y5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk5p on5 op5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk5n op5 on5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr5on on5 ck5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr5op op5 ck5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr5x x5 ck5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr5y y5 ck5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr5t tail5 ck5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb5sn set5 on5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb5sp set5 on5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb5rn rst5 op5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb5rp rst5 op5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq5a q5 rst5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq5b q5 qn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq5c q5m rst5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq5d q5 qn5 q5m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn5a qn5 set5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn5b qn5 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn5c qn5m set5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn5d qn5 q5 qn5m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck5 ck5 vss 2f
Cwcm5 cm5 vss 1f
Cwdp5 dp5 vss 1f
Cwdn5 dn5 vss 1f
Cwon5 on5 vss 0.5f
Cwop5 op5 vss 0.5f
Cwq5 q5 vss 1f

* STAGE 6
XMc6an cm6 ft_8 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc6ap cm6 ft_8 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc6bn ck6 cm6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc6bp ck6 cm6 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg6pn dp6 sm9 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg6pp dp6 sm9 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg6nn dn6 st_9 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg6np dn6 st_9 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt6 tail6 ck6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi6p x6 dp6 tail6 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi6n y6 dn6 tail6 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl6p on6 op6 x6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl6n op6 on6 y6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk6p on6 op6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk6n op6 on6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr6on on6 ck6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr6op op6 ck6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr6x x6 ck6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr6y y6 ck6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr6t tail6 ck6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb6sn set6 on6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb6sp set6 on6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb6rn rst6 op6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb6rp rst6 op6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq6a q6 rst6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq6b q6 qn6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq6c q6m rst6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq6d q6 qn6 q6m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn6a qn6 set6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn6b qn6 q6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn6c qn6m set6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn6d qn6 q6 qn6m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck6 ck6 vss 2f
Cwcm6 cm6 vss 1f
Cwdp6 dp6 vss 1f
Cwdn6 dn6 vss 1f
Cwon6 on6 vss 0.5f
Cwop6 op6 vss 0.5f
Cwq6 q6 vss 1f

* STAGE 7
XMc7an cm7 ft_9 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMc7ap cm7 ft_9 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMc7bn ck7 cm7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMc7bp ck7 cm7 vdd vdd sg13_lv_pmos w=12u l=0.2u ng=1
XMg7pn dp7 sm10 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg7pp dp7 sm10 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMg7nn dn7 st_10 vss vss sg13_lv_nmos w=4u l=0.15u ng=1
XMg7np dn7 st_10 vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
XMt7 tail7 ck7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMi7p x7 dp7 tail7 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMi7n y7 dn7 tail7 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMl7p on7 op7 x7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMl7n op7 on7 y7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMk7p on7 op7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMk7n op7 on7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr7on on7 ck7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr7op op7 ck7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr7x x7 ck7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr7y y7 ck7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr7t tail7 ck7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMb7sn set7 on7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb7sp set7 on7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb7rn rst7 op7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb7rp rst7 op7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMq7a q7 rst7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq7b q7 qn7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq7c q7m rst7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq7d q7 qn7 q7m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn7a qn7 set7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn7b qn7 q7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMqn7c qn7m set7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMqn7d qn7 q7 qn7m vdd sg13_lv_pmos w=2u l=0.13u ng=1
Cwck7 ck7 vss 2f
Cwcm7 cm7 vss 1f
Cwdp7 dp7 vss 1f
Cwdn7 dn7 vss 1f
Cwon7 on7 vss 0.5f
Cwop7 op7 vss 0.5f
Cwq7 q7 vss 1f
.ends tdc
