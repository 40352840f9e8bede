"""Closed loop at one corner: the settling run and ten reference cycles on transistors."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco_sim  # noqa: E402
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1 / decks.REFERENCE_HZ

# FIT
FIT_RUNS = 4                   # coarse codes tried at most before the fine runs
FINE_LOW, FINE_HIGH = 8, 24

# TEN TRANSISTOR CYCLES
PHASE_STEP_PS = 20.0           # div_clk made late by this from comparison STEP_AT on
STEP_AT = 4
CYCLES = 10
SIGN_MARGIN_PS = 6.0           # codes are judged where the phase error is larger than this
LOCK_BOUND_PS = 16.0           # in lock before the step: within two nominal TDC steps

# SETTLING RUN
# The transistor TDC costs about 14 s of CPU a reference cycle, so the run is
# kept to the acquisition from a phase error and a hold of 64 cycles.
RESET_TIME = 20e-9
PHASE_ERROR_PS = 40.0          # div_clk late at the start
SETTLE_CYCLES = 150
SETTLE_BOUND = 1               # abs(code) in lock
BEHAVIOURAL_TDC_STEP_PS = 8.0  # for the loop closed on behavioural blocks alone
HOLD_CYCLES = 64


def sample_codes(table, count, offset):
    """Values of a step-like record just before each reference rising edge."""
    time, value = table[:, 0], table[:, 1]
    instants = offset + np.arange(count) * PERIOD - 0.5e-9
    instants = instants[instants < time[-1]]
    index = np.searchsorted(time, instants, side="right") - 1
    return instants, value[index]


def settle(fit, tdc="transistor", name="settle"):
    """Behavioural DCO and divider, TDC on transistors (or behavioural), logic in d_cosim."""
    folder = spicerun.workdir(name)
    preset = preset_code(fit)
    integrator_lsb = int(round(preset * 2 ** decks.FRACTION_BITS))
    model_line = decks.compile_logic(folder, fit["coarse"], integrator_lsb)

    reference_delay = 1e-9
    offset_ps = fit["divider_delay_s"] * 1e12 - reference_delay * 1e12
    lead0 = offset_ps - PHASE_ERROR_PS
    stop = RESET_TIME + SETTLE_CYCLES * PERIOD

    body = [decks.reference_source(reference_delay),
            decks.behavioural_dco_divider(fit, lead0),
            decks.buffered_clocks()]
    if tdc == "transistor":
        body.append(decks.transistor_tdc())
    else:
        body.append(decks.behavioural_tdc(BEHAVIOURAL_TDC_STEP_PS, offset_ps))
    body.append(decks.logic(model_line, RESET_TIME))
    body.append(f"""
vvdd vdd 0 {{vdd}}
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 100p
wrdata {name}.dat v(code) v(integ) v(fine_count) v(lead)
echo settle_done = 1
.endc
""")
    figures = spicerun.run("\n".join(body), name)
    if figures.get("settle_done") != 1:
        raise spicerun.SimulationError("settling run did not finish")
    run = read_settling(folder / f"{name}.dat")
    run["preset"] = preset
    return run


def read_settling(path, reference_delay=1e-9):
    """Code, integrator and lead of a settling run, sampled once a reference cycle."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 5:
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns, 5 expected")
    time = data[:, 0]
    cycles = int((time[-1] - reference_delay) / PERIOD) + 1
    instants, code = sample_codes(np.column_stack([time, data[:, 1]]), cycles, reference_delay)
    _, integ = sample_codes(np.column_stack([time, data[:, 2]]), cycles, reference_delay)
    _, lead = sample_codes(np.column_stack([time, data[:, 4]]), cycles, reference_delay)
    return {"time": instants, "code": np.rint(code).astype(int), "integ": integ, "lead_ps": lead}


def preset_code(fit):
    """Fine code, with its fraction, that the fit puts at 4.0 GHz."""
    preset = 16 + (decks.TARGET_HZ - fit["f16_hz"]) / fit["hz_per_unit"]
    if not 2 <= preset <= 30:
        raise spicerun.SimulationError(f"preset fine code {preset:.1f} lies outside the fine bank")
    return preset


def judge_settling(run):
    """The run must reach abs(code) <= 1 and hold it to its end, at least HOLD_CYCLES."""
    active = run["time"] > RESET_TIME + 12 * PERIOD
    index = measure.settle_index(run["code"][active], SETTLE_BOUND, HOLD_CYCLES)
    if index is None:
        return 1, {"settle_cycles": -1}
    return 0, {"settle_cycles": index}


