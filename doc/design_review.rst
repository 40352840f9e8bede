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
