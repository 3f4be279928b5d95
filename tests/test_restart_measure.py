import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measurement(bench):
    """The control block of a bench deck with its transient run kept."""
    text = (ROOT / "bench" / bench).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def clock(edges, high=VDD, width=1e-9, edge=0.1e-9):
    """Rising edges at the given times, each followed by a high level for width."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time, 0.0), (time + edge, high), (time + width, high), (time + width + edge, 0.0)]
    return pwl(points)


def edges_between(start, stop, frequency):
    count = int((stop - start) * frequency)
    return [start + index / frequency for index in range(count)]


def run(tmp_path, bench, sources):
    deck = "\n".join([f"synthetic signals for {bench}", *sources, measurement(bench), ".end", ""])
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


# RESTART

def restart_sources(edges):
    supply = [(0, VDD), (200e-9, VDD), (250e-9, 0.5), (350e-9, 0.5), (400e-9, VDD)]
    return [f"Vsupply vdd 0 {pwl(supply)}", f"Vphi phi 0 {clock(edges)}", "Rphi phi 0 1meg", "Rvdd vdd 0 1meg"]


def test_restart_known_frequencies(tmp_path):
    edges = edges_between(20e-9, 240e-9, 140e6) + edges_between(450e-9, 950e-9, 141.4e6)
    figures = run(tmp_path, "restart.sp", restart_sources(edges))
    assert figures["settled_mhz"] == pytest.approx(140, rel=2e-3)
    assert figures["restart_mhz"] == pytest.approx(141.4, rel=2e-3)
    assert figures["restart_error_pct"] == pytest.approx(1.0, rel=0.05)
    assert figures["dip_edges"] == 0


def test_restart_without_edges_after_the_dip_fails(tmp_path):
    figures = run(tmp_path, "restart.sp", restart_sources(edges_between(20e-9, 240e-9, 140e6)))
    assert figures["restart_edges"] == 0
    assert figures["restart_error_pct"] == 100


def test_restart_reads_before_the_dip_after_the_start(tmp_path):
    edges = edges_between(20e-9, 99e-9, 150e6) + edges_between(100e-9, 240e-9, 140e6) \
        + edges_between(450e-9, 950e-9, 140e6)
    figures = run(tmp_path, "restart.sp", restart_sources(edges))
    assert figures["settled_mhz"] == pytest.approx(140, rel=2e-3)
    assert figures["restart_error_pct"] < 0.2
