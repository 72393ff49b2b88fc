#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_tables.py    gm/ID and inverter delay tables at tt
# ----------------------------------------------------------------------------
"""Writes build/tables/gmid_DEVICE.csv and build/tables/delay_inverter.csv.

The tables are generated in ngspice with the kit's typical models at 25 C.
They are build output and are never committed.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# device, polarity, drain bias, gate sweep top, lengths (um)
DEVICES = [
    ("nfet_01v8",       1, 0.9,  1.8, [0.15, 0.3, 0.5, 1.0, 2.0]),
    ("pfet_01v8",      -1, 0.9,  1.8, [0.15, 0.3, 0.5, 1.0, 2.0]),
    ("nfet_01v8_lvt",   1, 0.9,  1.8, [0.15, 0.5, 1.0]),
    ("nfet_g5v0d10v5",  1, 1.65, 3.3, [0.5, 1.0, 2.0]),
    ("pfet_g5v0d10v5", -1, 1.65, 3.3, [0.5, 1.0, 2.0]),
]

WIDTH_UM = 2.0
STEP_V = 0.02
COLUMNS = ["l_um", "vgs_v", "id_a_per_um", "gm_id", "gm_gds", "ft_ghz"]


def run_ngspice(deck_text, workdir):
    deck = os.path.join(workdir, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        sys.exit(f"gmid_tables: ngspice failed:\n{log[-2000:]}")
    return log


def read_wrdata(path, count):
    """Rows of an ngspice wrdata file: the sweep value once, then each vector."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(x) for x in fields]
            if len(values) != 2 * count:
                sys.exit(f"gmid_tables: {path}: unexpected line: {line.strip()}")
            rows.append([values[0]] + values[1::2])
    if not rows:
        sys.exit(f"gmid_tables: {path} is empty")
    return rows


def device_table(name, polarity, vds, vgs_top, lengths, workdir):
    model = f"sky130_fd_pr__{name}"
    junction = 0.29 * WIDTH_UM
    lines = [f"gm/ID sweep of {name}", f".lib {LIBRARY} tt", ".temp 25",
             f"vg g 0 0", f"vd d 0 {polarity * vds}"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH_UM} l={length} "
                     f"ad={junction} as={junction} pd={2 * WIDTH_UM + 0.58} ps={2 * WIDTH_UM + 0.58}")
        lines.append(f"vs{index} d d{index} 0")
        internal = f"@m.xm{index}.m{model}"
        vectors += [f"i(vs{index})", f"{internal}[gm]", f"{internal}[gds]", f"{internal}[cgg]"]
    sweep_stop = polarity * vgs_top
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc vg 0 {sweep_stop} {polarity * STEP_V}",
              "wrdata table.txt " + " ".join(vectors), ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir)
    rows = read_wrdata(os.path.join(workdir, "table.txt"), len(vectors))
    table = []
    for row in rows:
        vgs = abs(row[0])
        for index, length in enumerate(lengths):
            current, gm, gds, cgg = row[1 + 4 * index: 5 + 4 * index]
            current = abs(current)
            if current < 1e-12 or gds <= 0 or cgg <= 0:
                continue
            table.append([length, vgs, current / WIDTH_UM, gm / current, gm / gds,
                          gm / (2 * math.pi * cgg) / 1e9])
    return table


def delay_table(workdir):
    """FO4 delay of thin inverters on 1.8 V and thick ones on 3.3 V."""
    cases = [("01v8", 1.8, 0.15, 2.2, [0.42, 1.0, 2.0]),
             ("g5v0d10v5", 3.3, 0.5, 2.5, [1.0, 2.0, 4.0])]
    table = []
    for family, supply, length, ratio, widths in cases:
        for width in widths:
            lines = [f"FO4 delay, {family}", f".lib {LIBRARY} tt", ".temp 25",
                     f"vdd vdd 0 {supply}",
                     f"vin in 0 pulse(0 {supply} 1n 100p 100p 4n 8n)"]
            for stage, scale in enumerate([1, 4, 16, 64]):
                wn = width * scale
                wp = wn * ratio
                source = "in" if stage == 0 else f"n{stage}"
                for polarity, w, bulk, rail in (("p", wp, "vdd", "vdd"), ("n", wn, "0", "0")):
                    area = 0.29 * w
                    lines.append(f"xm{polarity}{stage} n{stage + 1} {source} {rail} {bulk} "
                                 f"sky130_fd_pr__{polarity}fet_{family} w={w} l={length} "
                                 f"ad={area} as={area} pd={2 * w + 0.58} ps={2 * w + 0.58}")
            half = supply / 2
            lines += [".tran 5p 9n", ".control", "set num_threads=1", "run",
                      f"meas tran fall trig v(n1) val={half} rise=1 targ v(n2) val={half} fall=1",
                      f"meas tran rise trig v(n1) val={half} fall=1 targ v(n2) val={half} rise=1",
                      "echo delay_result $&fall $&rise", ".endc", ".end"]
            log = run_ngspice("\n".join(lines) + "\n", workdir)
            found = [line for line in log.splitlines() if line.startswith("delay_result")]
            if not found or "failed" in log:
                sys.exit(f"gmid_tables: delay run failed for {family} w={width}")
            fall, rise = (float(x) for x in found[-1].split()[1:3])
            table.append([family, supply, width, width * ratio, length,
                          fall * 1e12, rise * 1e12])
    return table


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{x:.6g}" if isinstance(x, float) else str(x)
                                  for x in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_", dir="/tmp") as workdir:
        for name, polarity, vds, vgs_top, lengths in DEVICES:
            rows = device_table(name, polarity, vds, vgs_top, lengths, workdir)
            write_csv(os.path.join(args.out, f"gmid_{name}.csv"), COLUMNS, rows)
        write_csv(os.path.join(args.out, "delay_inverter.csv"),
                  ["family", "supply_v", "wn_um", "wp_um", "l_um", "fall_ps", "rise_ps"],
                  delay_table(workdir))
    print(f"gmid_tables: tables written to {args.out}")


if __name__ == "__main__":
    main()
