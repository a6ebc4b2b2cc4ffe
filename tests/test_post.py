import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "tools" / "post.py"
VDD = 1.2
NS = 1e-9
US = 1e-6
EDGE = 1 * NS
CURRENTS = "20n,17.5n,15n,12.5n,10n,7.5n,5n,2.5n"


# Waveforms from corners

def logic(initial, changes, edge=EDGE):
    """Corners of a logic line whose 50% crossings fall on the given instants."""
    corners = [(0.0, VDD * initial)]
    level = initial
    for instant, new in sorted(changes):
        corners += [(instant - edge / 2, VDD * level), (instant + edge / 2, VDD * new)]
        level = new
    return corners


def code_lines(changes):
    """Lines code0 to code4 from a list of (instant, code)."""
    return {f"code{bit}": logic(False, [(instant, bool(code >> bit & 1)) for instant, code in changes])
            for bit in range(5)}


def arbitrate(fires, broken=()):
    """Request lines and row_ack of an arbiter stand-in that serves requests in time order.

    A pixel in broken withdraws its first request before row_ack rises."""
    requests = {pixel: [] for pixel in range(8)}
    acknowledges = []
    free = 0.0
    for instant, pixel in sorted((instant, pixel) for pixel, times in fires.items() for instant in times):
        rise = max(instant, free) + 5 * NS
        withdrawal = rise + 15 * NS
        if pixel in broken and not requests[pixel]:
            withdrawal = instant + 2 * NS
        requests[pixel] += [(instant, False), (withdrawal, True)]
        acknowledges += [(rise, True), (rise + 18 * NS, False)]
        free = rise + 20 * NS
    lines = {f"col_req_n{pixel}": logic(True, requests[pixel]) for pixel in range(8)}
    lines["row_ack"] = logic(False, acknowledges)
    return lines


def picoseconds(times):
    """Sorted distinct times on a 1 ps grid, so that no two rows print alike."""
    return np.unique(np.round(times, 12))


def sample(lines, end, step):
    corners = [instant for line in lines.values() for instant, _ in line]
    time = picoseconds(np.concatenate([np.arange(0, end, step), np.clip(corners, 0, end), [end]]))
    return time, {name: np.interp(time, *zip(*line)) for name, line in lines.items()}


def write_waves(path, time, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    data = np.column_stack([time] + [np.broadcast_to(values, time.shape) for values in columns.values()])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + " \n")
        np.savetxt(stream, data, fmt=" %.8e", delimiter=" ")
    return path


def post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *arguments], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# rise

def rise_lines(node_at_switch, peak=VDD, base=0.0):
    reset = logic(True, [(50 * NS, False), (60 * NS, True), (100 * NS, False)])
    fire = logic(False, [(20 * NS, True), (30 * NS, False), (55 * NS, True), (57 * NS, False)])
    fire += [(480 * NS, base), (500 * NS, base), (510 * NS, peak), (511 * NS, 0.0)]
    node = [(0.0, 0.0), (100 * NS, 0.2), (505 * NS, node_at_switch)]
    return {"vdd": [(0.0, VDD)], "reset": reset, "fire": fire, "node": node, "vreset": [(0.0, 0.2)]}


def test_rise(tmp_path):
    time, columns = sample(rise_lines(0.55), 600 * NS, 1 * NS)
    write_waves(tmp_path / "rise.txt", time, columns)
    values = figures(post("rise", folder=tmp_path))
    assert values == pytest.approx({"rise_ns": 8.0, "node_at_switch_v": 0.55, "swing_v": VDD}, rel=1e-6)


def test_rise_of_a_partial_swing(tmp_path):
    # The output swings from 0.1 V to 0.9 of vdd, so 10 and 90% are of that swing: still 8 ns.
    time, columns = sample(rise_lines(0.55, peak=0.9 * VDD, base=0.1), 600 * NS, 0.1 * NS)
    write_waves(tmp_path / "rise.txt", time, columns)
    values = figures(post("rise", folder=tmp_path))
    assert values == pytest.approx({"rise_ns": 8.0, "node_at_switch_v": 0.55, "swing_v": 0.9 * VDD - 0.1}, rel=1e-6)


