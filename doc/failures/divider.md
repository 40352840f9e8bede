# Divider design failures

## CML latch out of headroom with a tail mirror

Seen in the first run of benches/divider.sp at tt (schematic): no div_clk edges, count_errors = 5. Both latch outputs of cml_div2 sat at 1.06 V with no swing, and the operating point put the tail node at 0.15 V.

Cause: a four-level latch (tail mirror, clock pair, data pair, load) left the l = 0.5 um tail in triode, so each latch carried 150 uA of the 400 uA planned, and the hold pair's gain was under 1.

Fix: the clock devices became the latch tails, biased from a replica diode fed with one vbn unit, which leaves three levels.

## Latch gain under 1 at the first clocked-tail sizes

Seen in the next run of benches/divider.sp at tt: the latch outputs still sat balanced at 1.03 V. A standalone cml_div2 run with 2 um pairs and 0.9 kohm loads at ss with a 3.7 GHz input also failed to divide. Doubling the bias current made ss fail at 4.8 GHz as well, because the larger drop on the loads pushed the clock devices into triode.

Cause: the data and hold pairs ran at too high a current density for the gain, and at ss the data pairs' threshold left little room under the loads.

Fix: 4 um data and hold pairs, 1.56 kohm loads, and a replica of half a clock device, so the clock devices sit in weak inversion near 100 uA. The standalone runs then divided from 2.0 to 6.5 GHz at ss and at 3.5 and 4.8 GHz at every corner.

## Floating retimed reset in tspc_div2

Seen in the waveforms of a benches/divider.sp run at tt: the retimed reset rs, taken straight from a TSPC flop output, rose to 0.55 V during normal counting.

Cause: a TSPC output floats while its clock is low, and the toggle flop's switching coupled into it through the reset devices' gates. At 0.55 V the reset NMOS starts to conduct.

Fix: two static inverters drive rs.

## First div_clk edge late after restart

Seen in benches/restart.sp at tt (schematic, first version, four phases): first_edge_ps from +27 to +402.

Cause: both retiming flops sampled on the rising edge of the 2 GHz clock, which put the first edge half a clock period late.

Fix: the first retiming flop samples on the falling edge. The same bench then read -228 to +147 ps over those four phases.

## First div_clk edge off centre at ff

Seen in benches/restart.sp at ff (schematic, eight phases): first_edge_ps from -423 to +14, while tt read -291 to +147 and ss -145 to +293.

Cause: the delay from the 2 GHz clock to div_clk is about 280 ps shorter at ff than at ss, and the window had been centred on tt.

Fix: two more inverters in the div_clk buffer. The same bench then read a worst of 240 ps at tt, 366 ps at ss and 386 ps at ff.

## Every period counted wrong at the tap's own drive

Seen in the first runs of the divider bench driven like the DCO's tap (`signoff sim -j 2 signoff/bomrell.toml divider restart outbuf --corner tt,ss,ff --out build/signoff-bias`, schematic): at tt (4.528 GHz) and ss (4.353 GHz) the run stopped on a failed measure of the seventh div_clk edge, with count_errors = 5, although the four edges it found were exactly 32 input periods apart (7.067 ns at tt). ff (4.733 GHz) passed.

Cause: the deck still timed each period against 32 periods of 4.8 GHz and stopped at 48 ns, both set for the earlier fixed drive. At 4.53 GHz a period reads 33.9 cycles, and the seventh edge falls after 48 ns.

Fix: the deck takes the expected period from its own drive (.csparam) and runs to 60 ns. The same command then read no count error at any corner.

## No division at ss with fast passives from the 0.3 V restart drive

Seen in the restart bench at the crossing ss_bcs (ss transistors, 125 C, 1.14 V, bcs passives; `make crossings`, schematic): no div_clk edge followed the release at any of the eight start phases, so every first_edge_ps read 99999 and the measure failed. At the same crossing the divider bench, driven like the tap (0.73 V a side at 4.35 GHz), counted every period right.

Cause: not traced. The restart bench still drives the CML /2 with 0.3 V a side through 100 ohm, and the bcs resistors lower the latch loads by 10%, which cuts the latch gain at ss.

