#!/usr/bin/env python3
"""Figures of the ODER benches from the waveforms that their decks write."""

import argparse
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import (WaveError, crossings, falling, first_after, last_before, read,  # noqa: E402
                   rise_time, rising, settling_time, value_at)

PIXELS = 8
CODE_BITS = 5

# Definitions of the figures
LOGIC_THRESHOLD = 0.5
RISE_LOW = 0.1
RISE_HIGH = 0.9
EDGE_BEFORE = 20e-9
EDGE_AFTER = 5e-9
MIN_EDGE_SWING = 0.5
SETTLE_BAND = 0.01
MIN_SWING = 50e-3
ERROR_DELAY = 10e-9
BUMP_REFERENCE = 5e-9
BUMP_AFTER_OPEN = 200e-9
EVENT_BEFORE_DONE = 200e-9
AFTER_DONE = 50e-9
COMPLETION_SHARE = 0.8
DISCONNECT_DROP = 0.12

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

Handshake = namedtuple("Handshake", "request acknowledge withdrawal drop")


class MeasureError(Exception):
    pass


def need(value, message):
    if value is None:
        raise MeasureError(message)
    return value


class Logic:
    """Digital view of the waves, every threshold a share of v(vdd) at the same instant."""

    def __init__(self, waves):
        self.waves = waves
        self.time = waves.time
        self.threshold = LOGIC_THRESHOLD * waves["vdd"]

    def rising(self, name):
        return rising(self.time, self.waves[name], self.threshold)

    def falling(self, name):
        return falling(self.time, self.waves[name], self.threshold)

    def changes(self, name):
        return crossings(self.time, self.waves[name], self.threshold)[0]

    def high(self, name, instant):
        return self.waves.at(name, instant) > LOGIC_THRESHOLD * self.waves.at("vdd", instant)

    def code(self, instant):
        return sum(1 << bit for bit in range(CODE_BITS) if self.high(f"code{bit}", instant))


class PixelEdges:
    """Edges of the four-phase handshakes between one pixel and the row."""

    def __init__(self, logic, pixel):
        self.requests = logic.falling(f"col_req_n{pixel}")
        self.withdrawals = logic.rising(f"col_req_n{pixel}")
        self.acknowledges = logic.rising("row_ack")
        self.drops = logic.falling("row_ack")

    def handshake_after(self, moment):
        """The first request after moment and its phases, None from the first one missing; None without a request."""
        request = first_after(self.requests, moment)
        if request is None:
            return None
        acknowledge = first_after(self.acknowledges, request)
        withdrawal = first_after(self.withdrawals, request)
        if acknowledge is None or withdrawal is None or withdrawal < acknowledge:
            return Handshake(request, acknowledge, None, None)
        drop = first_after(self.drops, acknowledge)
        if drop is not None and drop < withdrawal:
            drop = None
        return Handshake(request, acknowledge, withdrawal, drop)


def handshakes(logic, pixel, start):
    """Four-phase handshakes of one pixel after start, up to the first one that does not complete."""
    edges = PixelEdges(logic, pixel)
    found = []
    shake = edges.handshake_after(start)
    while shake is not None:
        found.append(shake)
        if shake.drop is None:
            break
        shake = edges.handshake_after(shake.drop)
    return found


# Benches

def measure_rise(waves, options):
    logic = Logic(waves)
    release = need(last_before(logic.falling("reset"), math.inf), "reset never falls")
    switch = need(first_after(logic.rising("fire"), release),
                  f"fire never rises after the reset release at {release:.6g} s")

    # The output does not swing rail to rail, so 10 and 90% are taken of its own swing, from its
    # level before the event to its highest level just after it.
    base = waves.at("fire", switch - EDGE_BEFORE)
    after = (waves.time >= switch) & (waves.time <= switch + EDGE_AFTER)
    peak = float(np.max(waves["fire"][after]))
    swing = peak - base
    if swing < MIN_EDGE_SWING * waves.at("vdd", switch):
        raise MeasureError(f"the edge at {switch:.6g} s swings {swing:.4g} V, less than half of vdd")
    rise = rise_time(waves.time, waves["fire"], base + RISE_LOW * swing, base + RISE_HIGH * swing, switch)

    node = waves.at("node", switch)
    level = waves.at("vreset", switch)
    if node <= level:
        raise MeasureError(f"node is at {node:.4g} V, not above vreset at {level:.4g} V, when fire switches "
                           f"at {switch:.6g} s, so the generator did not switch on the ramp")
    return [("rise_ns", rise * 1e9), ("node_at_switch_v", node), ("swing_v", swing)]