def test_rise_fails_on_a_small_swing(tmp_path):
    time, columns = sample(rise_lines(0.55, peak=0.65 * VDD, base=0.2), 600 * NS, 0.1 * NS)
    write_waves(tmp_path / "rise.txt", time, columns)
    failed(post("rise", folder=tmp_path), "less than half of vdd")


def test_rise_fails_when_fired_below_reset_level(tmp_path):
    time, columns = sample(rise_lines(0.15), 600 * NS, 1 * NS)
    write_waves(tmp_path / "rise.txt", time, columns)
    failed(post("rise", folder=tmp_path), "not above vreset")


# reset

def reset_node(time, resets, slope=1e6):
    """Node minus vreset of a pixel that integrates at slope and is reset at each
    (acknowledge, opening, tau, offset), and the swing at each acknowledge."""
    error = slope * time
    swings = []
    for acknowledge, opening, tau, offset in resets:
        swing = float(np.interp(acknowledge, time, error))
        start = offset + (swing - offset) * np.exp(-(time - acknowledge) / tau)
        held = offset + (swing - offset) * math.exp(-(opening - acknowledge) / tau)
        error = np.where(time < acknowledge, error, np.where(time < opening, start, held + slope * (time - opening)))
        swings.append(swing)
    return error, swings


def settle_expected(swing, tau, offset):
    return tau * math.log((swing - offset) / (0.01 * swing - offset))


ONE = (200 * NS, 230 * NS)
ALL = (500 * NS, 530 * NS)
ONE_OFFSET = -0.5e-3


def reset_waves(folder, worst, pixel=3, one_tau=1 * NS, pixel_slope=1e6, worst_tau=2 * NS):
    """One-pixel case on the given pixel, then all eight with the worst pixel at index worst."""
    fine = [np.arange(start - 10 * NS, opening + 10 * NS, 0.01 * NS) for start, opening in (ONE, ALL)]
    time = picoseconds(np.concatenate([np.arange(0, 1000 * NS, 1 * NS), *fine,
                                       [ONE[0] + 10 * NS, ALL[0] + 2 * NS, ALL[1] + 150 * NS]]))

    # vreset steps down before the second case and then moves by the charge returned
    early, late = (6e-3, -2e-3) if worst == 0 else (2e-3, -7e-3)
    bump = [(0.0, 0.2), (ALL[0] - 50 * NS, 0.2), (ALL[0] - 49 * NS, 0.19), (ALL[0], 0.19),
            (ALL[0] + 2 * NS, 0.19 + early), (ALL[0] + 6 * NS, 0.19), (ALL[1] + 100 * NS, 0.19),
            (ALL[1] + 150 * NS, 0.19 + late), (ALL[1] + 190 * NS, 0.19), (ALL[1] + 300 * NS, 0.19),
            (ALL[1] + 301 * NS, 0.21)]
    vreset = np.interp(time, *zip(*bump))

    columns = {"vdd": VDD, "row_ack": np.interp(time, *zip(*logic(False, [(ONE[0], True), (ONE[1], False),
                                                                            (ALL[0], True), (ALL[1], False)],
                                                                       edge=0.1 * NS))),
               "vreset": vreset}
    expected = {}
    settles, opens = [], []
    for index in range(8):
        tau, offset = (worst_tau, -1.5e-3) if index == worst else (1 * NS, 0.2e-3 + 0.1e-3 * index)
        resets = [(*ALL, tau, offset)]
        if index == pixel:
            resets.insert(0, (*ONE, one_tau, ONE_OFFSET))
        error, swings = reset_node(time, resets, pixel_slope if index == pixel else 1e6)
        columns[f"node{index}"] = vreset + error
        if index == pixel:
            decay = swings[0] - ONE_OFFSET
            expected.update(settle_ns=settle_expected(swings[0], one_tau, ONE_OFFSET) / NS,
                            error_10ns_mv=1e3 * (ONE_OFFSET + decay * math.exp(-10 * NS / one_tau)),
                            error_open_mv=1e3 * (ONE_OFFSET + decay * math.exp(-30 * NS / one_tau)),
                            swing_mv=1e3 * swings[0])
        settles.append(settle_expected(swings[1 if index == pixel else 0], tau, offset) / NS)
        opens.append(1e3 * float(np.interp(ALL[1], time, error)))
    expected.update(settle_all_ns=max(settles), unsettled_all=0, error_all_open_mv=max(opens, key=abs),
                    bump_all_mv=1e3 * max(early, -late))
    write_waves(folder / "reset.txt", time, columns)
    return expected


