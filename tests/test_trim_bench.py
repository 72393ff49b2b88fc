# ----------------------------------------------------------------------------
# test_trim_bench.py    trim bench readout on known logs
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_common as common  # noqa: E402

SUPPLY = 1.8


def bisection_log(trip_v, window_mv, steps, supply=SUPPLY, seed_mv=None, margin_mv=None):
    """The trial lines that the deck's bisection would echo for a trip point."""
    low, high = -window_mv / 1000, window_mv / 1000
    lines = [f"supply_v {supply}", "preamp_op_mv 14.2528"]
    for _ in range(steps):
        middle = (low + high) / 2
        level = supply if middle > trip_v else 0.0
        if seed_mv is not None and abs(middle * 1000 - seed_mv) > margin_mv:
            level = supply if middle * 1000 > seed_mv else 0.0
            lines.append(f"inferred {middle!r} {'high' if level else 'low'}")
        else:
            lines.append(f"trial {middle!r} {level!r}")
        if level > supply / 2:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


def search_log(bits, done=SUPPLY):
    lines = [f"supply_v {SUPPLY}", "preamp_op_mv 14.2528",
             "done_rise           =  2.924396e-07", "search_rise         =  5.246074e-08",
             "search_fall         =  2.924606e-07", f"sar_done_end {done}"]
    lines += [f"sar_code {bit} {SUPPLY * level}" for bit, level in enumerate(bits)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trip_mv", [-1.45, 0.37, 1.2, -2.9])
def test_trip_point_known_answer(trip_mv):
    text = bisection_log(trip_mv / 1000, 3.2, 7)
    found = common.trip_point(common.trials(text), SUPPLY, 7)
    assert found * 1000 == pytest.approx(trip_mv, abs=0.026)


def test_raw_window_resolution():
    text = bisection_log(-0.0054053, 51.2, 11)
    found = common.trip_point(common.trials(text), SUPPLY, 11)
    assert found * 1000 == pytest.approx(-5.4053, abs=0.026)


@pytest.mark.parametrize("trip_mv", [4.0, -3.5, 60.0])
def test_trip_outside_window_fails(trip_mv):
    text = bisection_log(trip_mv / 1000, 3.2, 7)
    with pytest.raises(common.BenchError, match="window"):
        common.trip_point(common.trials(text), SUPPLY, 7)


def test_unsettled_decision_fails():
    text = bisection_log(0.0004, 3.2, 7).replace(f"trial 0.0 {SUPPLY!r}", "trial 0.0 0.9")
    text = text.replace("trial 0.0 0.0", "trial 0.0 0.9")
    with pytest.raises(common.BenchError, match="not settled"):
        common.trip_point(common.trials(text), SUPPLY, 7)


def test_unsettled_decision_at_trip_point_counts_by_half_supply():
    text = bisection_log(0.00002, 3.2, 7)
    last = text.strip().split("\n")[-1]
    assert last.startswith("trial ")
    diff = last.split()[1]
    text = text.replace(last, f"trial {diff} 1.18")
    found = common.trip_point(common.trials(text), SUPPLY, 7)
    assert found * 1000 == pytest.approx(0.0, abs=0.051)


def test_non_monotonic_within_noise_band_is_accepted():
    found = [(0.0, SUPPLY), (-0.0016, 0.0), (-0.0008, 0.0), (-0.0004, 0.0), (-0.0002, SUPPLY),
             (-0.0003, SUPPLY), (-0.00035, 0.0), (-0.00025, 0.0)]
    assert common.trip_point(found, SUPPLY, 8) * 1000 == pytest.approx(-0.275, abs=1e-9)


def test_non_monotonic_decisions_fail():
    found = [(0.0, SUPPLY), (-0.0016, 0.0), (-0.0008, SUPPLY), (0.0008, 0.0)]
    with pytest.raises(common.BenchError, match="monotonic"):
        common.trip_point(found, SUPPLY, 4)


def test_missing_or_garbled_trials_fail():
    text = bisection_log(0.0004, 3.2, 7)
    cut = "\n".join(text.split("\n")[:5]) + "\n"
    with pytest.raises(common.BenchError, match="trials"):
        common.trip_point(common.trials(cut), SUPPLY, 7)
    with pytest.raises(common.BenchError, match="could not be read"):
        common.trials(text.replace("trial 0.0 ", "trial 0.0x "))
    with pytest.raises(common.BenchError):
        common.one_value("", "supply_v")


# ----------------------------------------------------------------------------
# Seeded bisection
# ----------------------------------------------------------------------------

def seeded_trip(text, steps):
    return common.trip_point(common.trials(text), SUPPLY, steps, common.inferred(text))


@pytest.mark.parametrize("trip_mv, seed_mv", [(-5.4053, -5.7), (-3.0412, -4.2), (-2.2, -3.9), (-6.1, -3.9)])
def test_seeded_raw_matches_full_bisection(trip_mv, seed_mv):
    full = common.trip_point(common.trials(bisection_log(trip_mv / 1000, 25.6, 9)), SUPPLY, 9)
    text = bisection_log(trip_mv / 1000, common.RAW_WINDOW_MV, common.RAW_STEPS,
                         seed_mv=seed_mv, margin_mv=common.RAW_MARGIN_MV)
    assert len(common.trials(text)) < common.RAW_STEPS
    assert seeded_trip(text, common.RAW_STEPS) == pytest.approx(full, abs=1e-12)
    assert seeded_trip(text, common.RAW_STEPS) * 1000 == pytest.approx(trip_mv, abs=0.051)


def test_seeded_trim_matches_full_bisection():
    full = common.trip_point(common.trials(bisection_log(0.0004871, 6.4, 8)), SUPPLY, 8)
    text = bisection_log(0.0004871, common.TRIM_WINDOW_MV, common.TRIM_STEPS,
                         seed_mv=0.3, margin_mv=common.TRIM_MARGIN_MV)
    assert len(common.trials(text)) < common.TRIM_STEPS
    assert seeded_trip(text, common.TRIM_STEPS) == pytest.approx(full, abs=1e-12)


def test_non_monotonic_band_gives_full_search_crossing():
    # decisions low at -0.35, high at -0.3 and -0.25, low at -0.2, high above
    def level(middle_mv):
        return SUPPLY if middle_mv > -0.325 and not -0.225 < middle_mv < -0.175 else 0.0
    low, high, lines = -6.4, 6.4, []
    for _ in range(8):
        middle = (low + high) / 2
        if abs(middle - 0.1) > common.TRIM_MARGIN_MV:
            decided = middle > 0.1
            lines.append(f"inferred {middle / 1000!r} {'high' if decided else 'low'}")
        else:
            decided = level(middle) > 0
            lines.append(f"trial {middle / 1000!r} {SUPPLY if decided else 0.0!r}")
        low, high = (low, middle) if decided else (middle, high)
    assert seeded_trip("\n".join(lines) + "\n", 8) * 1000 == pytest.approx(-0.175, abs=1e-9)


@pytest.mark.parametrize("trip_mv", [-9.5, 1.5])
def test_trip_outside_seed_margin_fails(trip_mv):
    text = bisection_log(trip_mv / 1000, common.RAW_WINDOW_MV, common.RAW_STEPS,
                         seed_mv=-3.9, margin_mv=common.RAW_MARGIN_MV)
    with pytest.raises(common.BenchError, match="window"):
        seeded_trip(text, common.RAW_STEPS)


def test_garbled_or_missing_inferred_trials_fail():
    text = bisection_log(-0.0041, common.RAW_WINDOW_MV, common.RAW_STEPS, seed_mv=-3.9, margin_mv=3.2)
    with pytest.raises(common.BenchError, match="inferred"):
        common.inferred(text.replace(" high\n", " hihg\n", 1))
    cut = "\n".join(line for line in text.split("\n") if not line.startswith("inferred")) + "\n"
    with pytest.raises(common.BenchError, match="trials in the log"):
        seeded_trip(cut, common.RAW_STEPS)


def test_static_deck_seed_and_margin(tmp_path):
    setting = common.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", 27.0)
    deck = common.static_deck(setting, -7, common.RAW_WINDOW_MV, common.RAW_STEPS, common.READ_NS,
                              common.RAW_MARGIN_MV, -3.3)
    assert "let seed = $balance + -0.0033" in deck
    assert "let window_low = $seed - 0.0045" in deck
    assert "let window_high = $seed + 0.0045" in deck
    assert "set low = -0.0256" in deck and "set high = 0.0256" in deck
    assert "while step < 9" in deck
    for bit, level in enumerate(common.code_bits(-7)):
        assert f"alter vtrim{bit} dc = {'$vdd_level' if level else '0'}" in deck


# ----------------------------------------------------------------------------
# SAR readout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [3, -7, 31, -32, 0])
def test_search_code_known_answer(code):
    assert common.search_code(search_log(common.code_bits(code))) == code


def test_search_code_bit_order():
    assert common.search_code(search_log([1, 1, 0, 0, 0, 0])) == 3
    assert common.search_code(search_log([1, 0, 0, 1, 1, 1])) == -7


def test_search_without_done_fails():
    with pytest.raises(common.BenchError, match="SAR_DONE"):
        common.search_code(search_log([1, 1, 0, 0, 0, 0], done=0.0))
    text = search_log([1, 1, 0, 0, 0, 0]).replace("done_rise", "done_gone")
    with pytest.raises(common.BenchError, match="done_rise"):
        common.search_code(text)


def test_search_code_garbled_fails():
    text = search_log([1, 1, 0, 0, 0, 0])
    with pytest.raises(common.BenchError, match="logic level"):
        common.search_code(text.replace("sar_code 2 0.0", "sar_code 2 0.8"))
    with pytest.raises(common.BenchError, match="could not be read"):
        common.search_code(text.replace("sar_code 4 0.0\n", ""))


# ----------------------------------------------------------------------------
# Sample check, logs and codes
# ----------------------------------------------------------------------------

def test_same_sample():
    common.same_sample({"raw": 14.25281, "search": 14.25282, "trimmed": 14.25280})
    with pytest.raises(common.BenchError, match="mismatch sample"):
        common.same_sample({"raw": 14.2528, "search": 11.9731, "trimmed": 14.2528})


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.outp)",
    "meas tran done_rise when v(sar_done)=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "This VVP simulation has already run and can not be reused",
    "Note: Transient op started",
])
def test_log_faults(line):
    with pytest.raises(common.BenchError):
        common.check_log("raw", "Circuit: trim\n" + line + "\n")
    with pytest.raises(common.BenchError, match="exited"):
        common.check_log("raw", "", returncode=1)
    common.check_log("raw", "Note: Dynamic gmin stepping completed\n")
    common.check_log("raw", "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                            "Note: True gmin stepping completed\n")
    with pytest.raises(common.BenchError):
        common.check_log("raw", "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n")


def test_temperatures():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" * 3
    common.check_temperatures("search", text, 25)
    with pytest.raises(common.BenchError):
        common.check_temperatures("search", text, -20)
    with pytest.raises(common.BenchError):
        common.check_temperatures("search", "", 25)


def test_code_bits():
    assert common.code_bits(3) == [1, 1, 0, 0, 0, 0]
    assert common.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert common.code_from_bits(common.code_bits(-32)) == -32
    with pytest.raises(common.BenchError):
        common.code_bits(32)


def test_missing_environment_fails(tmp_path):
    with pytest.raises(common.BenchError, match="SIGNOFF_HEADER"):
        common.setting_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "x", "SIGNOFF_TEMP": "25"})
    with pytest.raises(common.BenchError, match="missing file"):
        common.setting_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h"),
                                         "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_TEMP": "25"})


