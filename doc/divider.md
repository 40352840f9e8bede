# Feedback divider

The divider is a multi-modulus divider (mmd) of five 2/3 cells in the style of Vaucher, with one bit of range extension. It takes core 0's tap (t0p, t0n) to div_clk and divides by any N from 28 to 36 in steps of one DCO period. The word is N in binary on m5..m0 (m5 = 1 from 32 up). Integer mode ties it to 32.

## Cells

| Cell | Clock | Function |
|---|---|---|
| mmd_cml23 | the tap, 4.0 GHz | CML 2/3 cell with its CML-to-CMOS converter, output clk2g |
| mmd_tspc23 | clk2g, 2 GHz | TSPC 2/3 cell, output clk1g |
| mmd_cmos23 (three) | clk1g, then each cell's a | static 2/3 cells, cells 2 to 4 |
| mmd_dff | various | static flip-flop with asynchronous clear and set, used by the static cells and the registers |
| mmd | | the chain, the modulus registers, the reset retiming, the swallow register and the output flop |

Every cell runs the same state machine on its (a, b) pair. A period of the cell is 10, 00 and back to 10, and it becomes 10, 00, 01 when mod_in and p are high at the end of 00. mo is mod_in registered in state 00, so it marks one output period of the cell below. The last cell's mod_in is tied high. Cell k reads its bit at the end of a period in which mod_in is high, so the bits are read from cell 4 down to cell 0 over the cycle, and each swallow lengthens the cycle that follows the output edge after it. With every bit at 0 each cell divides by 2.

The range extension uses m5. While it is low, cell 3's mod_in reads high (mi3 = mo4 or not e5) and cell 4's enable parks it. A parked cell reads as state 00 with p low at each clock edge, so it goes to 10 and sets mo. This is where a long cycle must find cell 4, so a change from 31 to 32 counts right.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | core 0's tap, AC coupled inside mmd_cml23 |
| vbn | in | bias, one unit is 50 uA |
| rst | in | div_rst from the logic, CMOS level |
| m0..m5 | in | modulus word, CMOS level, may change on any ref_clk edge |
| div_clk | out | TDC stop input and the logic's div_clk |

## First cell

Each tap side is coupled through a 30 fF MIM into the clock gates, which are held at vcb through 6.2 kohm of rppd. Four latches share the 8 um of clock gate a side, so the tap's load is the same as that of the fixed /2 it replaces and the DCO's tuning does not move. As in the /2, the clock devices are the latch tails, which keeps three levels in the stack.

Latches A (master and slave) form a toggle flop. Latches B make a copy of A delayed by one input period, so B is high only in the first low period of A. While mcr and B are both high, a differential pair pulls the A master's mn node down harder than the data pair can pull mp at the clock's peak (about 300 uA), so the master keeps its value and A stays low for one more input period.

The swallow pair's tail runs all the time from its own replica. mcr and its complement drive a switched pair under it at full CMOS swing, which sends the tail current either to the swallow pair or to vdd. The current therefore reaches the swallow pair one switch delay after mcr, and the tail's gate never moves. A tail gate switched from mcr took 170 to 250 ps to settle, which was after the tracking phase it had to act in (Divider design failures, odd moduli one period short).

mcr is mo1 and p0 registered on the falling edge of clk2g, and it makes cell 0 swallow in the clk2g period after the one that mo1 marks. At tt it rises about 120 ps before the tracking phase that it is meant for. It must not change inside a tracking phase of the master while B is high, which would leave a runt on clk2g.

## Output and modulus registers

div_clk rises on the clk2g edge that finds mo1 high and falls one clk2g period later, so its delay from the tap does not depend on the moduli of the cells above. The pulse is two or three input periods long. The TDC holds its code in its own latches, so it needs no more.

The logic's word can change on any ref_clk edge, which is near div_clk. It is registered twice inside the chain:

- the master register takes m0..m5 on mo3, in the middle of the cycle,
- the slave register takes the master on div_clk's internal edge, after cell 0's last read of the cycle and before cell 4's first,
- e5 takes m5 from the slave on the fall of a3, after the cycle's first cell 4 edge and before cell 3 next reads it.

A word set on div_clk edge k therefore sets the period from edge k + 2 to edge k + 3, because the cells' reads in a cycle follow the slave register's update and each swallow lengthens the cycle after it. The MASH's phase path in the logic must carry the same latency. While rst is high, clk2g clocks both registers, so the first cycle after a release runs on the word at the pins.

## Reset

rst is taken onto the rising edge of clk2g by one TSPC flop, and rs holds cell 1 at 00 (synchronously, since its clock runs), cells 2 to 4 at 10 and mo4 high. The first rising edge of div_clk after the release then comes 27 input periods after cell 1's first edge. Each cell reset to 10 instead of 00 moves that edge by two input periods, and a second retiming flop would move it by one.

## Sizes