@pytest.mark.parametrize("worst", [0, 7])
def test_reset_picks_the_worst_pixel(tmp_path, worst):
    expected = reset_waves(tmp_path, worst)
    assert expected["error_all_open_mv"] == pytest.approx(-1.5, rel=1e-3)
    assert expected["error_10ns_mv"] < 0
    values = figures(post("reset", "--one", "100n", "--all", "400n", "--pixel", "3", folder=tmp_path))
    assert values == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("worst", [0, 7])
def test_reset_counts_a_pixel_that_misses_the_band_in_the_eight_together_case(tmp_path, worst):
    expected = reset_waves(tmp_path, worst, worst_tau=40 * NS)
    values = figures(post("reset", "--one", "100n", "--all", "400n", "--pixel", "3", folder=tmp_path))
    assert "settle_all_ns" not in values
    assert values["unsettled_all"] == 1
    assert values["error_all_open_mv"] == pytest.approx(expected["error_all_open_mv"], rel=1e-3)
    assert values["error_all_open_mv"] > 100
    assert values["settle_ns"] == pytest.approx(expected["settle_ns"], rel=1e-3)


def test_reset_fails_when_the_node_never_settles(tmp_path):
    reset_waves(tmp_path, 0, one_tau=10 * NS)
    failed(post("reset", "--one", "100n", "--all", "400n", "--pixel", "3", folder=tmp_path), "node3 does not settle")
    reset_waves(tmp_path, 0, pixel_slope=0.2e6)
    failed(post("reset", "--one", "100n", "--pixel", "3", folder=tmp_path), "less than 50 mV")
    failed(post("reset", folder=tmp_path), "--one")


# trim

def trim_lines(events, done, seen_delays, final_code=22):
    lines = {"vdd": [(0.0, VDD)], "start": logic(False, [(0.5 * US, True)]), "done": logic(False, [(done, True)])}
    lines["col_req_n0"] = logic(True, [change for instant in events for change in ((instant, False), (instant + 5 * NS, True))])
    toggles = []
    for instant, delay in zip(events, seen_delays):
        if delay:
            toggles.append((instant + delay, len(toggles) % 2 == 0))
    lines["seen"] = logic(False, toggles)
    lines.update(code_lines([(1 * US, 16), (2 * US, 24), (4 * US, 16), (5 * US, 20), (6 * US, 22), (8 * US, 23),
                             (8.9 * US, 22), (13 * US, final_code)]))
    return lines


EVENTS = [0.3 * US, 1.0 * US, 4.7 * US, 8.9 * US, 12.95 * US]


def test_trim(tmp_path):
    time, columns = sample(trim_lines(EVENTS, 8.91 * US, [20 * NS] * 5), 14 * US, 10 * NS)
    write_waves(tmp_path / "trim.txt", time, columns)
    values = figures(post("trim", folder=tmp_path))
    assert values == pytest.approx({"interval_us": 4.05, "code": 22, "events_missed": 0, "events_counted": 3}, rel=1e-6)

    # One toggle of the counter lost
    time, columns = sample(trim_lines(EVENTS, 8.91 * US, [20 * NS, 20 * NS, 0, 20 * NS, 20 * NS]), 14 * US, 10 * NS)
    write_waves(tmp_path / "trim.txt", time, columns)
    assert figures(post("trim", folder=tmp_path))["events_missed"] == 1


