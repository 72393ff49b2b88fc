# ----------------------------------------------------------------------------
# test_hv_probes.py    probe lists from small hierarchies
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "hv_probes.py")

NETLIST = """\
* two levels
.subckt stage IN OUT CK VSS
xd OUT OUT IN OUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=1 as=1 pd=4 ps=4
xc1 IN mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 mid CK sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn CK IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top A B CK VSS
x1 A n1 CK VSS stage
x2 n1 B CK 0 stage
.ends
"""


def run(tmp_path, text=NETLIST, cell="top"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    save = tmp_path / "probes.spice"
    listing = tmp_path / "probes.json"
    result = subprocess.run([sys.executable, SCRIPT, "--cell", cell, "--instance", "xdut",
                             "--ports", "a b clk 0", "--save", str(save), "--json",
                             str(listing), str(netlist)], capture_output=True, text=True)
    return result, save, listing


def test_flattened_names(tmp_path):
    result, save, listing = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = json.loads(listing.read_text())
    names = [d["name"] for d in found["mosfets"]]
    assert names == ["xdut.x1.xd", "xdut.x2.xd"]
    first = found["mosfets"][0]
    assert (first["d"], first["g"], first["s"], first["b"]) == (
        "xdut.n1", "xdut.n1", "a", "xdut.n1")
    second_caps = [c for c in found["capacitors"] if c["name"].startswith("xdut.x2")]
    assert second_caps[0]["top"] == "xdut.n1"
    assert second_caps[0]["bottom"] == "xdut.x2.mid"
    assert second_caps[1]["bottom"] == "clk"
    saved = save.read_text()
    assert ".save v(xdut.x2.mid)" in saved
    assert "v(0)" not in saved


def test_thin_devices_are_listed_apart(tmp_path):
    result, save, listing = run(tmp_path)
    found = json.loads(listing.read_text())
    assert all("01v8" not in d["model"] for d in found["mosfets"])
    thin = found["thin_mosfets"]
    assert [d["name"] for d in thin] == ["xdut.x1.xn", "xdut.x2.xn"]
    assert (thin[1]["d"], thin[1]["g"], thin[1]["s"], thin[1]["b"]) == ("clk", "xdut.n1", "0", "0")
    assert thin[0]["model"] == "nfet_01v8"


def test_missing_subcircuit_fails(tmp_path):
    result, _, _ = run(tmp_path, NETLIST.replace("x2 n1 B CK 0 stage", "x2 n1 B CK 0 nostage"))
    assert result.returncode != 0


def test_port_count_mismatch_fails(tmp_path):
    result, _, _ = run(tmp_path, NETLIST.replace("x1 A n1 CK VSS stage", "x1 A n1 CK stage"))
    assert result.returncode != 0


def test_netlist_without_thick_devices_fails(tmp_path):
    text = NETLIST.replace("pfet_g5v0d10v5", "pfet_01v8")
    result, _, _ = run(tmp_path, text)
    assert result.returncode != 0


def test_series_pair_halves_are_listed_apart(tmp_path):
    # each half of a series pair is its own physical capacitor, so both
    # carry a probe, and the middle plate is saved
    result, save, listing = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = json.loads(listing.read_text())
    plates = sorted((c["name"], c["top"], c["bottom"]) for c in found["capacitors"])
    assert plates == [("xdut.x1.xc1", "a", "xdut.x1.mid"),
                      ("xdut.x1.xc2", "xdut.x1.mid", "clk"),
                      ("xdut.x2.xc1", "xdut.n1", "xdut.x2.mid"),
                      ("xdut.x2.xc2", "xdut.x2.mid", "clk")]
    saved = save.read_text()
    assert ".save v(xdut.x1.mid)" in saved and ".save v(xdut.x2.mid)" in saved


def test_standard_cells_are_judged_at_their_pins(tmp_path):
    text = NETLIST + """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt logic A B CK VSS
x1 A B CK VSS stage
xinv CK VSS VSS B B A sky130_fd_sc_hd__inv_1
.ends
"""
    result, _, listing = run(tmp_path, text, cell="logic")
    assert result.returncode == 0, result.stderr
    found = json.loads(listing.read_text())
    assert found["thin_cells"] == [{"name": "xdut.xinv", "cell": "sky130_fd_sc_hd__inv_1",
                                    "pins": ["clk", "0", "0", "b", "b", "a"]}]
    assert all(".xinv." not in d["name"] for d in found["thin_mosfets"])


def test_extracted_cell_nets_are_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    save = tmp_path / "probes.spice"
    listing = tmp_path / "probes.json"
    result = subprocess.run([sys.executable, SCRIPT, "--cell", "top", "--instance", "xdut",
                             "--ports", "a b clk 0", "--save", str(save), "--json",
                             str(listing), "--extracted", "top", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = json.loads(listing.read_text())
    plates = sorted((c["top"], c["bottom"]) for c in found["capacitors"])
    assert ("a", "xdut.x1_mid") in plates and ("xdut.n1", "xdut.x2_mid") in plates
