* Merged drain and gate coils of one corner of the square transformer
.subckt coil_pi da db tap ga gb gbias vss

* DRAIN COIL
* Ld/4 = 0.4 nH seen from the node when both legs carry equal current
* (0.35 nH trunk plus two 0.1 nH legs in parallel); R for Q = 11 at 4 GHz
Ldt dmr tap 0.35n
Rdt dm dmr 0.80
Lda da dam 0.1n
Rda dam dm 0.229
Ldb db dbm 0.1n
Rdb dbm dm 0.229

* GATE COIL
* Lg/4 = 1.16 nH, turns ratio about 1:1.7, which puts the second tank
* resonance near 3f with the gate-side capacitance of dco_core
Lgt gmr gbias 1.015n
Rgt gm gmr 2.32
Lga ga gam 0.29n
Rga gam gm 0.663
Lgb gb gbm 0.29n
Rgb gbm gm 0.663

* COUPLING
Kt Ldt Lgt 0.69
Ka Lda Lga 0.69
Kb Ldb Lgb 0.69

* WINDING CAPACITANCE
Cda da vss 5f
Cdb db vss 5f
Ctap tap vss 10f
Cga ga vss 6f
Cgb gb vss 6f
Cgbias gbias vss 12f
.ends coil_pi
