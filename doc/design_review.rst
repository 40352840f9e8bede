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
     - ``tb/loop_filter_tb.sv`` (make rtl-test): the integrator's slope for a
       held code equals Ki in LSBs, at both settings. The model bench's
       peaking at every corner from the RTL's parameters, checked against the
       RTL by ``tests/test_model_rtl.py``. The logic bench's ramp of 2 units
       after lock, over 2000 and over 20000 cycles (both met since the run
       boost of the track integrator, doc/logic.md).
   * - R2
     - In lock the TDC acts as a sign detector, so linear bandwidth and
       jitter figures were wrong.
     - serious
     - Separate tracking gains and a time-domain model with the measured
       thresholds.
     - The model bench (``benches/loop.py --bench model``): bandwidth and
       peaking from the 0.5 ps probe, the one-step probe printed apart, jitter
       from the time series; ``tests/test_model_loop.py`` runs the pure
       proportional bang-bang loop worked out by hand.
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
     - The logic bench's sweep of the target across one coarse step in
       tenths at four window phases and three corners (``tb/logic_tb.sv``),
       and the model's lock time over window phases.
   * - R5
     - Loss rules fired during acquisition, and acquisition had no exit.
     - serious
     - Loss armed in track only, acquisition timeout, cal_fail.
     - The logic bench's cases restart_300ps, coarse_override and
       range_miss (``tb/logic_tb.sv``), and ``tb/sequencer_tb.sv``.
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
     - The assertion in ``rtl/bomrell_ctrl.sv`` that a code change reaches
       fine[31:0] at the next rising edge, run in every RTL bench. The flow
       bench prints the path's slack at the slow library with 5% derates. It
       read -5.042 ns at commit efa3f3b, so the row setup_slack is open.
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
     - The loop bench's model_error_pct, the worse of the two comparisons,
       and ``tests/test_model_agreement.py`` (a trajectory scaled by 2 reads
       at least 50%).

Second review
-------------

These cases were found by reading the plan and the specification. Each was
worked through the plan again before the parts that carry them were built.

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
     - Built with one shift for every transition, the acquire gains for 16
       cycles after a handover, a re-arm after 64 quiet cycles, thresholds of
       2 and 30 for a step against the last one, and the run boost while a
       handover settles. The logic bench's case that drifts through the 31/32
       carry with weights off by 0.1 LSB keeps lock through two handovers
       (worst error 367 ps while it settles), and loses it at 0.15 LSB. Each
       transition's own shift from the simulated weights is not built; open
       item ``handover_carry``.
   * - 2
     - A 256-cycle first window resolves 15.6 MHz a count, so 23% of start
       phases clear bit 5 for a code 12 MHz fast, and the search ends out of
       the fine bank's reach.
     - serious
     - 1024-cycle windows for the first four bits, and the neighbour chosen
       by the sign of the count error.
     - Built with 1024-cycle windows for bits 5 to 1. The logic bench's
       sweep over the target and the window phase (``tb/logic_tb.sv``, 120
       runs over three corners) locked every time within 100 us.
   * - 3
     - When the DCO or a divider stage stops, the TDC flops get no clock, the
       code freezes at plus or minus 1, and lock stays high (in acquire a
       frozen code even declares lock).
     - serious
     - Check in the ref_clk domain that the div_clk Gray counter advances by
       about 32 in every 32 cycles, else clear lock and treat it as loss.
     - Built in ``rtl/lock_detect.sv``. ``tb/lock_detect_tb.sv`` and the
       logic bench's div_stop case: lock fell 25 cycles after div_clk
       stopped.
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
     - Built in ``rtl/dcc_trim.sv`` (one code a refresh of 4096 cycles in
       lock). ``tb/dcc_trim_tb.sv`` and the logic bench's dcc_ramp_up and
       dcc_ramp_down cases, where the duty drifts 2 % over 500 us after the
       search and the trim keeps it within 50 ± 2 % (logic bench note).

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

Review of the first loop
------------------------

