"""Control blocks of the energy and pixel dark benches on a stand-in pixel (tests/cases/pixel_stand_in.spice)."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "pixel_stand_in.spice"

# Node of the stand-in: 64 fF of its own and the bench's 16 fF photodiode
NODE_FARAD = 80e-15


def run_bench(tmp_path, bench, **params):
    """Run a bench's deck with its includes replaced by the stand-in, and return its figures."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    settings = [f".param {name}={value}" for name, value in params.items()]
    deck = [lines[0], ".param vdd=1.32", ".temp 70", ".option method=gear reltol=1e-4",
            f".include {STAND_IN}", *settings, *body]
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=600)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, output, figures


# Energy bench

def test_energy_finds_the_level_of_a_four_microsecond_interval(tmp_path):
    status, output, figures = run_bench(tmp_path, "energy")
    assert status == 0, output[-3000:]

    # 4.0 us at 5 nA is 20 fC, so the node must start 0.25 V under the threshold
    level = 0.6 - 5e-9 * 4e-6 / NODE_FARAD
    assert figures["vreset_v"] == pytest.approx(level, abs=0.006)
    assert figures["core_vreset_v"] == pytest.approx(level, abs=0.006)
    assert figures["interval_us"] == pytest.approx(4.0, rel=0.02)
    assert figures["core_interval_us"] == pytest.approx(4.0, rel=0.02)

    # 3 nA from the one supply, 2 and 1 nA from the core's two, over the measured cycle
    cycle = figures["interval_us"] * 1e-6
    assert figures["pixel_charge_fc"] == pytest.approx(3e-9 * cycle * 1e15, rel=0.01)
    assert figures["energy_fj"] == pytest.approx(3e-9 * cycle * 1.32 * 1e15, rel=0.01)
    core_cycle = figures["core_interval_us"] * 1e-6
    assert figures["generator_charge_fc"] == pytest.approx(2e-9 * core_cycle * 1e15, rel=0.01)
    assert figures["handshake_charge_fc"] == pytest.approx(1e-9 * core_cycle * 1e15, rel=0.01)
    assert figures["photodiode_charge_fc"] == pytest.approx(5e-9 * core_cycle * 1e15, rel=0.02)
    assert figures["points_per_event"] > 10


# Pixel dark bench

def test_pixel_dark_currents_and_node_drift(tmp_path):
    status, output, figures = run_bench(tmp_path, "pixel_dark", generator_current="2n", handshake_current="0.5n",
                                        node_leak="80p")
    assert status == 0, output[-3000:]
    assert figures["pixel_idd_na"] == pytest.approx(2.5, rel=0.01)
    assert figures["generator_idd_na"] == pytest.approx(2.0, rel=0.01)
    assert figures["handshake_idd_na"] == pytest.approx(0.5, rel=0.01)
    assert figures["core_idd_na"] == pytest.approx(2.5, rel=0.01)

    # 80 pA into 80 fF
    assert figures["node_drift_mv_per_us"] == pytest.approx(1.0, rel=0.02)


# A run that cannot measure must fail and print no figure
FAILURES = [
    ("energy", {"threshold": 2.0}, "error: part 1", "energy_fj"),
    ("energy", {"handshake_current": 0},
     "error: the core's generator, handshake or photodiode charge not found", "handshake_charge_fc"),
    ("pixel_dark", {"threshold": 0.1, "node_leak": "1n"}, "error: a pixel fired", "pixel_idd_na"),
    ("pixel_dark", {"generator_current": 0}, "error: a supply current or the node was not found",
     "pixel_idd_na"),
]


@pytest.mark.parametrize("bench, params, message, figure", FAILURES,
                         ids=["energy_never_fires", "energy_supply_draws_nothing", "pixel_dark_fires",
                              "pixel_dark_supply_draws_nothing"])
def test_bench_fails(tmp_path, bench, params, message, figure):
    status, output, figures = run_bench(tmp_path, bench, **params)
    assert status != 0
    assert message in output
    assert figure not in figures