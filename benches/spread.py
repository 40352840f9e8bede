import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dco_sim  # noqa: E402
import phase_spread  # noqa: E402

STOP_NS = 16.0
WINDOW_NS = 3.0

# Adjacent corners of the transformer swing in antiphase, and core i has its p drain on corner i
# and its n drain on corner i+1, so in the wanted mode the p-minus-n signals of cores 1 and 3
# are inverted against those of cores 0 and 2.
NOMINAL_DEG = (0.0, 180.0, 0.0, 180.0)
DRAINS = [(f"v(xdco.d{core}p)", f"v(xdco.d{core}n)") for core in range(4)]
GATES = [("v(t0p)", "v(t0n)"), ("v(xdco.g1p)", "v(xdco.g1n)"), ("v(t2p)", "v(t2n)"),
         ("v(xdco.g3p)", "v(xdco.g3n)")]


def differentials(path, pairs):
    names = [name for pair in pairs for name in pair]
    time, columns = phase_spread.read_wrdata(path, names)
    return time, [columns[2 * core] - columns[2 * core + 1] for core in range(len(pairs))]


def check_settled(folder, time, swing, start):
    """The tuning bench's checks: five bias time constants from the swing's rise to the window,
    the swing settled to 2% before it, and no drift of frequency or current inside it."""
    bias = dco_sim.read_vectors(folder / "spread_bias.txt")
    if "frequency" not in bias or "zbias" not in bias:
        raise phase_spread.SpreadError("no bias impedance in the AC run")
    tau = dco_sim.bias_time_constant(bias["frequency"], bias["zbias"])
    risen = dco_sim.swing_rise_at(time, swing, start)
    settled = dco_sim.amplitude_settled_at(time, swing, start)
    if start - risen < dco_sim.BIAS_TAUS * tau:
        raise phase_spread.SpreadError(
            f"the window starts {(start - risen) * 1e9:.2f} ns after the swing rose, less than "
            f"{dco_sim.BIAS_TAUS} bias time constants of {tau * 1e9:.2f} ns")
    if settled > start:
        raise phase_spread.SpreadError("the swing settles inside the window")

    supply_time, (current,) = phase_spread.read_wrdata(folder / "spread_supply.txt", ["i(vdco)"])
    if supply_time.shape != time.shape or np.any(supply_time != time):
        raise phase_spread.SpreadError("the supply and gate files have different time points")
    inside = time >= start
    freq_drift, current_drift = dco_sim.window_drift(time[inside], swing[inside], -current[inside],
                                                     time[inside][0], time[-1])
    mean_current = -float(np.mean(current[inside]))
    if abs(freq_drift) > dco_sim.DRIFT_BOUND_HZ:
        raise phase_spread.SpreadError(f"frequency drifts {freq_drift / 1e3:.1f} kHz over the window")
    if abs(current_drift) > dco_sim.CURRENT_DRIFT_BOUND * mean_current:
        raise phase_spread.SpreadError(f"current drifts {current_drift * 1e6:.1f} uA over the window")
    return tau, risen, mean_current


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = (STOP_NS - WINDOW_NS) * 1e-9

    gate_time, gates = differentials(folder / "spread_gates.txt", GATES)
    drain_time, drains = differentials(folder / "spread_drains.txt", DRAINS)
    if gate_time[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
        raise phase_spread.SpreadError(f"the run stops at {gate_time[-1] * 1e9:.2f} ns")
    tau, risen, current = check_settled(folder, gate_time, gates[0], start)

    results = {}
    for label, time, signals in (("drain", drain_time, drains), ("gate", gate_time, gates)):
        spread, residuals, pair = phase_spread.phase_spread(time, signals, NOMINAL_DEG, start=start)
        results[label] = spread
        print(f"# {label}s: cores 1 to 3 against core 0 "
              + " ".join(f"{value:+.4f}" for value in residuals[1:])
              + f" deg, worst pair {pair[0]} and {pair[1]}")
    _, period = phase_spread.core_phases(gate_time, gates, start=start)
    swing = 0.5 * float(np.ptp(gates[0][gate_time >= start]))

    print(f"phase_spread_deg = {max(results.values()):.4f}")
    print(f"spread_drain_deg = {results['drain']:.4f}")
    print(f"spread_gate_deg = {results['gate']:.4f}")
    print(f"spread_freq_ghz = {1e-9 / period:.5f}")
    print(f"spread_swing_v = {swing:.4f}")
    print(f"spread_current_ma = {current * 1e3:.3f}")
    print(f"# bias time constant {tau * 1e9:.2f} ns, swing at 90% at {risen * 1e9:.2f} ns, "
          f"window from {start * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
