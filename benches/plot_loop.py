import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spicerun  # noqa: E402

RUN = "build/bench/{corner}/settle/settle.dat"


def main():
    parser = argparse.ArgumentParser(description="Lock-transient plot of a loop bench's settling run.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--data", help="settle.dat of a loop bench run (default: the run of make loop)")
    parser.add_argument("--out", default="doc/lock_transient.png")
    parser.add_argument("--run", help="the run that --data came from, for the footer")
    args = parser.parse_args()
    path = Path(args.data or RUN.format(corner=args.corner))
    if not path.exists():
        raise SystemExit(f"no settling run at {path}: run make loop CORNER={args.corner} first")
    vdd = spicerun.standalone_corner(args.corner)["vdd"]
    loop.plot_settling(loop.read_settling(path, vdd), args.out, args.corner, args.run)


if __name__ == "__main__":
    main()
