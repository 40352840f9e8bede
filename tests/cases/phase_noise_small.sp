noise densities of one resistor and one MOS, for tests/test_phase_noise.py
* run by the test in a temporary folder, with the .lib path prefixed with the kit's model folder
.lib cornerMOSlv.lib mos_tt
Vref vref 0 DC 0 AC 1
Rref vref 0 1k
Eref o0 0 vref 0 1e-12
Rpnres_m pnres_m_1 pnres_m_2 1k
Vpnres_m_1 pnres_m_1 0 0
Vpnres_m_2 pnres_m_2 0 0
Hpnres_m o1 o0 Vpnres_m_1 1
Xpnmos_0 pnmos_0_1 pnmos_0_2 0 0 sg13_lv_nmos w=24u l=0.13u ng=8
Vpnmos_0_1 pnmos_0_1 0 0.6
Vpnmos_0_2 pnmos_0_2 0 0.9
Hpnmos_0 o2 o1 Vpnmos_0_1 1
.control
set filetype=ascii
noise v(o2) Vref dec 1 1e6 1e9 1
setplot noise1
write phase_noise_small.raw
.endc
.end