def fit_dco():
    """Coarse code nearest 4.0 GHz at fine 16, and the fine gain there, on transistors."""
    runs = []
    low = dco_sim.measure(0, 16, name="fit_c0")
    high = dco_sim.measure(63, 16, name="fit_c63")
    runs += [low, high]
    slope = (high["freq"] - low["freq"]) / 63
    if slope <= 0:
        raise spicerun.SimulationError("the coarse code does not raise the frequency")
    code = int(np.clip(round((decks.TARGET_HZ - low["freq"]) / slope), 0, 63))
    middle = None
    for _ in range(FIT_RUNS):
        middle = dco_sim.measure(code, 16, name=f"fit_c{code}")
        runs.append(middle)
        offset = decks.TARGET_HZ - middle["freq"]
        move = int(round(offset / slope))
        if move == 0 or not 0 <= code + move <= 63:
            break
        code += move
    low_fine = dco_sim.measure(code, FINE_LOW, name=f"fit_c{code}_f{FINE_LOW}")
    high_fine = dco_sim.measure(code, FINE_HIGH, name=f"fit_c{code}_f{FINE_HIGH}")
    runs += [low_fine, high_fine]
    hz_per_unit = (high_fine["freq"] - low_fine["freq"]) / (FINE_HIGH - FINE_LOW)
    if hz_per_unit <= 0:
        raise spicerun.SimulationError("the fine code does not raise the frequency")
    f16 = middle["freq"] if middle["coarse"] == code else 0.5 * (low_fine["freq"] + high_fine["freq"])
    return {"coarse": code, "f16_hz": f16, "hz_per_unit": hz_per_unit,
            "f_zero_hz": f16 - 16 * hz_per_unit, "runs": runs}


def fit_divider():
    """Count and delay of the divider chain on transistors, from a 4.0 GHz drive."""
    name = "fit_divider"
    body = decks.divider_delay_deck(decks.TARGET_HZ) + """
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p 60n 0 5p
wrdata fit_divider.dat v(inp) v(inn) v(div_clk)
echo divider_done = 1
.endc
"""
    figures = spicerun.run(body, name)
    if figures.get("divider_done") != 1:
        raise spicerun.SimulationError("divider run did not finish")
    data = np.loadtxt(spicerun.workdir(name) / "fit_divider.dat", skiprows=1, ndmin=2)
    time, drive, div = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    vdd = spicerun.corner()["vdd"]
    div_edges = measure.crossings(time, div, vdd / 2, "rise")
    drive_edges = measure.crossings(time, drive, 0.0, "rise")
    div_edges = div_edges[div_edges > 20e-9]
    if div_edges.size < 3:
        raise spicerun.SimulationError("divider gave fewer than three edges")
    counts = measure.cycles_between(drive_edges, div_edges)
    before = drive_edges[np.searchsorted(drive_edges, div_edges[0]) - 1]
    return {"divider_delay_s": float(div_edges[0] - before),
            "divider_count_errors": int(np.sum(counts != decks.RATIO))}


def transistor_deck(fit, integrator, edges, stop, name):
    folder = spicerun.workdir(name)
    integrator_lsb = int(round(integrator * 2 ** decks.FRACTION_BITS))
    model_line = decks.compile_logic(folder, fit["coarse"], integrator_lsb, reset_cycles=1)
    step = 1 / (decks.TARGET_HZ * 50)
    body = [decks.reference_pwl(edges, stop),
            decks.transistor_loop(fit["coarse"], int(integrator)),
            decks.logic(model_line, 2e-9), f"""
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.dat v(ref_src) v(ref_clk) v(div_clk) v(xtop.t0p) v(xtop.t0n) v(code) v(fine_count) v(integ) i(vvdd)
echo cycles_done = 1
.endc
"""]
    figures = spicerun.run("\n".join(body), name, parents=["analog/dco.sp", "analog/bomrell_analog.sp"])
    if figures.get("cycles_done") != 1:
        raise spicerun.SimulationError(f"{name} did not finish")
    data = np.loadtxt(folder / f"{name}.dat", skiprows=1, ndmin=2)
    names = ["time", "ref_src", "ref_clk", "div_clk", "t0p", "t0n", "code", "fine", "integ", "ivdd"]
    if data.shape[1] != len(names):
        raise spicerun.SimulationError(f"{name}: {data.shape[1]} columns, {len(names)} expected")
    return {key: data[:, index] for index, key in enumerate(names)}


def transistor_cycles(fit, integrator):
    """Ten reference cycles with every analog block on transistors, started in lock.

    A probe run finds the first div_clk edge after the divider restart; the
    second run places the reference edges on it, then makes div_clk late by
    PHASE_STEP_PS from comparison STEP_AT on."""
    vdd = spicerun.corner()["vdd"]
    grid = 1e-9 + np.arange(40) * PERIOD
    probe = transistor_deck(fit, integrator, grid, 5.5 * PERIOD, "cycles_probe")
    div_edges = measure.crossings(probe["time"], probe["div_clk"], vdd / 2, "rise")
    if div_edges.size == 0:
        raise spicerun.SimulationError("no div_clk edge after the divider restart")
    source_edges = measure.crossings(probe["time"], probe["ref_src"], vdd / 2, "rise")
    pin_edges = measure.crossings(probe["time"], probe["ref_clk"], vdd / 2, "rise")
    count = min(source_edges.size, pin_edges.size)
    buffer_delay = float(np.mean(pin_edges[:count] - source_edges[:count]))
    first = float(div_edges[0])

    comparisons = np.arange(CYCLES + 1)
    target = np.where(comparisons >= STEP_AT, PHASE_STEP_PS * 1e-12, 0.0)
    shifted = first + comparisons * PERIOD - target - buffer_delay
    edges = np.concatenate([grid[grid < first - buffer_delay - 0.5 * PERIOD], shifted])
    stop = first + (CYCLES + 0.6) * PERIOD
    run = transistor_deck(fit, integrator, edges, stop, "cycles")
    return judge_cycles(run, vdd, first)


