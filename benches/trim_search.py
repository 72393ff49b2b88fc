#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_search.py    offset trim of cmp_core by the on-chip SAR
# ----------------------------------------------------------------------------
"""Raw offset, the SAR's own search, the offset at the SAR's code, and the
offset at the corner of the code that the SAR finds at 25 C.

One mismatch sample goes through the tester's whole sequence in one run
folder. The code searched at 25 C is the one that a part fuses; its offset
is taken at the corner's temperature. At a corner of 25 C that search is the
search already run, and a fused code equal to the corner's own code gives
the trimmed deck again, so neither is simulated twice.
"""

import argparse
import sys

import trim_common as common

FUSE_TEMP = 25.0


def raw_offset(setting, options, checks):
    """Trip point in V with TRIM at 0, the supply, and the latch's share in mV."""
    text = common.run_deck(setting, "raw", common.static_deck(
        setting, 0, options.raw_window_mv, options.raw_steps, options.read_ns, common.RAW_MARGIN_MV,
        common.LATCH_SHARE_MV))
    common.check_temperatures("raw", text, setting.temp)
    supply = common.one_value(text, "supply_v")
    checks["raw"] = common.one_value(text, "preamp_op_mv")
    offset = common.trip_point(common.trials(text), supply, options.raw_steps, common.inferred(text))
    return offset, supply, offset * 1000 - common.one_value(text, "balance_mv")


def sar_search(setting, options, name, temp, checks):
    """The code that the SAR of davgate_ctrl finds at temp."""
    text = common.run_deck(setting, name, common.search_deck(
        setting, options.settle_cycles, temp=None if temp == setting.temp else temp))
    common.check_temperatures(name, text, temp)
    checks[name] = common.one_value(text, "preamp_op_mv")
    return common.search_code(text)


def held_offset(setting, options, name, code, latch_share_mv, supply, checks, check_temp=None):
    """Trip point in V with the code held on TRIM at the corner's temperature.

    With check_temp the sample check runs at that temperature first, so that
    it can be held against the search run there.
    """
    text = common.run_deck(setting, name, common.static_deck(
        setting, code, options.trim_window_mv, options.trim_steps, options.read_ns, common.TRIM_MARGIN_MV,
        latch_share_mv, run_temp=setting.temp if check_temp is not None else None, check_temp=check_temp))
    temperatures = common.analysis_temperatures(text)
    if check_temp is not None:
        if not temperatures or abs(temperatures[0] - check_temp) > 0.01:
            raise common.BenchError(f"{name}: the check point ran at {temperatures[:1]} C, not {check_temp:g} C")
        temperatures = temperatures[1:]
    common.check_temperature_list(name, temperatures, setting.temp)
    checks[name] = common.one_value(text, "preamp_op_mv")
    if abs(common.one_value(text, "supply_v") - supply) > 1e-6:
        raise common.BenchError(f"{name}: the supply differs from the raw run's")
    return common.trip_point(common.trials(text), supply, options.trim_steps, common.inferred(text))


def measure(setting, options):
    """Figures in mV and codes of one sample, with the sample checks.

    checks holds the preamplifier output at TP = TN and code 0 of each run
    at the corner's temperature, checks_fuse that of each run at 25 C.
    """
    checks, checks_fuse = {}, {}
    common.link_image(setting)

    offset_before, supply, latch_share_mv = raw_offset(setting, options, checks)
    code = sar_search(setting, options, "search", setting.temp, checks)
    offset_after = held_offset(setting, options, "trimmed", code, latch_share_mv, supply, checks)

    if abs(setting.temp - FUSE_TEMP) <= 0.01:
        fused_code, offset_fused = code, offset_after
    else:
        fused_code = sar_search(setting, options, "search_25c", FUSE_TEMP, checks_fuse)
        if fused_code == code:
            offset_fused = offset_after
        else:
            offset_fused = held_offset(setting, options, "fused", fused_code, latch_share_mv, supply, checks_fuse,
                                       check_temp=FUSE_TEMP)

    common.same_sample(checks)
    if checks_fuse:
        common.same_sample(checks_fuse)
    return {
        "offset_before_mv": offset_before * 1000,
        "offset_after_mv":  offset_after * 1000,
        "offset_fused_mv":  offset_fused * 1000,
        "trim_code":        code,
        "fused_code":       fused_code,
    }, checks, checks_fuse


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
        figures, checks, checks_fuse = measure(setting, options)
    except common.BenchError as problem:
        print(f"trim_search: {problem}", file=sys.stderr)
        return 1
    print("sample check, preamplifier output at TP = TN and code 0: "
          + ", ".join(f"{name} {value:.5f} mV" for name, value in checks.items()), file=sys.stderr)
    if checks_fuse:
        print(f"sample check at {FUSE_TEMP:g} C: "
              + ", ".join(f"{name} {value:.5f} mV" for name, value in checks_fuse.items()), file=sys.stderr)
    for name in ("offset_before_mv", "offset_after_mv", "offset_fused_mv"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("trim_code", "fused_code"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
