import numpy as np
import pytest

from test_post import failed, figures, post
from test_post import logic as post_logic

VDD = 1.2
NS = 1e-9
EDGE = 0.2 * NS
END = 1200 * NS

# Pixel that fires first, then the one that fires inside its acknowledge
EVENT = 1000 * NS
LEADER = {"event": EVENT, "request": EVENT + 0.3 * NS, "acknowledge": EVENT + 0.8 * NS,
          "withdrawal": EVENT + 18 * NS, "drop": EVENT + 22 * NS}
FOLLOWER = {"event": EVENT + 10 * NS, "request": EVENT + 25 * NS, "acknowledge": EVENT + 25.6 * NS,
            "withdrawal": EVENT + 41 * NS, "drop": EVENT + 45 * NS}


# Waveforms

def logic(initial, changes):
    return post_logic(initial, changes, edge=EDGE)


def pixel_lines(handshakes):
    """fire and col_req_n of one pixel, armed at 50 ns with a glitch before the reset release."""
    fire = [(50 * NS, True), (60 * NS, False), (80 * NS, True)]
    request = []
    for shake in handshakes:
        fire.append((shake["event"], False))
        if shake.get("acknowledge") is not None:
            fire.append((shake["acknowledge"] + 0.7 * NS, True))
        if shake.get("request") is not None:
            request.append((shake["request"], False))
        if shake.get("withdrawal") is not None:
            request.append((shake["withdrawal"], True))
    return logic(False, fire), logic(True, request)


def write(folder, leader=0, first=(LEADER,), second=(FOLLOWER,), acknowledges=None, name="overlap.txt"):
    lines = {"vdd": [(0.0, VDD)], "reset": logic(True, [(100 * NS, False)])}
    follower = 1 - leader
    pixels = {leader: first, follower: second}
    for pixel in (0, 1):
        lines[f"fire{pixel}"], lines[f"col_req_n{pixel}"] = pixel_lines(pixels[pixel])
    if acknowledges is None:
        acknowledges = [(shake["acknowledge"], shake["drop"]) for shake in (*first, *second) if shake.get("acknowledge")]
    changes = [(rise, True) for rise, _ in acknowledges] + [(fall, False) for _, fall in acknowledges if fall]
    lines["row_ack"] = logic(False, changes)

    corners = [instant for line in lines.values() for instant, _ in line]
    time = np.unique(np.round(np.concatenate([np.arange(0, END, 5 * NS), np.clip(corners, 0, END), [END]]), 13))
    names = ["time"] + [f"v({name})" for name in lines]
    data = np.column_stack([time] + [np.interp(time, *zip(*line)) for line in lines.values()])
    path = folder / name
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + " \n")
        np.savetxt(stream, data, fmt=" %.15e", delimiter=" ")
    return path


def overlap(*arguments, folder=None):
    return post("overlap", *arguments, folder=folder)


def moved(shake, **changes):
    return {**shake, **{name: None if value is None else EVENT + value * NS for name, value in changes.items()}}


# Figures

@pytest.mark.parametrize("leader", [0, 1])
def test_second_event_inside_the_acknowledge(tmp_path, leader):
    write(tmp_path, leader)
    values = figures(overlap(folder=tmp_path))
    assert values == pytest.approx({"fired_inside_ack": 1, "handshakes_missing": 0, "ack_fall_to_request_ns": 3.0},
                                   rel=1e-6)


@pytest.mark.parametrize("leader", [0, 1])
@pytest.mark.parametrize("event", [0.5, 23])
def test_second_event_outside_the_acknowledge(tmp_path, leader, event):
    # Once between the first event and row_ack rising, once just after row_ack has fallen
    write(tmp_path, leader, second=(moved(FOLLOWER, event=event),))
    assert figures(overlap(folder=tmp_path)) == {"fired_inside_ack": 0, "handshakes_missing": 0}


@pytest.mark.parametrize("leader", [0, 1])
def test_request_inside_the_acknowledge_gives_a_negative_delay(tmp_path, leader):
    early = moved(FOLLOWER, request=17)
    write(tmp_path, leader, second=(early,))
    values = figures(overlap(folder=tmp_path))
    assert values == pytest.approx({"fired_inside_ack": 1, "handshakes_missing": 0, "ack_fall_to_request_ns": -5.0},
                                   rel=1e-6)


@pytest.mark.parametrize("leader", [0, 1])
def test_handshakes_missing(tmp_path, leader):
    # A second event that never requests
    silent = {"event": FOLLOWER["event"]}
    write(tmp_path, leader, second=(silent,))
    assert figures(overlap(folder=tmp_path)) == {"fired_inside_ack": 1, "handshakes_missing": 1}

    # A withdrawal before the acknowledge
    hasty = moved(FOLLOWER, withdrawal=25.3)
    write(tmp_path, leader, second=(hasty,))
    assert figures(overlap(folder=tmp_path))["handshakes_missing"] == 1

    # An acknowledge that falls before the withdrawal
    write(tmp_path, leader, acknowledges=[(LEADER["acknowledge"], LEADER["drop"]),
                                          (FOLLOWER["acknowledge"], FOLLOWER["withdrawal"] - 2 * NS)])
    assert figures(overlap(folder=tmp_path))["handshakes_missing"] == 1

    # A row that stays acknowledged: the second pixel requests into it and nothing completes
    stuck = moved(FOLLOWER, request=17, acknowledge=None)
    write(tmp_path, leader, second=(stuck,), acknowledges=[(LEADER["acknowledge"], None)])
    assert figures(overlap(folder=tmp_path)) == {"fired_inside_ack": 1, "handshakes_missing": 2}


def test_request_ahead_of_the_generator_output(tmp_path):
    # The request trails the output by only 0.25 ns at fast in the row, so one that leads it still counts.
    write(tmp_path, 0, first=(moved(LEADER, request=-0.1),))
    values = figures(overlap(folder=tmp_path))
    assert values == pytest.approx({"fired_inside_ack": 1, "handshakes_missing": 0, "ack_fall_to_request_ns": 3.0},
                                   rel=1e-6)


def test_every_event_after_the_release_counts(tmp_path):
    again = moved(LEADER, event=100, request=100.3, acknowledge=100.8, withdrawal=118, drop=122)
    cut = moved(LEADER, event=180, request=180.3, acknowledge=180.8, withdrawal=None, drop=None)
    write(tmp_path, 0, first=(LEADER, again))
    assert figures(overlap(folder=tmp_path))["handshakes_missing"] == 0
    write(tmp_path, 0, first=(LEADER, again, cut), acknowledges=[(LEADER["acknowledge"], LEADER["drop"]),
                                                                  (FOLLOWER["acknowledge"], FOLLOWER["drop"]),
                                                                  (again["acknowledge"], again["drop"]),
                                                                  (cut["acknowledge"], None)])
    assert figures(overlap(folder=tmp_path))["handshakes_missing"] == 1


# Bad input

def test_missing_or_garbled_input_fails(tmp_path):
    failed(overlap(), "SIGNOFF_DIR is not set")
    failed(overlap(folder=tmp_path), "cannot be read")

    path = write(tmp_path, name="other.txt")
    text = path.read_text().splitlines()
    text[30] = text[30][:40]
    path.write_text("\n".join(text) + "\n")
    failed(overlap("--file", str(path)), "other.txt:31:")

    path = write(tmp_path)
    text = path.read_text().replace("v(fire1)", "v(fire2)")
    path.write_text(text)
    failed(overlap(folder=tmp_path), "no column fire1")


def test_reset_that_never_falls_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(reset)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{VDD:.15e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    failed(overlap(folder=tmp_path), "reset never falls")
