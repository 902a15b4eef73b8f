#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the planning searches ran every candidate at transistor level
PLANNING_RUNS = (4500, 8500)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the sizing's cost beside the planning searches'")
    parser.add_argument("record", nargs="?", default=str(ROOT / "data/sizing/attempt1.json"))
    args = parser.parse_args(argv)

    path = Path(args.record)
    try:
        record = json.loads(path.read_text())
        evaluations = int(record["evaluations"])
        seconds = float(record["search_seconds"])
        jobs = int(record["jobs"])
        runs = int(record["ngspice_runs"])
    except FileNotFoundError:
        print(f"{path}: no such sizing record", file=sys.stderr)
        return 2
    except (ValueError, KeyError, TypeError) as exc:
        print(f"{path}: not a sizing record ({exc})", file=sys.stderr)
        return 2

    print(f"sizing ({record.get('command', '?')} at {record.get('commit', '?')}):")
    print(f"  {evaluations} model evaluations in {seconds:.0f} s on {jobs} jobs "
          f"({seconds * jobs / evaluations * 1e3:.0f} ms of one core each)")
    print(f"  {runs} ngspice runs to verify its finalists")
    print(f"planning searches: {PLANNING_RUNS[0]} to {PLANNING_RUNS[1]} transistor-level runs each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
