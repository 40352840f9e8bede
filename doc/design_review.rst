Design review
=============

The plan was read against the specification by reviewers who had no part in it,
each working concrete failing cases through it. The table keeps each fault that
held, its severity, the fix, and the test or run that covers it. Where the part
that carries the fix is not built yet, the row names that part, and the case
stands in the open-items list (signoff/pending) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An integral gain of 0.0093 fine unit per code is 0.3 LSB with 5
       fractional bits, so the integrator froze for small codes and peaking
       reached 2.4 to 3.2 dB.
     - serious
     - 12 fractional bits in the integrator and the P+I sum, with the
       modulator fed from the same word.
     - ``tb/tb_loop_filter.sv`` (make rtl-test): the integrator's slope for a
       held code equals Ki in LSBs, at both settings. The model bench's
       peaking comes with the model.
   * - R2
     - In lock the TDC acts as a sign detector, so linear bandwidth and
       jitter figures were wrong.
     - serious
     - Separate tracking gains and a time-domain model with the measured
       thresholds.
     - Comes with the model (rows bandwidth, peaking, jitter are open).
   * - R3
     - Symmetric thresholds left a dead band of plus or minus 4 ps around lock.
     - serious
     - Thresholds at -3 to +4 steps, odd code 2n-7 with no zero level.
     - ``benches/tdc.sp`` (bench tdc): the eight thresholds from a plus or
       minus 40 ps sweep in 0.5 ps steps, with the widths of codes -1 and +1.
   * - R4
     - The search ends on a boundary code whose residual is out of the fine
       bank's reach.
     - serious
     - Neighbour count, longer final windows, preset integrator, handover.
     - Comes with the band search and the model (row lock_time is open).
   * - R5
     - Loss rules fired during acquisition, and acquisition had no exit.
     - serious
     - Loss armed in track only, acquisition timeout, cal_fail.
     - Comes with the sequencer and the logic bench.
   * - R6
     - Divider release far from the reference edge slipped cycles.
     - moderate
     - Defined reset state, release retimed on the divider's clock.
     - ``benches/restart.sp`` (bench restart): first div_clk edge against the
       next reference edge.
   * - R7
     - The half-cycle path from TDC capture to the fine code.
     - moderate
     - Fast adders, only sum, rounding and decode in the path.
     - Comes with the flow script (slack rows open).
   * - R8
     - A full DCO sweep exceeds the CI budget.
     - serious
     - A tuning bench of about 20 short runs, sized from a measured time
       per step.
     - The timed DCO run at ss, recorded in the CPU budget note.
   * - R9
     - Ten transistor cycles cannot show a gain error.
     - moderate
     - The agreement row also compares 200 cycles of the settling run after
       a frequency step.
     - Comes with the model (row model_agreement is open).

Second review
-------------

These cases were found by reading the plan and the specification. Each was
worked through the plan again here; none was simulated yet, because the parts
that carry them are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - In track at coarse 31 a handover to 32 shifts the integrator by the
       nominal 14.4 units. With bit 5 heavy by 1% the real step is 19 units,
       and the 4.6-unit remainder slips the phase by over 500 ps before the
       saturated P and I paths recover it.
     - serious
     - Take each transition's shift from the simulated bit weights, carries
       included, and use the acquire gains during a handover.
     - Not built yet (coarse handover). Open item ``handover_carry``: a model
       case that crosses 31/32 with mismatched weights and keeps lock.
   * - 2
     - A 256-cycle first window resolves 15.6 MHz a count, so 23% of start
       phases clear bit 5 for a code 12 MHz fast, and the search ends out of
       the fine bank's reach.
     - serious
     - 1024-cycle windows for the first four bits, and the neighbour chosen
       by the sign of the count error.
     - Not built yet (band search). Open item ``band_search_windows``: the
       logic bench sweeps start phase and DCO offset.
   * - 3
     - When the DCO or a divider stage stops, the TDC flops get no clock, the
       code freezes at plus or minus 1, and lock stays high (in acquire a
       frozen code even declares lock).
     - serious
     - Check in the ref_clk domain that the div_clk Gray counter advances by
       about 32 in every 32 cycles, else clear lock and treat it as loss.
     - Still open in the present control, whose lock rule reads the code
       alone. Open item ``lock_div_activity``: a stopped-div_clk case in the
       logic bench, with the full lock detector.
   * - 4
     - Only the phase-spread bench would use the extracted DCO, so a drawn
       bank 50 fF heavier per core could pull the top of the range below
       4.10 GHz unseen.
     - serious
     - Use the extracted DCO in every bench that simulates it.
     - Handled by construction: every bench takes its cells from signoff's
       netlist, which is the extracted one for a cell once it has a layout.
       The figures' labels follow when dco_core is drawn.
   * - 5
     - The duty trim runs once after lock, so a part that locks cold and
       warms to 125 C keeps a cold code, while the bench trims afresh at
       each corner.
     - moderate
     - Keep sampling duty_hi in track and move the trim by at most one code
       at a time; add a case that starts hot from the cold code.
     - Not built yet (corrector). Open item ``dcc_refresh``.