| Stage | Devices (l = 0.13 um unless given) | Current or reason |
|---|---|---|
| tap coupling | cap_cmim 4.5 x 4.5 um, rppd 1 x 24 um | 30 fF, 6.2 kohm to vcb |
| clock bias | one vbn unit, PMOS mirror 8 um / 0.5 um, replica diode 2 um, 96 fF MIM | one clock device at 50 uA |
| clock devices | 2 um, eight of them | 8 um a tap side |
| A and B pairs | 4 um | weak inversion for gain |
| A loads | rppd 2 x 12 um | 1.56 kohm |
| B loads | rppd 2 x 19 um | 2.5 kohm, swing to steer the swallow pair |
| swallow pair | 8 um pair, 4 um switched pair on mcr, 6 um tail at its own 1 um replica | about 400 uA, always on |
| converter | pair 2 um, mirror PMOS 4 um, tail 12 um / 0.5 um, output 3/6 um | 300 uA, drives the clk2g clock gates |
| TSPC cell | first-stage PMOS 3 um (three high), others 1 to 2 um | 2.4 GHz at ff |
| static cells and registers | 0.5 to 1 um, three-input NOR PMOS 3 um | 1.2 GHz at ff |
| div_clk buffer | 0.5/1, 1/2, 2/4 um, then 3/6 um | the TDC stop, 5 fF of wire and the logic's inv_1 |

Estimated wire loads of 0.5 to 5 fF are placed on the clock gates, latch outputs, cell outputs and register clocks.

## Results

All figures are from the schematic. The divider bench (benches/divider.py) first runs the DCO at the top of its band (coarse 63, fine 32) at the corner and reads its frequency and core 0's tap swing and DC level. It then drives the chain at 1.05 times that frequency, with that swing and DC level, through the tap's own source resistance of 109 ohm a side, with the bias block and the TDC stop load on div_clk. It releases rst after 5 ns and steps the word on every div_clk rising edge within one deck: two cycles at 32, then 28 to 36 in turn, then 31, 32, 31. Each output period is measured against its expected modulus times the median input period, and a period off by more than half an input period counts as an error (count_errors). The bench fails if a modulus from 28 to 36 or either order of 31 and 32 is missing from the checked periods. period_ns is the mean period at 32, and power_mw is the chain's own supply over the first two periods.

| Run (`signoff sim signoff/bomrell.toml divider --corner C`) | tt | ss | ff |
|---|---|---|---|
| commit | 7fbafb4 | 7fbafb4 | da99f24 |
| drive (GHz) | 4.5055 | 4.3445 | 4.6936 |
| tap swing, peak a side (V) | 0.829 | 0.778 | 0.877 |
| pin swing, peak a side (V) | 0.823 | 0.772 | 0.870 |
| periods checked | 16 | 17 | 15 |
| count_errors (divider_margin, at most 0) | 0 | 6 | 0 |
| period_ns at N = 32 | 7.1027 | 7.3658 | 6.8178 |
| power_mw | 3.01 | 2.37 | 3.75 |
| CPU minutes | 9.4 | 9.6 | 9.8 |

At tt and ff every modulus from 28 to 36 counted right, with 31 and 32 alternating in both orders. At ss every even modulus counted right and each of the six odd-modulus periods read one input period short, because the swallow register never asserts mcr there (Divider design failures, odd moduli still one period short at ss). The ss run was made with `-j 2` beside a first ff run on 7fbafb4, which stopped on the end of its record. Commit da99f24 changed only how the bench reads that end (Divider design failures, divider bench ended on an output edge at ff).

The chain takes 3.01 mW at tt, against 1.93 mW for the fixed chain in the same bench. Of this, about 0.34 mW is the swallow tail, which now runs while cell 0 divides by 2. The loop bench's power at tt read 30.56 mW at commit 3393b95, before the tail ran all the time, against the 29.97 mW of the analog part measured with the fixed chain.

The restart bench drives the chain with the core 0 tap's swing at the lock code, asserts rst at 9 ns and releases it 0.5 ns after a ref_clk edge, and reads the first div_clk rising edge against the next ref_clk rising edge at eight start phases spread over one clk2g period.

| Run (`signoff sim signoff/bomrell.toml restart --corner C`) | commit | first_edge_ps over the eight phases | first_edge_abs_ps |
|---|---|---|---|
| tt | 7fbafb4 | -242 to +195 | 242.4 |
| ss | aec856f | -128 to +309 | 309.0 |
| ff | 3393b95 | -278 to +159 | 278.0 |

The tt run on 7fbafb4, with the swallow tail on all the time, read the same figures as on 3006901. The ss and ff runs were not repeated after the swallow path changed, and it carries no swallow at N = 32.

The loop bench at tt (`signoff sim signoff/bomrell.toml loop --corner tt`, commit 3393b95, 23.6 minutes of wall time) locked with the chain at N = 32: lock_faults 0, count_errors 0, model_error_pct 2.03, power_mw 30.56, and a divider delay of 120.6 ps in its own fit. It was not repeated after the swallow tail changed, and the loop bench at ss and ff and the spread bench were not run.

## Not covered

- The tap's source resistance was measured at tt only and is used at every corner.
- Mismatch is not run.
- Only moduli from 28 to 36 are checked, and a change between ranges outside them (16 to 32, say) may lose a cell 3 period.