def test_trim_fails(tmp_path):
    time, columns = sample(trim_lines(EVENTS, 9.2 * US, [20 * NS] * 5), 14 * US, 10 * NS)
    write_waves(tmp_path / "trim.txt", time, columns)
    failed(post("trim", folder=tmp_path), "300 ns early")

    time, columns = sample(trim_lines(EVENTS, 8.91 * US, [20 * NS] * 5, final_code=23), 14 * US, 10 * NS)
    write_waves(tmp_path / "trim.txt", time, columns)
    failed(post("trim", folder=tmp_path), "the code is 22 just after done but 23")

    time, columns = sample(trim_lines(EVENTS, 8.91 * US, [20 * NS] * 5), 14 * US, 10 * NS)
    del columns["seen"]
    write_waves(tmp_path / "trim.txt", time, columns)
    failed(post("trim", folder=tmp_path), "no column seen")


# function

def function_fires(late=False, end=10 * US):
    fires = {}
    for pixel in range(8):
        first = (4.3 if late and pixel == 7 else 0.2 + 0.05 * pixel) * US
        fires[pixel] = list(np.arange(first, end, 0.5 * (pixel + 1) * US))
    return fires


@pytest.mark.parametrize("currents, late, broken, ok", [
    (CURRENTS, False, (), 8),
    ("20n,17.5n,7.5n,12.5n,10n,15n,5n,2.5n", False, (), 4),
    ("20,17.5,15,12.5,10,7.5,2.5,2.5", False, (), 8),
    (CURRENTS, True, (), 7),
    (CURRENTS, False, (4,), 7),
])
def test_function(tmp_path, currents, late, broken, ok):
    lines = arbitrate(function_fires(late), broken)
    lines["vdd"] = [(0.0, VDD)]
    time, columns = sample(lines, 10 * US, 10 * NS)
    write_waves(tmp_path / "function.txt", time, columns)
    values = figures(post("function", "--currents", currents, folder=tmp_path))
    intervals = {f"interval{pixel}_us": 0.5 * (pixel + 1) for pixel in range(8) if pixel not in broken}
    assert values == pytest.approx({"pixels_ok": ok, **intervals}, rel=1e-6)


def test_function_needs_eight_currents(tmp_path):
    failed(post("function", "--currents", "1,2,3", folder=tmp_path), "3 currents")
    failed(post("function", "--currents", CURRENTS, folder=tmp_path), "cannot be read")


# mismatch

MISMATCH = [4.2, 3.9, 4.1, 4.0, 3.95, 4.05, 3.98, 4.02]


def mismatch_lines(silent=None, broken=()):
    fires = {pixel: [1 * US + interval * US] for pixel, interval in enumerate(MISMATCH) if pixel != silent}
    fires[0] = [0.3 * US, 0.6 * US] + fires.get(0, [])
    lines = arbitrate(fires, broken)
    lines["vdd"] = [(0.0, VDD)]
    lines["reset"] = logic(True, [(0.1 * US, False), (0.9 * US, True), (1.0 * US, False)])
    lines.update(code_lines([(0.4 * US, 16), (0.7 * US, 13), (6 * US, 15)]))
    return lines


def test_mismatch(tmp_path):
    time, columns = sample(mismatch_lines(), 7 * US, 10 * NS)
    write_waves(tmp_path / "mismatch.txt", time, columns)
    values = figures(post("mismatch", folder=tmp_path))
    assert values == pytest.approx({"interval_ratio": 1.05, "interval_us": 4.2, "handshake_ok": 1, "code": 13}, rel=1e-6)


