#!/usr/bin/env python3
import os

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OUTPUT = os.path.join(ROOT, "benches", "include", "prodtest_tester.sp")

PERIOD_NS = 20.0
EDGE_NS = 1.0
SYNC = "1010"
STATES = {"idle": "00", "sense_lo": "01", "sense_rf": "10", "measure": "11"}
GAP_CYCLES = 4        # all-off cycles that the controller inserts before every state

# CONTROLLER SETTLE COUNTS, CLOCK CYCLES
# The bus readings settle with time constants of about 0.6 us at tt and 0.7 us at slow_cold, so these
# counts leave about 0.1 mV at slow_cold.
SETTLE = {
    "sense_lo": 280,
    "sense_rf": 300,
    "measure": 20,
    "idle": 10,
}

# TESTER WAITS, CLOCK CYCLES
# The clock is held low during these waits, since every clock edge costs the transient small steps.
WAIT = {
    "lo_pull": 200,   # LOP forced 100 mV low until the pin current is read
    "force": 5,       # every pin forced at its sensed bias before MEASURE
    "step": 100,      # after each LO level or RF step in MEASURE
    "normal": 100,    # TEST_EN low until the LO and RF are switched on
}
TRACK_CYCLES = 2      # track window of a tester sample-and-hold before it holds
GAIN_RUN_NS = 600.0   # LO and RF on, gain window over the last 200 ns


def ns(cycles):
    return cycles * PERIOD_NS


class Line:
    """A tester output that changes level with a linear edge centred on each given cycle."""

    def __init__(self, name, node, logic):
        self.name, self.node, self.logic = name, node, logic
        self.level, self.points = 0, [(0.0, 0)]

    def set(self, cycle, level):
        if level == self.level:
            return
        time = ns(cycle)
        self.points += [(time - EDGE_NS / 2, self.level), (time + EDGE_NS / 2, level)]
        self.level = level

    def at(self, time_ns):
        """Level at a time that is not inside an edge."""
        return [level for time, level in self.points if time <= time_ns][-1]

    def card(self):
        words = [f"{time:g}n {self.value(level)}" for time, level in self.points]
        rows = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
        return f"{self.name} {self.node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"

    def value(self, level):
        if self.logic and level == 1:
            return "{vdd}"
        return f"{level:g}"


class Timeline:
    def __init__(self):
        self.clock = Line("VCLK", "tester_clk", True)
        self.reset = Line("VRST_N", "tester_rst_n", True)
        self.enable = Line("VSEN", "tester_sen", True)
        self.data = Line("VSDI", "tester_sdi", True)
        self.test_enable = Line("VTEST_EN", "tester_test_en", True)
        self.relay_lop = Line("VRELAY_LOP", "relay_lop", False)
        self.relay_lon = Line("VRELAY_LON", "relay_lon", False)
        self.relay_rf = Line("VRELAY_RF", "relay_rf", False)
        self.lo_pull = Line("VLO_PULL", "lo_pull", False)
        self.lo_swing = Line("VLO_SWING", "lo_swing", False)
        self.rf_swing = Line("VRF_SWING", "rf_swing", False)
        self.track_lo_bias = Line("VTRACK_LO_BIAS", "track_lo_bias", False)
        self.track_r = Line("VTRACK_R", "track_r", False)
        self.track_rf_bias = Line("VTRACK_RF_BIAS", "track_rf_bias", False)
        self.readings = {}   # name: (cycle, state)
        self.commands = []   # (state, settle, cycle of READY)
        self.gain_start_ns = 0.0

    @property
    def lines(self):
        return [value for value in vars(self).values() if isinstance(value, Line)]

    def run_clock(self, first, last):
        """Rising edges on cycles first to last. Data lines change on the falling edges between them."""
        for cycle in range(first, last + 1):
            self.clock.set(cycle, 1)
            self.clock.set(cycle + 0.5, 0)

    def command(self, start, state, settle):
        """Send one frame from cycle start and return the cycle on whose edge READY rises."""
        bits = SYNC + STATES[state] + format(settle, "010b")
        self.enable.set(start + 0.5, 1)
        for index, bit in enumerate(bits):
            self.data.set(start + index + 0.5, int(bit))
        self.enable.set(start + len(bits) + 0.5, 0)
        self.data.set(start + len(bits) + 0.5, 0)
        ready = start + len(bits) + 1 + GAP_CYCLES + settle
        self.run_clock(start, ready + 1)
        self.commands.append((state, settle, ready))
        return ready

    def sample(self, name, cycle, track=None):
        """A reading at a cycle boundary. A tester sample-and-hold, where given, holds from that time."""
        self.readings[name] = (cycle, self.commands[-1][0])
        if track:
            track.set(cycle - TRACK_CYCLES, 1)
            track.set(cycle, 0)


