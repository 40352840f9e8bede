# dco_core layout

The drawn dco_core holds the four cross-coupled pairs, the fixed MIMs, the 32 fine-bank units and the eight mode-rejection wires. The coils are not drawn. They stay pi models (analog/coil_pi.sp) in analog/dco.sp and join the drawn cell at its drain and gate ports. layout/dco_core.py draws the cell with the kit's PCells (nmos, pmos, rppd, cmim, via_stack, ptap1, ntap1) and writes build/gds/dco_core.gds, and `make layout` runs it.

![dco_core layout](dco_core_layout.png)

The picture is made by `make layout-png` (layout/plot_dco_core.py) from the same GDS.

## Floorplan

We draw one core in a 125 µm square and place it four times, each copy turned a quarter turn further about the centre of a 258 µm square. Core i sits in a corner and its two drains face the nodes Ni and Ni+1, which lie in the 8 µm gaps between neighbouring cores, as in the square geometry of "A Compact and Low Phase Noise Square-Geometry Quad-Core Class-F VCO Using Parallel Inductor-Sharing Technique" (Sections III-A and III-C). In the gap after core i, one rppd joins dn of core i to dp of core i+1 and a second one joins gn to gp. These are the mode-rejection resistors of the reference, placed where the two coil legs of a node end at the cores.

Inside a core:

- The fine bank runs along the core's outer side in eight rows at 5 µm pitch. Row j holds unit 4j + i, so unit k sits in core k mod 4. Each row has its two inverters at the outer edge, its two 95 µm bias resistors along the row, and its switch and MIM pair at the inner end.
- Two TopMetal1 columns (dp and dn) run over the MIM pairs at the inner end of the rows. The dn column continues up the core's side and is the dn exit.
- The pair devices, the drain MIM (XCD) and the gate MIM (XCG) sit at the inner corner. The dp plate over XCD leaves through the core's top edge on TopMetal1.
- gp and gn run on 2 µm Metal4 bars and widen to the width of the gate wire only at their exits.
- Each code inverter has its PMOS in a vdd well and each bias inverter in a vt well. Both wells run across all rows with one tie in every row, and every row has two substrate ties. One more substrate tie sits between the two pair devices.

Three Metal4 rings around the square carry vss, vt and vdd, and Metal3 rails from each core drop onto them.

| Item | PCell and size | Place |
|---|---|---|
| pair XMip, XMin | nmos 24u/0.13u, ng=8 | inner corner |
| XCD, XCG | cmim 18.295 µm, 6.33 µm | inner corner |
| drain wire XRDi | rppd 40.5u/0.5u | gap before core i, 78.5 to 119 µm from the outer edge |
| gate wire XRGi | rppd 11.5u/0.5u | gap before core i, 58.5 to 70 µm from the outer edge |
| fine MIM pair | cmim 1.99 µm | under the dp and dn columns |
| fine switch | nmos 1.5u | inner end of the row |
| bias resistors | rppd 0.5u/95u | along the row |
| inverters | nmos 0.5u, pmos 0.75u (vdd), pmos 0.5u (vt) | outer end of the row |

The coupling wires are drawn at 0.5 µm, the kit's least rppd length, with wider bodies that keep the schematic's 4.9 Ω and 17.4 Ω (doc/failures/layout.md).

## Ports

Every port is labelled in the top cell. Places are given for core 0, whose outer edges are the left and bottom sides of the square. The other cores have theirs turned with the core.

| Port | Layer | Place |
|---|---|---|
| d0p | TopMetal1 | top edge of core 0, 78 to 119.5 µm from the left |
| d0n | TopMetal1 | right edge of core 0, 78 to 119.5 µm from the bottom |
| g0p | Metal4 | top edge of core 0, 58 to 70 µm from the left |
| g0n | Metal4 | right edge of core 0, 58 to 70 µm from the bottom |
| f0, f4 ... f28 | Metal1 | outer edge of core 0, one row each |
| vss, vt, vdd | Metal4 | rings 1 to 3, 4 to 6 and 7 to 9 µm outside the square |

## Results

All figures come from `signoff run -j 1 signoff/dco_core.toml` on the drawing of commit 91f7623 (drain MIM 18.295 µm), which ended in SIGNOFF PASS. The extraction is Magic's, capacitance only.

| Check | Result |
|---|---|
| drc (kit KLayout deck) | no violation; density and antenna rules not run |
| lvs | 312 devices and 51 ports match |
| area (dco_core.area_um2) | 76,176 µm² (276 µm square, rings included) |
| wiring (dco_core.wiring_fF) | 1884 fF over all nets |
| fault layout_coupling_wire | caught by lvs (71 rppd in the layout against 72) |
| phase_spread_drawn | 0.149 deg worst of 10 samples at tt (at most 3) |

The coils are not in this area. We estimate them by scaling the transformer of the reference (Section IV-A), 0.252 mm on a side for a drain coil of 199 pH. With the same turns and inductance roughly in proportion to size, our 0.4 nH a corner needs about twice the side, near 0.5 mm, which is 0.25 mm², about three times the drawn cell. This estimate is not backed by any field solver run.

The removed wire-load estimates were 10 fF to ground on each drain node and 5 fF on each gate node (120 fF for the 16 nodes). The extraction gives each core the same loads:

| Node | To vss (fF) | All wiring (fF) | Estimate removed (fF) |
|---|---|---|---|
| dip | 26.8 | 50.7 | 10 |
| din | 24.4 | 47.9 | 10 |
| gip | 16.3 | 20.0 | 5 |
| gin | 12.1 | 17.9 | 5 |

The "all wiring" column adds the couplings to other nets, mainly 11.6 fF between dp and dn of a core, 5.4 fF across each drain wire and 1.9 fF between gp and gn. Over the 16 nodes the load to vss is 319 fF against the 120 fF estimated. The extra drain load lowered the band by about 7.7 coarse steps and the switch nodes' wiring took a sixth of the fine step, so the drain MIM went from 19.64 to 18.98 µm and the fine MIM pair from 1.875 to 1.99 µm (doc/dco.md, doc/failures/dco.md). The drain MIM then went to 18.295 µm to take off the coarse bank's estimated wiring (DCO note, Coarse bank wiring). Its upper right corner stays in place, so the Metal5 exit and the TopMetal1 plate over it are unchanged.

## Wire-load estimates kept for the schematic

Every bench of both configurations now simulates the C-extracted core, so the 16 estimates were dropped from the design.

`signoff sim -j 1 signoff/bomrell.toml tuning --corner tt --out build/layout/tuning` on the schematic with the moved estimates (and the coupling wires still at 30u/0.3u and 10u/0.4u) gave the figures of the README exactly: 3.690 GHz low, 4.300 GHz high, fine step 0.673 MHz, fine span 2.147 coarse steps, coarse step 9.99 MHz and stress 1.403 V. The bench took 15.8 CPU minutes. The wider coupling wires came after this run and no tuning run has been made with them.
