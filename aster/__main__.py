"""Command line: one sign-off or bench step on one design.

    python -m aster STEP [--design NAME]      (NAME: pa64 when absent, as make's DESIGN)

STEP is drc, lvs, pex, sim, em (the current-density check), refcheck (P_out and DE
at n = N against an independent model) or check. Each step reads build/<design>/,
writes build/<design>/<step>/report.json and prints its verdict. The
exit status is the step's; a step that cannot run or decide exits 2.
"""
from __future__ import annotations

import argparse
import importlib
import sys
import time

from . import build as build_mod
from .paths import FlowError, build_dir

STEPS = {
    "drc": "aster.signoff.drc",
    "lvs": "aster.signoff.lvs",
    "pex": "aster.signoff.pex",
    "sim": "aster.bench.run",
    "em": "aster.signoff.em",
    "refcheck": "aster.bench.reference",
    "check": "aster.gate",
}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m aster", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=sorted(STEPS))
    ap.add_argument("--design", default="pa64")
    args = ap.parse_args(argv)
    module = importlib.import_module(STEPS[args.step])
    # A report left from an earlier run must never stand for this one.
    stale = build_dir(args.design) / args.step / "report.json"
    stale.unlink(missing_ok=True)
    build_mod.STEP_STARTED = started = time.monotonic()
    try:
        rc = module.step(args.design)
    except FlowError as exc:
        print(f"{args.step}: FAILED (could not run or decide): {exc}", file=sys.stderr)
        return 2
    finally:
        build_mod.STEP_STARTED = None
    if not isinstance(rc, int):
        print(f"{args.step}: FAILED (step returned {rc!r}, not an exit code)", file=sys.stderr)
        return 2
    print(f"{args.step}: wall time {time.monotonic() - started:.1f} s")
    return rc


if __name__ == "__main__":
    sys.exit(main())
