"""Closed loop at one corner: the settling run and ten reference cycles on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1 / decks.REFERENCE_HZ

# SETTLING RUN
RESET_TIME = 20e-9
PHASE_ERROR_PS = 60.0          # div_clk late at the start
FIRST_SEGMENT = 400            # reference cycles before the frequency step
SECOND_SEGMENT = 400
FREQUENCY_STEP_HZ = 0.5e6
SETTLE_BOUND = 1               # abs(code) in lock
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
    preset = 16 + (decks.TARGET_HZ - fit["f16_hz"]) / fit["hz_per_unit"]
    if not 2 <= preset <= 30:
        raise spicerun.SimulationError(f"preset fine code {preset:.1f} lies outside the fine bank")
    integrator_lsb = int(round(preset * 2 ** decks.FRACTION_BITS))
    model_line = decks.compile_logic(folder, fit["coarse"], integrator_lsb)

    reference_delay = 1e-9
    offset_ps = fit["divider_delay_s"] * 1e12 - reference_delay * 1e12
    lead0 = offset_ps - PHASE_ERROR_PS
    step_time = RESET_TIME + FIRST_SEGMENT * PERIOD
    stop = step_time + SECOND_SEGMENT * PERIOD

    body = [decks.reference_source(reference_delay),
            decks.behavioural_dco_divider(fit, lead0, FREQUENCY_STEP_HZ, step_time),
            decks.buffered_clocks()]
    if tdc == "transistor":
        body.append(decks.transistor_tdc())
    else:
        body.append(decks.behavioural_tdc(fit["tdc_step_ps"], offset_ps))
    body.append(decks.logic(model_line, RESET_TIME))
    body.append(f"""
vvdd vdd 0 {{vdd}}
.option method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 100p uic
wrdata settle.dat v(code) v(integ) v(fine_count) v(lead) v(dco_hz)
echo settle_done = 1
.endc
""")
    figures = spicerun.run("\n".join(body), name, parents=["analog/dco.sp"] if tdc == "x" else ())
    if figures.get("settle_done") != 1:
        raise spicerun.SimulationError("settling run did not finish")
    data = np.loadtxt(folder / "settle.dat", skiprows=1, ndmin=2)
    time = data[:, 0]
    cycles = int((stop - reference_delay) / PERIOD)
    instants, code = sample_codes(np.column_stack([time, data[:, 1]]), cycles, reference_delay)
    _, integ = sample_codes(np.column_stack([time, data[:, 2]]), cycles, reference_delay)
    _, lead = sample_codes(np.column_stack([time, data[:, 4]]), cycles, reference_delay)
    code = np.rint(code).astype(int)
    return {"time": instants, "code": code, "integ": integ, "lead_ps": lead,
            "step_time": step_time, "preset": preset}


def judge_settling(run):
    """Faults of the settling run: each segment must settle and then hold."""
    faults = 0
    report = {}
    active = run["time"] > RESET_TIME + 12 * PERIOD
    first = active & (run["time"] < run["step_time"])
    second = run["time"] >= run["step_time"]
    for label, segment in (("first", first), ("second", second)):
        codes = run["code"][segment]
        index = measure.settle_index(codes, SETTLE_BOUND, HOLD_CYCLES)
        if index is None:
            faults += 1
            report[f"settle_{label}_cycles"] = -1
        else:
            report[f"settle_{label}_cycles"] = index
    return faults, report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    args = parser.parse_args()
    raise SystemExit("transistor fitting not wired yet")


if __name__ == "__main__":
    main()