The landed netlists, benches and notes of the first closed loop were read as
a designer would read them, with two short decks run at tt. Each fault that
held is below, with the repair made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The TDC's mismatch came from the per-flop clock buffers (2 ps a sigma
       of Vt for one 0.5/0.13 um device sitting in two thresholds), and 5 of
       10 samples read a step over 12 ps.
     - serious
     - Equal 4 um loads on every line node, a 4/0.15 um first clock-buffer
       stage, 0.2 um PMOS on rising edges, the step set by the ratio of the
       start and stop stages. Sensitivities are listed in the TDC note.
     - The tdc bench with 10 samples at tt (row tdc_step_mismatch, attempt
       2: worst 9.5 ps, none over 12 ps, see the TDC note).
   * - L2
     - The step was a difference of about 2.6 fF of load with no wire loads,
       so 1 fF of wire would put the ss step near 13 ps.
     - serious
     - Wire-load estimates on every line, tap and output node; the step set
       by device sizes; the deck fails on thresholds out of order.
     - The tdc bench at tt, ss and ff (step 7.4, 9.5, 5.5 ps). Threshold 3
       sits 6.3 ps off the lock point at ss, which the model takes from the
       measured thresholds.
   * - L3
     - The bias pole sat near 2 MHz with the supply source's gate counted, and
       the DCO benches read before it settled.
     - serious
     - A diode-connected bias of 32 units with no RC filter on vbp (pole
       about 1.2 ns); every DCO run is judged settled before its read
       window; the bias mirror's noise is in the phase-noise estimate.
     - ``benches/dco_sim.py`` settling checks in every tuning, fit and
       phase-noise run; the phase-noise note's bias-mirror source.
   * - L4
     - The loop note did not describe the bench, settling was counted from
       reset, and the correction check accepted any shortening of the period.
     - serious
     - The note rewritten from the code; settling counted from the loop
       enable; a frequency offset at the start; the correction judged
       against its expected size.
     - ``tests/test_loop_judge.py``: corrections of half and twice the
       expected size are faults, the right size is not.
   * - L5
     - The track gains could not follow a 2 MHz step.
     - serious
     - The slew rule (acquire gains while abs(code) >= 5) and loss on a real
       slip rather than on saturation.
     - The logic bench's step_2mhz case; the model's max_track_step_mhz
       (3.2 to 4.1 MHz over the corners).
   * - L6
     - CI took over an hour with a third of the benches.
     - serious
     - The loop and model rows first; a bisecting TDC deck (6 minutes a run
       against 8 to 14); the settling run at the default tolerance; block
       runs shared between the model, loop and tuning benches; the lock code
       searched from the usual one in one round of four runs; runs that
       nothing waits for at a lower priority; the logic bench in four Icarus
       processes; the TDC and restart benches sharing their nominal runs; the
       loop model on four worker processes (the shared runs were later
       removed, item M3). Later still, no run of the loop and model benches
       is lowered, and the model bench's phase-noise runs start at once as two
       runs (44.1 to 13.1 minutes at tt in a run of its own, CPU budget note,
       Reading). CI went from 85 to 64.5 minutes
       on 8 cores and was 69.8 minutes in the last run, on a more loaded
       machine. The aim is out of reach with the rows as they stand, because
       the settling run with the transistor TDC takes 37.5 minutes after the
       fit and the circuit fault reruns the model bench after the rows, a
       floor of about 52 minutes (see the CPU budget).
     - The CI run's wall time and the CPU budget note.
   * - L7
     - The divider and buffer benches drove 0.3 V against a 0.74 V tap swing,
       and the buffer bench fixed its own temperature.
     - moderate
     - The divider bench drives at the tap's swing behind its measured
       109 ohm; the buffer bench is driven by the running DCO and takes the
       corner's temperature. The restart deck still uses the 0.3 V drive.
     - divider_margin at every corner; the outbuf bench at 125 C and -40 C.

Review of the logic and model step
----------------------------------

