#!/usr/bin/env python3
import os

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUTPUT = os.path.join(ROOT, "benches", "include", "prodtest_tester.sp")

PERIOD_NS = 20.0
EDGE_NS = 1.0
SYNC = "1010"
STATES = {"idle": "00", "sense_lo": "01", "sense_rf": "10", "measure": "11"}
GAP_CYCLES = 4  # all-off cycles that the controller inserts before every state

# CONTROLLER SETTLE COUNTS, CLOCK CYCLES
SETTLE = {
    "sense_lo": 230,
    "sense_rf": 270,
    "measure": 20,
    "idle": 10,
}

# TESTER WAITS, CLOCK CYCLES
WAIT = {
    "lo_pull": 150,   # LOP forced 100 mV low until the pin current is read
    "force": 5,       # every pin forced at its sensed bias before MEASURE
    "step": 80,       # after each LO level or RF step in MEASURE
    "normal": 100,    # TEST_EN low until the LO and RF are switched on
}
TRACK_CYCLES = 2      # track window of a tester sample-and-hold before it holds
GAIN_RUN_NS = 600.0   # LO and RF on, gain window over the last 200 ns


def ns(cycles):
    return cycles * PERIOD_NS


class Line:
    """A tester output that changes level with a linear edge centred on each given time."""

    def __init__(self, name, node, high, initial=0):
        self.name, self.node, self.high = name, node, high
        self.level, self.points = initial, [(0.0, initial)]

    def set(self, cycle, level):
        if level == self.level:
            return
        time = ns(cycle)
        self.points += [(time - EDGE_NS / 2, self.level), (time + EDGE_NS / 2, level)]
        self.level = level

    def card(self):
        words = [f"{time:g}n {self.value(level)}" for time, level in self.points]
        rows = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
        return f"{self.name} {self.node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"

    def value(self, level):
        if self.high is None or level == 0:
            return f"{level:g}"
        return "{vdd}" if level == 1 else f"{{{level:g}*vdd}}"


clock = Line("VCLK", "tester_clk", "vdd")
reset = Line("VRST_N", "tester_rst_n", "vdd")
enable = Line("VSEN", "tester_sen", "vdd")
data = Line("VSDI", "tester_sdi", "vdd")
test_enable = Line("VTEST_EN", "tester_test_en", "vdd")
relay_lop = Line("VRELAY_LOP", "relay_lop", None)
relay_lon = Line("VRELAY_LON", "relay_lon", None)
relay_rf = Line("VRELAY_RF", "relay_rf", None)
lo_pull = Line("VLO_PULL", "lo_pull", None)
lo_swing = Line("VLO_SWING", "lo_swing", None)
rf_swing = Line("VRF_SWING", "rf_swing", None)
track_lo_bias = Line("VTRACK_LO_BIAS", "track_lo_bias", None)
track_r = Line("VTRACK_R", "track_r", None)
track_rf_bias = Line("VTRACK_RF_BIAS", "track_rf_bias", None)
LINES = [clock, reset, enable, data, test_enable, relay_lop, relay_lon, relay_rf, lo_pull, lo_swing, rf_swing,
         track_lo_bias, track_r, track_rf_bias]

readings = {}


def run_clock(first, last):
    """Rising edges on cycles first to last. Data lines change on the falling edges between them."""
    for cycle in range(first, last + 1):
        clock.set(cycle, 1)
        clock.set(cycle + 0.5, 0)


def command(start, state, settle):
    """Send one frame from cycle start and return the cycle on whose edge READY rises."""
    bits = SYNC + STATES[state] + format(settle, "010b")
    enable.set(start + 0.5, 1)
    for index, bit in enumerate(bits):
        data.set(start + index + 0.5, int(bit))
    enable.set(start + len(bits) + 0.5, 0)
    data.set(start + len(bits) + 0.5, 0)
    frame_end = start + len(bits) + 1
    ready = frame_end + GAP_CYCLES + settle
    run_clock(start, ready + 1)
    return ready


def sample(name, cycle, track=None):
    """A reading at a cycle boundary. A tester sample-and-hold, where given, holds from that time."""
    readings[name] = cycle
    if track:
        track.set(cycle - TRACK_CYCLES, 1)
        track.set(cycle, 0)


# RESET AND TEST MODE
run_clock(1, 5)
reset.set(3.5, 1)
test_enable.set(4.5, 1)

# SENSE_LO, BIAS AND THEN LOP PULLED LOW WITH LON RELEASED
ready = command(6, "sense_lo", SETTLE["sense_lo"])
sample("lo_bias", ready + 1 + TRACK_CYCLES, track_lo_bias)
cycle = readings["lo_bias"] + 1
lo_pull.set(cycle, 1)
relay_lop.set(cycle + 1, 1)
sample("r", cycle + 1 + WAIT["lo_pull"], track_r)
cycle = readings["r"] + 1
relay_lop.set(cycle, 0)
lo_pull.set(cycle + 1, 0)

# SENSE_RF
ready = command(cycle + 2, "sense_rf", SETTLE["sense_rf"])
sample("rf_bias", ready + 1 + TRACK_CYCLES, track_rf_bias)

# PINS FORCED AT THE SENSED BIASES
cycle = readings["rf_bias"] + 1
for relay in (relay_lop, relay_lon, relay_rf):
    relay.set(cycle, 1)

# MEASURE, LO AT ZERO AND BOTH PEAKS, RF STEPPED BOTH WAYS
cycle = command(cycle + WAIT["force"], "measure", SETTLE["measure"])
for state, swing in (("0", 0), ("1", 1), ("2", -1)):
    for step, level in (("up", 1), ("down", -1)):
        lo_swing.set(cycle + 1, swing)
        rf_swing.set(cycle + 1, level)
        cycle += 1 + WAIT["step"]
        sample(f"if_{state}_{step}", cycle)
lo_swing.set(cycle + 1, 0)
rf_swing.set(cycle + 1, 0)

# IDLE, THEN THE PINS ARE RELEASED AND TEST_EN FALLS
ready = command(cycle + 2, "idle", SETTLE["idle"])
for relay in (relay_lop, relay_lon, relay_rf):
    relay.set(ready + 2, 0)
test_enable.set(ready + 3, 0)
gain_start_ns = ns(ready + 3 + WAIT["normal"])

cards = [
    "* Generated by scripts/tester_timeline.py from its settle counts and waits. Run the script, do not edit this file.",
    f".param t_gain_start={gain_start_ns:g}n t_stop={gain_start_ns + GAIN_RUN_NS:g}n",
    f".csparam t_gain_start={gain_start_ns:g}n t_stop={gain_start_ns + GAIN_RUN_NS:g}n",
    ".csparam " + " ".join(f"t_read_{name}={ns(cycle):g}n" for name, cycle in readings.items()),
    "",
    "* TESTER LINES",
]
for line in LINES:
    cards.append(line.card())

with open(OUTPUT, "w") as handle:
    handle.write("\n".join(cards) + "\n")