Fix: none yet. The restart bench should take the tap's swing, as the divider bench now does, and the CML /2's sensitivity at ss with bcs passives must then be read again.

## First div_clk edge a whole 1 GHz period early when fast and hot at low supply

Seen in the restart bench at the crossing ff_hot_low (ff, 125 C, 1.14 V, bcs passives; `make crossings`, schematic): first_edge_ps from -842 to -1279, so restart_edge read 1279 ps against its 500 ps limit. The spread over the eight phases is the usual 500 ps, but the whole window sits one period of tspc_div2's output early.

Cause: not traced. The count from the release to the first edge is one 1 GHz period short, which points at the reset retiming in tspc_div2 or at the reset state of the tspc_div8 ring, whose held nodes leak most at ff and 125 C.

Fix: none yet. The divider cells were not changed in this round.

## Restart bench on a chain that had not started

Seen in the crossing runs of the restart bench: first_edge_abs_ps read 1279 ps at ff, 125 C and 1.14 V with bcs passives, and the measure found no edge at ss, 125 C and 1.14 V with bcs passives. At the first of these, the CML /2 first toggled near 3.1 ns, after rst had been asserted at 1 ns, so the retiming flops of tspc_div2 never saw the reset, clk1 sat high through it, and the ring started one 1 GHz cycle early.

Cause: the bench asserted and released rst while the bias and the CML stage were still starting from cold, with a 0.3 V drive that is well under the tap's swing. In the product the DCO and the chain run for microseconds before a restart.

Fix: the bench now drives the tap's swing, DC level and source resistance, lets the chain run for 9 ns and asserts rst only then. The same crossings read 306 ps (ff, hot, low supply), 392 ps (ss with bcs passives), 384 ps (ss, cold) and 393 ps (ff with wcs passives), and tt, ss and ff read 258, 398 and 404 ps (`signoff sim build/crossings/bomrell_crossings.toml restart --corner X --samples 0 -j 1`, the deck of commit 44d0936).


## Multi-modulus divider

The notes below come from the multi-modulus divider's branch (commits 443efe8 to 8bf39d1, kept in the history), whose cells are not in the tree because the chain still misses the odd moduli at ss (open item mmd).

### Swallow current into the hold pair's tail lost to the data pair

Seen in a standalone run of the first mmd_cml23 at tt (4.53 GHz, 0.79 V a side through 109 ohm, schematic): with mc held high the cell still divided by 2. The master grew its held swing while B was high, but flipped in its next tracking phase.

Cause: with the tap's full swing on the AC-coupled gates, a 2 um clock device peaks near 300 uA, and the 200 uA steered into the master's hold pair could not outweigh it through the 1.56 kohm loads.

Fix: the swallow pair pulls the master's mn node directly, with a biased tail of six replica units (about 400 uA) and 8 um devices that B's swing can steer. With mc high the cell then divided by 3 at tt, ss and ff.

### Swallow pair with a switch for a tail

Seen in the same standalone run with the swallow tail's gate on mc (a CMOS level): A stuck low and the master toggled at the input rate.

Cause: with its tail switched hard on, the pair's common node sat near ground, so B's low CML level still turned the mn side on and the swallow current never left the latch.

Fix: a biased tail, as in the previous note.

### No division at ss with a large clock replica

Seen in a standalone run of mmd_cml23 at ss (4.353 GHz, 0.732 V a side) with the clock replica diode at 8 um: no output edges, and the latch outputs sat within 10 mV of each other.

Cause: the larger replica set the clock devices' bias near 12 uA, too little for the latches at the slow corner.

Fix: a 2 um replica, one clock device's width, which divided by 2 and by 3 at every corner.

### Extra div_clk edges and wrong counts in the first stepped run

Seen in the first runs of benches/divider.sp at tt (plain ngspice, schematic): 14 of 20 periods counted wrong, some div_clk pulses were split into two edges 0.7 input periods apart, and the first period after the release read 16 input periods at N = 32.