def reset_window(logic, start):
    acknowledge = need(first_after(logic.rising("row_ack"), start), f"row_ack never rises after {start:.6g} s")
    opening = need(first_after(logic.falling("row_ack"), acknowledge),
                   f"row_ack never falls after its rise at {acknowledge:.6g} s")
    return acknowledge, opening


def settle_pixel(waves, pixel, acknowledge, opening):
    error = waves[f"node{pixel}"] - waves["vreset"]
    swing = value_at(waves.time, error, acknowledge)
    if swing < MIN_SWING:
        raise MeasureError(f"node{pixel} is {swing * 1e3:.4g} mV above vreset at acknowledge "
                           f"({acknowledge:.6g} s), less than {MIN_SWING * 1e3:.0f} mV")
    try:
        settle = settling_time(waves.time, error, 0.0, SETTLE_BAND * swing, acknowledge, opening)
    except WaveError as problem:
        raise MeasureError(f"node{pixel} does not settle before row_ack falls: {problem}") from None
    return error, swing, settle


def measure_reset(waves, options):
    if options.one is None and options.all is None:
        raise MeasureError("give the start of the one-pixel case (--one), of the eight-pixel case (--all) or both")
    logic = Logic(waves)
    time = waves.time
    figures = []

    # One pixel
    if options.one is not None:
        acknowledge, opening = reset_window(logic, options.one)
        error, swing, settle = settle_pixel(waves, options.pixel, acknowledge, opening)
        figures += [
            ("settle_ns", settle * 1e9),
            ("error_10ns_mv", value_at(time, error, acknowledge + ERROR_DELAY) * 1e3),
            ("error_open_mv", value_at(time, error, opening) * 1e3),
            ("swing_mv", swing * 1e3),
        ]

    # Eight together
    if options.all is not None:
        acknowledge, opening = reset_window(logic, options.all)
        settles = []
        errors = []
        unsettled = 0
        for pixel in range(PIXELS):
            # A pixel still outside the band when row_ack falls is counted, not fatal: the
            # eight-together case is recorded as crosstalk, and its error at opening says how far.
            try:
                error, _, settle = settle_pixel(waves, pixel, acknowledge, opening)
                settles.append(settle)
            except MeasureError as problem:
                if "does not settle" not in str(problem):
                    raise
                error = waves[f"node{pixel}"] - waves["vreset"]
                unsettled += 1
            errors.append(value_at(time, error, opening))

        vreset = waves["vreset"]
        reference = value_at(time, vreset, acknowledge - BUMP_REFERENCE)
        end = opening + BUMP_AFTER_OPEN
        inside = vreset[(time > acknowledge) & (time < end)]
        edges = [value_at(time, vreset, acknowledge), value_at(time, vreset, end)]
        bump = np.abs(np.concatenate([edges, inside]) - reference).max()
        if not unsettled:
            figures.append(("settle_all_ns", max(settles) * 1e9))
        figures += [
            ("unsettled_all", unsettled),
            ("error_all_open_mv", max(errors, key=abs) * 1e3),
            ("bump_all_mv", bump * 1e3),
        ]
    return figures


def measure_trim(waves, options):
    logic = Logic(waves)
    start = need(first_after(logic.rising("start"), -math.inf), "start never rises")
    done = need(first_after(logic.rising("done"), -math.inf), "done never rises")
    if done <= start:
        raise MeasureError(f"done rises at {done:.6g} s, before start at {start:.6g} s")

    code = logic.code(waves.time[-1])
    held = logic.code(done + AFTER_DONE)
    if code != held:
        raise MeasureError(f"the code is {held} just after done but {code} at the end of the run")

    events = logic.falling("col_req_n0")
    if np.count_nonzero(events > start) < 2:
        raise MeasureError(f"fewer than two events of col_req_n0 after start at {start:.6g} s")
    previous = need(last_before(events, done), f"no event of col_req_n0 up to done at {done:.6g} s")
    if done - previous > EVENT_BEFORE_DONE:
        raise MeasureError(f"the last event before done is {(done - previous) * 1e9:.4g} ns early, "
                           f"more than {EVENT_BEFORE_DONE * 1e9:.0f} ns")
    following = need(first_after(events, done), f"no event of col_req_n0 after done at {done:.6g} s")

    counted = np.count_nonzero((events > start) & (events <= done))
    changes = logic.changes("seen")
    seen = np.count_nonzero((changes > start) & (changes <= done + AFTER_DONE))
    return [
        ("interval_us", (following - previous) * 1e6),
        ("code", code),
        ("events_missed", abs(int(counted) - int(seen))),
        ("events_counted", int(counted)),
    ]


