#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_search.py    offset trim of cmp_core by the on-chip SAR
# ----------------------------------------------------------------------------
"""Raw offset, the SAR's own search, and the offset at the SAR's code."""

import argparse
import sys

import trim_common as common


def measure(setting, options):
    checks = {}

    # raw offset
    text = common.run_deck(setting, "raw", common.static_deck(
        setting, 0, options.raw_window_mv, options.raw_steps, options.read_ns, common.RAW_MARGIN_MV,
        common.LATCH_SHARE_MV))
    common.check_temperatures("raw", text, setting.temp)
    supply = common.one_value(text, "supply_v")
    checks["raw"] = common.one_value(text, "preamp_op_mv")
    offset_before = common.trip_point(common.trials(text), supply, options.raw_steps, common.inferred(text))
    latch_share_mv = offset_before * 1000 - common.one_value(text, "balance_mv")

    # SAR search
    common.link_image(setting)
    text = common.run_deck(setting, "search", common.search_deck(setting, options.settle_cycles))
    common.check_temperatures("search", text, setting.temp)
    checks["search"] = common.one_value(text, "preamp_op_mv")
    code = common.search_code(text)

    # offset at the SAR's code
    text = common.run_deck(setting, "trimmed", common.static_deck(
        setting, code, options.trim_window_mv, options.trim_steps, options.read_ns, common.TRIM_MARGIN_MV,
        latch_share_mv))
    common.check_temperatures("trimmed", text, setting.temp)
    checks["trimmed"] = common.one_value(text, "preamp_op_mv")
    offset_after = common.trip_point(common.trials(text), supply, options.trim_steps, common.inferred(text))

    common.same_sample(checks)
    return offset_before * 1000, offset_after * 1000, code, checks


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw-window-mv", type=float, default=common.RAW_WINDOW_MV)
    parser.add_argument("--raw-steps", type=int, default=common.RAW_STEPS)
    parser.add_argument("--trim-window-mv", type=float, default=common.TRIM_WINDOW_MV)
    parser.add_argument("--trim-steps", type=int, default=common.TRIM_STEPS)
    parser.add_argument("--read-ns", type=float, default=common.READ_NS)
    parser.add_argument("--settle-cycles", type=int, default=common.SETTLE_CYCLES)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        setting = common.setting_from_environment()
        offset_before, offset_after, code, checks = measure(setting, options)
    except common.BenchError as problem:
        print(f"trim_search: {problem}", file=sys.stderr)
        return 1
    print("sample check, preamplifier output at TP = TN and code 0: "
          + ", ".join(f"{name} {value:.5f} mV" for name, value in checks.items()), file=sys.stderr)
    print(f"offset_before_mv = {offset_before:.4f}")
    print(f"offset_after_mv = {offset_after:.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