The logic, the loop model, the phase-noise bench and the TDC, bias, DCO,
loop and model benches were read as a designer would read them, and the
project's own model functions were run on block figures from the notes. Each
fault that held is below, with the repair made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The track Kp was below the first-order modulator's granularity, so the
       DCO's phase sat on a whole-unit grid that turned with the fraction of
       the lock point's code, and the bang-bang gain followed it: 5.38 MHz at
       fraction 0.055 and a plateau at 0.5 (ss, model).
     - serious
     - The modulator rounds the phase up or down at random with the
       probability of its fraction, from a seeded 31-bit LFSR beside the
       accumulator, in the RTL and bit for bit in the model. The rows are
       judged as the worst over 104 fractions (steps of 0.01, and a half and
       a whole track Kp either side of a whole code), and the bandwidth
       reader fails a transfer that is not below -10 dB at four times its
       -3 dB point. At a whole code only the DCO's noise moves the phase off
       the grid, so the peaking there depends on the noise (open item
       ``peaking_whole_code``).
     - ``tests/test_model_rtl.py`` (RTL against model with the dither, a wrap,
       the saturated share and a slip), ``tests/test_model_batch.py``, the
       roll-off and plateau tests in ``tests/test_model_loop.py``,
       ``tb/sigma_delta_tb.sv``; the model bench at tt, ss and ff.
   * - M2
     - The agreement figure was read against the injected 20 ps step, of
       which the loop corrects about half in ten cycles, so Kp off by 0.6 or
       1.5 still read under 20%; the correction check took its size from the
       fine counts the logic drove, so it checked the fine gain but not Kp.
     - serious
     - compare() divides by the loop's own correction, the model's
       trajectory less the same run with the filter held. The ten cycles
       take a 3 MHz frequency step of the reference, and their correction is
       judged against Kp times the code plus the integrator's steps through
       the fitted fine gain. The sign of each code is judged against
       threshold 3 of the corner's TDC, not against zero.
     - ``tests/test_model_agreement.py`` and ``tests/test_loop_compare.py``
       (Kp x0.7 and x1.4 read over 20%, a held loop 100%, a doubled
       trajectory over 50%), ``tests/test_loop_judge.py``; the loop bench at
       tt, ss and ff. The ten cycles first read over 20% at tt and ss,
       because the transistor DCO drifted after its start; with the coarse
       bank's open bits pulled to vt through an NMOS on the code pin they
       read 3.67, 8.07 and 17.66% in the CI run of commit 94afbfd.
   * - M3
     - Runs were shared between benches through a cache in build/, and every
       ngspice run stopped at 3600 s of wall time, so a busier machine failed
       the settling run for time, not for its design.
     - serious
     - The cache and the seconds limits are removed. Every bench runs its own
       simulations, and the TDC and restart benches are plain decks again.
       signoff's minutes per bench are the only watchdog.
     - The CI run, with each bench's CPU minutes from its own runs in the CPU
       budget note.
   * - M4
     - With the oscillator rows, the corrector and no cache the CI run would
       pass the 120-minute landing limit.
     - serious
     - The TDC deck runs at about 0.6 of its CPU time (an operating-point
       guess, no falling edge before the read and a shorter coarse pass,
       every figure within 0.16 ps but three within 0.54 ps). The settling
       run stops 144 comparisons after the enable instead of 210 and is
       compared over 100, five time constants of a 1 MHz loop. The ten
       transistor cycles are placed in lock within one run, without the
       probe run. The two signoff configurations run side by side, the lock
       searches start from the extracted core's codes, and the tuning bench
       runs its independent DCO runs four at a time. Each new
       bench's CPU minutes a corner were measured before it joined (start-up
       5.5, spread 0.8 to 1.7 a sample, spur 28 to 31). The extracted core
       about doubles every DCO run (tuning 28 to 31 CPU minutes a corner
       against 16). Later the DCO and loop decks moved to KLU, the
       phase-noise kicks start at 16 ns instead of 30: tuning 20 to 24, model
       25 and loop 50 to 63 CPU minutes a corner.
     - The clean-clone CI run of commit 94afbfd: the rows took 74.7 minutes
       (CPU budget note). The spur bench's 25-minute chain starts only at 48
       minutes, in the limits file's order of rows, so the run is not yet
       under the review's 80 minutes; the open row ``ci_time``.
   * - M5
     - DCO steps of 12, 16 and 20 MHz in track slipped cycles while lock
       stayed high for 10 to 29 us.
     - moderate
     - In track, lock drops on 224 saturated codes within one 256-cycle slip
       window, or on a direct jump from one saturated code to the other.
     - The logic bench's cases of DCO steps of plus and minus 8, 12, 16 and
       20 MHz in track (lock low at most 0.91 us after the first slip, then
       relock), ``tb/lock_detect_tb.sv``, ``tests/test_model_rtl.py``, and
       loss_detect_us printed by the logic bench.