@pytest.mark.parametrize("silent, broken, expected", [
    (5, (), {"interval_us": 4.2, "handshake_ok": 0, "code": 13}),
    (0, (), {"handshake_ok": 0, "code": 13}),
    (None, (3,), {"interval_ratio": 1.05, "interval_us": 4.2, "handshake_ok": 0, "code": 13}),
])
def test_mismatch_prints_a_failed_handshake(tmp_path, silent, broken, expected):
    time, columns = sample(mismatch_lines(silent, broken), 7 * US, 10 * NS)
    write_waves(tmp_path / "mismatch.txt", time, columns)
    assert figures(post("mismatch", folder=tmp_path)) == pytest.approx(expected, rel=1e-6)


def test_mismatch_fails_on_bad_input(tmp_path):
    time, columns = sample(mismatch_lines(), 7 * US, 10 * NS)
    columns["reset"] = np.full(time.shape, VDD)
    path = write_waves(tmp_path / "other.txt", time, columns)
    failed(post("mismatch", "--file", str(path)), "reset never falls")

    text = path.read_text().splitlines()
    text[40] = text[40][:30]
    path.write_text("\n".join(text) + "\n")
    failed(post("mismatch", "--file", str(path)), "other.txt:41:")
    failed(post("mismatch"), "SIGNOFF_DIR is not set")



# join

JOIN_REQUEST = 50 * NS
JOIN_DELAY = 0.75 * NS


def join_lines(second, second_waits=False, first_lead=0.5 * NS, withdraw_late=False):
    """Ports of one join run: pixel 0 pulls row_req_n down and row_ack rises JOIN_DELAY later.
    Pixel 1's request falls second after row_req_n, in that acknowledge or in the next one."""
    rise = JOIN_REQUEST + JOIN_DELAY
    first = [(rise - first_lead, False), (rise + 15 * NS, True)]
    line = [(JOIN_REQUEST, False), (rise + 16 * NS, True)]
    acknowledge = [(rise, True), (rise + 18 * NS, False)]
    if second_waits:
        again = rise + 20 * NS
        line += [(again, False), (again + JOIN_DELAY + 16 * NS, True)]
        acknowledge += [(again + JOIN_DELAY, True), (again + JOIN_DELAY + 18 * NS, False)]
        other = [(again - 0.1 * NS, False), (again + JOIN_DELAY + 15 * NS, True)]
    else:
        withdrawal = rise + (19 * NS if withdraw_late else 14 * NS)
        other = [(JOIN_REQUEST + second, False), (withdrawal, True)]
    return {"vdd": [(0.0, VDD)], "reset": logic(True, [(10 * NS, False)], edge=0.2 * NS),
            "row_req_n": logic(True, line, edge=0.2 * NS), "row_ack": logic(False, acknowledge, edge=0.2 * NS),
            "col_req_n0": logic(True, first, edge=0.2 * NS), "col_req_n1": logic(True, other, edge=0.2 * NS)}


def join_runs(folder, runs):
    for index, lines in enumerate(runs, 1):
        time, columns = sample(lines, 120 * NS, 0.5 * NS)
        write_waves(folder / f"join_{index}.txt", time, columns)


def test_join(tmp_path):
    # Pixel 1 joins with a lead of 0.35 ns at the latest, or waits for the next acknowledge.
    runs = [join_lines(0.4 * NS - step * 0.01 * NS) for step in range(5)]
    runs += [join_lines(0, second_waits=True) for _ in range(5)]
    join_runs(tmp_path, runs)
    values = figures(post("join", folder=tmp_path))
    assert values == pytest.approx({"late_handshakes": 0, "ack_margin_ns": 0.35, "t_ra_ns": 0.75}, abs=1e-6)