def test_main_without_environment_prints_no_figure(monkeypatch, capsys):
    import trim_search
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main([]) == 1
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sequence of trim_search
# ----------------------------------------------------------------------------

def analysis_lines(*temperatures):
    return "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in temperatures)


def sequence_runs(monkeypatch, tmp_path, temp, code, fused_code):
    """Runs trim_search.measure on logs made here, and returns its result
    with the names of the decks in the order it ran them."""
    import trim_search
    codes = {"search": code, "search_25c": fused_code}
    trips = {"raw": -0.0043, "trimmed": 0.0001, "fused": 0.0012}
    ran = []

    def fake_run(setting, name, deck, minutes=10):
        ran.append(name)
        if name in codes:
            return analysis_lines(25.0 if name == "search_25c" else temp) + search_log(common.code_bits(codes[name]))
        steps = common.RAW_STEPS if name == "raw" else common.TRIM_STEPS
        window = common.RAW_WINDOW_MV if name == "raw" else common.TRIM_WINDOW_MV
        log = bisection_log(trips[name], window, steps) + "balance_mv -2.6\n"
        return analysis_lines(*([25.0] if name == "fused" else []), temp, temp) + log

    monkeypatch.setattr(common, "run_deck", fake_run)
    monkeypatch.setattr(common, "link_image", lambda setting: None)
    setting = common.Setting(tmp_path, tmp_path / "h", tmp_path / "n", temp)
    figures, _, _ = trim_search.measure(setting, trim_search.arguments([]))
    return figures, ran