The same review listed lesser points for the designers. Their state:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - State
   * - The one-TDC-step probe peaks at 2.37 dB at ff, because the run boost
       gives abs(code) = 1 a larger integrator step than abs(code) = 3.
     - Open item ``step_probe_peaking`` (attempt 1). The probe is not a row
       and is printed for the datasheet.
   * - The ten cycles judged the code's sign against zero with a 6 ps margin,
       0.29 ps from threshold 3 at ss.
     - Judged against threshold 3 of the corner's TDC (M2 above).
   * - Every DCO and loop deck starts the DCO with an in-phase kick, so every
       DCO figure rests on the start-up result.
     - The start-up bench starts the DCO from a kick that favours each other
       mode and reads the in-phase mode ahead by 63 to 64 dB at tt, ss and ff
       (row startup_mode, CI run of commit 94afbfd).
   * - model/band_search.py and model/loop_model.py imported each other.
     - Both import model/loop_core.py, and band_search.py imports nothing
       else of the model.
   * - The TDC step under mismatch is judged at tt only, and at ss the nominal
       9.5 ps plus tt's spread would put the worst near 12 ps.
     - Not run. The mismatch samples at ss cost about 50 CPU minutes outside
       CI; they stand in the open item ``crossings``.

Review of the oscillator, corrector and flow steps
--------------------------------------------------