Cause: three faults. The output flop took mo3, which reaches clk2g's domain from the slow static cells about 1.8 input periods after a clk2g edge, so it changed inside the flop's setup window. The swallow register on the rising edge of clk2g changed mcr about 1.9 input periods after A rose, at the edge of the tracking phase that the swallow pair acts on. And the bench released the reset after 1 ns, before the CML cell ran, so no clk2g edge loaded the modulus registers during reset.

Fix: div_clk is mo1 taken on clk2g alone (a pulse of one clk2g period, which the TDC's own latches hold), mcr is taken on the falling edge of clk2g with two more inverters, and the bench runs the chain for 5 ns before the release.

### Odd moduli one period short

Seen in `signoff sim signoff/bomrell.toml divider --corner tt` at commit 3006901 (schematic): count_errors read 13 of 16 periods. Read against the word set two output edges earlier, every even modulus was right and every odd modulus read one input period short, so cell 0 never swallowed.

Cause: at N = 33 (plain ngspice, tt, 4.5 GHz) mcr rose about 120 ps before the master's tracking phase in the window, but the swallow tail's gate, passed from its replica through a 1 um NMOS, then driven by a PMOS inverter from the replica, took about 250 ps to reach 0.5 V. The swallow current came after the tracking phase, so A rose on time. With mc held high from the start the cell divides by 3, because the gate has long settled.

Two fixes failed first:

- A series switch on mc under a tail held at the replica voltage turned the current on fast and divided by 3 with mc high, but with mc low the cell did not start dividing (the latches stayed balanced in a standalone run and followed the input in the chain), so it was taken out again.
- The tail gate's PMOS eight times wider, with its well on the replica, brought the gate to 0.5 V about 170 ps after mcr (plain ngspice at N = 33, tt). That is still too late, and the chain divided by 32.

The bench's first version also expected a latency of one output edge, and the chain's is two (the reads of a cycle follow the slave register's update, and their swallows lengthen the cycle after).

Fix: the swallow tail is never switched. Its gate stays on the replica, and a pair under it, driven by mcr and its complement at full CMOS swing, steers the current to the swallow pair or to vdd (commit 7fbafb4). A standalone run of mmd_cml23 in plain ngspice at tt (4.5 GHz, 0.82 V a side through 109 ohm) divided by 2 with mc low, by 3 while mc was high for 6 ns, and by 2 again after it fell. `signoff sim signoff/bomrell.toml divider --corner tt` on 7fbafb4 then read count_errors = 0 of 16 periods. The cost is the tail's 400 uA while mcr is low, which took the chain's power_mw from 2.67 to 3.01 at tt.

### Odd moduli still one period short at ss

Seen in `signoff sim -j 2 signoff/bomrell.toml divider --corner ss,ff` at commit 7fbafb4 (schematic): at ss (4.345 GHz, 0.778 V a side) count_errors read 6 of 17 periods. Every even modulus was right, and every odd one (29, 31, 33, 35 and 31 twice) read one input period short, as at tt before the steered tail. The same run counted every period right at ff.

Cause: the swallow register never asserts mcr at ss. A plain ngspice run of the divider deck at N = 33 for 35 ns, with mcr and cell 0's B and A recorded (ss, 1.14 V, 125 C, wcs passives, 4.3445 GHz, 0.778 V a side, a tap DC level of 0.56 V assumed), kept mcr under 5 mV after the release, and the chain divided by 32. The same run at tt raised mcr 44 ps before each rise of B and divided by 33. The cell itself swallows at ss. A standalone run of mmd_cml23 in plain ngspice at ss (0.78 V a side through 109 ohm) divided by 3 for as long as mc was high and by 2 around it. So the fault at ss lies in the CMOS path to mcr (mo1, p0 or the register on the falling edge of clk2g), which was not recorded in that run.

Fix: none yet. The next run must record mo1, s0 and the register's clock at ss.

### Divider bench ended on an output edge at ff

Seen in the same run at ff (4.694 GHz): the bench failed with "the input does not span the output edges", although every one of the 18 periods in its record matched its word.

Cause: the deck stops a fixed number of input periods after the release, and at ff the last div_clk edge fell 0.14 ns before the end of the record, after the last rising input crossing.

Fix: the bench drops an output edge that falls in the record's last input period (commit da99f24), with unit tests for the trim.