def test_sequence_at_25c_fuses_the_search(monkeypatch, tmp_path):
    figures, ran = sequence_runs(monkeypatch, tmp_path, 25.0, 3, 3)
    assert ran == ["raw", "search", "trimmed"]
    assert figures["fused_code"] == figures["trim_code"] == 3
    assert figures["offset_fused_mv"] == figures["offset_after_mv"]


def test_sequence_with_one_code_at_both_temperatures(monkeypatch, tmp_path):
    figures, ran = sequence_runs(monkeypatch, tmp_path, -20.0, -2, -2)
    assert ran == ["raw", "search", "trimmed", "search_25c"]
    assert figures["offset_fused_mv"] == figures["offset_after_mv"]


def test_sequence_with_another_code_at_25c(monkeypatch, tmp_path):
    figures, ran = sequence_runs(monkeypatch, tmp_path, 85.0, 4, 3)
    assert ran == ["raw", "search", "trimmed", "search_25c", "fused"]
    assert (figures["trim_code"], figures["fused_code"]) == (4, 3)
    assert figures["offset_fused_mv"] == pytest.approx(1.2, abs=0.026)
    assert figures["offset_after_mv"] == pytest.approx(0.1, abs=0.026)
    assert figures["offset_before_mv"] == pytest.approx(-4.3, abs=0.051)