The changes from the logic and model step on were read as a designer would
read them: the coarse bank, the start-up, spread and spur benches, the
corrector, the logic's fine path and clock gates, the flow, the datasheet
generator and the crossing runs. DC sweeps of the duty comparator and the
project's own model were run for it. Each fault is below with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The fine path held one cycle of latency through a half-cycle path,
       and the nine candidates that met it doubled the logic: setup
       -0.142 ns, 7.421 mW against 5, a 274,930 um2 outline. A second cycle
       of latency cost the model about 0.03 dB of peaking.
     - serious
     - Closed. tdc_q is captured at the rising edge after the comparison and
       fine is written at the next one, through one filter and modulator
       path whose count waits on one adder after the code. The candidates,
       code_pick and the extra capture copies are gone. A carry error at a
       coarse step then rang between the saturated codes, so the integrator
       is boosted from the first large code while a step settles.
     - ``tb/bomrell_ctrl_tb.sv`` (a comparison reaches fine at the second
       rising edge and not at the first), the top's latency assertion on
       every enabled edge, ``tests/test_model_rtl.py`` (the model's latency
       equals the RTL's Latency, the arithmetic bit for bit), the flow bench
       in that run (setup 0.484 ns, fine path 0.588 ns, hold 0.107 ns,
       0 violations, 4.509 mW, 3802 cells, 104,749 um2 outline),
       and the model and loop rows at every corner in the clean-clone CI run
       of commit 8d1fb9d (bandwidth 1.71 to 1.84 MHz, peaking at most
       0.82 dB, jitter at most 0.73 ps, model agreement at most 13.35 %).
   * - F2
     - The coarse bank carried no wiring in any bench, so the range rows
       labelled extracted lacked the bank's feed on the drain nodes.
     - serious
     - Closed. analog/dco_coarse.sp carries wire-load estimates scaled from
       the extracted fine unit (the feed on each drain node, each switch and
       MIM node). The bank's MIM sides were solved again with them in, bit 0
       about 4 % lighter, which also mends the fine span at ss_bcs, and the
       fixed drain MIM went from 18.98 to 18.295 um in the schematic and the
       drawing.
     - The tuning rows at tt, ss and ff in the clean-clone CI run of commit
       b3b1f07 (band 3.549 to 4.459 GHz at its tightest ends, fine span
       2.207 to 2.243, coarse step 8.245 to 10.753 MHz), and the four
       crossings (`make crossings`, commit e27fb3a: fine span 2.166 to
       2.235, every DCO row met).
   * - F3
     - Lock rose before the duty trim had run, so a transmitter starting on
       lock ran on 39 to 61 % duty for its first 0.4 us.
     - serious
     - Closed. A registered ready output and status bit 6 rise one edge
       after the pin register takes the search's last code, 51 cycles
       (0.408 us) after lock, and fall at the same edge as lock. A
       transmitter waits for ready.
     - Logic-bench cases dcc_ready_lock, dcc_ready_loss and
       dcc_ready_manual, the assertions in dcc_trim (ready implies lock,
       ready low in the search), ``tb/dcc_trim_tb.sv`` and
       ``tb/regs_tb.sv``.
   * - F4
     - The TDC step under mismatch was judged at tt only, and at ss four of
       ten samples exceed 12 ps.
     - serious
     - Closed. The row is sampled at tt, ss and ff. The stop line's stages
       are 1.13 times the start widths (were 1.2) and the trim 2 um (was
       4.3), for a nominal step of 5.5, 7.4 and 4.1 ps at tt, ss and ff;
       the loop was run again on the smaller step (TDC note, Mismatch).
     - Row tdc_step_mismatch: worst of ten 8.0, 11.0 and 6.5 ps at tt, ss
       and ff (`signoff sim` at commit 3564b0d; before, 9.5, 12.875 and
       7.5 ps in the CI run of commit 8d1fb9d).
   * - F5
     - The bias mirror's noise through vbp set the DCO's phase noise, 11 to
       15 dB above the cores' own at 1 MHz at tt and ff.
     - moderate
     - Closed on the fourth design. The NMOS mirror's gate is filtered
       (about 250 kOhm, 29 pF of MIM and the mirror's gates, a pole near
       15 kHz) behind a settle switch that the sequencer's new bias_settle
       output closes through reset and the bias wait, and the PMOS diode
       has 96 units. Three earlier designs were dropped (below, and DCO
       design failures, bias mirror's noise).
     - The model bench's phase noise by source, which prints the pairs'
       and the bias mirror's levels at 1 MHz: -136.6, -141.4 and
       -133.8 dBc/Hz against -130.4, -129.2 and -131.0 for the pairs at tt,
       ss and ff (clean-clone CI run of commit b3b1f07); ``tb/sequencer_tb.sv``
       and ``tb/bomrell_ctrl_tb.sv`` for bias_settle.
   * - F6
     - The trim followed temperature with no dead band, so the code toggled
       one step at every refresh in lock.
     - moderate
     - Closed. A refresh decision waits in two registers, and the code moves
       only when the next decision agrees. The code moves at most one step
       every two refreshes (65.5 us), 0.41 ps (tt) to 0.79 ps (ss) peak to
       peak at the pin.
     - Logic-bench cases dcc_dead_band_alternate (the code holds while the
       decision flips) and dcc_dead_band_steady, ``tb/dcc_trim_tb.sv``.

Review of the changed plan: supply bias filter
----------------------------------------------

Two changes of the supply bias for F5 were each read against the
specification alone by a reviewer with no part in them, who worked the cases
by hand and in small decks of the kit's models. Neither was built as
reviewed; the design built applies the repairs of B4 to B6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A 4 MOhm filter at the supply source's gate: the gate's tunnelling
       (3.4 nA at tt, 18.5 nA at ff and 125 C) and the settle switch's
       leakage cross the resistor, so the open filter holds the gate 14.5 to
       50.6 mV above the diode and the source runs 10 to 29 % low, settling
       over about 40 us through the band search.
     - serious
     - Not built. The filter moved off the source's gate (B4).
     - DCO design failures, bias mirror's noise.
   * - B2
     - The 50 Ohm settle switch of that plan injects 2.9 to 6.4 mV onto the
       gate as it opens, a current step of 0.23 to 0.54 mA at the first
       count window.
     - moderate
     - Not built (B4).
     - As B1.
   * - B3
     - With the gate held by the filter, the tap's steps reach the source
       through Cgd (10.6 % of the gate's capacitance), about 18 dB softer
       than the source's own output conductance; the 145 mV start-up step
       would move the current by 1.3 mA.
     - moderate
     - Not built (B4).
     - As B1.
   * - B4
     - A filter at the NMOS mirror's gate whose settle switch closes only
       while rst_n is low: with rst_n released before iref is up, the
       filter charges through 500 kOhm after release, the source carries
       0.2 mA at the first window, the search decides on a stopped DCO, and
       lock comes near 170 us.
     - serious
     - Built: the sequencer's bias_settle holds the switch closed through
       reset and the bias wait.
     - ``tb/sequencer_tb.sv``, ``tb/bomrell_ctrl_tb.sv`` (the switch opens at
       the edge that starts the search).
   * - B5
     - The same plan's settle switch (0.3 and 0.6 um) leaves the node 24 mV
       low after 2 us at ss and -40 C, 20 % of the current.
     - moderate
     - Built with the 3 um NMOS and 6 um PMOS: the closed filter's pole is
       0.76 to 1.37 MHz over the corners, 0.82 MHz at ss, -40 C and
       1.14 V, at most 0.21 us of time constant against the 2.05 us wait.
     - Scratch decks of the bias block (doc/bias.md).
   * - B6
     - The gate leakage's drop across 500 kOhm moves the current by up to
       6 % at ff and 125 C, more than the plan's 2.5 %; the unfiltered PMOS
       diode and source leave the bias 3 to 8 dB above the cores in the
       reviewer's own decks.
     - minor
     - Built with about 250 kOhm and a 2 um NMOS mirror: the drop is 0.2 to
       1.6 % of the current over the corners and crossings. The 1 um PMOS
       diode and source left the diode's noise unchanged in the scratch
       decks, so the diode has 96 units instead.
     - Scratch decks of the bias block (doc/bias.md); the model bench's
       phase noise by source.

The reviewers found sound: the settle time with the switch closed, the
behaviour of a registered settle signal through reset and restart, the
NMOS mirror's headroom (0.452 V on its drain at ss, -40 C and 1.14 V, knee
near 0.3 V), the tap's step on the NMOS-side node (under 0.12 mV) and the
power of a 64-unit diode (3.84 mW). Not checked by them: mismatch, the
statistical spread of leakage, and the search on the model or the RTL.

Review of the TDC, bias and release steps
-----------------------------------------

The changes from the oscillator, corrector and flow steps to commit 548ad38
were read as a designer would read them, with the project's own model
functions run on the block figures of the CI run of ec937d4 and 60 us
transients of the bias block at tt, ss and ff. No signoff bench or RTL
bench was run for it. Each fault is below with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The x8 integrator step after 32 one-sided codes (run boost) peaks the
       jitter transfer by 4.6 to 7 dB for a reference tone of 1.5 to 2.5 ps
       near 0.5 MHz, between the 0.5 ps probe of the row and the one-step
       probe of the datasheet. Such a tone is a -62 dBc spur of the kind a
       board's converter couples in.
     - serious
     - Closed. The run boost is x2 (BoostShift 1); the boost while a coarse
       handover settles keeps x8 (SettleShift 3), because x2 there lost lock
       in the handover case. The model bench judges peaking over 0.25 to
       4 ps and one TDC step at all 104 fractions. The logic bench's
       ramp_2_units case reaches a code of 5 on the x2 boost and stands as a
       listed miss: a scratch copy of the model read ramp codes 5, 5, 3, 3
       and 1 against worst peaking 0.95, 1.65, 2.62, 4.26 and 7.04 dB for
       x3 to x8.
     - The peaking row at every corner: 1.23, 1.15 and 0.96 dB at tt, ss and
       ff, worst at one TDC step (`signoff sim` of the model bench at commit
       d1475e5); the logic bench (listed miss ramp_2_units, handover_carry
       191.2 ps, commit 183d711).
   * - G2
     - At ff the model agreement turned on which side of one TDC threshold a
       single comparison of the ten transistor cycles landed (0.25 ps from
       threshold 4), moving the figure from 5.76 to 15.34 %.
     - moderate
     - Closed. A short probe run to comparison 0 fixes the start, and the
       phase step (within the 16 ps lock bound) is the one whose comparisons
       lie farthest from the eight thresholds that the same bench measured,
       at least 1 ps or the bench fails. The run's own codes are replayed
       through the model's logic, DCO and divider in open loop, and the row
       takes the worst of the settling, ten-cycle and replay comparisons.
     - model_agreement 1.56, 6.44 and 3.92 % at tt, ss and ff with 1.22,
       1.01 and 0.88 ps of clearance on transistors (`signoff sim` of the
       loop bench at commits f63614c and a6361b2);
       ``tests/test_loop_compare.py`` (Kp off by 40 % still fails, replay
       known answers).
   * - G3
     - The DCO's figure of merit left out the bias block, which draws
       4.95 mA only for the cores (about 1.6 dB at 1 MHz).
     - minor
     - Closed. The oscillator bench gives the bias block its own supply
       source, and the figure of merit is given on the cores' supply and
       with the bias block counted.
     - The model bench's pn_bias_current_ma and pn_fom_bias_1mhz_db and
       pn_fom_bias_10mhz_db at every corner, and the datasheet's oscillator
       table (187.0, 186.4 and 186.5 dB at 1 MHz at tt, ss and ff in the
       clean-clone CI run of commit e11d751).
   * - G4
     - The bias block's filter comment gave 3.75 pF and a pole near 8 kHz
       against 29 pF and 13 to 18 kHz in its note, and the manual trim's
       ready comment promised a cycle that the logic does not wait.
     - minor
     - Closed. The comments now state the 29 pF MIM with the gates beside
       it, a pole at 13 to 18 kHz, and that in manual trim ready follows
       lock and stays high at the edge where the pin takes a new code. No
       behaviour changed.
     - Read against the bias note and the trim's logic (comments only).

Review of the fractional mode and second rate (plan)
----------------------------------------------------

The plan's section on the fractional mode and the second rate was read
against the specification with a cycle-by-cycle loop sketch of the
reviewer's own (no circuit was simulated), and the plan was fixed as below
before any of these parts was built. The fractional loop and the second rate
are built in later steps, so most rows name the part that will carry them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A DTC code that grows with the accumulator's residue delays the
       reference while the divider edge is early. At N.F = 31.6 the TDC
       then sees 405 ps peak to peak against a window of -22 to +30 ps, and
       the gain runs onto its clamp.
     - critical
     - In the plan: the code is g times (pmax - p), delayed by exactly the
       modulus path's latency. Not built yet.
     - The fractional loop (next step): a model and RTL check at
       N.F = 31.6 that the TDC code is uncorrelated with p at the true
       gain, ten transistor cycles over two carry patterns, and a planted
       slip with the sign reversed caught by a fractional row.
   * - P2
     - Near whole channels a first-order accumulator's residue barely moves,
       so the gain never converges and each carry is a phase step of about
       88 ps at ss.
     - serious
     - In the plan: a dithered second-order MASH 1-1 (moduli N - 1 to
       N + 2) and a DTC of two periods' range. The divider covers 28 to 36
       (built on branch work, odd moduli still one input period short, open item mmd) and the DTC's full scale is at least 565 ps at every
       corner (788.9, 945.1 and 639.8 ps at tt, ss and ff, dtc bench at commit 3fd4a62).
     - The rows frac_lock_time and frac_jitter at fractions near 0, 1/2
       and 1 at every corner (fractional loop, not built yet); the rows
       dtc_range and divider_margin now.
   * - P3
     - A regressor with a mean of one half and a fixed step forms a phase
       path beside the PI filter, and the 0.5 ps probe reads -6.4 dB at
       1 MHz, a bandwidth under 0.5 MHz.
     - serious
     - In the plan: the regressor p - mean p, and the step in track at most
       an eighth of its acquire value. Not built yet.
     - The rows frac_bandwidth and frac_peaking with the gain calibration
       running (fractional loop, not built yet).
   * - P4
     - The added loop runs, moduli and rate runs push CI to 62 to 88 minutes
       against the 80-minute budget.
     - moderate
     - The divider bench on the multi-modulus divider's branch steps every
       modulus within one deck. The transistor
       runs of the fractional loop will start from the gain that the same
       bench measures on its own DTC, and each duty sample will switch rate
       within its run.
     - The clean-clone CI time in the CPU budget note (53.6 minutes for the
       CI run of commit e11d751, without the fractional runs) and the open
       item ci_time.
   * - P5
     - At N = 31 each carry toggles 31 and 32, flipping every modulus bit,
       while the last cells of a 2/3 chain read their bits nanoseconds
       before the output edge, so a word changed on a ref_clk edge races
       them.
     - moderate
     - Open. The chain built on branch work re-registers its word on a master register at mid-cycle and a slave on its own output edge, and retimes div_clk on the first cell's output. It is not in the loop, because it still misses the odd moduli at ss (open item mmd).
     - The divider bench of that branch stepping the modulus every cycle: 31 and 32 alternating in both orders and every range change counted right, each odd modulus one input period short (count_errors 6 of 16 at tt, commit 3393b95).