@pytest.mark.parametrize("late_run", [0, 9])
def test_join_counts_a_late_request_in_either_order(tmp_path, late_run):
    # One run has pixel 1's request 0.1 ns after row_ack, another pixel 0 with a lead of 0.05 ns.
    runs = [join_lines(0.2 * NS) for _ in range(10)]
    runs[late_run] = join_lines(JOIN_DELAY + 0.1 * NS)
    runs[9 - late_run] = join_lines(0.2 * NS, first_lead=0.05 * NS)
    join_runs(tmp_path, runs)
    values = figures(post("join", folder=tmp_path))
    assert values == pytest.approx({"late_handshakes": 1, "ack_margin_ns": -0.1, "t_ra_ns": 0.75}, abs=1e-6)


def test_join_counts_a_request_withdrawn_outside_an_acknowledge(tmp_path):
    runs = [join_lines(0.2 * NS) for _ in range(9)] + [join_lines(0.2 * NS, withdraw_late=True)]
    join_runs(tmp_path, runs)
    values = figures(post("join", folder=tmp_path))
    assert values["late_handshakes"] == 1


def test_join_fails_on_bad_input(tmp_path):
    join_runs(tmp_path, [join_lines(0.2 * NS) for _ in range(9)])
    failed(post("join", folder=tmp_path), "9 runs of join_*.txt, at least 10")

    join_runs(tmp_path, [join_lines(0.2 * NS) for _ in range(10)])
    path = tmp_path / "join_4.txt"
    text = path.read_text().splitlines()
    text[30] = text[30][:25]
    path.write_text("\n".join(text) + "\n")
    failed(post("join", folder=tmp_path), "join_4.txt:31:")

    join_runs(tmp_path, [join_lines(0.2 * NS) for _ in range(10)])
    time, columns = sample(join_lines(0.2 * NS), 120 * NS, 0.5 * NS)
    columns["row_ack"] = np.zeros(time.shape)
    write_waves(tmp_path / "join_7.txt", time, columns)
    failed(post("join", folder=tmp_path), "join_7.txt: row_ack never rises")

    time, columns = sample(join_lines(0.2 * NS), 120 * NS, 0.5 * NS)
    del columns["col_req_n1"]
    write_waves(tmp_path / "join_7.txt", time, columns)
    failed(post("join", folder=tmp_path), "no column col_req_n1")
    failed(post("join"), "SIGNOFF_DIR is not set")


# stall

STALL_RELEASE = 100 * NS


def stall_lines(stalls, openings=None):
    """join_g and fire_b of events that each fire some time after join_g drops 120 mV below vdd.

    A dip of join_g and a fall of fire_b before the release stand for the supply ramp."""
    starts = [STALL_RELEASE + 1 * US * (index + 1) for index in range(len(stalls))]
    openings = starts if openings is None else openings
    join_g = [(0.0, VDD), (30 * NS, VDD), (40 * NS, 0.0), (60 * NS, 0.0), (70 * NS, VDD)]
    fire_b = [(0.0, VDD), (49.5 * NS, VDD), (50.5 * NS, 0.0), (69.5 * NS, 0.0), (70.5 * NS, VDD)]
    for start, opening, stall in zip(starts, openings, stalls):
        event = start + stall
        if opening is None:
            join_g += [(event + 1 * NS, VDD)]
        else:
            join_g += [(opening - 0.5 * NS, VDD), (opening + 0.5 * NS, VDD - 0.24), (event - 1 * NS, VDD - 0.3),
                       (event + 1 * NS, 0.0), (event + 40 * NS, 0.0), (event + 41 * NS, VDD)]
        fire_b += [(event - 0.5 * NS, VDD), (event + 0.5 * NS, 0.0), (event + 30 * NS, 0.0), (event + 31 * NS, VDD)]
    reset = logic(True, [(STALL_RELEASE, False)])
    return {"vdd": [(0.0, VDD)], "reset": reset, "join_g": join_g, "fire_b": fire_b}


