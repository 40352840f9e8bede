# Feedback divider

The divider takes core 0's tap (t0p, t0n) down by 32 to div_clk in three stages. A CML master-slave /2 and its CML-to-CMOS converter (cml_div2) give a rail-to-rail 2 GHz clock. A TSPC toggle flop (tspc_div2) halves it, and a TSPC twisted ring of four flops (tspc_div8) divides by 8. Only the /2 stage sees the DCO frequency, and it runs free. Both TSPC stages take the logic's rst and hold a fixed state while it is high.

## Interfaces

| Cell | Ports | Drive and load |
|---|---|---|
| cml_div2 | vdd vss vbn inp inn out | inp, inn from t0p, t0n (AC coupled inside). vbn from the bias block. out drives tspc_div2 clk. |
| tspc_div2 | vdd vss clk rst out | clk from cml_div2 out. out drives tspc_div8 clk and nothing else. |
| tspc_div8 | vdd vss clk rst out | clk from tspc_div2 out. out is div_clk (TDC stop input and about 20 fF of wire). |

rst is a CMOS level from the logic, wired to both TSPC stages. It must be high at least once after power-up, because the twisted ring has an illegal cycle that only the reset leaves. We tested a hold of 2.5 ns with the chain running.

## CML /2

Each tap side is coupled through a 30 fF MIM into the clock gates, which are held at vcb through 6.2 kohm of rppd. The 8 um of gate a side is two 4 um clock devices, one in each latch. There is no separate tail. The clock devices are the latch tails, so the stack has three levels. A four-level latch (tail mirror, clock pair, data pair, load) did not fit 1.14 V at the slow corner (see the failure notes). vcb is the voltage of a replica diode of half a clock device fed with one vbn unit, so each clock device sits near 100 uA in weak inversion. There the 0.18 V of clock that survives the coupling divider switches the current nearly fully. The data and hold pairs are 4 um wide for a low current density, and the 1.56 kohm loads give a loop gain above 3.

The converter is a differential pair with a PMOS mirror load (tail of six vbn units, 300 uA) that takes the slave outputs, followed by two inverters.

## TSPC stages

tspc_div2 retimes rst with two flops. The first samples on the falling edge of clk and the second on the rising edge, and two static inverters drive the retimed reset rs. The toggle flop's first stage is a clocked NOR of its output and rs, so while rs is high every clock edge forces the output low. Counting starts on the first rising edge after rs falls, with a rising edge of out.

tspc_div8 is a twisted ring of four inverting TSPC flops with one inverter, which has period 8. Its clock is low for the whole reset, since tspc_div2 holds out low, so no flop drives its output node then. One small device a node sets the reset state (q0 to q3 = 1 1 0 1), and rst can be released without retiming, because the clock only restarts after tspc_div2 has left reset. From that state the seventh rising clock edge gives the first rising edge of div_clk. It comes 13.5 periods of the 2 GHz clock after the falling edge that samples rst, so 7.0 to 7.5 ns after rst falls at 4.0 GHz, and the chain delay of 0.35 to 0.7 ns brings it to the next ref_clk edge 7.5 ns after rst falls.

## Sizes

| Stage | Devices (l = 0.13 um unless given) | Current or reason |
|---|---|---|
| tap coupling | cap_cmim 4.5 x 4.5 um, rppd 1 x 24 um | 30 fF, 6.2 kohm to vcb |
| clock bias | one vbn unit, PMOS mirror 8 um / 0.5 um 1:1, replica diode 2 um, 96 fF MIM | 50 uA |
| clock devices (tails) | 4 um, four of them | about 100 uA each at bias |
| data and hold pairs | 4 um | weak inversion for gain |
| latch loads | rppd 2 x 12 um | 1.56 kohm |
| converter | pair 2 um, mirror PMOS 4 um, tail 12 um / 0.5 um | 300 uA |
| converter inverters | 1/2 um, 2/4 um (N/P) | tspc_div2 clock gates |
| tspc_div2 retiming flops | 1 um, input NMOS 0.5 um | |
| tspc_div2 toggle flop | first-stage PMOS 3 um (three high), NMOS 1 um, others 2 um | 2.4 GHz at ss |
| tspc_div2 output buffer | 0.5/1 um, 1/2 um | tspc_div8 clock buffer |
| tspc_div8 clock buffer | 0.5/1 um, 1.5/3 um | sixteen flop clock gates |
| tspc_div8 flops | 1 um, input NMOS 0.5 um | 1.2 GHz at ss |
| reset devices | 0.5 um | hold a node that nothing drives |
| div_clk buffer | 0.5/1, 1/2 and 2/4 um, then 3/6 um | delay for centring, and the TDC bench's stop edge (fit_divider_rise_ps 28.9 at tt in the CI run of commit 4cf785c) into the TDC, 5 fF of wire and the logic's inv_1 |

