#!/usr/bin/env python3
"""Divider count bench driven like core 0's tap at 1.05 times the DCO's highest frequency."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_sim  # noqa: E402
import spicerun  # noqa: E402

DECK = spicerun.ROOT / "benches/divider.sp"
MARGIN = 1.05
TOP = (63, 32)

# Source resistance of one side of tap 0, from `python3 benches/dco_sim.py tap` at tt (coarse 36,
# fine 16): 2 kohm of rppd across the pair took the swing from 0.703 to 0.634 V. It was measured
# at tt only and is used at every corner.
TAP_SOURCE_OHMS = 109.0

DRIVE = ("fin", "swing", "tapdc", "rsrc")


def chain_body(deck_text, drive):
    """The divider deck without its title, models, cells and .end, with the drive's parameters
    replaced; spicerun adds the corner's header and the cells."""
    if set(drive) != set(DRIVE):
        raise spicerun.SimulationError(f"the drive needs {', '.join(DRIVE)}")
    lines, found = [], set()
    for line in deck_text.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith((".lib", ".include")) or word == ".end" or word.startswith(".param vdd"):
            continue
        match = re.match(r"^\.param\s+(\w+)\s*=", line.strip(), re.IGNORECASE)
        if match and match.group(1).lower() in drive:
            name = match.group(1).lower()
            lines.append(f".param {name}={drive[name]:.6g}")
            found.add(name)
            continue
        lines.append(line)
    missing = set(DRIVE) - found
    if missing:
        raise spicerun.SimulationError(f"the divider deck has no .param {', '.join(sorted(missing))}")
    return "\n".join(lines)


def main():
    top = dco_sim.measure(*TOP, name="divider_top")
    drive = {"fin": MARGIN * top["freq"], "swing": top["amplitude_t0"], "tapdc": top["tap_dc"],
             "rsrc": TAP_SOURCE_OHMS}
    print(f"# DCO at coarse {TOP[0]}, fine {TOP[1]}: {top['freq'] / 1e9:.4f} GHz, tap 0 "
          f"{top['amplitude_t0']:.3f} V at {top['tap_dc']:.3f} V DC", flush=True)
    figures = spicerun.run(chain_body(DECK.read_text(), drive), "divider_chain")
    for name in ("count_errors", "period_ns", "power_mw", "pin_swing_v"):
        if name not in figures:
            raise spicerun.SimulationError(f"the divider deck printed no {name}")
    print(f"drive_ghz = {drive['fin'] / 1e9:.4f}")
    print(f"tap_swing_v = {drive['swing']:.4f}")
    for name in ("count_errors", "period_ns", "power_mw", "pin_swing_v"):
        value = figures[name]
        print(f"{name} = {int(value):d}" if name == "count_errors" else f"{name} = {value:.6g}")
    spicerun.print_cpu_minutes()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, ValueError, OSError) as err:
        print(f"divider failed: {err}", file=sys.stderr)
        sys.exit(1)
