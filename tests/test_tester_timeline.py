import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tester_timeline as timeline  # noqa: E402

# fd_test_ctrl's frame and sequencer, kept apart from the generator's own copies
SYNC = "1010"
STATE_NAMES = {"00": "idle", "01": "sense_lo", "10": "sense_rf", "11": "measure"}
GAP_CYCLES = 4


def rising_edges(line):
    return [(start + end) / 2 for (start, low), (end, high) in zip(line.points[1::2], line.points[2::2]) if (low, high) == (0, 1)]


def frames(line):
    """(edge that takes the frame, state, settle) as fd_test_ctrl decodes the tester's lines."""
    found, bits, sen_last, edges_out_of_reset = [], "", 0, 0
    for time in rising_edges(line.clock):
        if not line.reset.at(time):
            edges_out_of_reset = 0
            continue
        edges_out_of_reset += 1
        if edges_out_of_reset <= 2:
            continue
        sen = line.enable.at(time)
        if sen:
            bits = (bits if sen_last else "") + str(line.data.at(time))
        elif sen_last:
            valid = len(bits) == 16 and bits[:4] == SYNC
            found.append((time, STATE_NAMES[bits[4:6]] if valid else "idle", int(bits[6:], 2) if valid else 0))
        sen_last = sen
    return found


# GENERATED FILE
def test_committed_include_is_current():
    with open(timeline.OUTPUT) as handle:
        assert handle.read() == timeline.cards(timeline.build())


# FRAMES AND READINGS
def test_every_command_decodes_as_sent():
    line = timeline.build()
    decoded = [(state, settle) for _, state, settle in frames(line)]
    assert decoded == [(state, settle) for state, settle, _ in line.commands]


def test_every_reading_is_in_its_state_after_ready():
    line = timeline.build()
    taken = frames(line)
    ends = [time for time, _, _ in taken[1:]] + [float("inf")]
    for name, (cycle, state) in line.readings.items():
        time = timeline.ns(cycle)
        for (frame_end, frame_state, settle), next_end in zip(taken, ends):
            ready = frame_end + timeline.ns(GAP_CYCLES + settle)
            if frame_end <= time < next_end:
                assert frame_state == state, name
                assert time > ready, name


def test_settle_counts_fit_the_frame():
    assert all(0 <= settle < 1024 for settle in timeline.SETTLE.values())


def test_pins_are_released_only_after_idle():
    line = timeline.build()
    idle_ready = timeline.ns(line.commands[-1][2])
    for relay in (line.relay_lop, line.relay_lon, line.relay_rf):
        release = relay.points[-1][0]
        assert relay.level == 0 and release > idle_ready
    assert line.test_enable.points[-1][0] > max(relay.points[-1][0] for relay in (line.relay_lop, line.relay_lon, line.relay_rf))
