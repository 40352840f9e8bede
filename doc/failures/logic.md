# Logic failures

## Cosimulation ports wider than 32 bits

The first wrapper plan packed every output into one 48-bit port. A scratch deck with a 48-bit output showed wrong bits in ngspice, because the Icarus shim of d_cosim keeps one 32-bit word a port. We split the outputs into dfine[31:0] and dstatus[31:0], and the smoke deck now matches the Icarus testbench bit for bit.

## Testbench timing

Three early bench failures were errors in the benches, not in the logic: a combinational output read in the same time step as its input change, a preset read before the cycle that applies it, and a count-restart expectation one edge late. The benches now sample after a delay or an extra edge. No unit test has shown the logic itself wrong so far.

## Icarus $countones on an expression

The first Gray-code assertion in div_counter fired on every div_clk edge in bomrell_ctrl_tb, reporting 2 to 5 bits moved where the register moved one. A three-line scratch module showed the cause: Icarus 13 returns 3 for `$countones(g ^ h)` with g = 12'h001 and h = 12'h000. The assertions and the R7 check now count ones with a loop over the bits, and the benches do the same.

## Unknown-output check on the wider top

After the new ports were added, the reset test in bomrell_ctrl_tb counted every edge as unknown, while every output printed on those edges was known. We did not find why `$isunknown` on the 84-bit concatenation gave this. The bench now tests the XOR reduction of the same concatenation against 1'bx, which is x exactly when one bit is x or z, and the test reads zero unknown outputs.

## Count window assertion

band_search's check that a window fits the 12-bit count fired at elaboration, because it demanded Window0 < 2048 while the window is 2048. The real limit is the count at the top of the DCO range, about 1.13 times the window, so the assertion now requires 1.5 times the window to stay under 4096.

## Testbench timing, second round

Four bench failures in the new benches were errors in the benches: a cycle-count constant two edges short in band_search_tb, a neighbour case whose lock point was on the wrong side of code 37, a lock_detect_tb enable one edge ahead of the first code, and a sequencer_tb count of div_rst that started one edge into the restart. Each was fixed in the bench once the timing it expected had been checked against the code. No unit bench has shown the logic itself wrong so far.