@pytest.mark.parametrize("stalls", [(300 * NS, 100 * NS, 200 * NS), (100 * NS, 200 * NS, 300 * NS)])
def test_stall(tmp_path, stalls):
    time, columns = sample(stall_lines(stalls), 4 * US, 1 * NS)
    write_waves(tmp_path / "stall.txt", time, columns)
    values = figures(post("stall", folder=tmp_path))
    assert values == pytest.approx({"stall_max_ns": 300, "stall_mean_ns": 200, "events": 3}, rel=1e-6)


def test_stall_fails_on_an_event_without_an_opening(tmp_path):
    time, columns = sample(stall_lines((300 * NS, 100 * NS), openings=(1.1 * US, None)), 3 * US, 1 * NS)
    write_waves(tmp_path / "stall.txt", time, columns)
    failed(post("stall", folder=tmp_path), "join_g has not fallen 120 mV below vdd")


def test_stall_fails_on_bad_input(tmp_path):
    time, columns = sample(stall_lines((300 * NS,)), 2 * US, 1 * NS)
    columns["fire_b"] = np.full(time.shape, VDD)
    write_waves(tmp_path / "stall.txt", time, columns)
    failed(post("stall", folder=tmp_path), "fire_b never falls")

    del columns["join_g"]
    columns["fire_b"] = np.interp(time, *zip(*stall_lines((300 * NS,))["fire_b"]))
    write_waves(tmp_path / "stall.txt", time, columns)
    failed(post("stall", folder=tmp_path), "no column join_g")


# Real ngspice output