def test_fused_deck_checks_the_sample_at_25c(tmp_path):
    setting = common.Setting(tmp_path, tmp_path / "h", tmp_path / "n", 85.0)
    deck = common.static_deck(setting, 3, common.TRIM_WINDOW_MV, common.TRIM_STEPS, common.READ_NS,
                              common.TRIM_MARGIN_MV, -1.1, run_temp=85.0, check_temp=25.0)
    assert deck.index("option temp=25") < deck.index("\nop\n") < deck.index("option temp=85")


def test_missing_image_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "COSIM_IMAGE", tmp_path / "absent.vvp")
    setting = common.Setting(tmp_path, tmp_path / "h", tmp_path / "n", 25.0)
    with pytest.raises(common.BenchError, match="missing"):
        common.link_image(setting)


# ----------------------------------------------------------------------------
# d_cosim view
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    text = open(path).read().replace("\n+", " ")
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def test_settle_cycles_match_rtl():
    rtl = open(os.path.join(ROOT, "rtl", "trim_sar.sv")).read()
    found = re.search(r"parameter\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)", rtl)
    assert found and int(found.group(1)) == common.SETTLE_CYCLES


def test_cosim_ports_match_cells():
    cells = subckt_ports(os.path.join(ROOT, "build", "spice", "davgate_ctrl.spice"), "davgate_ctrl")
    cosim = subckt_ports(os.path.join(ROOT, "benches", "ctrl_cosim.spice"), "davgate_ctrl_cosim")
    assert cosim == cells


def cosim_folder(folder):
    """Compiles the view's image into the folder and points the view at it."""
    rtl = [os.path.join(ROOT, "rtl", name) for name in ("loop_ctrl.sv", "trim_sar.sv", "davgate_ctrl.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "ctrl.vvp"),
                    os.path.join(ROOT, "benches", "ctrl_cosim.sv"), *rtl], check=True)
    view = open(os.path.join(ROOT, "benches", "ctrl_cosim.spice")).read()
    (folder / "ctrl_cosim.spice").write_text(
        view.replace('"$ROOT/build/ctrl/davgate_ctrl_cosim.vvp"', '"./ctrl.vvp"'))


