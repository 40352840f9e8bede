.subckt dco_core_wires vss d0p d0n d1p d1n d2p d2n d3p d3n g0p g0n g1p g1n g2p g2n g3p g3n

* WIRE-LOAD ESTIMATES
Cwd0p d0p vss 10f
Cwg0p g0p vss 5f
Cwd0n d0n vss 10f
Cwg0n g0n vss 5f
Cwd1p d1p vss 10f
Cwg1p g1p vss 5f
Cwd1n d1n vss 10f
Cwg1n g1n vss 5f
Cwd2p d2p vss 10f
Cwg2p g2p vss 5f
Cwd2n d2n vss 10f
Cwg2n g2n vss 5f
Cwd3p d3p vss 10f
Cwg3p g3p vss 5f
Cwd3n d3n vss 10f
Cwg3n g3n vss 5f
.ends dco_core_wires
