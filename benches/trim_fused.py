#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_fused.py    offset of the code searched at 25 C
# ----------------------------------------------------------------------------
"""The SAR's search at 25 C, then that code fused on TRIM at the corner."""

import argparse
import sys

import trim_common as common

SEARCH_TEMP = 25.0


def measure(setting, options):
    checks = {}

    # SAR search at 25 C
    common.link_image(setting)
    text = common.run_deck(setting, "search", common.search_deck(setting, options.settle_cycles, temp=SEARCH_TEMP))
    common.check_temperatures("search", text, SEARCH_TEMP)
    checks["search"] = common.one_value(text, "preamp_op_mv")
    code = common.search_code(text)

    # fused code at the corner's temperature, sample check at 25 C first
    text = common.run_deck(setting, "fused", common.static_deck(
        setting, code, options.window_mv, options.steps, options.read_ns, common.FUSED_MARGIN_MV,
        common.LATCH_SHARE_MV, run_temp=setting.temp, check_temp=SEARCH_TEMP))
    temperatures = common.analysis_temperatures(text)
    if not temperatures or abs(temperatures[0] - SEARCH_TEMP) > 0.01:
        raise common.BenchError(f"fused: the check point ran at {temperatures[:1]} C, not {SEARCH_TEMP:g} C")
    common.check_temperatures("fused", "\n".join(
        f"Doing analysis at TEMP = {value}" for value in temperatures[1:]), setting.temp)
    checks["fused"] = common.one_value(text, "preamp_op_mv")
    supply = common.one_value(text, "supply_v")
    offset = common.trip_point(common.trials(text), supply, options.steps, common.inferred(text))

    common.same_sample(checks)
    return offset * 1000, code, checks


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--window-mv", type=float, default=common.TRIM_WINDOW_MV)
    parser.add_argument("--steps", type=int, default=common.TRIM_STEPS)
    parser.add_argument("--read-ns", type=float, default=common.READ_NS)
    parser.add_argument("--settle-cycles", type=int, default=common.SETTLE_CYCLES)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        setting = common.setting_from_environment()
        offset, code, checks = measure(setting, options)
    except common.BenchError as problem:
        print(f"trim_fused: {problem}", file=sys.stderr)
        return 1
    print("sample check, preamplifier output at TP = TN, code 0 and 25 C: "
          + ", ".join(f"{name} {value:.5f} mV" for name, value in checks.items()), file=sys.stderr)
    print(f"offset_fused_mv = {offset:.4f}")
    print(f"fused_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
