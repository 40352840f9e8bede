binary raw file of a 1 GHz sine through an RC, for tests/test_phase_noise.py
* run by the test in a temporary folder
V1 a 0 SIN(0 1 1e9)
R1 a b 100
C1 b 0 1p
.tran 20p 2n 0 20p
.control
run
set filetype=binary
write phase_noise_tran.raw v(a) v(b)
.endc
.end