def measure_function(waves, options):
    currents = options.currents
    logic = Logic(waves)
    limit = COMPLETION_SHARE * waves.time[-1]

    intervals = {}
    candidates = {}
    for pixel in range(PIXELS):
        found = handshakes(logic, pixel, -math.inf)
        if len(found) >= 2:
            intervals[pixel] = found[1].request - found[0].request
            if found[1].drop is not None and found[1].drop < limit:
                candidates[pixel] = intervals[pixel]

    def ordered(pixel, other):
        if currents[other] < currents[pixel]:
            return candidates[pixel] < candidates[other]
        if currents[other] > currents[pixel]:
            return candidates[pixel] > candidates[other]
        return True

    passed = [pixel for pixel in candidates if all(ordered(pixel, other) for other in candidates)]
    figures = [("pixels_ok", len(passed))]
    figures += [(f"interval{pixel}_us", intervals[pixel] * 1e6) for pixel in sorted(intervals)]
    return figures


def measure_mismatch(waves, options):
    logic = Logic(waves)
    release = need(last_before(logic.falling("reset"), math.inf), "reset never falls")

    intervals = {}
    completed = 0
    for pixel in range(PIXELS):
        found = handshakes(logic, pixel, release)
        if found:
            intervals[pixel] = found[0].request - release
            if found[0].drop is not None:
                completed += 1

    # A pixel that fails still gives a sample, so handshake_ok prints 0 and the run succeeds.
    figures = []
    if len(intervals) == PIXELS:
        others = np.mean([intervals[pixel] for pixel in range(1, PIXELS)])
        figures.append(("interval_ratio", intervals[0] / others))
    if 0 in intervals:
        figures.append(("interval_us", intervals[0] * 1e6))
    figures.append(("handshake_ok", int(completed == PIXELS)))
    figures.append(("code", logic.code(release)))
    return figures


# stall: the disconnect opening to the output's fall

def measure_stall(waves, options):
    logic = Logic(waves)
    release = need(last_before(logic.falling("reset"), math.inf), "reset never falls")
    events = logic.falling("fire_b")
    events = events[events > release]
    if not events.size:
        raise MeasureError(f"fire_b never falls after the reset release at {release:.6g} s")

    # join_g idles at vdd, and each event is timed from the point where it has fallen this far below
    openings = falling(waves.time, waves["join_g"] - waves["vdd"], -DISCONNECT_DROP)
    stalls = []
    start = release
    for event in events:
        opening = last_before(openings, event)
        if opening is None or opening <= start:
            raise MeasureError(f"fire_b falls at {event:.6g} s, but join_g has not fallen "
                               f"{DISCONNECT_DROP * 1e3:.0f} mV below vdd since {start:.6g} s")
        stalls.append(event - opening)
        start = event
    return [("stall_max_ns", max(stalls) * 1e9), ("stall_mean_ns", float(np.mean(stalls)) * 1e9),
            ("events", len(stalls))]


# overlap: a second pixel fires inside the first pixel's acknowledge

OVERLAP_PIXELS = (0, 1)
Overlap = namedtuple("Overlap", "event request acknowledge withdrawal drop")
NO_HANDSHAKE = Handshake(None, None, None, None)


def overlap_handshakes(logic, pixel, release):
    """One handshake for each event of the pixel after release, with None from the first phase that is missing."""
    events = logic.falling(f"fire{pixel}")
    arms = logic.rising(f"fire{pixel}")
    edges = PixelEdges(logic, pixel)

    # The request trails the generator's output by only 0.25 ns at fast, so it is looked for from
    # the moment that the generator was last armed rather than from the event itself.
    found = []
    for event in events[events > release]:
        armed = last_before(arms, event)
        shake = edges.handshake_after(-math.inf if armed is None else armed)
        found.append(Overlap(event, *(shake or NO_HANDSHAKE)))
    return found


def measure_overlap(waves, options):
    logic = Logic(waves)

    # Edges during the supply ramp are not events, so only those after the global reset count.
    release = need(last_before(logic.falling("reset"), math.inf), "reset never falls")
    every = {pixel: overlap_handshakes(logic, pixel, release) for pixel in OVERLAP_PIXELS}
    missing = sum(shake.drop is None for found in every.values() for shake in found)

    # The pixel whose first event comes first is the one acknowledged, whichever it is.
    # An acknowledge that never falls still counts as one that the second event fell inside.
    fired = [pixel for pixel in OVERLAP_PIXELS if every[pixel]]
    inside = 0
    delay = None
    if len(fired) == 2:
        first, second = sorted(fired, key=lambda pixel: every[pixel][0].event)
        rise = every[first][0].acknowledge
        follower = every[second][0]
        if rise is not None and follower.event > rise:
            fall = first_after(logic.falling("row_ack"), rise)
            if fall is None or follower.event < fall:
                inside = 1
            if inside and fall is not None and follower.request is not None:
                delay = follower.request - fall

    figures = [("fired_inside_ack", inside), ("handshakes_missing", missing)]
    if delay is not None:
        figures.append(("ack_fall_to_request_ns", delay * 1e9))
    return figures


