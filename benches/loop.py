import argparse
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import agreement  # noqa: E402
import dco_sim  # noqa: E402
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1 / decks.REFERENCE_HZ
THREADS = int(os.environ.get("BOMRELL_THREADS", 5))  # ngspice runs at once in one bench

# FIT
FIT_TRIES = 4                  # rounds of the lock code search at most
UNITS = 32
DIVIDER_RELEASE = 2e-9         # divider fit's reset release
DIVIDER_READ = 6e-9            # first div_clk edge read for the delay
DIVIDER_STOP = 30e-9

# TEN TRANSISTOR CYCLES
STEP_HZ = 3.0e6                # reference stepped up, the DCO 3 MHz slow against it
STEP_AT = 1                    # first comparison after the step, counted from the enable
ENABLE_EDGE = 1                # placed edges from the first div_clk edge to the loop enable
CYCLES = 10
SIGN_GUARD_PS = 1.0            # codes are judged where the error is this far from threshold 3
LOCK_BOUND_PS = 16.0           # in lock before the step: within two nominal TDC steps
CORRECTION_RANGE = (0.5, 1.5)  # measured over expected change of the div_clk period
FAST_EDGES = 6                 # reference edges 2 ns apart while the logic counts to the restart
FAST_SPACING = 2e-9
PLACEMENT_SLACK = 2e-9         # first div_clk edge after the restart, later than one period
DCO_WINDOW = 4e-9              # DCO read before the first div_clk edge
PHASE_STEP_RANGE_PS = 16.0     # div_clk moved late (or early) at comparison 0, within the lock bound
PHASE_STEP_GRID_PS = 0.05
CLEARANCE_PS = 1.0             # every comparison of the model's prediction from every measured threshold

# SETTLING RUN
RESET_TIME = 4e-9
BIAS_WAIT = 1                  # the behavioural DCO has no bias to wait for
PHASE_ERROR_PS = 40.0          # div_clk late at the loop enable
OFFSET_HZ = -1.0e6             # DCO slow against the preset's lock point
COMPARE_CYCLES = 100           # five time constants of a 1 MHz loop
SETTLE_CYCLES = 144            # comparisons after the enable
SETTLE_BOUND = 1               # abs(code) in lock
HOLD_CYCLES = 32               # the quiet codes that the logic takes before track
SETTLE_OPTIONS = spicerun.TRAN_OPTIONS  # reltol at its default of 1e-3, as in the TDC bench
# The TDC bench's step limit. At 400 ps the settling run at ss stopped on
# "Timestep too small" after 1.04 us, as the TDC bench once did at that limit.
SETTLE_MAX_STEP = 50e-12
ENABLE_AFTER_BIAS = 6          # rising edges from the release to the enable, bias wait aside (RESTART_CYCLES 1)
RESTART_CYCLES = 1             # DivResetCycles of both runs
BEHAVIOURAL_TDC_STEP_PS = 8.0  # for the loop closed on behavioural blocks alone

PROGRESS = threading.Lock()
STARTED = time.monotonic()


def progress(text):
    with PROGRESS:
        print(f"[{(time.monotonic() - STARTED) / 60:5.1f} min] {text}", file=sys.stderr, flush=True)


def timed(label, function, *args, **kwargs):
    """Runs one simulation step and reports its start and end on stderr."""
    progress(f"{label} started")
    start = time.monotonic()
    result = function(*args, **kwargs)
    progress(f"{label} done in {(time.monotonic() - start) / 60:.1f} min")
    return result


# PROJECT DECKS AT THE CORNER
def run_project_deck(path, name):
    """A bench deck of the project run at the corner, with signoff's header and netlist.

    Its title, its own model and cell lines, its vdd and its .end are dropped,
    as signoff drops them."""
    lines = (spicerun.ROOT / path).read_text().splitlines()[1:]
    kept = []
    for line in lines:
        word = line.strip().lower()
        if word.startswith((".lib", ".include", ".temp")) or word == ".end":
            continue
        if word.startswith(".param vdd") and "=" in word and word.split()[1].startswith("vdd="):
            continue
        kept.append(line)
    return spicerun.run("\n".join(kept), name)


