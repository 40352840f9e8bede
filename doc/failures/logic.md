# Logic failures

## Cosimulation ports wider than 32 bits

The first wrapper plan packed every output into one 48-bit port. A scratch deck with a 48-bit output showed wrong bits in ngspice, because the Icarus shim of d_cosim keeps one 32-bit word a port. We split the outputs into dfine[31:0] and dstatus[31:0], and the smoke deck now matches the Icarus testbench bit for bit.

## Testbench timing

Three early bench failures were errors in the benches, not in the logic: a combinational output read in the same time step as its input change, a preset read before the cycle that applies it, and a count-restart expectation one edge late. The benches now sample after a delay or an extra edge. No unit test has shown the logic itself wrong so far.