Review of the changed plan
--------------------------

The band search, the sequencer's loss rules, the track slew rule and the
coarse handover changed from the plan, so the changed plan was read again
against the specification alone by a reviewer with no part in it. The cases
were worked through cycle by cycle in short Python loop models (no circuit
simulation). Each fault that held is below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the slew rule (acquire gains while abs(code) >= 5) a +2 MHz DCO
       step in track at ff still gives about 100 consecutive saturated
       codes, so "16 saturated codes in 32 cycles" drops lock 22 cycles after
       the step, although the first cycle slip comes only near 9 MHz.
     - serious
     - Loss on a real slip: the div_clk count over a 256-cycle window off by
       2 or more, 256 consecutive saturated codes, or div_clk stopped.
     - ``tb/lock_detect_tb.sv`` (make rtl-test); the logic bench's 2 MHz
       step case; the model's largest followed step.
   * - C2
     - A handover whose 14.5-unit shift misses the true coarse step by
       several units (a carry such as 31 to 32 with bit weights off by 0.1
       LSB or 1%) hands over again while the loop is still settling, back
       and forth, with phase excursions near 3 ns.
     - serious
     - The next handover is armed only after 64 cycles with abs(code) <= 1.
       The shift is not learned from the bank (open item
       ``handover_carry``).
     - ``tb/coarse_handover_tb.sv`` (make rtl-test); the logic bench's drift
       through two handovers with bit weights off by 0.1 LSB.
   * - C3
     - When the bit-0 trial is cleared, the last count belongs to the trial,
       not to the chosen code, so the neighbour picked from it can be the
       wrong one and the preset is made from the wrong count (residual up to
       9.4 MHz at ff).
     - moderate
     - Count the neighbour of the last counted code in the direction of its
       error, keep the nearer of the two counts and preset from it.
     - ``tb/band_search_tb.sv`` (make rtl-test); the logic bench's sweep of
       the target across one coarse step.
   * - C4
     - One failed search and a 4000-cycle timeout put lock near 190 us.
     - moderate
     - The lock-time row is read as the first search succeeding; the model
       gives the worst case over start and window phases, and a retry is a
       failure of its own case in the logic bench.
     - The model's lock time and the logic bench's cold-start cases.
   * - C5
     - The first 200 cycles of a settling run that starts far from lock show
       the acquisition's slewing, not a frequency-step response, and a
       cycle-by-cycle difference of a quantised loop varies by 15% for a 5%
       gain error.
     - moderate
     - See the loop note for the comparison that the loop bench makes.
     - The loop bench's model_error_pct and the comparison's unit tests.
   * - C6
     - In track a correction of Kp times a code of 1 or 3 is a fraction of a
       fine unit, so after the modulator the 50% to 150% check reads 0% or
       several hundred percent on a correct design.
     - minor
     - A phase step large enough to select the slew rule's gain, with the
       correction summed over the cycles and a tolerance of one fine unit.
     - The loop bench's unit tests on synthetic runs.
   * - C7
     - The preset's sign holds only if a higher code makes the DCO faster.
     - minor
     - The polarity is stated in the logic note.
     - The logic bench's cold-start cases at every corner.
   * - C8
     - A slow bias pole would let the DCO drift through the first count
       window after the 256-cycle bias wait.
     - minor
     - The bias pole settles within the wait (see the DCO note).
     - The settled-bias figures of the tuning bench.
   * - C9
     - A failure count that never clears stops the clock after three losses
       over the part's life.
     - minor
     - The count clears on lock; a sticky loss flag in the status register.
     - ``tb/sequencer_tb.sv`` (make rtl-test).

Checked and found consistent by the reviewer: the count resolution of both
window lengths, the search ending at most one code off with 1024-cycle
windows, the preset gain over the corners, the budget's arithmetic (about
10,400 cycles, 83 us, on the first search), the slew rule never firing in
lock (phase rms unchanged under a 0.5 ps probe), the 14.5-unit shift at the
nominal weights, and manual mode locking from any start phase within the
acquisition timeout.
