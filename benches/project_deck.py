#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spicerun  # noqa: E402


def figure_lines(log):
    """Every 'name = number' line of a log, with the value as ngspice printed it."""
    return [f"{match.group(1)} = {match.group(2)}"
            for match in (spicerun.FIGURE_LINE.match(line) for line in log.splitlines()) if match]


def main(argv):
    parser = argparse.ArgumentParser(
        description="A project deck at the corner, run under the name that the loop and model "
                    "benches give it, so that whichever bench comes first runs it for the others.")
    parser.add_argument("deck", help="the deck, for example benches/tdc.sp")
    parser.add_argument("name", help="the run's name in benches/loop.py, for example tdc_thresholds")
    parser.add_argument("--need", nargs="+", default=[], metavar="FIGURE",
                        help="figures that the rows read")
    args = parser.parse_args(argv[1:])

    # The run keeps the priority of the first bench that asks for it. The loop
    # and model benches start theirs at the lower one.
    try:
        figures = loop.run_project_deck(args.deck, args.name)
        log = (spicerun.workdir(args.name) / f"{args.name}.log").read_text()
    except (spicerun.SimulationError, OSError) as err:
        print(f"{args.name}: {err}", file=sys.stderr)
        return 1

    missing = [name for name in args.need if name.lower() not in figures]
    for line in figure_lines(log):
        print(line)
    spicerun.print_cpu_minutes()
    if missing:
        print(f"{args.name}: the deck printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
