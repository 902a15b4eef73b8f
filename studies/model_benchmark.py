#!/usr/bin/env python3
import argparse
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from pember_peak.inputs import spec  # noqa: E402
from pember_peak.model import chain, op  # noqa: E402

CTLE_COIL_H = 1.664e-9


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="time per evaluation of the chain's small-signal model")
    parser.add_argument("spec", nargs="?", default=str(ROOT / "specs/cml_la.toml"))
    parser.add_argument("--rounds", type=int, default=5)
    args = parser.parse_args(argv)

    stages = spec.load(args.spec).stages
    corners = op.locked_conditions()

    # first evaluation loads the tables, the kit and the wiring fit
    start = time.perf_counter()
    chain.evaluate(stages, corners["tt"])
    print(f"first evaluation, with loading: {time.perf_counter() - start:.3f} s")

    times = []
    print(f"{'corner':8} {'input':>8} {'gain dB':>8} {'bw GHz':>8} {'ripple dB':>9} {'ctle bw GHz':>11} {'s':>7}")
    for index in range(args.rounds):
        for where in corners.values():
            levels = {"chain": None, **op.ctle_levels(where)}
            for name, level in levels.items():
                result = chain.evaluate(stages, where, level, ctle_coil_h=CTLE_COIL_H)
                times.append(result.seconds)
                if index == 0:
                    print(f"{where.name:8} {name:>8} {result.chain['gain_db']:8.2f} {result.chain['bw_ghz']:8.2f} "
                          f"{result.chain['ripple_db']:9.2f} {result.ctle['bw_ghz']:11.2f} {result.seconds:7.3f}")
    print(f"{len(times)} points: median {statistics.median(times) * 1e3:.1f} ms, "
          f"largest {max(times) * 1e3:.1f} ms per point (three stages, peaked and shorted, and behind a CTLE)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
