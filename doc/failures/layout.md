# dco_core layout design failures

## Coupling wires shorter than the kit allows

Seen while drawing: the rppd PCell, given the schematic's 30u/0.3u and 10u/0.4u, printed "Length < 0.5" and drew 0.5 µm bodies. The kit's DRC deck holds every rppd body to at least 0.5 µm (Rppd.e), so no legal drawing could match the schematic, and the first `signoff run signoff/dco_core.toml --only drc,lvs` listed all eight wires as size mismatches.

Cause: the schematic sized the wires for resistance alone, below the kit's least length.

Fix: the schematic's wires are now 40.5u/0.5u (drain) and 11.5u/0.5u (gate). By the kit model (260 Ω/sq over the body and 35 Ω·µm/w for each head) they keep 4.94 Ω and 17.4 Ω. The wider bodies have more area to the substrate (per end, 27.5 against 17.4 µm² on a drain wire and 7.8 against 6.3 µm² on a gate wire). The tuning run of doc/dco_core_layout.md was made before this change, and no DCO bench has run with the new wires.

## Inner via pads below the least metal area

Seen in the first DRC of the drawing: 276 M2.d, 68 M3.d and 64 M4.d errors (least area 0.144 µm²).

Cause: a via_stack PCell with one via draws 0.29 by 0.21 µm pads on its inner metals.

Fix: layout/dco_core.py adds a 0.4 µm square on every inner metal of each stack. The next DRC run found no violation.

## Gate bar under the drain MIM

Seen in the first extraction (`signoff run signoff/dco_core.toml --only drc,lvs,pex`): 22.8 fF between gn and dn of each core, more than twice the whole drain estimate of 10 fF.

Cause: the gn exit, a 12 µm wide Metal4 bar, ran under the Metal5 bottom plate of XCD, which is dn.

Fix: XCD moved 17.5 µm up, clear of the bar, and both gate bars were narrowed to 2 µm away from their exits. The extraction of commit 2a9379c gives 1.2 fF between gn and dn and 1.4 fF between gn and dp.