def build():
    line = Timeline()

    # RESET AND TEST MODE
    line.run_clock(1, 5)
    line.reset.set(3.5, 1)
    line.test_enable.set(4.5, 1)

    # SENSE_LO, BIAS AND THEN LOP PULLED LOW WITH LON RELEASED
    ready = line.command(6, "sense_lo", SETTLE["sense_lo"])
    line.sample("lo_bias", ready + 1 + TRACK_CYCLES, line.track_lo_bias)
    cycle = line.readings["lo_bias"][0] + 1
    line.lo_pull.set(cycle, 1)
    line.relay_lop.set(cycle + 1, 1)
    line.sample("r", cycle + 1 + WAIT["lo_pull"], line.track_r)
    cycle = line.readings["r"][0] + 1
    line.relay_lop.set(cycle, 0)
    line.lo_pull.set(cycle + 1, 0)

    # SENSE_RF
    ready = line.command(cycle + 2, "sense_rf", SETTLE["sense_rf"])
    line.sample("rf_bias", ready + 1 + TRACK_CYCLES, line.track_rf_bias)

    # PINS FORCED AT THE SENSED BIASES
    cycle = line.readings["rf_bias"][0] + 1
    for relay in (line.relay_lop, line.relay_lon, line.relay_rf):
        relay.set(cycle, 1)

    # MEASURE, LO AT ZERO AND BOTH PEAKS, RF STEPPED BOTH WAYS
    cycle = line.command(cycle + WAIT["force"], "measure", SETTLE["measure"])
    for state, swing in (("0", 0), ("1", 1), ("2", -1)):
        for step, level in (("up", 1), ("down", -1)):
            line.lo_swing.set(cycle + 1, swing)
            line.rf_swing.set(cycle + 1, level)
            cycle += 1 + WAIT["step"]
            line.sample(f"if_{state}_{step}", cycle)
    line.lo_swing.set(cycle + 1, 0)
    line.rf_swing.set(cycle + 1, 0)

    # IDLE, THEN THE PINS ARE RELEASED AND TEST_EN FALLS
    ready = line.command(cycle + 2, "idle", SETTLE["idle"])
    for relay in (line.relay_lop, line.relay_lon, line.relay_rf):
        relay.set(ready + 2, 0)
    line.test_enable.set(ready + 3, 0)
    line.gain_start_ns = ns(ready + 3 + WAIT["normal"])
    return line


def cards(line):
    stop_ns = line.gain_start_ns + GAIN_RUN_NS
    times = " ".join(f"t_read_{name}={ns(cycle):g}n" for name, (cycle, _) in line.readings.items())
    text = [
        "* Generated by scripts/tester_timeline.py from its settle counts and waits. Run the script, do not edit this file.",
        f".param t_gain_start={line.gain_start_ns:g}n t_stop={stop_ns:g}n",
        f".csparam t_gain_start={line.gain_start_ns:g}n t_stop={stop_ns:g}n readings={len(line.readings)}",
        f".csparam {times}",
        "",
        "* TESTER LINES",
    ]
    return "\n".join(text + [one.card() for one in line.lines]) + "\n"


if __name__ == "__main__":
    with open(OUTPUT, "w") as handle:
        handle.write(cards(build()))