# join: two pixels fired delta apart near the row line's fall, one wave file a run

JOIN_PIXELS = (0, 1)
JOIN_LEAST_RUNS = 10
JoinRun = namedtuple("JoinRun", "failed leads delays")


def join_run(waves):
    """Whether a handshake of the run is late or broken, the leads of the requests over the
    acknowledges that reset them, and each acknowledge's delay after row_req_n falls."""
    logic = Logic(waves)
    release = need(last_before(logic.falling("reset"), math.inf), "reset never falls")
    rises = logic.rising("row_ack")
    rises = rises[rises > release]
    drops = logic.falling("row_ack")
    if not rises.size:
        raise MeasureError("row_ack never rises after the global reset")

    delays = [rise - need(last_before(logic.falling("row_req_n"), rise),
                          f"row_ack rises at {rise:.6g} s with no fall of row_req_n before it")
              for rise in rises]

    # A pixel is reset by the acknowledge during which it withdraws its request. Its request is
    # late when it falls after that acknowledge has risen, and broken when it is never withdrawn
    # or withdrawn outside an acknowledge.
    failed = False
    leads = []
    for pixel in JOIN_PIXELS:
        requests = logic.falling(f"col_req_n{pixel}")
        requests = requests[requests > release]
        if not requests.size:
            raise MeasureError(f"pixel {pixel} never requests after the global reset")
        withdrawals = logic.rising(f"col_req_n{pixel}")
        for request in requests:
            withdrawal = first_after(withdrawals, request)
            rise = None if withdrawal is None else last_before(rises, withdrawal)
            drop = None if rise is None else first_after(drops, rise)
            if rise is None or drop is None or drop < withdrawal:
                failed = True
                continue
            leads.append(rise - request)
            if rise <= request:
                failed = True
    return JoinRun(failed, leads, delays)


def measure_join(folder, options):
    paths = sorted(Path(folder).glob("join_*.txt"))
    if len(paths) < JOIN_LEAST_RUNS:
        raise MeasureError(f"{folder}: {len(paths)} runs of join_*.txt, at least {JOIN_LEAST_RUNS} expected")
    runs = []
    for path in paths:
        try:
            runs.append(join_run(read(path)))
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
    leads = [lead for run in runs for lead in run.leads]
    if not leads:
        raise MeasureError("no request was reset by an acknowledge in any run")
    return [("late_handshakes", sum(run.failed for run in runs)),
            ("ack_margin_ns", min(leads) * 1e9),
            ("t_ra_ns", min(delay for run in runs for delay in run.delays) * 1e9)]


BENCHES = {
    "rise": measure_rise,
    "reset": measure_reset,
    "trim": measure_trim,
    "function": measure_function,
    "mismatch": measure_mismatch,
    "stall": measure_stall,
    "overlap": measure_overlap,
    "join": measure_join,
}


# Command line

def quantity(text):
    scale = PREFIXES.get(text[-1:].lower())
    try:
        value = float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def pixel_index(text):
    if not text.isdigit() or int(text) >= PIXELS:
        raise argparse.ArgumentTypeError(f"{text} is not a pixel from 0 to {PIXELS - 1}")
    return int(text)


def current_list(text):
    currents = [quantity(item) for item in text.split(",")]
    if len(currents) != PIXELS:
        raise argparse.ArgumentTypeError(f"{len(currents)} currents given for {PIXELS} pixels")
    if min(currents) <= 0:
        raise argparse.ArgumentTypeError("every photocurrent must be positive")
    return currents


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", type=Path, help="waveform file, or for join the folder of its runs "
                        "(default: $SIGNOFF_DIR/BENCH.txt, or $SIGNOFF_DIR for join)")
    parser = argparse.ArgumentParser(description="Prints the figures of one bench as 'name = value' lines.")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        bench = benches.add_parser(name, parents=[common])
        if name == "reset":
            bench.add_argument("--one", type=quantity, help="a time before the one-pixel case, in s")
            bench.add_argument("--all", type=quantity, help="a time before the eight-pixel case, in s")
            bench.add_argument("--pixel", type=pixel_index, default=0, help="pixel acknowledged alone")
        if name == "function":
            bench.add_argument("--currents", type=current_list, required=True, help="photocurrents of pixels 0 to 7")
    return parser.parse_args(argv)


def text(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    options = parse(argv)
    try:
        path = options.file
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set and no --file is given")
            path = Path(folder) if options.bench == "join" else Path(folder) / f"{options.bench}.txt"
        waves = path if options.bench == "join" else read(path)
        figures = BENCHES[options.bench](waves, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except (WaveError, MeasureError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