def tdc_thresholds():
    figures = run_project_deck("benches/tdc.sp", "tdc_thresholds")
    names = [f"t{i}_ps" for i in range(8)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise spicerun.SimulationError(f"TDC deck gave no {', '.join(missing)}")
    thresholds = [figures[name] for name in names]
    if np.any(np.diff(thresholds) <= 0):
        raise spicerun.SimulationError(f"TDC thresholds out of order: {thresholds}")
    return thresholds


def restart_error_ps():
    figures = run_project_deck("benches/restart.sp", "restart_error")
    if "first_edge_ps" not in figures:
        raise spicerun.SimulationError("restart deck gave no first_edge_ps")
    return figures["first_edge_ps"]


# FIT
def dco_round(pool, coarse):
    """The four DCO runs of one round of the fit at a coarse code, submitted to the pool."""
    def dco(code, fine, stress=False):
        return pool.submit(timed, f"dco c{code} f{fine}", dco_sim.measure, code, fine, stress=stress)

    neighbour = coarse + 1 if coarse < 63 else coarse - 1
    return {"f16": dco(coarse, 16, stress=True), "next": dco(neighbour, 16),
            "low": dco(coarse, 0), "high": dco(coarse, UNITS)}


def fit_dco(pool, first=None, moved=None):
    """Coarse code nearest 4.0 GHz at fine 16, its neighbour's step and the fine gain, on transistors.

    The runs are the tuning bench's own at the lock code (fine 16 with the tank's stress read,
    fine 0 and 32, and the next code at fine 16), so that a build runs them once. The search
    starts from the corner's usual lock code, whose round may already be in first, and moves by
    the measured coarse step, calling moved(code) at each move."""
    code = dco_sim.LOCK_CODES.get(spicerun.corner()["name"], 32)
    tried = set()
    jobs = first or dco_round(pool, code)
    for _ in range(FIT_TRIES):
        tried.add(code)
        neighbour = code + 1 if code < 63 else code - 1
        f16 = jobs["f16"].result()["freq"]
        coarse_step = (jobs["next"].result()["freq"] - f16) / (neighbour - code)
        if coarse_step <= 0:
            raise spicerun.SimulationError("the coarse code does not raise the frequency")
        move = int(round((decks.TARGET_HZ - f16) / coarse_step))
        if move == 0 or not 0 <= code + move <= 63 or code + move in tried:
            break
        # the fine gain is read at the final code only
        jobs["low"].cancel()
        jobs["high"].cancel()
        code += move
        if moved:
            moved(code)
        jobs = dco_round(pool, code)
    else:
        raise spicerun.SimulationError(f"no lock code after {FIT_TRIES} rounds of the search")
    runs = {key: job.result() for key, job in jobs.items()}
    hz_per_unit = (runs["high"]["freq"] - runs["low"]["freq"]) / UNITS
    if hz_per_unit <= 0:
        raise spicerun.SimulationError("the fine code does not raise the frequency")
    f16 = runs["f16"]["freq"]
    return {"coarse": code, "f16_hz": f16, "hz_per_unit": hz_per_unit,
            "f_zero_hz": f16 - 16 * hz_per_unit, "coarse_step_hz": coarse_step}


def fit_divider():
    """Count, delay and restart of the divider chain on transistors, from a 4.0 GHz drive.

    The restart figures place the ten transistor cycles' reference: the
    clk1g edge one 1 GHz period ahead of the first div_clk edge after the
    release, and the delay from it to that div_clk edge."""
    name = "fit_divider"
    body = decks.divider_delay_deck(decks.TARGET_HZ) + f"""
.option {spicerun.TRAN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
tran 5p {DIVIDER_STOP} 0 5p
wrdata fit_divider.dat v(inp) v(inn) v(div_clk) v(clk1g)
echo divider_done = 1
.endc
"""
    figures = spicerun.run(body, name)
    if figures.get("divider_done") != 1:
        raise spicerun.SimulationError("divider run did not finish")
    data = np.loadtxt(spicerun.workdir(name) / "fit_divider.dat", skiprows=1, ndmin=2)
    if data.shape[1] != 5:
        raise spicerun.SimulationError(f"fit_divider.dat: {data.shape[1]} columns, 5 expected")
    time_axis, drive, div, clk1g = data[:, 0], data[:, 1] - data[:, 2], data[:, 3], data[:, 4]
    vdd = spicerun.corner()["vdd"]
    fit = restart_figures(time_axis, clk1g, div, vdd)
    div_edges = measure.crossings(time_axis, div, vdd / 2, "rise")
    drive_edges = measure.crossings(time_axis, drive, 0.0, "rise")
    div_edges = div_edges[div_edges > DIVIDER_READ]
    if div_edges.size < 3:
        raise spicerun.SimulationError("divider gave fewer than three edges")
    counts = measure.cycles_between(drive_edges, div_edges)
    before = drive_edges[np.searchsorted(drive_edges, div_edges[0]) - 1]
    rise = measure.transition_times(time_axis, div, 0.1 * vdd, 0.9 * vdd, "rise")
    fit.update({"divider_delay_s": float(div_edges[0] - before),
                "divider_count_errors": int(np.sum(counts != decks.RATIO)),
                "divider_rise_s": float(np.max(rise[-3:]))})
    return fit


def restart_figures(time_axis, clk1g, div, vdd, release=DIVIDER_RELEASE):
    """clk1g edge (counted from the release) one period ahead of the first div_clk edge, and the delay between."""
    div_edges = measure.crossings(time_axis, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    clk1g_edges = measure.crossings(time_axis, clk1g, vdd / 2, "rise")
    clk1g_edges = clk1g_edges[clk1g_edges > release]
    if div_edges.size == 0:
        raise spicerun.SimulationError("no div_clk edge after the divider's release")
    trigger = int(np.searchsorted(clk1g_edges, div_edges[0])) - 1
    if trigger < 1:
        raise spicerun.SimulationError("fewer than two clk1g edges before the first div_clk edge")
    return {"restart_stop_edge": trigger, "restart_lead_s": float(div_edges[0] - clk1g_edges[trigger - 1])}


def measure_blocks(pool, lane):
    """Block figures at the corner: the DCO and divider fit on the pool, the TDC thresholds on the
    lane. Returns the fit once the DCO and divider are in, and the lane's futures, which the
    caller adds with add_lane()."""
    divider = pool.submit(timed, "divider fit", fit_divider)
    lane_jobs = {"thresholds_ps": lane.submit(timed, "tdc thresholds", tdc_thresholds)}
    fit = fit_dco(pool)
    fit.update(divider.result())
    return fit, lane_jobs


def add_lane(fit, lane_jobs):
    for key, job in lane_jobs.items():
        fit[key] = job.result()
    return fit


def model_blocks(fit):
    import loop_model
    # The loop bench does not run the restart deck: its trajectories start
    # after the restart, so the model's default stands in there.
    restart = fit.get("restart_error_ps", loop_model.LoopParameters().restart_error_ps)
    blocks = {"fine_hz_per_unit": fit["hz_per_unit"], "coarse_step_hz": fit["coarse_step_hz"],
              "f16_hz": fit["f16_hz"], "coarse_lock_code": fit["coarse"],
              "thresholds_ps": fit["thresholds_ps"], "divider_delay_s": fit["divider_delay_s"],
              "restart_error_ps": restart}
    if "phase_noise" in fit:
        blocks["phase_noise"] = fit["phase_noise"]
    return blocks


def preset_code(fit):
    """Fine code, with its fraction, that the fit puts at 4.0 GHz."""
    preset = 16 + (decks.TARGET_HZ - fit["f16_hz"]) / fit["hz_per_unit"]
    if not 2 <= preset <= 30:
        raise spicerun.SimulationError(f"preset fine code {preset:.1f} lies outside the fine bank")
    return preset


# SETTLING RUN
def enable_cycles():
    """Rising reference edges from the release of rst_n to the loop enable in manual mode."""
    return ENABLE_AFTER_BIAS + BIAS_WAIT


def settle(fit, tdc="transistor", name="settle", options=None, max_step=None):
    """Behavioural DCO and divider, TDC on transistors (or behavioural), logic in d_cosim.

    The run starts with the DCO OFFSET_HZ off the preset's lock point and
    div_clk PHASE_ERROR_PS late at the loop enable, and goes on for
    SETTLE_CYCLES comparisons after it."""
    folder = spicerun.workdir(name)
    preset = preset_code(fit)
    integrator_lsb = int(round(preset * 2 ** decks.FRACTION_BITS))
    model_line = decks.compile_logic(folder, fit["coarse"], integrator_lsb, bias_wait=BIAS_WAIT,
                                     reset_cycles=RESTART_CYCLES)

    # error at the TDC pins = divider delay - lead - the reference's mid-edge
    reference_delay = 1e-9
    offset_ps = (fit["divider_delay_s"] - reference_delay - decks.REFERENCE_EDGE / 2) * 1e12
    # Until the enable the fine register holds the preset's whole units, so
    # the phase drifts; the start is set back by that drift.
    enable_time = reference_delay + (int(RESET_TIME / PERIOD) + enable_cycles()) * PERIOD
    before_hz = fit["f_zero_hz"] + fit["hz_per_unit"] * int(preset) + OFFSET_HZ
    drift_ps = (before_hz / decks.TARGET_HZ - 1) * enable_time * 1e12
    lead0 = offset_ps - PHASE_ERROR_PS - drift_ps
    stop = enable_time + (SETTLE_CYCLES + 0.7) * PERIOD

    body = [decks.reference_source(reference_delay),
            decks.behavioural_dco_divider(fit, lead0, OFFSET_HZ),
            decks.buffered_clocks()]
    if tdc == "transistor":
        body.append(decks.transistor_tdc())
    else:
        body.append(decks.behavioural_tdc(BEHAVIOURAL_TDC_STEP_PS, offset_ps))
    body.append(decks.logic(model_line, RESET_TIME))
    body.append(f"""
vvdd vdd 0 {{vdd}}
.option {options or SETTLE_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 {max_step or SETTLE_MAX_STEP}
wrdata {name}.dat v(ref_clk) v(div_clk) v(code) v(integ) v(fine_count) v(lead) v(loop_enable)
rusage all
echo settle_done = 1
.endc
""")
    figures = spicerun.run("\n".join(body), name)
    if figures.get("settle_done") != 1:
        raise spicerun.SimulationError("settling run did not finish")
    run = read_settling(folder / f"{name}.dat", spicerun.corner()["vdd"])
    run["preset_lsb"] = integrator_lsb
    return run


def read_settling(path, vdd):
    """Phase error at the TDC pins, code and integrator of each comparison from the loop enable.

    Comparison 0 is the reference edge at which the loop enable rises. The
    logic first moves the filter on the code of the comparison before it,
    which is already in the capture register, and returns it as captured."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 8:
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns, 8 expected")
    time_axis = data[:, 0]
    ref_edges = measure.crossings(time_axis, data[:, 1], vdd / 2, "rise")
    div_edges = measure.crossings(time_axis, data[:, 2], vdd / 2, "rise")
    enable = measure.crossings(time_axis, data[:, 7], vdd / 2, "rise")
    if enable.size != 1:
        raise spicerun.SimulationError(f"{path}: the loop enable rose {enable.size} times")
    edges = ref_edges[ref_edges <= enable[0]]
    if edges.size == 0:
        raise spicerun.SimulationError(f"{path}: no reference edge before the loop enable")
    ref_edges = ref_edges[ref_edges >= edges[-1] - 1e-12]
    div_edges = div_edges[div_edges > ref_edges[0] - 0.5 * PERIOD]
    count = min(ref_edges.size, div_edges.size)
    errors = div_edges[:count] - ref_edges[:count]
    if count < 2 or np.any(np.abs(errors) > 0.25 * PERIOD):
        raise spicerun.SimulationError(f"{path}: div_clk edges do not pair with the reference edges")

    # The code of comparison k is captured at edge k+1 and read just before
    # edge k+2. The integrator and fine count are read just before edge k+1.
    instants = ref_edges[:count] + PERIOD - 0.5e-9
    instants = instants[instants < time_axis[-1]]
    index = np.searchsorted(time_axis, instants, side="right") - 1
    code_instants = instants[instants + PERIOD < time_axis[-1]] + PERIOD
    code_index = np.searchsorted(time_axis, code_instants, side="right") - 1
    code = np.rint(data[code_index, 3]).astype(int)
    captured = int(np.rint(data[index[0], 3]))
    size = code.size
    return {"time": ref_edges[:size], "error_ps": errors[:size] * 1e12, "code": code, "captured": captured,
            "integ": data[index[:size], 4], "fine_count": data[index[:size], 5], "lead_ps": data[index[:size], 6],
            "enable_s": float(enable[0])}


def judge_settling(run):
    """From the loop enable, the run must reach abs(code) <= 1 and hold it to its end, at least HOLD_CYCLES."""
    index = measure.settle_index(run["code"], SETTLE_BOUND, HOLD_CYCLES)
    if index is None:
        return 1, {"settle_cycles": -1}
    return 0, {"settle_cycles": index}


# TEN TRANSISTOR CYCLES
def fast_edges():
    return 1e-9 + np.arange(FAST_EDGES) * FAST_SPACING


def transistor_cycles(fit, integrator, name="cycles", phase_step_ps=0.0, probe=False):
    """Ten reference cycles with every analog block on transistors, started in lock.

    The run stops on the divider's restart and places the reference's edge 0
    on the first div_clk edge, from the divider fit's restart figures. The
    loop enable rises ENABLE_EDGE edges later, and the reference steps up by
    STEP_HZ from comparison STEP_AT after the enable. From comparison 0 its
    edges come phase_step_ps early. A probe stops once the code captured at
    the enable is read. Returns the run's record, which judge_cycles() reads
    once the TDC fit is in."""
    folder = spicerun.workdir(name)
    vdd = spicerun.corner()["vdd"]
    integrator_lsb = int(round(integrator * 2 ** decks.FRACTION_BITS))
    model_line = decks.compile_logic(folder, fit["coarse"], integrator_lsb, bias_wait=BIAS_WAIT,
                                     reset_cycles=RESTART_CYCLES)
    fast = fast_edges()
    step = 1 / (decks.TARGET_HZ * 50)
    tail = (ENABLE_EDGE + (1.3 if probe else CYCLES + 0.6)) * PERIOD
    stop = fast[-1] + PERIOD + PLACEMENT_SLACK + tail
    tran = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    # div_rst is released on the sixth edge
    guard = fast[-2] + 0.5 * FAST_SPACING
    body = [decks.placed_reference(fast, stop, STEP_HZ / decks.TARGET_HZ, ENABLE_EDGE + STEP_AT,
                                   phase_step_s=phase_step_ps * 1e-12, phase_at=ENABLE_EDGE),
            decks.transistor_loop(fit["coarse"], int(integrator)),
            decks.logic(model_line, 2e-9), f"""
.option {spicerun.TRAN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
{decks.placed_run(tran, vdd, guard, fit["restart_stop_edge"], fit["restart_lead_s"], FAST_EDGES)}
wrdata {name}.dat v(ref_src) v(ref_clk) v(div_clk) v(xtop.t0p) v(xtop.t0n) v(code) v(fine_count) v(integ) i(vvdd) v(loop_enable)
rusage all
echo cycles_done = 1
.endc
"""]
    label = "cycles probe" if probe else f"ten transistor cycles, phase step {phase_step_ps:.2f} ps"
    figures = timed(label, spicerun.run, "\n".join(body), name,
                    parents=["analog/dco.sp", "analog/bomrell_analog.sp"])
    if figures.get("cycles_done") != 1:
        raise spicerun.SimulationError(f"{name} did not finish")
    if not fast[-1] + 0.5 * PERIOD < figures.get("placed_origin", 0) < stop - tail:
        raise spicerun.SimulationError(f"{name}: reference edge 0 placed at {figures.get('placed_origin')} s")
    return read_transistor_run(folder / f"{name}.dat")


def read_transistor_run(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    names = ["time", "ref_src", "ref_clk", "div_clk", "t0p", "t0n", "code", "fine", "integ", "ivdd", "enable"]
    if data.shape[1] != len(names):
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns, {len(names)} expected")
    return {key: data[:, index] for index, key in enumerate(names)}


def reread_cycles(fit):
    """The ten cycles judged again from the data that a run left in its folder, with the step chosen again."""
    vdd = spicerun.corner()["vdd"]
    probe = read_transistor_run(spicerun.workdir("cycles_probe") / "cycles_probe.dat")
    choice = choose_phase_step(fit, preset_code(fit), probe_state(probe, vdd))
    run = read_transistor_run(spicerun.workdir("cycles") / "cycles.dat")
    cycles = judge_cycles(run, vdd, fit, preset_code(fit), choice["step_ps"])
    cycles.update(choice)
    return cycles


def period_slope(fit):
    """Change of the div_clk period (s) for one fine unit more, from the fit."""
    return -decks.RATIO * fit["hz_per_unit"] / decks.TARGET_HZ ** 2


def logic_gains():
    """Acquire Kp and Ki in fine units a code unit, as the model mirrors them from rtl/."""
    import loop_model
    parameters = loop_model.LoopParameters()
    lsb = 2.0 ** -parameters.frac_bits
    return parameters.kp_acquire * lsb, parameters.ki_acquire * lsb


def expected_units(codes):
    """Change of the P+I word against the preset for each div_clk period from period 1 on.

    codes[j] is the code that sets period j + 1, which runs on the word set at
    reference edge j + 1 from that code and the integrator of the codes
    before it. With the loop's two edges of latency that is the code of
    comparison j - 1."""
    kp, ki = logic_gains()
    codes = np.asarray(codes, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(codes[:-1])])
    return kp * codes + ki * integral


def run_edges(run, vdd):
    """Placed reference edges, div_clk edges from placed edge 0 on, DCO edges and the DCO before the enable."""
    time_axis = run["time"]
    placed = measure.crossings(time_axis, run["ref_clk"], vdd / 2, "rise")
    placed = placed[placed > fast_edges()[-1] + 0.5 * PERIOD]
    enable = measure.crossings(time_axis, run["enable"], vdd / 2, "rise")
    if placed.size < ENABLE_EDGE + 2 or enable.size != 1:
        raise measure.MeasurementError(f"{placed.size} placed reference edges and {enable.size} loop enables")
    if not placed[ENABLE_EDGE] < enable[0] < placed[ENABLE_EDGE] + 0.5 * PERIOD:
        raise measure.MeasurementError("the loop enable did not rise on the expected reference edge")
    div_edges = measure.crossings(time_axis, run["div_clk"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > placed[0] - 0.5 * PERIOD]
    dco_edges = measure.crossings(time_axis, run["t0p"] - run["t0n"], 0.0, "rise")
    if div_edges.size < ENABLE_EDGE + 2:
        raise measure.MeasurementError("too few div_clk edges after the divider restart")

    # DCO BEFORE THE ENABLE
    # The fine register holds the preset's whole units until the enable.
    window = dco_edges[(dco_edges > div_edges[0] - DCO_WINDOW) & (dco_edges < div_edges[0])]
    if window.size < 8:
        raise measure.MeasurementError("too few DCO edges before the first div_clk edge")
    dco_before = (window.size - 1) / (window[-1] - window[0])
    return placed, div_edges, dco_edges, float(dco_before)


def captured_code(run, placed):
    """Code of comparison -1, already in the capture register at the enable, read before the edge after it."""
    if placed.size < ENABLE_EDGE + 2:
        raise measure.MeasurementError("the run ends before the code captured at the enable is read")
    return int(round(run["code"][np.searchsorted(run["time"], placed[ENABLE_EDGE + 1] - 0.5e-9) - 1]))


def probe_state(run, vdd):
    """State of the probe at comparison 0: phase error, code already captured and the DCO before the enable."""
    placed, div_edges, _, dco_before = run_edges(run, vdd)
    errors = measure.phase_errors(placed, div_edges)
    if np.any(np.abs(errors[:ENABLE_EDGE + 1]) > LOCK_BOUND_PS * 1e-12):
        raise measure.MeasurementError(f"the probe starts out of lock: {errors[:ENABLE_EDGE + 1] * 1e12} ps")
    return {"error_ps": float(errors[ENABLE_EDGE] * 1e12), "dco_before_hz": dco_before,
            "captured": captured_code(run, placed)}


def judge_cycles(run, vdd, fit, integrator, phase_step_ps=0.0):
    time_axis = run["time"]
    placed, div_edges, dco_edges, dco_before = run_edges(run, vdd)
    counts = measure.cycles_between(dco_edges, div_edges)
    count_errors = int(np.sum(counts != decks.RATIO)) + max(0, ENABLE_EDGE + CYCLES + 1 - div_edges.size)

    # START IN LOCK
    # Edge 0 is placed from the divider fit, so this guards the placement. The
    # phase step moves comparison 0 on purpose and is taken off first.
    errors = measure.phase_errors(placed, div_edges)
    step = np.where(np.arange(ENABLE_EDGE + STEP_AT) < ENABLE_EDGE, 0.0, phase_step_ps * 1e-12)
    lock_fault = int(np.any(np.abs(errors[:ENABLE_EDGE + STEP_AT] - step) > LOCK_BOUND_PS * 1e-12))
    lock_period = decks.RATIO / (dco_before + fit["hz_per_unit"] * (integrator - int(integrator)))

    # CODES FROM THE ENABLE
    # Comparison 0 is the reference edge at which the enable rises. The code
    # of comparison k is captured at edge k+1 and read just before edge k+2,
    # and the code of comparison -1, already captured, sets period 1.
    div_edges = div_edges[ENABLE_EDGE:]
    errors = errors[ENABLE_EDGE:]
    paired = div_edges - errors
    reference = paired - paired[0] - np.arange(paired.size) * PERIOD
    threshold = fit["thresholds_ps"][3] * 1e-12
    sign_faults = 0
    codes = []
    for edge, error in zip(div_edges, errors):
        later = placed[placed > edge + 0.5 * PERIOD]
        if later.size < 2:
            break
        index = np.searchsorted(time_axis, later[1] - 0.5e-9) - 1
        code = int(round(run["code"][index]))
        codes.append(code)
        if abs(error - threshold) > SIGN_GUARD_PS * 1e-12 and np.sign(code) != np.sign(error - threshold):
            sign_faults += 1
    captured = captured_code(run, placed)

    # CORRECTION
    # The change of the div_clk periods from period 1 on, against the lock
    # point's period, is set against Kp times the code (plus the integrator's
    # steps) through the fitted fine gain. Period 0 runs on the preset's
    # whole units and is left out. The running sums (the phase the loop has
    # corrected) are fitted to the expected ones, because after a negative
    # phase step the loop slows and then speeds up and the total alone can be
    # near zero. The modulator's dither stays within one unit in each sum.
    periods = np.diff(div_edges)
    setting = [captured] + codes
    used = min(periods.size - 1, len(setting))
    ratio = float("nan")
    correction_fault = 1
    if used >= 2:
        measured = np.cumsum(periods[1:used + 1] - lock_period)
        expected = period_slope(fit) * np.cumsum(expected_units(setting[:used]))
        if np.any(expected != 0):
            # judged as printed, so a correction of exactly half or twice the
            # expected size is a fault
            ratio = round(float(np.sum(measured * expected) / np.sum(expected * expected)), 3)
            correction_fault = int(not CORRECTION_RANGE[0] < ratio < CORRECTION_RANGE[1])

    window = time_axis >= div_edges[0]
    power = -vdd * np.trapezoid(run["ivdd"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return {"count_errors": count_errors, "sign_faults": sign_faults,
            "lock_fault": lock_fault, "correction_fault": correction_fault, "correction_ratio": ratio,
            "power_mw": power * 1e3, "errors_ps": errors * 1e12, "reference_s": reference, "codes": codes,
            "captured": captured,
            "periods_ns": periods * 1e9, "dco_before_hz": float(dco_before)}


# MODEL COMPARISON
def worst_error(*comparisons):
    values = [float(value) for value in comparisons]
    if not values or not all(np.isfinite(values)):
        raise ValueError(f"model comparison gave {values}")
    return max(values)


def model_parameters(fit):
    import loop_model
    return loop_model.parameters_from_blocks(model_blocks(fit))


def held(parameters):
    """The same loop with both paths of the filter held at zero gain."""
    import dataclasses
    return dataclasses.replace(parameters, kp_acquire=0, ki_acquire=0, kp_track=0, ki_track=0)


def compare_settling(fit, run):
    """Model from the settling run's state at the loop enable, over COMPARE_CYCLES comparisons."""
    import loop_model
    cycles = min(COMPARE_CYCLES, run["error_ps"].size)
    if cycles < COMPARE_CYCLES:
        raise spicerun.SimulationError(f"settling run gave {cycles} comparisons, {COMPARE_CYCLES} expected")
    trajectories = []
    for parameters in (model_parameters(fit), held(model_parameters(fit))):
        trajectories.append(loop_model.trajectory(parameters, cycles, run["preset_lsb"],
                                                  error_ps=run["error_ps"][0], offset_hz=OFFSET_HZ,
                                                  track=False, coarse=fit["coarse"],
                                                  captured=[run["captured"]])["error_ps"])
    return agreement.compare(trajectories[0], run["error_ps"][:cycles], trajectories[1])


def planned_reference(size):
    """The placed reference's edges against a 125 MHz grid from comparison 0, as the deck steps it."""
    fraction = STEP_HZ / decks.TARGET_HZ
    late = np.maximum(np.arange(size) - STEP_AT + 0.5, 0.0)
    return -fraction * PERIOD * late / (1 + fraction)


def model_start(fit, integrator, dco_before_hz, parameters):
    """The model's logic at the preset and the DCO's offset from the fit, as a run stands at comparison 0."""
    import loop_model
    offset_hz = dco_before_hz - (fit["f_zero_hz"] + fit["hz_per_unit"] * int(integrator))
    logic = loop_model.LoopLogic(parameters, int(round(integrator * 2 ** decks.FRACTION_BITS)), coarse=fit["coarse"])
    return logic, offset_hz


def model_cycles(fit, integrator, start_ps, reference, dco_before_hz, captured, parameters=None):
    """Phase error (ps) of the model's closed loop from a ten-cycle run's state at comparison 0."""
    import loop_model
    parameters = parameters or model_parameters(fit)
    logic, offset_hz = model_start(fit, integrator, dco_before_hz, parameters)
    model = loop_model.simulate(parameters, reference.size, logic, error_s=start_ps * 1e-12, offset_hz=offset_hz,
                                reference_s=reference, captured=[captured])
    return (model["x"][:-1] - reference) * 1e12


def clearance_ps(errors_ps, thresholds_ps):
    distances = np.abs(np.asarray(errors_ps)[:, None] - np.asarray(thresholds_ps)[None, :])
    return float(np.min(distances))


def choose_phase_step(fit, integrator, start):
    """Phase step at comparison 0 that keeps the model's comparisons furthest from the measured thresholds.

    The model runs from the probe's state with each step of the grid, and
    the smaller step wins a tie. A step is taken only with CLEARANCE_PS."""
    steps = np.arange(-PHASE_STEP_RANGE_PS, PHASE_STEP_RANGE_PS + PHASE_STEP_GRID_PS / 2, PHASE_STEP_GRID_PS)
    steps = steps[np.argsort(np.abs(steps), kind="stable")]
    reference = planned_reference(CYCLES + 1)
    clearances = [clearance_ps(model_cycles(fit, integrator, start["error_ps"] + step, reference,
                                            start["dco_before_hz"], start["captured"]), fit["thresholds_ps"])
                  for step in steps]
    best = int(np.argmax(clearances))
    if clearances[best] < CLEARANCE_PS:
        raise spicerun.SimulationError(f"no phase step within {PHASE_STEP_RANGE_PS:g} ps keeps the ten cycles "
                                       f"{CLEARANCE_PS:g} ps from the thresholds (best {clearances[best]:.2f} ps)")
    step = round(float(steps[best]), 3)
    return {"step_ps": step, "clearance_ps": clearances[best], "probe_error_ps": start["error_ps"],
            "kp_error_pct": kp_sensitivity(fit, integrator, start, step)}


def kp_sensitivity(fit, integrator, start, step_ps, scales=(0.7, 1.4)):
    """The smaller figure that a loop with Kp off by each scale reads against the model from the chosen start."""
    import dataclasses
    reference = planned_reference(CYCLES + 1)
    parameters = model_parameters(fit)

    def run(chosen):
        return model_cycles(fit, integrator, start["error_ps"] + step_ps, reference, start["dco_before_hz"],
                            start["captured"], chosen)
    model, still = run(parameters), run(held(parameters))
    figures = []
    for scale in scales:
        wrong = dataclasses.replace(parameters, kp_acquire=int(parameters.kp_acquire * scale))
        figures.append(agreement.compare(model, run(wrong), still))
    return min(figures)


def compare_cycles(fit, integrator, cycles):
    """Model of the ten transistor cycles with the run's own reference edges and DCO offset."""
    errors = cycles["errors_ps"]
    reference = cycles["reference_s"][:errors.size]
    trajectories = [model_cycles(fit, integrator, errors[0], reference, cycles["dco_before_hz"], cycles["captured"],
                                 parameters) for parameters in (model_parameters(fit), held(model_parameters(fit)))]
    return agreement.compare(trajectories[0], errors, trajectories[1])


def replay_cycles(fit, integrator, cycles, parameters=None):
    """The run's own codes through the model's logic, DCO and divider, from the run's state at comparison 0."""
    parameters = parameters or model_parameters(fit)
    errors = cycles["errors_ps"]
    logic, offset_hz = model_start(fit, integrator, cycles["dco_before_hz"], parameters)
    return agreement.replay(parameters, logic, cycles["codes"], [cycles["captured"]], errors.size,
                            errors[0] * 1e-12, offset_hz, cycles["reference_s"][:errors.size])


def compare_replay(fit, integrator, cycles):
    """Open-loop replay of the ten cycles' codes against the run, in percent of the replay's correction."""
    for key in ("errors_ps", "reference_s", "codes", "captured", "dco_before_hz"):
        if key not in cycles:
            raise agreement.AgreementError(f"the ten cycles' record has no {key}")
    replayed = replay_cycles(fit, integrator, cycles)
    still = replay_cycles(fit, integrator, cycles, held(model_parameters(fit)))
    return agreement.compare(replayed, cycles["errors_ps"], still)


def plot_settling(run, path, corner, run_name=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = np.arange(run["code"].size)
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot(cycles, run["error_ps"][:cycles.size], linewidth=0.9)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].step(cycles, run["code"], where="post", linewidth=0.7)
    axes[1].set_ylabel("TDC code")
    axes[2].plot(cycles, run["integ"], linewidth=0.9)
    axes[2].set_ylabel("integrator (fine units)")
    axes[2].set_xlabel("comparison after the loop enable")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Settling run at {corner}: behavioural DCO and divider fitted to transistor runs "
                    f"(extracted core),\nTDC on transistors, logic in d_cosim, div_clk "
                    f"{PHASE_ERROR_PS:g} ps late and DCO {-OFFSET_HZ / 1e6:g} MHz slow at the start",
                    fontsize=8)
    footer = "generated by benches/loop.py from the run's settle.dat"
    if run_name:
        footer += f", {run_name}"
    figure.text(0.01, 0.005, footer, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# BENCHES
def simulate_loop(threads, fit_file, settle_only, settle_options, cycles_only=False, settle_max_step=None):
    # The settling run and the ten cycles are independent, so they run side
    # by side once the DCO and divider are fitted. The ten cycles start from
    # the fitted preset, which is the lock point of the fit. Their phase step
    # needs the TDC thresholds and the probe's state at comparison 0.
    with ThreadPoolExecutor(max_workers=threads - 1) as pool, ThreadPoolExecutor(max_workers=1) as lane:
        if fit_file:
            fit, lane_jobs = json.loads(Path(fit_file).read_text()), {}
        else:
            fit, lane_jobs = measure_blocks(pool, lane)
        settling = None if cycles_only else pool.submit(timed, "settling run", settle, fit,
                                                        options=settle_options, max_step=settle_max_step)
        if not settle_only:
            second = pool if threads - 1 >= 2 else lane
            probing = second.submit(transistor_cycles, fit, preset_code(fit), name="cycles_probe", probe=True)
        add_lane(fit, lane_jobs)
        (spicerun.workdir(".") / "fit.json").write_text(json.dumps(fit, indent=1))
        print_fit(fit)
        vdd = spicerun.corner()["vdd"]
        if not settle_only:
            choice = choose_phase_step(fit, preset_code(fit), probe_state(probing.result(), vdd))
            progress(f"phase step {choice['step_ps']:.2f} ps, {choice['clearance_ps']:.2f} ps from the thresholds")
            cycling = second.submit(transistor_cycles, fit, preset_code(fit), phase_step_ps=choice["step_ps"])
        settled = None if cycles_only else settling.result()
        cycles = None
        if not settle_only:
            cycles = judge_cycles(cycling.result(), vdd, fit, preset_code(fit), choice["step_ps"])
            cycles.update(choice)
    return fit, settled, cycles


def print_cycles(cycles):
    print("cycle_errors_ps: " + " ".join(f"{e:.1f}" for e in cycles["errors_ps"]))
    print("cycle_codes: " + " ".join(str(c) for c in cycles["codes"]))
    print("cycle_periods_ns: " + " ".join(f"{p:.5f}" for p in cycles["periods_ns"]))
    print(f"sign_faults = {cycles['sign_faults']}")
    print(f"start_lock_fault = {cycles['lock_fault']}")
    print(f"correction_ratio = {cycles['correction_ratio']:.3f}")
    print(f"correction_fault = {cycles['correction_fault']}")
    print(f"cycle_dco_before_ghz = {cycles['dco_before_hz'] / 1e9:.6f}")
    print(f"cycles_probe_error_ps = {cycles['probe_error_ps']:.2f}")
    print(f"cycles_step_ps = {cycles['step_ps']:.2f}")
    print(f"cycles_clearance_ps = {cycles['clearance_ps']:.2f}")
    print(f"cycles_kp_error_pct = {cycles['kp_error_pct']:.2f}")
    print(f"power_mw = {cycles['power_mw']:.2f}")


def print_model(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_bench(threads):
    import loop_model
    import phase_noise
    code = dco_sim.LOCK_CODES.get(spicerun.corner()["name"], 32)
    with ThreadPoolExecutor(max_workers=phase_noise.KICK_RUNS) as kicks, \
            ThreadPoolExecutor(max_workers=max(1, threads - phase_noise.KICK_RUNS)) as pool:
        def kick(label, function, *args):
            return kicks.submit(timed, label, function, *args)

        def submit(label, function, *args):
            return pool.submit(timed, label, function, *args)

        # The kicked runs are the bench's longest, so they start at once at the corner's usual
        # lock code and have their own workers. Each move of the fit's search stops them and
        # starts them again at the new code.
        first = dco_round(pool, code)
        noise = phase_noise.start(kick, submit, code, phase_noise.FINE, "phase_noise")

        def moved(new_code):
            nonlocal noise
            progress(f"the fit moved to coarse {new_code}: phase-noise runs at {noise['coarse']} stopped")
            phase_noise.cancel(noise)
            noise = phase_noise.start(kick, submit, new_code, phase_noise.FINE, f"phase_noise_c{new_code}")

        divider = submit("divider fit", fit_divider)
        thresholds = submit("tdc thresholds", tdc_thresholds)
        restart = submit("divider restart", restart_error_ps)
        fit = fit_dco(pool, first, moved)
        fit.update(divider.result())
        if noise["coarse"] != fit["coarse"]:
            raise spicerun.SimulationError(f"phase noise at coarse {noise['coarse']}, fit at {fit['coarse']}")
        fit["thresholds_ps"] = thresholds.result()
        fit["restart_error_ps"] = restart.result()
        result = timed("phase-noise analysis", phase_noise.finish, noise)
    phase_noise.save(result, spicerun.workdir(".") / "phase_noise.json", spicerun.netlist_view())
    fit["phase_noise"] = {"offset_hz": [float(f) for f in result["offset_hz"]],
                          "dbc_hz": [float(level) for level in result["total_dbc_hz"]]}
    print_fit(fit)
    print_phase_noise(result)
    # The model's worker processes follow the bench's thread count, four at the default of five.
    figures = timed("loop model", loop_model.run, model_blocks(fit),
                    workers=min(threads, loop_model.MAX_WORKERS))
    print_model(figures)


def print_phase_noise(result):
    import phase_noise
    print(f"pn_coarse = {result['coarse']}")
    print(f"pn_l1mhz_dbc = {result['l1mhz_dbc']:.2f}")
    print(f"pn_l10mhz_dbc = {result['l10mhz_dbc']:.2f}")
    print(f"pn_isf_drain_fit_rms = {result['isf']['drain_fit_rms'] * 1e-12:.5f}")  # rad/pC
    print(f"pn_isf_drain_rms = {np.sqrt(np.mean(result['isf']['drain'][:-1] ** 2)) * 1e-12:.5f}")
    print(f"pn_drift_khz = {result['checks']['drift_hz'] / 1e3:.1f}")
    print(f"pn_freq_ghz = {result['freq_hz'] / 1e9:.5f}")
    for source in ("pair_thermal", "bias_mirror"):
        print(f"pn_{source}_1mhz_dbc = {result['by_source_1mhz'][source]:.2f}")

    # the supply source's current, the mean of the two pushing runs, times the corner's supply,
    # and again with the bias block, whose vbp branch is there only for the oscillator
    current = result["pushing"]["source_current_a"]
    bias = result["pushing"]["bias_current_a"]
    vdd = spicerun.corner()["vdd"]
    print(f"pn_current_ma = {current * 1e3:.3f}")
    print(f"pn_bias_current_ma = {bias * 1e3:.3f}")
    for offset, level in ((1e6, result["l1mhz_dbc"]), (10e6, result["l10mhz_dbc"])):
        fom = phase_noise.figure_of_merit(level, offset, result["freq_hz"], current * vdd)
        with_bias = phase_noise.figure_of_merit(level, offset, result["freq_hz"], (current + bias) * vdd)
        print(f"pn_fom_{offset / 1e6:.0f}mhz_db = {fom:.1f}")
        print(f"pn_fom_bias_{offset / 1e6:.0f}mhz_db = {with_bias:.1f}")


def print_fit(fit):
    print(f"fit_coarse = {fit['coarse']}")
    print(f"fit_f16_ghz = {fit['f16_hz'] / 1e9:.6f}")
    print(f"fit_fine_mhz = {fit['hz_per_unit'] / 1e6:.4f}")
    print(f"fit_coarse_step_mhz = {fit['coarse_step_hz'] / 1e6:.3f}")
    print(f"fit_divider_delay_ps = {fit['divider_delay_s'] * 1e12:.1f}")
    if "divider_rise_s" in fit:
        print(f"fit_divider_rise_ps = {fit['divider_rise_s'] * 1e12:.1f}")
    if "restart_lead_s" in fit:
        print(f"fit_restart_stop_edge = {fit['restart_stop_edge']}")
        print(f"fit_restart_lead_ps = {fit['restart_lead_s'] * 1e12:.1f}")
    if "restart_error_ps" in fit:
        print(f"fit_restart_error_ps = {fit['restart_error_ps']:.1f}")
    print("fit_thresholds_ps: " + " ".join(f"{t:.2f}" for t in fit["thresholds_ps"]))


def loop_bench(plot, threads, fit_file=None, settle_only=False, settle_options=None, reread=False,
               cycles_only=False, settle_max_step=None):
    if reread:
        fit = json.loads((spicerun.workdir(".") / "fit.json").read_text())
        settled = read_settling(spicerun.workdir("settle") / "settle.dat", spicerun.corner()["vdd"])
        settled["preset_lsb"] = int(round(preset_code(fit) * 2 ** decks.FRACTION_BITS))
        cycles = None if settle_only else reread_cycles(fit)
        print_fit(fit)
    else:
        fit, settled, cycles = simulate_loop(threads, fit_file, settle_only, settle_options, cycles_only,
                                             settle_max_step)
    if cycles_only:
        print_cycles(cycles)
        print_comparison(fit, None, cycles)
        return

    settle_faults, report = judge_settling(settled)
    for key, value in report.items():
        print(f"{key} = {value}")
    print(f"settle_start_error_ps = {settled['error_ps'][0]:.2f}")
    print(f"settle_final_integrator = {settled['integ'][-1]:.4f}")
    if plot:
        plot_settling(settled, plot, spicerun.corner()["name"])

    if settle_only:
        print(f"model_error_settling_pct = {compare_settling(fit, settled):.2f}")
        return

    print_cycles(cycles)
    print(f"count_errors = {cycles['count_errors'] + fit['divider_count_errors']}")
    faults = (settle_faults + cycles["count_errors"] + fit["divider_count_errors"]
              + cycles["sign_faults"] + cycles["lock_fault"] + cycles["correction_fault"])
    print(f"lock_faults = {faults}")

    print_comparison(fit, settled, cycles)


def print_comparison(fit, settled, cycles):
    preset = preset_code(fit)
    errors = cycles["errors_ps"]
    model = model_cycles(fit, preset, errors[0], cycles["reference_s"][:errors.size], cycles["dco_before_hz"],
                         cycles["captured"])
    print(f"cycles_model_clearance_ps = {clearance_ps(model, fit['thresholds_ps']):.2f}")
    print("cycle_model_errors_ps: " + " ".join(f"{e:.1f}" for e in model))
    results = []
    if settled is not None:
        results.append(compare_settling(fit, settled))
        print(f"model_error_settling_pct = {results[-1]:.2f}")
    results.append(compare_cycles(fit, preset, cycles))
    print(f"model_error_cycles_pct = {results[-1]:.2f}")
    results.append(compare_replay(fit, preset, cycles))
    print(f"replay_error_pct = {results[-1]:.2f}")
    if settled is not None:
        print(f"model_error_pct = {worst_error(*results):.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=["model", "loop"], default="loop")
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    parser.add_argument("--threads", type=int, default=THREADS, help="ngspice runs at once, at least 2")
    parser.add_argument("--fit", help="fit.json of an earlier loop bench run, in place of the fit")
    parser.add_argument("--settle-only", action="store_true", help="the settling run and its comparison alone")
    parser.add_argument("--settle-options", help="ngspice options of the settling run")
    parser.add_argument("--settle-max-step", type=float, help="largest time step of the settling run (s)")
    parser.add_argument("--cycles-only", action="store_true", help="the ten transistor cycles alone")
    parser.add_argument("--reread", action="store_true",
                        help="judge again the data that a loop bench run left in its folder")
    args = parser.parse_args()
    if args.threads < 2:
        parser.error("--threads must be at least 2")
    progress(f"{args.bench} bench at {spicerun.corner()['name']}, runs in {spicerun.workdir('.').resolve()}")
    if args.bench == "model":
        model_bench(args.threads)
    else:
        loop_bench(args.plot, args.threads, args.fit, args.settle_only, args.settle_options, args.reread,
                   args.cycles_only, args.settle_max_step)
    spicerun.print_cpu_minutes()
    progress(f"{args.bench} bench done")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