COSIM_DECK = """cosim search against a behavioural comparator
.include ctrl_cosim.spice
vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 0.2n 150p 150p 9.85n 20n)
ven en 0 pwl(0 0 0.1n 0 0.2n {supply})
vtest test 0 {supply}
vovp ovp 0 0
vgo sar_go 0 pwl(0 0 0.1n 0 0.2n {supply})
vtrim1 trim1 0 {supply}
vlow low 0 0
* DEC is high while the trial code is at or below the target
bdec dec 0 v = {supply} * ((v(tc0) + 2*v(tc1) + 4*v(tc2) + 8*v(tc3) + 16*v(tc4) - 32*v(tc5)) / {supply} < {target} + 0.5)
xctrl vdd 0 clk en test dec ovp sar_go low trim1 low low low low pe0 pe1 pe2 bleed search done
+ sc0 sc1 sc2 sc3 sc4 sc5 tc0 tc1 tc2 tc3 tc4 tc5 davgate_ctrl_cosim
.control
set num_threads=1
tran 0.1n {stop}n
let last = length(time) - 1
let done = v(done)[last]
echo "done_level $&done"
let bit = 0
foreach node sc0 sc1 sc2 sc3 sc4 sc5
  let level = v($node)[last]
  echo "sar_code $&bit $&level"
  let bit = bit + 1
end
.endc
.end
"""


@pytest.mark.parametrize("target, supply", [(-7, 1.8), (5, 1.62), (-32, 1.98), (31, 1.8)])
def test_cosim_search_finds_target(tmp_path, target, supply):
    cosim_folder(tmp_path)
    (tmp_path / "search.sp").write_text(COSIM_DECK.format(
        supply=supply, target=target, stop=common.search_stop_ns(common.SETTLE_CYCLES)))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    common.check_log("cosim", done.stdout, done.returncode)
    assert common.one_value(done.stdout, "done_level") == pytest.approx(supply, abs=0.01)
    levels = [float(value) for value in
              [line.split()[2] for line in done.stdout.splitlines() if line.startswith("sar_code ")]]
    assert len(levels) == 6
    assert all(abs(level) < 0.01 or abs(level - supply) < 0.01 for level in levels)
    assert common.code_from_bits([int(level > supply / 2) for level in levels]) == target


LOOP_DECK = """cosim loop outputs
.include ctrl_cosim.spice
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 0.2n 150p 150p 9.85n 20n)
ven en 0 pwl(0 0 0.1n 0 0.2n 1.8)
vlow low 0 0
* four cycles above weaken the pump to 6, then below, then an overvoltage
vdec dec 0 pwl(0 0 80n 0 80.1n 1.8)
vovp ovp 0 pwl(0 0 200n 0 200.1n 1.8)
xctrl vdd 0 clk en low dec ovp low low low low low low low pe0 pe1 pe2 bleed search done
+ sc0 sc1 sc2 sc3 sc4 sc5 tc0 tc1 tc2 tc3 tc4 tc5 davgate_ctrl_cosim
.control
set num_threads=1
tran 0.1n 240n
meas tran run_pe0 find v(pe0) at=150n
meas tran run_pe1 find v(pe1) at=150n
meas tran run_pe2 find v(pe2) at=150n
meas tran run_bleed find v(bleed) at=150n
meas tran trip_pe0 find v(pe0) at=235n
meas tran trip_pe1 find v(pe1) at=235n
meas tran trip_pe2 find v(pe2) at=235n
meas tran trip_bleed find v(bleed) at=235n
.endc
.end
"""


def test_cosim_loop_outputs(tmp_path):
    cosim_folder(tmp_path)
    (tmp_path / "loop.sp").write_text(LOOP_DECK)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    common.check_log("cosim", done.stdout, done.returncode)
    expected = {"run_pe0": 0,  "run_pe1": 1.8,  "run_pe2": 1.8,  "run_bleed": 0,
                "trip_pe0": 0, "trip_pe1": 0,    "trip_pe2": 0,    "trip_bleed": 1.8}
    found = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] in expected:
            found[words[0]] = float(words[1])
    assert sorted(found) == sorted(expected)
    for name, level in expected.items():
        assert found[name] == pytest.approx(level, abs=0.01), name
