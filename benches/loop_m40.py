#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_m40.py    whole-circuit regulation at M = 40
# ----------------------------------------------------------------------------
"""Whole-circuit regulation at M = 40, as the loop_m40 command bench.

The deck is built by model_circuit.circuit_deck from benches/loop_m40.sp,
with the stress probes, and its figures are printed by loop_post.py from the
run's own raw file. davgate_ctrl runs as its cells at tt, where current_tt
reads the logic's supply current, and as XSPICE gates at the other corners.
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from model_circuit import RAW_NAME, check_run_end, circuit_deck, run_stop  # noqa: E402
from rawfile import RawFileError, read_raw  # noqa: E402
from trim_common import BenchError, check_temperatures, run_deck, setting_from_environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

LADDER_UNITS = 3
DECK_NAME    = "loop_m40"
MINUTES      = 85
PROBES       = ROOT / "build" / "hv" / "davgate_probes.json"

# No row of this bench reads the logic's device stress, and only current_tt
# reads its supply current, so the cells run at tt alone. A corner that is
# not listed fails, because its view must be chosen from the rows it holds.
CORNER_VIEWS = {
    "tt":      "cells",
    "ss_cold": "gates",
    "ff_hot":  "gates",
}

VIEW_NAMES = {"cells": "cells", "gates": "XSPICE gates"}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def corner_view(corner):
    if corner not in CORNER_VIEWS:
        raise BenchError(f"no logic view chosen for corner {corner!r}")
    return CORNER_VIEWS[corner]


def loop_deck(header, netlist, view, root=ROOT):
    if view not in VIEW_NAMES:
        raise BenchError(f"no logic view {view!r}, expected one of {', '.join(VIEW_NAMES)}")
    title = (root / "benches" / "loop_m40.sp").read_text().partition("\n")[0].strip()
    return circuit_deck(header, netlist, root, view=view, probes=True,
                        title=f"{title}, davgate_ctrl as {VIEW_NAMES[view]}")


def run_loop(setting, view, root=ROOT, minutes=MINUTES):
    """Runs the deck in the run folder and returns its raw file, checked to
    end at the deck's stop time."""
    raw = setting.folder / RAW_NAME
    raw.unlink(missing_ok=True)
    deck = loop_deck(setting.header, setting.netlist, view, root)
    stop = run_stop(deck)
    log = run_deck(setting, DECK_NAME, deck, minutes)
    check_temperatures(DECK_NAME, log, setting.temp)
    check_run_end(read_raw(raw), stop)
    return raw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=MINUTES)
    args = parser.parse_args(argv)
    try:
        setting = setting_from_environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("not set: SIGNOFF_CORNER")
        view = corner_view(corner)
        started = time.monotonic()
        raw = run_loop(setting, view, minutes=args.minutes)
        run_s = time.monotonic() - started
    except (OSError, BenchError, MeasureError, RawFileError) as error:
        sys.exit(f"loop_m40: {error}")

    loop_post.main(["--ladder-units", str(LADDER_UNITS), "--raw", str(raw), "--probes", str(PROBES)])
    print(f"# davgate_ctrl as {VIEW_NAMES[view]} at {corner}, ngspice {run_s:.0f} s")


if __name__ == "__main__":
    main()