def spice_deck(name, lines, filters, stop, step, digits):
    text = [f"{name} waveforms for the post tests"]
    for signal, corners in lines.items():
        source = f"{signal}_source" if signal in filters else signal
        points = [f"{instant:.9e} {value:.6e}" for instant, value in corners]
        text.append(f"v_{signal} {source} 0 pwl(")
        text += ["+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
        text.append("+ )")
        if signal in filters:
            resistance, capacitance = filters[signal]
            text += [f"r_{signal} {source} {signal} {resistance}", f"c_{signal} {signal} 0 {capacitance}"]
    text += [".control", "set wr_singlescale", "set wr_vecnames"]
    if digits:
        text.append(f"set numdgt={digits}")
    text += [f"tran {step} {stop} 0 {step}", f"wrdata {name}.txt " + " ".join(f"v({signal})" for signal in lines),
             ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(folder, name, lines, filters, stop, step, digits=15):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(spice_deck(name, lines, filters, stop, step, digits))
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_real_rise(tmp_path):
    lines = rise_lines(0.55)
    lines["fire"] = lines["fire"][:-4] + [(500 * NS, 0.0), (500.01 * NS, VDD)]
    simulate(tmp_path, "rise", lines, {"fire": ("1k", "1p")}, "600n", "0.02n")
    values = figures(post("rise", folder=tmp_path))

    # An RC edge of 1 ns reaches 1 - exp(-(5 + ln 2)) of its step by the end of the 5 ns window.
    swing = 1 - math.exp(-(5 + math.log(2)))
    rise = math.log((1 - 0.1 * swing) / (1 - 0.9 * swing))
    assert values["rise_ns"] == pytest.approx(rise, rel=5e-3)
    assert values["swing_v"] == pytest.approx(VDD * swing, rel=2e-3)
    assert values["node_at_switch_v"] == pytest.approx(0.2 + 0.35 * (500 + math.log(2) - 100) / 405, rel=1e-3)


def test_real_reset(tmp_path):
    lines = {"vdd": [(0.0, VDD)], "vreset": [(0.0, 0.2), (ALL[1] + 20 * NS, 0.2), (ALL[1] + 40 * NS, 0.203),
                                               (ALL[1] + 60 * NS, 0.2)]}
    lines["row_ack"] = logic(False, [(ONE[0], True), (ONE[1], False), (ALL[0], True), (ALL[1], False)], edge=0.1 * NS)
    slope = 1e6
    for pixel in range(8):
        offset = -0.8e-3 if pixel == 5 else 0.5e-3
        corners, start, base = [(0.0, 0.2)], 0.0, 0.2
        for acknowledge, opening in [ONE, ALL] if pixel == 0 else [ALL]:
            corners += [(acknowledge, base + slope * (acknowledge - start)), (acknowledge + 0.01 * NS, 0.2 + offset),
                        (opening, 0.2 + offset)]
            start, base = opening, 0.2 + offset
        corners.append((800 * NS, base + slope * (800 * NS - start)))
        lines[f"node{pixel}"] = corners
    filters = {f"node{pixel}": ("1.5k" if pixel == 5 else "1k", "1p") for pixel in range(8)}
    simulate(tmp_path, "reset", lines, filters, "800n", "0.05n")
    values = figures(post("reset", "--one", "100n", "--all", "400n", folder=tmp_path))

    swing = 1e-3 * values["swing_mv"]
    assert swing == pytest.approx(0.2 - 1 * NS * slope, rel=1e-3)
    assert values["settle_ns"] == pytest.approx(settle_expected(swing, 1 * NS, 0.5e-3) / NS, rel=1e-2)
    assert values["error_open_mv"] == pytest.approx(0.5, rel=1e-2)
    swing = (ALL[0] - 0.0) * slope - 1.5 * NS * slope
    assert values["settle_all_ns"] == pytest.approx(settle_expected(swing, 1.5 * NS, -0.8e-3) / NS, rel=1e-2)
    assert values["error_all_open_mv"] == pytest.approx(-0.8, rel=1e-2)
    assert values["bump_all_mv"] == pytest.approx(3.0, rel=1e-2)


def test_real_trim(tmp_path):
    lines = trim_lines(EVENTS, 8.91 * US, [20 * NS] * 5)
    simulate(tmp_path, "trim", lines, {}, "14u", "1n")
    values = figures(post("trim", folder=tmp_path))
    assert values == pytest.approx({"interval_us": 4.05, "code": 22, "events_missed": 0, "events_counted": 3}, rel=1e-4)


def test_real_function(tmp_path):
    lines = arbitrate(function_fires(late=True))
    lines["vdd"] = [(0.0, VDD)]
    filters = {signal: ("200", "1p") for signal in lines}
    simulate(tmp_path, "function", lines, filters, "10u", "1n")
    values = figures(post("function", "--currents", CURRENTS, folder=tmp_path))
    intervals = {f"interval{pixel}_us": 0.5 * (pixel + 1) for pixel in range(8)}
    assert values == pytest.approx({"pixels_ok": 7, **intervals}, rel=1e-4)


def test_real_mismatch(tmp_path):
    simulate(tmp_path, "mismatch", mismatch_lines(silent=6), {}, "7u", "1n")
    values = figures(post("mismatch", folder=tmp_path))
    assert values == pytest.approx({"interval_us": 4.2, "handshake_ok": 0, "code": 13}, rel=1e-4)


def test_real_output_at_default_precision_fails(tmp_path):
    # An edge of 10 fs late in a long run gives steps that the default 9 digits cannot tell apart.
    lines = {"vdd": [(0.0, VDD)], "reset": [(0.0, VDD), (30 * US, VDD), (30.00000001 * US, 0.0)]}
    simulate(tmp_path, "mismatch", lines, {"reset": ("1k", "1p")}, "60u", "1n", digits=None)
    failed(post("mismatch", folder=tmp_path), "numdgt")


def test_real_stall(tmp_path):
    lines = stall_lines((300 * NS, 100 * NS))
    simulate(tmp_path, "stall", lines, {"fire_b": ("1k", "0.1p")}, "3u", "1n")
    values = figures(post("stall", folder=tmp_path))

    # The RC filter of 0.1 ns delays fire_b's half-vdd crossing by about 0.07 ns.
    assert values["stall_max_ns"] == pytest.approx(300, abs=0.2)
    assert values["stall_mean_ns"] == pytest.approx(200, abs=0.2)
    assert values["events"] == 2