def judge_cycles(run, vdd, first):
    time = run["time"]
    div_edges = measure.crossings(time, run["div_clk"], vdd / 2, "rise")
    ref_edges = measure.crossings(time, run["ref_clk"], vdd / 2, "rise")
    dco_edges = measure.crossings(time, run["t0p"] - run["t0n"], 0.0, "rise")
    div_edges = div_edges[div_edges >= first - 1e-12]
    counts = measure.cycles_between(dco_edges, div_edges)
    count_errors = int(np.sum(counts != decks.RATIO)) + max(0, CYCLES + 1 - div_edges.size)

    errors = measure.phase_errors(ref_edges, div_edges)
    sign_faults = 0
    codes = []
    for edge, error in zip(div_edges, errors):
        later = ref_edges[ref_edges > edge + 0.5 * PERIOD]
        if later.size == 0:
            break
        index = np.searchsorted(time, later[0] - 0.5e-9) - 1
        code = int(round(run["code"][index]))
        codes.append(code)
        if abs(error) > SIGN_MARGIN_PS * 1e-12 and np.sign(code) != np.sign(error):
            sign_faults += 1

    # in lock before the step, then a correction that shortens the DCO period and
    # pulls the phase error back
    lock_fault = int(np.any(np.abs(errors[1:STEP_AT]) > LOCK_BOUND_PS * 1e-12))
    periods = np.diff(div_edges)
    before = periods[1:STEP_AT]
    after = periods[STEP_AT + 2:]
    late = errors[STEP_AT + 3:]
    correction_fault = int(before.size == 0 or after.size == 0 or late.size == 0
                           or np.mean(after) >= np.mean(before)
                           or np.mean(late) >= errors[STEP_AT])

    window = time >= first
    power = -vdd * np.trapezoid(run["ivdd"][window], time[window]) / (time[window][-1] - time[window][0])
    return {"count_errors": count_errors, "sign_faults": sign_faults,
            "lock_fault": lock_fault, "correction_fault": correction_fault, "power_mw": power * 1e3,
            "errors_ps": errors * 1e12, "codes": codes, "periods_ns": periods * 1e9}


def plot_settling(run, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cycles = (run["time"] - run["time"][0]) / PERIOD
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].step(cycles, run["code"], where="post", linewidth=0.7)
    axes[0].set_ylabel("TDC code")
    axes[1].plot(cycles, run["integ"], linewidth=0.9)
    axes[1].set_ylabel("integrator (fine units)")
    axes[1].set_xlabel("reference cycle")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Settling run at {corner}: behavioural DCO and divider fitted to schematic runs,\n"
                    f"TDC on transistors, logic in d_cosim (loop bench, "
                    f"div_clk {PHASE_ERROR_PS:g} ps late at the start)", fontsize=8)
    figure.text(0.01, 0.005, "generated by benches/loop.py from the run's settle.dat",
                fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    args = parser.parse_args()

    fit = fit_dco()
    fit.update(fit_divider())
    print(f"fit_coarse = {fit['coarse']}")
    print(f"fit_f16_ghz = {fit['f16_hz'] / 1e9:.6f}")
    print(f"fit_fine_mhz = {fit['hz_per_unit'] / 1e6:.4f}")
    print(f"fit_divider_delay_ps = {fit['divider_delay_s'] * 1e12:.1f}")

    # The two runs are independent, so they share two threads: the ten cycles
    # start from the fitted preset, which is the lock point of the fit.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, fit)
        cycling = pool.submit(transistor_cycles, fit, preset_code(fit))
        settled = settling.result()
        cycles = cycling.result()

    settle_faults, report = judge_settling(settled)
    for key, value in report.items():
        print(f"{key} = {value}")
    print(f"settle_final_integrator = {settled['integ'][-1]:.4f}")
    if args.plot:
        plot_settling(settled, args.plot, spicerun.corner()["name"])

    print("cycle_errors_ps: " + " ".join(f"{e:.1f}" for e in cycles["errors_ps"]))
    print("cycle_codes: " + " ".join(str(c) for c in cycles["codes"]))
    print("cycle_periods_ns: " + " ".join(f"{p:.5f}" for p in cycles["periods_ns"]))
    print(f"count_errors = {cycles['count_errors'] + fit['divider_count_errors']}")
    print(f"sign_faults = {cycles['sign_faults']}")
    print(f"start_lock_fault = {cycles['lock_fault']}")
    print(f"correction_fault = {cycles['correction_fault']}")
    faults = (settle_faults + cycles["count_errors"] + fit["divider_count_errors"]
              + cycles["sign_faults"] + cycles["lock_fault"] + cycles["correction_fault"])
    print(f"lock_faults = {faults}")
    print(f"power_mw = {cycles['power_mw']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
