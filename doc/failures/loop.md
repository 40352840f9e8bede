# Loop design failures

## Settling run far over its CPU budget

Seen in the first settling run with the transistor TDC (loop bench at tt, schematic, 800 reference cycles with a frequency step after 400): it was still running after 25 CPU minutes. A 400 ns cut of the same deck took 678 s for 36,823 time points (ngspice's `rusage`), about 545 points a reference cycle, nearly all inside two 1 ns windows at the rising and falling clock edges.

Cause: every edge runs the TDC's 337 PSP devices through its delay lines and latches at steps of about 4 ps, at about 5 ms a Newton iteration. At 14 s a cycle, 800 cycles would take over three hours a corner.

Fix: the settling run now holds only the acquisition from a 40 ps phase error and the 64-cycle hold (220 cycles), and runs in a second thread beside the ten transistor cycles. The frequency step moves to the model's comparison with the settling run, which comes with the model.

A profile of 14-cycle cuts of the settling deck (tt, schematic, ngspice's `rusage all`) then showed where the steps go. At reltol 1e-4 the deck took 11,953 time points, 27% of them rejected, and 145 of its 161 s went to loading the matrix. About 190 points a cycle fall in the 1 ns after each rising and falling clock edge and about 80 in the quiet rest, where the 100 ps step limit holds. XSPICE already cuts trtol to 1 for its A devices, so `trtol=1` changed nothing. A 400 ps step limit took 6% off and divider edges three times slower took 1% off. The default reltol of 1e-3, which the TDC bench uses, took 5,525 points and 97 s, less than half. The settling run now runs at reltol 1e-3 with a 400 ps step limit and starts with a frequency offset, so the same run serves the model comparison after a frequency step.

## Track gains slow to follow a 2 MHz step

Seen in the loop closed on behavioural blocks (behavioural DCO, divider and TDC, logic in d_cosim, tt, assumed fit of 0.68 MHz a fine unit): after a +2 MHz step of the DCO in track, the code sat at -7 for over 60 cycles and the loop had not settled 400 cycles later. A +0.5 MHz step settled in 104 cycles.

Cause: in track a saturated code moves the integrator by only 7/512 fine unit a cycle, and the proportional path adds 0.66 unit, so a step of 2.9 units takes over 200 cycles while the phase runs far outside the TDC's range. The loop is a bang-bang loop in lock, and its slew rate, not its small-signal bandwidth, sets this.

Fix: not made yet. The model sets the track gains at every corner and must show the largest frequency step that track follows. The coarse handover's slip (an open item) is the same limit.

## DCO slow and weak in the first ten-cycle run

Seen in the first ten-cycle run with every block on transistors (loop bench at tt, schematic, coarse 36, fine 12): div_clk's period was 8.15 ns, so the DCO ran near 3.926 GHz instead of the fitted 4.000 GHz, with a tap swing of about 0.41 V a side instead of 0.73 V. Both crept back over the 100 ns of the run. The phase error grew past 1 ns and the code sat at +9. The first version of the bench's checks still read 0 faults, because the count was right, the codes had the right sign and the DCO's period did shorten.

Cause: the logic's outputs in d_cosim are undefined at the operating point, so the code pins started at mid-rail. The banks' switch nodes took their operating point there and, once the codes settled, recovered through their bias resistors over more than 100 ns with the switches partly on, which adds loss and capacitance. A deck with the same cells and the codes set by resistors ran at 3.9997 GHz with 0.73 V, and the same logic-driven deck with the code pins held at the preset during the operating point ran at 4.0000 GHz with 0.73 V (15 ns runs at tt, plain ngspice).

Fix: the bench holds the code pins and div_rst at the preset levels during the operating point. The checks now also require the loop to be in lock before the phase step (error within 16 ps) and the phase error to shrink after it. The slow recovery of the banks from a mid-rail code is a property of the DCO that a power-up with undefined codes would show, and it stays in the open items with the start-up bench.

## No div_clk edge in the probe after the new sequencer

Seen in the first loop bench run at tt after the sequencer landed (schematic, `python3 benches/loop.py --bench loop --threads 2`): the probe of the ten transistor cycles ran 44 ns and found no div_clk edge, so the bench stopped with an error after 19 minutes.

Cause: the sequencer now passes through a bias wait and a restart state, and the settling run's logic was still built with four restart cycles. In manual mode with one bias-wait cycle and one restart cycle, div_rst falls on the fifth rising reference edge after the release of rst_n and the loop enable rises on the seventh (Icarus run of the wrapper), so the first div_clk edge came after the probe had ended.

Fix: both runs build the logic with one bias-wait and one restart cycle. The transistor runs reach the restart on six reference edges 2 ns apart, after which the edges are 8 ns apart, so the first div_clk edge comes near 19 ns and the probe ran 25 ns. The probe has since gone, and the reference edge at the enable is placed within the ten-cycle run itself (doc/loop.md). The logic only counts those edges, and the bias has settled by then (five time constants are under 10 ns at ss). The settling run reads the loop enable from the logic (dstate) rather than counting edges.

## Settling run 50% away from the model and 3 ps from its start

Seen in the settling run at tt on the fit of the first run (schematic, `python3 benches/loop.py --bench loop --fit build/loop/tt2/fit.json --settle-only`): model_error_settling_pct read 49.8. The loop settled at comparison 118 and held to the end, but it started only 3.1 ps late instead of 40, so the model's peak was 13.9 ps, and the run settled with the phase error near 0.5 ps and code +1, where the model, with the threshold deck's thresholds, sat near 5 ps.

Cause: the start phase left out the reference's mid-edge (25 ps of its 50 ps edge) and drifted about 6 ps less than estimated during the 20 ns reset. The TDC saw its clocks through two inverters (inv_2, then inv_4) and the logic's clock buffers, a drive its threshold deck does not have, which moved its thresholds by about 3 to 5 ps against the deck's.

Fix: the start phase counts the reference's mid-edge and the reset is 4 ns long. The TDC is driven as in its threshold deck (one inv_2 and 3 fF on each input, the logic on its own inverters).

## Settling run over its time

Seen in the same run: the settling run took 2252 s of ngspice time (37.5 minutes), against about 20 minutes that 14-cycle cuts of the deck had promised. It holds 409 accepted points a cycle, 30% of the tried points rejected, with about 218 points a cycle spread over the 3 ns after each falling clock edge.

Cause: not confirmed. The short cuts, made before the TDC's lines were skewed for the rising tap edge, had their activity within 1 ns of each edge. The skewed lines now return between comparisons through their narrow devices, which is where the extra points fall.

Fix: the cost per cycle is unchanged, and the run is shorter instead. It lasts 144 comparisons after the enable rather than 200, of which the first 100 (five time constants of a 1 MHz loop) are compared with the model and the rest show a hold of at least 32 comparisons (doc/loop.md).

## Settling run drifts off lock in track

Seen in the settling run at tt with the TDC driven as in its threshold deck (schematic, `--fit FIT --settle-only`, start 34.3 ps late with the DCO 1.0 MHz slow): the code reached +1 near comparison 55 and held it to comparison 130, then stayed at +3 to the end while the phase error grew from 4 ps to 8.7 ps. settle_cycles read -1 and the loop bench's lock_faults 1. The model from the same start differs from the run by 20.9% of its peak.

Cause: not found yet. The logic's state (dstate) was not recorded in this run, so a change of sequencer state or gains near comparison 130 is not ruled out.

Fix: not made yet.

## Settling run left at a code of +3 after entering track

Seen in the settling run at tt (loop bench, schematic, `python3 benches/loop.py --settle-only` on one fit, started 40 ps late with the DCO 1.0 MHz slow). The code came down to +1 and stayed at +1, one-sided, from about comparison 70. The logic took that as quiet and entered track near comparison 130, while the integrator was still ramping toward the frequency. From there the code sat at +3 with the phase error growing from 4 to 8.7 ps, and the run never held abs(code) <= 1 to its end (lock_faults = 1). The loop model, started the same way, gave the same trajectory (the last code above 1 at cycle 366).

Cause: the switch to track counted 32 cycles with abs(code) <= 1, which a run of codes of one sign also meets. Track's integral gain (1/4096 of a unit a code unit, set for the bandwidth row) is 16 times smaller than acquire's, so the residual of about 0.1 unit took hundreds of cycles to clear.

Fix: in acquire, a run of 16 codes of one sign restarts the count to track (lock_detect, OneSidedRun). The model with the same rule and the same start gives its last code above 1 at cycle 85, and the bench at tt is to be run again on it.

## Settling run stopped at ss on "Timestep too small"

Seen in the clean-clone CI run of commit 972a337 (loop bench at ss, schematic): the settling run stopped at 1.036 us of 1.663 us with "Timestep too small; timestep = 5e-22: cause unrecorded", after 47,318 accepted and 20,332 rejected time points, so the bench printed no figure and lock_corners failed at ss.

Cause: not traced to a node. The run used a 400 ps step limit at reltol 1e-3. The TDC bench met the same stop (at the start line's first node) on one mismatch sample with a 400 ps limit, and ran it through at 50 ps.

Fix: the settling run takes the TDC bench's 50 ps step limit, and the loop bench's time limit is raised to 110 minutes for the extra points. A standalone rerun of the settling run at ss with the 50 ps limit (`BOMRELL_CORNER=ss python3 benches/loop.py --bench loop --fit FIT --settle-only` on the CI run's fit, schematic) ran through: settle_cycles 55, model_error_settling_pct 2.54, 37.9 minutes. The ten transistor cycles at ss and a whole CI run with the new limit have not been run yet.

## Model against the ten transistor cycles at ff: 25.8%

Seen in the clean-clone CI run of commit 972a337 (loop bench at ff, schematic): model_error_cycles_pct 25.82 against the limit of 20 (16.26 at tt). Reading the run's own data again (`loop.reread_cycles` on the run's folder, and the model started from the same state) gives the model's errors 11.3, 10.3, 5.9, 2.6, -1.9, -4.0, -6.2 ps after the step against the transistors' 11.4, 9.3, 5.1, 0.6, -2.7, -5.9, -9.1 ps. The transistor loop pulls back harder, and the largest difference (2.9 ps at the last cycle) is 26% of the 11.3 ps peak.

Cause (found by reading the codes, not yet confirmed by a run): the TDC in the transistor loop reads as if its thresholds were lower than those of the TDC bench, by about 3 to 5 ps at ff and 5 to 7 ps at tt. At ff it gave +1 at -2.7 ps, where threshold 3 of the TDC bench sits at +0.78 ps, and +5 at 9.3 ps, below threshold 5 at 11.28 ps. At tt it gave +5 at 7.6 ps (threshold 5 at 12.26 ps) and +7 at 13.6 ps (threshold 6 at 19.39 ps). At tt the same kind of offset gives 16.3%, inside the limit, against a larger peak (17.6 ps). The TDC bench drives both inputs through one inv_2 with 3 fF of wire, while in the loop the start comes from the bench's inv_4 and the stop straight from the TSPC /8 output, whose slower edge delays the stop line's first stage. The model takes the TDC bench's thresholds, so it sees smaller codes than the transistors after the step.

The edges were then measured (10-90%, schematic). In the CI run of commit c617645 div_clk rose in 43 to 47 ps at ff and tt and 55 to 60 ps at ss at the TDC's stop pin in the ten cycles, against 24 to 28 ps for the inv_2 outputs that drive both TDC inputs in the settling run, and 23 to 28 ps for ref_clk from the bench's inv_4. The TSPC /8's third buffer stage (0.5/1 um) drove a 2/4 um output stage, so the output stage's input was slow.

Fix (model_agreement attempt 2): the TSPC /8's buffer tapers up, 0.5/1, 1/2 and 2/4 um before a 3/6 um output, so that div_clk rises in 29 ps at tt and 22 ps at ff into the TDC stop, 5 fF of wire and the logic's inv_1 (a scratch divider deck with those loads, the chain driven as in the divider fit; 49 and 37 ps before). The divider fit now carries the same loads and prints the edge as fit_divider_rise_ps, which read 28.9, 38.8 and 21.9 ps at tt, ss and ff in the CI run of commit 4cf785c. Rerun of the ten cycles (`python3 benches/loop.py --bench loop --cycles-only --threads 4`, standalone, schematic): model_error_cycles_pct 13.16 at tt, 17.17 at ss and 12.99 at ff, against 16.26, 19.52 and 25.82. At ss div_clk now rises in 38.8 ps (fit_divider_rise_ps), and two of its ten codes differ from the bench's, at 0.08 ps from threshold 4 and 0.21 ps from threshold 6. Of the 20 codes at tt and ff (read again from their folders), 18 are those that the TDC bench's thresholds give for the same phase error, and the other two came at 0.03 ps from threshold 3 (tt) and 0.07 ps from threshold 5 (ff), well inside the bench's 0.5 ps brackets.

The clean-clone CI run of commit 4cf785c gave the same cycle figures (13.16, 17.17 and 12.99%, with 5.33, 2.68 and 3.80% against the settling runs), so model_agreement is met at every corner.

## Agreement figure blind to a wrong proportional gain

Seen when the agreement routine was run on the model against itself from the ten cycles' start at tt (design review of the logic and model step, item M2, model): with Kp at 0.7 times the logic's the figure read 13.3%, at 1.5 times 19.9%, and with no loop at all 55 to 60%, so a proportional gain off by 40% passed the 20% row.

Cause: compare() divided by the model's peak, which was the 20 ps phase step put on the reference, while the loop corrects only about 10 ps of it within ten cycles. The correction check took its expected size from the fine counts that the logic drove, so it checked the DCO's fine gain but not Kp.

Fix: compare() now divides by the loop's own correction, the model's trajectory less the same model run with the filter held at zero gain. The ten cycles get a frequency step instead of the phase step, the reference running 3 MHz in 4.0 GHz fast from the middle of the first period, and their correction is set against Kp times the code plus the integrator's steps through the fitted fine gain. In the model at tt, Kp at 0.7 and 1.4 times the logic's then reads 21 to 50% over 50 fractions of the lock point and three dither seeds, and a held loop 100%. The ss and ff block figures of tests/cases give 18 to 50% and 27 to 43%. The tests are tests/test_model_agreement.py and tests/test_loop_compare.py.

## Code sign judged against zero

Seen by reading judge_cycles() against the TDC fit of the CI run of commit 4cf785c: the ten cycles judged each code's sign against a phase error of zero, wherever the error was larger than 6 ps. Threshold 3, the lock point, sat at -6.29 ps at ss, so a correct code of +1 at -6.1 ps would have been a sign fault, and a code of -1 anywhere between threshold 3 and zero would have passed.

Cause: the check assumed a TDC centred on zero.

Fix: the sign is judged against threshold 3 of the corner's TDC fit, wherever the error lies more than 1 ps from it. After the divider's taper, every code of the ten cycles that differed from the TDC bench's thresholds came within 0.21 ps of a threshold. tests/test_loop_judge.py covers both sides of threshold 3 and the guard.

## Model against the ten transistor cycles at tt: 25.2%

Seen in the first loop bench run at tt with the frequency step and the normalisation by the loop's correction (`signoff sim signoff/bomrell.toml loop --corner tt`, commit ddf184e, drawn dco_core extracted and the other blocks schematic): model_error_cycles_pct read 25.19 against the limit of 20. The transistor errors after the enable were -5.2, -2.6, 3.0, 9.5, 14.3, 18.9, 23.5, 27.2, 30.7, 33.4 and 36.8 ps, and the model from the same start gave 33.7 ps at the last cycle, against 46.0 ps for the held loop. The codes were the same except one at 25.2 ps in the model, below threshold 7 (26.25 ps). The correction ratio read 0.695.

Cause: the transistor DCO is still settling during the run. Read over 2 ns windows, it ran 0.90 MHz above the fit at its start count at 8 ns, 0.31 MHz at 12 ns and 0.22 to 0.19 MHz from 30 to 42 ns, and at fine 16 it fell from 0.72 to 0.68 MHz above 4.0 GHz between 52 and 73 ns, about -4 kHz a ns. Each code change itself settles within 1 ns, at 0.53 to 0.59 MHz a unit against the fit's 0.555. The model holds the offset read before the enable for the whole run, so the transistor loop falls behind it by about 3 ps over the ten cycles, and the lock period that the correction check reads before the enable is too short by the same drift. The same model with a drift of -20 to -35 kHz a cycle added (simulate's drift_hz, read on the run's data) gives 8.5 and 6.3%. The DCO alone drifts the same way. A 110 ns run of the DCO deck (benches/dco_sim.py on the tt run's netlist, coarse 36, fine 15) read 3.999753 GHz over 100 to 110 ns, 0.19 MHz below what the fit's 13 to 16 ns window gives at that count. It matches the open item dco_bank_recovery, where the open coarse bits' switch nodes are pumped below ground during the start and the in-phase amplitude rises for over 100 ns, but which node sets the frequency's drift was not traced.

Fix, attempt 1: the ten cycles took their fine gain from two DCO runs next to the lock point (units 13 and 18 on code 36) instead of the whole bank. The gain read 0.5554 MHz a unit, the same as the bank's average, and the figure stayed at 25.19% (the same run judged again), so the bench went back to the bank's average. Not fixed yet. A start of the ten cycles after the DCO has settled would cost about 13 CPU s a ns of wait on every corner.

Fix, attempt 2: the drift was the coarse bank's open bits, whose bias nodes followed vt's fall at start-up on a 20 to 90 ns time constant (DCO design failures, coarse bank nodes); they are now pulled to vt by an NMOS on the code pin. The loop bench at ss (`signoff sim signoff/bomrell.toml loop --corner ss`, commit fc82056, drawn dco_core extracted, the other blocks schematic) then read model_error_pct 8.07, against 22.70 in the CI run of commit 767040d, with lock_faults 0, in 49.6 CPU minutes. tt and ff were not run on their own; the clean-clone CI run of commit 94afbfd read 3.67% at tt and 17.66% at ff, with lock_faults 0 at every corner.

## Loop bench stopped at tt on a singular matrix that the operating point mended

Seen in the clean-clone CI run of commit 47dfad1 (loop bench at tt, decks on KLU): the ten transistor cycles ran to their end (cycles_done = 1), but the bench stopped on "Warning: singular matrix: check node xtop.xdco.xcore.f2_g", so lock_typical, model_agreement and power had no figure at tt. In the log the warning came on the operating point's first iteration; dynamic and true gmin stepping failed, the warning came again, and source stepping then completed.

Cause: KLU, unlike the default solver, can find the matrix singular on the operating point's first iterations. The first rule that let such a warning pass looked for a completed stepping within eight lines of it, and here it came nine lines later.

Fix: spicerun.fatal_line() now lets a singular-matrix warning pass only when the lines after it, past blank lines, the steppings that ngspice starts or gives up and further singular warnings, reach a stepping that completes; anything else after it counts as a failure. tests/test_spicerun.py holds this log, the same log with every stepping failed, and a stepping that comes after other output.

## Ten-cycle figure at ff set by one code at a threshold

Seen in the loop bench at ff (`signoff sim signoff/bomrell.toml loop --corner ff`, commit bf4e50a, drawn dco_core extracted and the other blocks schematic), as in the clean-clone CI run of commit ec937d4: model_error_cycles_pct read 15.34 against the limit of 20. The model and the transistors agreed within 0.3 ps up to comparison 3, which read 6.55 ps on transistors and 6.78 ps in the model, on either side of threshold 4 (6.75 ps). The transistors gave code +1 and the model +3, and from there the two loops ran apart by up to 1.1 ps against a correction of 7.2 ps. Comparison 0 itself lay 0.35 ps from threshold 1.

Cause: the figure measured a code taken on the other side of a threshold that the TDC bench knows only to ±0.25 ps, not the loop's gain. The same flip one cycle earlier would leave about 2 ps, near 30%. The thresholds at ff are about 4 ps apart, and the frequency step carries five or six comparisons across them, so the ten cycles seldom keep clear of every threshold. In the model from that run's start, 109 of 129 phase steps from -16 to +16 ps (0.25 ps apart) leave some comparison within 0.5 ps of a threshold, and one clears them all by 1 ps.

Fix: the ten cycles start with a phase step at comparison 0, chosen so that every comparison of the model's prediction lies at least 1 ps from every threshold that the loop bench measured at the corner. The prediction starts from a probe of the same deck that stops once the code captured at the enable is read, because the fit alone misplaces comparison 0 by several ps. A replay of the run's own codes through the model's logic, DCO and divider in open loop was added as a third comparison. It measures the DCO's gain and the loop's latency, and a flipped code cannot move it. The data of the run above, read again with compare_replay (a scratch script, not kept), give 5.76% in the replay.

The correction check then failed on the chosen step. At ff only a window near -12 ps clears every threshold within the 16 ps lock bound, and after it the loop slows the DCO before speeding it up, so the total expected correction came out positive and the old rule (a negative total, then measured over expected) read a fault. The check now fits the running sums of the correction, which read 0.972 on that run's data and 1.039 on the baseline's.

With both changes the loop bench (`signoff sim signoff/bomrell.toml loop`, BOMRELL_THREADS=2, tt at commit f63614c, ss and ff at commit a6361b2) chose phase steps of 6.00, 5.20 and -12.00 ps at tt, ss and ff, with predicted clearances of 1.20, 1.78 and 1.09 ps, and read model_error_pct 1.56, 6.44 and 3.92 with lock_faults 0. An earlier ff run at commit 3aa7335, before the new correction rule, read the same 3.92% with lock_faults 1.