Estimated wire loads of 1 to 4 fF are placed on the clock gates, latch outputs and stage outputs.

## Results

All figures are from the schematic. The divider bench (benches/divider.py) first runs the DCO at the top of its band (coarse 63, fine 32) at the corner and reads its frequency and core 0's tap swing and DC level. It then drives the chain at 1.05 times that frequency, with that swing and DC level, through the tap's own source resistance of 109 ohm a side (measured at tt, see doc/dco.md), with the bias block and the TDC stop load on div_clk. It counts five div_clk periods against 32 input periods. pin_swing is the swing that reaches inp, a little under the DCO's because the chain's input now loads the source. power_mw is the chain alone.

| Run (`signoff sim -j 2 signoff/bomrell.toml divider --corner tt,ss,ff --out build/signoff-bias-div`) | tt | ss | ff |
|---|---|---|---|
| DCO top frequency (GHz) | 4.313 | 4.146 | 4.508 |
| drive (GHz) | 4.528 | 4.353 | 4.733 |
| tap swing, peak a side (V) | 0.793 | 0.732 | 0.848 |
| pin swing, peak a side (V) | 0.786 | 0.726 | 0.840 |
| count_errors (divider_margin, at most 0) | 0 | 0 | 0 |
| period_ns | 7.0669 | 7.3513 | 6.7609 |
| power_mw | 1.93 | 1.45 | 2.44 |

The earlier drive was 0.3 V a side at 4.8 GHz through 100 ohm at every corner, and the chain took 1.55 mW at tt there. The larger swing of the real tap raises the converter's and the TSPC stages' power. At tt, a copy of that earlier bench with a separate supply on the TSPC stages gave 1.24 mW for cml_div2 and 0.31 mW for both TSPC stages, against budgets of 4 and 2 mW. Copies of the earlier bench run with plain ngspice showed no count error at 3.7 GHz (ss and ff) or at 5.5 GHz (ss). At ss with 0.22 V a side every measured period was right, but the CML /2 started dividing about 2 ns late.

The restart bench drives the chain with the core 0 tap's swing at the lock code (0.725, 0.697 and 0.755 V peak a side at tt, ss and ff, chosen by the supply as in the duty bench) at the DC level of vt and through the tap's 109 ohm a side. It lets the bias and the CML stage run for 9 ns, asserts div_rst, releases it 0.5 ns after a ref_clk edge, and reads the first div_clk rising edge against the next rising edge at the TDC's start pin, at eight start phases spread over one 2 GHz period. As in the analog top, ref_clk reaches the start pin through the DTC at code 0, and div_rst reaches the chain through an sg13g2_dlygate4sd3_1. The gate holds the release back by about the DTC's delay (0.37 against 0.35 ns at tt), so the window stays centred on the edge that the TDC compares. The deck also prints the worst edge against ref_clk itself (first_edge_ref_ps). signoff runs it as a deck, and the model bench runs it again at its own corner.

The table below was read against ref_clk, before the DTC and the delay gate were placed. The runs with both are in the DTC note (In the loop).

| Run (`signoff sim signoff/bomrell.toml restart --corner C --samples 0 -j 1`, the deck of commit 44d0936) | first_edge_ps over the eight phases | first_edge_abs_ps |
|---|---|---|
| tt | -258 to +180 | 257.9 |
| ss | -40 to +398 | 398.2 |
| ff | -404 to +34 | 404.0 |

Before this deck, rst was asserted at 1 ns with a 0.3 V drive through 100 ohm, and the CI run of commit 4cf785c read 250.7, 349.6 and 395.5 ps (Divider design failures, restart bench on a chain that had not started).

The spread at each corner is the 500 ps of the free-running 2 GHz phase. The window moves by about 280 ps between ss and ff because the delay from the 2 GHz clock to div_clk (two TSPC flops and eight inverters) scales with the corner. Two extra inverters in the div_clk buffer place the window between the two corners. It can be moved further in steps of 250 ps by the sampling edge of the first retiming flop, and in steps of 1 ns by the ring's reset state.

The largest terminal voltage on any device of the chain was 1.52 V (on a first-stage PMOS of tspc_div8, where the clock lifts the node between the stacked PMOS above vdd). This is from a 12 ns copy of the divider bench at ff, run with plain ngspice, against the 1.6 V limit.

## Not covered

- The tap's source resistance was measured at tt only and is used at every corner.
- Mismatch is not run. A mismatch offset in the CML latch only helps it start.
- The crossings are in doc/crossings.md.
