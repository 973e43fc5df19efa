"""Device stress tests on small netlists"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ennsar3b import netlist, stress

CASES = Path(__file__).resolve().parent / "cases" / "stress"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "device_stress.py"


def test_finds_every_mosfet_below_the_cells():
    devices = stress.mosfets(CASES / "deck.sp", ["boost"])
    assert sorted(devices) == sorted([
        ("xtop.xstage.xpass", "boost", ["sig", "boosted", "xtop.xstage.out", "0"]),
        ("xtop.xstage.xpull", "boost", ["boosted", "xtop.xstage.inner", "vdd", "vdd"]),
        ("xtop.xstage.mnative", "boost", ["xtop.xstage.out", "xtop.xstage.inner", "0", "0"]),
        ("xdirect.xpass", "boost", ["sig", "direct", "xdirect.out", "0"]),
        ("xdirect.xpull", "boost", ["direct", "xdirect.inner", "vdd", "vdd"]),
        ("xdirect.mnative", "boost", ["xdirect.out", "xdirect.inner", "0", "0"]),
    ])


def test_cells_are_kept_apart():
    devices = stress.mosfets(CASES / "deck.sp", ["boost", "other"])
    assert {cell for _, cell, _ in devices} == {"boost", "other"}
    assert ("xside.xinv", "other", ["xside.y", "sig", "vdd", "vdd"]) in devices


def test_rejects_missing_and_garbled_netlists(tmp_path):
    with pytest.raises(stress.NetlistError, match="no such netlist"):
        stress.mosfets(tmp_path / "absent.sp", ["boost"])
    with pytest.raises(stress.NetlistError, match="no subcircuit"):
        stress.mosfets(CASES / "deck.sp", ["missing"])
    with pytest.raises(stress.NetlistError, match="neither a MOSFET"):
        stress.mosfets(CASES / "unknown_device.sp", ["boost"])
    with pytest.raises(stress.NetlistError, match="not 4"):
        stress.mosfets(CASES / "short_mosfet.sp", ["boost"])
    unused = tmp_path / "unused.sp"
    unused.write_text("* cell with no instance\n.subckt boost a\nxn a a a a sg13_lv_nmos\n.ends\n.end\n")
    with pytest.raises(stress.NetlistError, match="no instance"):
        stress.mosfets(unused, ["boost"])


def run_pairs(tmp_path, gate_peak, drain_peak):
    """Run the pair deck in ngspice and return its printed figures and worst device."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "pairs.sp").read_text()
    deck = deck.replace("$PYTHON", sys.executable).replace("$SCRIPT", str(SCRIPT))
    title, rest = deck.split("\n", 1)
    deck = f"{title}\n.param gate_peak={gate_peak} drain_peak={drain_peak}\n{rest}"
    (tmp_path / "pairs.sp").write_text(deck)
    print(f"running ngspice on the pair deck with {gate_peak} V and {drain_peak} V")
    done = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    worst = re.search(r"^device_stress worst at (\S+)$", done.stdout, re.M)
    assert worst, done.stdout + done.stderr
    return figures, worst[1]


def test_worst_pair_in_both_orders(tmp_path):
    figures, worst = run_pairs(tmp_path, 1.9, 1.7)
    assert figures["device_stress_v"] == pytest.approx(1.9, abs=1e-3)
    assert figures["device_stress_pair_v"] == pytest.approx(1.9, abs=1e-3)
    assert worst == "xdut.xfirst:vgs"

    figures, worst = run_pairs(tmp_path, 1.5, 1.7)
    assert figures["device_stress_v"] == pytest.approx(1.7, abs=1e-3)
    assert worst == "xdut.xsecond:vds"


def test_script_fails_without_netlist(tmp_path):
    out = tmp_path / "stress.cir"
    out.write_text("stale\n")
    done = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(tmp_path / "absent.sp"), "--cells", "boost",
                           "--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert not out.exists()


def test_reader_joins_files_and_rejects_self_include(tmp_path):
    subcircuits, _ = netlist.read_netlist([CASES / "cells.sp", CASES / "unknown_device.sp"])
    assert {"boost", "wrap", "other", ""} <= set(subcircuits)
    looped = tmp_path / "looped.sp"
    looped.write_text("* deck that includes itself\n.include looped.sp\n.end\n")
    with pytest.raises(netlist.NetlistError, match="includes itself"):
        netlist.read_netlist(looped)
