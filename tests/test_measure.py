# =============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# =============================================================================

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BIT = 10e-9
START = 100e-9
EDGE = 0.2e-9


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def levels(bits, rise_delay, fall_delay, high, step=0.05e-9, flip=None, tail=40e-9):
    """data_in and data_out for bits after a hold at the complement of the first."""
    end = START + len(bits) * BIT + tail
    edges_in, previous = [], 1 - bits[0]
    for index, bit in enumerate(bits):
        if bit != previous:
            edges_in.append((START + index * BIT, bit))
            previous = bit
    edges_out = [(at + (rise_delay if bit else fall_delay), bit) for at, bit in edges_in]
    if flip is not None:
        at = START + (flip + 0.5) * BIT + (rise_delay + fall_delay) / 2
        edges_out += [(at - 1e-9, 1 - bits[flip]), (at + 1e-9, bits[flip])]
        edges_out.sort()
    time, data_in, data_out = [], [], []
    moment = 0.0
    while moment <= end:
        time.append(moment)
        data_in.append(ramp_level(moment, edges_in, 1 - bits[0], 1.2))
        data_out.append(ramp_level(moment, edges_out, 1 - bits[0], high))
        moment += step
    return {"time": time, "data_in": data_in, "data_out": data_out, "vdd_rx": [high] * len(time)}


def ramp_level(moment, edges, first, high):
    level = first * high
    for at, bit in edges:
        if moment >= at + EDGE:
            level = bit * high
        elif moment > at:
            share = (moment - at) / EDGE
            level = (1 - share) * level + share * bit * high
            break
        else:
            break
    return level


def info(bits):
    return {"bit_time": BIT, "start": START, "bits": len(bits), "input_threshold": 0.6}


PATTERN = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1]


# -----------------------------------------------------------------------------
# Bit stream
# -----------------------------------------------------------------------------

class BitStream(unittest.TestCase):

    def test_clean_stream(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 3e-9, 3e-9, 3.3), info(PATTERN))
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["tpd_ns"], 3.0, delta=0.05)
        self.assertLess(figures["pwd_ns"], 0.02)

    def test_slow_fall_sets_delay_and_distortion(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 3e-9, 4e-9, 3.3), info(PATTERN))
        self.assertAlmostEqual(figures["tpd_ns"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["pwd_ns"], 1.0, delta=0.05)

    def test_slow_rise_sets_delay_and_distortion(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 4e-9, 3e-9, 3.3), info(PATTERN))
        self.assertAlmostEqual(figures["tpd_ns"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["pwd_ns"], 1.0, delta=0.05)

    def test_double_delay_is_seen(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 6e-9, 6e-9, 3.3), info(PATTERN))
        self.assertAlmostEqual(figures["tpd_ns"], 6.0, delta=0.05)
        self.assertEqual(figures["errors"], 0)

    def test_wrong_bit_is_counted(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 3e-9, 3e-9, 3.3, flip=5), info(PATTERN))
        self.assertEqual(figures["errors"], 1)

    def test_inverted_output_is_all_wrong(self):
        waves = levels(PATTERN, 3e-9, 3e-9, 3.3)
        waves["data_out"] = [3.3 - level for level in waves["data_out"]]
        figures, _ = measure.bit_stream(waves, info(PATTERN))
        self.assertGreater(figures["errors"], 3)
        self.assertGreater(figures["tpd_ns"], 10)

    def test_output_threshold_follows_receive_supply(self):
        figures, _ = measure.bit_stream(levels(PATTERN, 3e-9, 3e-9, 2.7), info(PATTERN))
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["tpd_ns"], 3.0, delta=0.05)

    def test_record_too_short_fails(self):
        waves = levels(PATTERN, 3e-9, 3e-9, 3.3, tail=-30e-9)
        with self.assertRaises(measure.MeasureError):
            measure.bit_stream(waves, info(PATTERN))

    def test_bits_never_sampled_are_errors(self):
        waves = levels(PATTERN, 3e-9, 3e-9, 3.3, tail=-4e-9)
        figures, _ = measure.bit_stream(waves, info(PATTERN))
        self.assertGreaterEqual(figures["errors"], 1)

    def test_stuck_output_fails_every_figure(self):
        waves = levels(PATTERN, 3e-9, 3e-9, 3.3)
        waves["data_out"] = [0.0] * len(waves["time"])
        figures, _ = measure.bit_stream(waves, info(PATTERN))
        self.assertGreater(figures["errors"], 4)
        self.assertGreater(figures["tpd_ns"], 40)


# -----------------------------------------------------------------------------
# Static data
# -----------------------------------------------------------------------------

def steps(points, end, step=1e-9):
    """A waveform that holds each (from, level) until the next."""
    time, wave = [], []
    for index in range(round(end / step) + 1):
        moment = index * step
        time.append(moment)
        wave.append([value for at, value in points if at <= moment][-1])
    return time, wave


def every(first, spacing, until):
    """Moments from first, spacing apart, before until."""
    return [first + index * spacing for index in range(round((until - first) / spacing) + 1)
            if first + index * spacing < until - 1e-12]


def toggles(edges, end, high=3.3):
    """A line at 0 that changes level at each of edges."""
    return steps([(0, 0.0)] + [(at, high * ((index + 1) % 2)) for index, at in enumerate(edges)], end)


LINE_FROM, LINE_TO, RECORD = 540e-9, 1540e-9, 1.8e-6


def refresh_waves(p_edges, n_edges, high=3.3):
    """data_out right at 1 throughout; tx_p and tx_n change level at their edges."""
    time, tx_p = toggles(p_edges, RECORD, high)
    _, tx_n = toggles(n_edges, RECORD, high)
    return {"time": time, "data_out": [3.3] * len(time), "vdd_rx": [3.3] * len(time),
            "tx_p": tx_p, "tx_n": tx_n, "vdd_tx": [3.3] * len(time)}


def refresh_info(**changes):
    info = {"data_level": 1, "from": 100e-9, "end": RECORD, "line_from": LINE_FROM, "line_to": LINE_TO}
    info.update(changes)
    return info


class Static(unittest.TestCase):

    def test_settle_after_late_correction(self):
        time, out = steps([(0, 3.3), (1.5e-6, 0.0)], 4e-6)
        figures = measure.settle({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                 {"data_level": 0, "supply_reached": 1e-6, "end": 4e-6})
        self.assertAlmostEqual(figures["settle_us"], 0.5, delta=0.01)

    def test_settle_zero_when_right_from_start(self):
        time, out = steps([(0, 3.3)], 4e-6)
        figures = measure.settle({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                 {"data_level": 1, "supply_reached": 1e-6, "end": 4e-6})
        self.assertEqual(figures["settle_us"], 0)

    def test_settle_late_glitch_counts(self):
        time, out = steps([(0, 0.0), (3.0e-6, 3.3), (3.1e-6, 0.0)], 4e-6)
        figures = measure.settle({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                 {"data_level": 0, "supply_reached": 1e-6, "end": 4e-6})
        self.assertAlmostEqual(figures["settle_us"], 2.1, delta=0.01)

    def test_settle_never_right_fails_the_limit(self):
        time, out = steps([(0, 3.3)], 4e-6)
        figures = measure.settle({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                 {"data_level": 0, "supply_reached": 1e-6, "end": 4e-6})
        self.assertAlmostEqual(figures["settle_us"], 3.0, delta=0.01)

    def test_static_counts_each_glitch(self):
        time, out = steps([(0, 3.3), (200e-9, 0.0), (210e-9, 3.3), (500e-9, 0.0), (530e-9, 3.3)], 1e-6)
        _, tx_p = toggles(every(150e-9, 300e-9, 1e-6), 1e-6)
        _, tx_n = toggles(every(300e-9, 300e-9, 1e-6), 1e-6)
        figures = measure.static({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time),
                                  "tx_p": tx_p, "tx_n": tx_n, "vdd_tx": [3.3] * len(time)},
                                 {"data_level": 1, "from": 100e-9, "end": 1e-6,
                                  "line_from": 100e-9, "line_to": 1e-6})
        self.assertEqual(figures["glitches"], 2)
        self.assertAlmostEqual(figures["wrong_ns"], 40, delta=1)

    def test_clock_stop_timing(self):
        time, out = steps([(0, 0.0), (1.6e-6, 3.3), (3.3e-6, 0.0)], 4e-6)
        figures = measure.clock_stop({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                     {"stop": 1e-6, "restart": 3e-6, "end": 4e-6})
        self.assertAlmostEqual(figures["high_us"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["return_us"], 0.3, delta=0.01)
        self.assertEqual(figures["drops"], 0)

    def test_clock_stop_output_never_high(self):
        time, out = steps([(0, 0.0)], 4e-6)
        figures = measure.clock_stop({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                                     {"stop": 1e-6, "restart": 3e-6, "end": 4e-6})
        self.assertAlmostEqual(figures["high_us"], 2.0, delta=0.01)

    def test_clock_stop_output_never_returns_fails(self):
        time, out = steps([(0, 0.0), (1.6e-6, 3.3)], 4e-6)
        with self.assertRaises(measure.MeasureError):
            measure.clock_stop({"time": time, "data_out": out, "vdd_rx": [3.3] * len(time)},
                               {"stop": 1e-6, "restart": 3e-6, "end": 3.5e-6})


# -----------------------------------------------------------------------------
# Refresh during the ground triangle
# -----------------------------------------------------------------------------

class Refresh(unittest.TestCase):

    def test_refresh_gap_known_answer(self):
        # p every 360 ns from 600 ns, n every 360 ns from 420 ns: 3 edges of each in 540..1540 ns
        figures = measure.static(refresh_waves(every(240e-9, 360e-9, RECORD), every(420e-9, 360e-9, RECORD)),
                                 refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 360, delta=1)
        self.assertEqual(figures["refresh_edges"], 6)
        self.assertEqual(figures["glitches"], 0)
        self.assertEqual(figures["wrong_ns"], 0)

    def test_refresh_gap_p_stops_longest(self):
        # p stops after 940 ns (600 ns to line_to), n after 1090 ns (450 ns)
        figures = measure.static(refresh_waves([640e-9, 940e-9], [790e-9, 1090e-9]), refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 600, delta=1)
        self.assertEqual(figures["refresh_edges"], 4)

    def test_refresh_gap_n_stops_longest(self):
        figures = measure.static(refresh_waves([790e-9, 1090e-9], [640e-9, 940e-9]), refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 600, delta=1)
        self.assertEqual(figures["refresh_edges"], 4)

    def test_refresh_line_without_edge_gives_window(self):
        figures = measure.static(refresh_waves([], every(600e-9, 300e-9, LINE_TO)), refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 1000, delta=1)
        self.assertEqual(figures["refresh_edges"], 4)

    def test_refresh_threshold_follows_transmit_supply(self):
        # lines swinging to 1.5 V stay below half of vdd_tx at 3.3 V
        waves = refresh_waves(every(600e-9, 300e-9, LINE_TO), every(700e-9, 300e-9, LINE_TO), high=1.5)
        figures = measure.static(waves, refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 1000, delta=1)
        self.assertEqual(figures["refresh_edges"], 0)

    def test_refresh_edges_outside_window_left_out(self):
        # p: 300, 500 before the window, 940, 1140, 1340 in it, 1600, 1700 after; 400 ns to the first
        p_edges = [300e-9, 500e-9, 940e-9, 1140e-9, 1340e-9, 1600e-9, 1700e-9]
        figures = measure.static(refresh_waves(p_edges, every(600e-9, 300e-9, LINE_TO)), refresh_info())
        self.assertAlmostEqual(figures["refresh_gap_ns"], 400, delta=1)
        self.assertEqual(figures["refresh_edges"], 7)

    def test_refresh_missing_line_fails(self):
        waves = refresh_waves(every(600e-9, 300e-9, LINE_TO), every(700e-9, 300e-9, LINE_TO))
        del waves["tx_p"]
        with self.assertRaises(measure.MeasureError):
            measure.static(waves, refresh_info())

    def test_refresh_missing_line_from_fails(self):
        info = refresh_info()
        del info["line_from"]
        with self.assertRaises(measure.MeasureError):
            measure.static(refresh_waves([600e-9], [700e-9]), info)

    def test_refresh_window_past_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.static(refresh_waves([600e-9], [700e-9]), refresh_info(line_to=RECORD + 100e-9))

    def test_refresh_window_out_of_order_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.static(refresh_waves([600e-9], [700e-9]), refresh_info(line_from=LINE_TO, line_to=LINE_FROM))


# -----------------------------------------------------------------------------
# Single-line edges
# -----------------------------------------------------------------------------

def kick_waves(kick_on_n, kick_on_p, both_at=None):
    """Line p alone steps at 100 ns, line n alone at 300 ns; each moves the
    other line's node by the given kick for 5 ns. both_at adds an edge on
    both lines whose large node swing must not count."""
    time = [index * 0.1e-9 for index in range(5001)]
    def step(at):
        return [3.3 if moment >= at else 0.0 for moment in time]
    def bump(at, size):
        return [size if at <= moment < at + 5e-9 else 0.0 for moment in time]
    tx_p, tx_n = step(100e-9), step(300e-9)
    node_n = [1.65 + value for value in bump(101e-9, kick_on_n)]
    node_p = [1.65 + value for value in bump(301e-9, kick_on_p)]
    if both_at is not None:
        tx_p = [3.3 - level if moment >= both_at else level for moment, level in zip(time, tx_p)]
        tx_n = [3.3 - level if moment >= both_at else level for moment, level in zip(time, tx_n)]
        node_n = [level + (0.9 if both_at <= moment < both_at + 5e-9 else 0) for moment, level in zip(time, node_n)]
    return {"time": time, "tx_p": tx_p, "tx_n": tx_n, "node_p": node_p, "replica_p": [1.65] * len(time),
            "node_n": node_n, "replica_n": [1.65] * len(time), "vdd_tx": [3.3] * len(time)}


KICK_INFO = {"from": 0, "window": 20e-9, "guard": 30e-9}


class Kick(unittest.TestCase):

    def test_larger_kick_on_n(self):
        figures = measure.kick(kick_waves(0.012, 0.004), KICK_INFO)
        self.assertAlmostEqual(figures["kick_mv"], 12, delta=0.01)
        self.assertEqual(figures["lone_edges"], 2)

    def test_larger_kick_on_p(self):
        figures = measure.kick(kick_waves(0.004, 0.012), KICK_INFO)
        self.assertAlmostEqual(figures["kick_mv"], 12, delta=0.01)

    def test_negative_kick_counts(self):
        figures = measure.kick(kick_waves(-0.008, 0.002), KICK_INFO)
        self.assertAlmostEqual(figures["kick_mv"], 8, delta=0.01)

    def test_edges_on_both_lines_are_left_out(self):
        figures = measure.kick(kick_waves(0.004, 0.003, both_at=400e-9), KICK_INFO)
        self.assertAlmostEqual(figures["kick_mv"], 4, delta=0.01)
        self.assertEqual(figures["lone_edges"], 2)

    def test_no_lone_edge_fails(self):
        waves = kick_waves(0.004, 0.003)
        waves["tx_n"] = list(waves["tx_p"])
        with self.assertRaises(measure.MeasureError):
            measure.kick(waves, KICK_INFO)


# -----------------------------------------------------------------------------
# Lanes
# -----------------------------------------------------------------------------

def lane_waves(delays, flip_lane=None):
    """Four lanes of PATTERN, lane k with its (rise, fall) delay, one lane with a wrong bit."""
    waves = {}
    for lane, (rise, fall) in enumerate(delays):
        one = levels(PATTERN, rise, fall, 3.3, flip=5 if lane == flip_lane else None)
        waves["time"], waves["vdd_rx"] = one["time"], one["vdd_rx"]
        waves[f"data_in{lane}"], waves[f"data_out{lane}"] = one["data_in"], one["data_out"]
    return waves


def lane_info(count=4):
    return dict(info(PATTERN), lanes=count)


class Lanes(unittest.TestCase):

    def test_worst_lane_last(self):
        delays = [(3e-9, 3e-9), (3e-9, 3e-9), (3e-9, 3e-9), (6e-9, 3e-9)]
        figures = measure.lanes("bits", lane_waves(delays), lane_info())
        self.assertAlmostEqual(figures["tpd_ns"], 6.0, delta=0.1)
        self.assertAlmostEqual(figures["pwd_ns"], 3.0, delta=0.1)
        self.assertAlmostEqual(figures["tpd_ns_lane0"], 3.0, delta=0.1)
        self.assertAlmostEqual(figures["tpd_ns_lane3"], 6.0, delta=0.1)
        self.assertEqual(figures["errors"], 0)

    def test_worst_lane_first(self):
        delays = [(6e-9, 3e-9), (3e-9, 3e-9), (3e-9, 3e-9), (3e-9, 3e-9)]
        figures = measure.lanes("bits", lane_waves(delays), lane_info())
        self.assertAlmostEqual(figures["tpd_ns"], 6.0, delta=0.1)
        self.assertAlmostEqual(figures["tpd_ns_lane0"], 6.0, delta=0.1)

    def test_errors_are_summed(self):
        delays = [(3e-9, 3e-9)] * 4
        figures = measure.lanes("bits", lane_waves(delays, flip_lane=2), lane_info())
        self.assertEqual(figures["errors"], 1)
        self.assertEqual(figures["errors_lane2"], 1)
        self.assertEqual(figures["errors_lane1"], 0)

    def test_missing_lane_fails(self):
        waves = lane_waves([(3e-9, 3e-9)] * 3)
        with self.assertRaises(measure.MeasureError):
            measure.lanes("bits", waves, lane_info(4))

    def test_missing_lane_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lanes("bits", lane_waves([(3e-9, 3e-9)] * 4), info(PATTERN))

    def test_tap_move_both_signs(self):
        time = [index * 1e-9 for index in range(100)]
        for dip in (-0.02, 0.03):
            tap = [1.98 + (dip if 40 <= index < 45 else 0.0) for index in range(100)]
            waves = {"time": time, "tap": tap}
            figures = measure.tap_move(waves, {"from": 10e-9, "end": 90e-9})
            self.assertAlmostEqual(figures["tap_move_mv"], abs(dip) * 1e3, delta=0.01)

    def test_tap_move_outside_window_left_out(self):
        time = [index * 1e-9 for index in range(100)]
        tap = [1.98 + (0.05 if index > 95 else 0.0) for index in range(100)]
        figures = measure.tap_move({"time": time, "tap": tap}, {"from": 10e-9, "end": 90e-9})
        self.assertAlmostEqual(figures["tap_move_mv"], 0.0, delta=0.01)

    def test_tap_move_short_record_fails(self):
        time = [index * 1e-9 for index in range(50)]
        with self.assertRaises(measure.MeasureError):
            measure.tap_move({"time": time, "tap": [1.98] * 50}, {"from": 10e-9, "end": 90e-9})


# -----------------------------------------------------------------------------
# Quiet lane
# -----------------------------------------------------------------------------

def quiet_waves(kick_on_p, kick_on_n, own_pulse=0.6):
    """Line p refreshes at 100 ns and its node swings own_pulse for 5 ns;
    other lanes' edges move node_p by kick_on_p at 300 ns and node_n by
    kick_on_n at 500 ns, while neither line of this lane moves."""
    time = [index * 0.1e-9 for index in range(8001)]
    def bump(at, size):
        return [size if at <= moment < at + 5e-9 else 0.0 for moment in time]
    tx_p = [3.3 if 100e-9 <= moment < 140e-9 else 0.0 for moment in time]
    node_p = [1.65 + own + kick for own, kick in zip(bump(101e-9, own_pulse), bump(300e-9, kick_on_p))]
    node_n = [1.65 + kick for kick in bump(500e-9, kick_on_n)]
    return {"time": time, "tx_p": tx_p, "tx_n": [3.3] * len(time), "node_p": node_p,
            "replica_p": [1.65] * len(time), "node_n": node_n, "replica_n": [1.65] * len(time),
            "vdd_tx": [3.3] * len(time)}


QUIET_INFO = {"from": 50e-9, "end": 790e-9, "guard": 30e-9}


class Quiet(unittest.TestCase):

    def test_known_answer_own_pulse_left_out(self):
        figures = measure.quiet(quiet_waves(0.004, 0.002), QUIET_INFO)
        self.assertAlmostEqual(figures["quiet_kick_mv"], 4.0, delta=0.01)
        self.assertEqual(figures["own_edges"], 2)

    def test_larger_on_n(self):
        figures = measure.quiet(quiet_waves(0.003, 0.007), QUIET_INFO)
        self.assertAlmostEqual(figures["quiet_kick_mv"], 7.0, delta=0.01)

    def test_larger_on_p(self):
        figures = measure.quiet(quiet_waves(0.007, 0.003), QUIET_INFO)
        self.assertAlmostEqual(figures["quiet_kick_mv"], 7.0, delta=0.01)

    def test_negative_kick_counts(self):
        figures = measure.quiet(quiet_waves(0.002, -0.009), QUIET_INFO)
        self.assertAlmostEqual(figures["quiet_kick_mv"], 9.0, delta=0.01)

    def test_without_guard_the_own_pulse_counts(self):
        figures = measure.quiet(quiet_waves(0.004, 0.002), dict(QUIET_INFO, guard=0))
        self.assertAlmostEqual(figures["quiet_kick_mv"], 600.0, delta=0.5)

    def test_kick_outside_window_left_out(self):
        figures = measure.quiet(quiet_waves(0.004, 0.009), dict(QUIET_INFO, end=450e-9))
        self.assertAlmostEqual(figures["quiet_kick_mv"], 4.0, delta=0.01)

    def test_window_past_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.quiet(quiet_waves(0.004, 0.002), dict(QUIET_INFO, end=900e-9))

    def test_missing_replica_fails(self):
        waves = quiet_waves(0.004, 0.002)
        del waves["replica_n"]
        with self.assertRaises(measure.MeasureError):
            measure.quiet(waves, QUIET_INFO)

    def test_missing_guard_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.quiet(quiet_waves(0.004, 0.002), {"from": 50e-9, "end": 790e-9})


def numbered(waves, lane):
    shared = ("time", "vdd_rx", "vdd_tx", "tap")
    return {name if name in shared else f"{name}{lane}": wave for name, wave in waves.items()}


class LaneKinds(unittest.TestCase):

    def test_quiet_on_one_lane(self):
        waves = numbered(quiet_waves(0.004, 0.002), 0)
        figures = measure.lanes("quiet", waves, dict(QUIET_INFO, lanes=1))
        self.assertAlmostEqual(figures["quiet_kick_mv"], 4.0, delta=0.01)
        self.assertAlmostEqual(figures["quiet_kick_mv_lane0"], 4.0, delta=0.01)

    def test_kick_worst_lane_both_orders(self):
        for kicks, worst in (((0.003, 0.011), 1), ((0.011, 0.003), 0)):
            waves = {}
            for lane, size in enumerate(kicks):
                waves.update(numbered(kick_waves(size, 0.001), lane))
            figures = measure.lanes("kick", waves, dict(KICK_INFO, lanes=2))
            self.assertAlmostEqual(figures["kick_mv"], 11.0, delta=0.01)
            self.assertAlmostEqual(figures[f"kick_mv_lane{worst}"], 11.0, delta=0.01)
            self.assertAlmostEqual(figures[f"kick_mv_lane{1 - worst}"], 3.0, delta=0.01)
            self.assertEqual(figures["lone_edges"], 4)

    def test_static_glitches_summed(self):
        time, out_wrong = steps([(0, 3.3), (600e-9, 0.0), (620e-9, 3.3)], RECORD)
        right = refresh_waves(every(LINE_FROM, 120e-9, LINE_TO), every(LINE_FROM + 60e-9, 120e-9, LINE_TO))
        wrong = dict(right, data_out=out_wrong)
        waves = dict(numbered(right, 0), **numbered(wrong, 1))
        figures = measure.lanes("static", waves, dict(refresh_info(), lanes=2))
        self.assertEqual(figures["glitches"], 1)
        self.assertEqual(figures["glitches_lane1"], 1)
        self.assertEqual(figures["glitches_lane0"], 0)
        self.assertAlmostEqual(figures["wrong_ns"], 20.0, delta=1.1)

    def test_static_with_tap_adds_its_move(self):
        waves = numbered(refresh_waves(every(LINE_FROM, 120e-9, LINE_TO), every(LINE_FROM + 60e-9, 120e-9, LINE_TO)), 0)
        waves["tap"] = [1.98 + (0.04 if 700e-9 <= moment < 710e-9 else 0.0) for moment in waves["time"]]
        figures = measure.lanes("static", waves, dict(refresh_info(), lanes=1))
        self.assertAlmostEqual(figures["tap_move_mv"], 40.0, delta=0.01)

    def test_fractional_lane_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lanes("quiet", numbered(quiet_waves(0.004, 0.002), 0), dict(QUIET_INFO, lanes=1.5))

    def test_command_line_refuses_unknown_kind(self):
        self.assertEqual(measure.main(["lanes", "nokind", str(CASES / "lanes_one.dat"), str(CASES / "lanes_one.info")]), 2)

    def test_command_line_reads_lane_case(self):
        self.assertEqual(measure.main(["lanes", "static", str(CASES / "lanes_one.dat"), str(CASES / "lanes_one.info")]), 0)

    def test_command_line_refuses_missing_lane(self):
        self.assertEqual(measure.main(["lanes", "static", str(CASES / "lanes_one.dat"), str(CASES / "lanes_two.info")]), 2)

    def test_command_line_refuses_garbled_lanes(self):
        self.assertEqual(measure.main(["lanes", "static", str(CASES / "garbled.dat"), str(CASES / "lanes_one.info")]), 2)


# -----------------------------------------------------------------------------
# Current per lane
# -----------------------------------------------------------------------------

QUAD_CURRENT = {"vdd_tx_ma": 1.6, "vdd_rx_ma": 2.4, "event_logic_ma": 0.3}
ONE_LANE_CURRENT = {"total_ma": 1.5, "vdd_tx_ma": 0.4, "vdd_rx_ma": 0.8}


class LaneCurrent(unittest.TestCase):

    def test_known_answer(self):
        figures = measure.lane_current(QUAD_CURRENT, ONE_LANE_CURRENT)
        self.assertAlmostEqual(figures["analog_share_ma"], 1.0)
        self.assertAlmostEqual(figures["logic_rails_ma"], 0.3)
        self.assertAlmostEqual(figures["per_lane_ma"], 1.3)

    def test_sides_swapped_give_the_same_share(self):
        swapped = dict(QUAD_CURRENT, vdd_tx_ma=2.4, vdd_rx_ma=1.6)
        self.assertAlmostEqual(measure.lane_current(swapped, ONE_LANE_CURRENT)["per_lane_ma"], 1.3)

    def test_lane_count_divides_the_analog_supplies(self):
        figures = measure.lane_current(QUAD_CURRENT, ONE_LANE_CURRENT, count=2)
        self.assertAlmostEqual(figures["per_lane_ma"], 2.3)

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lane_current({"vdd_tx_ma": 1.6}, ONE_LANE_CURRENT)

    def test_negative_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lane_current(dict(QUAD_CURRENT, vdd_rx_ma=-2.4), ONE_LANE_CURRENT)

    def test_nan_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lane_current(QUAD_CURRENT, dict(ONE_LANE_CURRENT, total_ma=float("nan")))

    def test_total_below_analog_supplies_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lane_current(QUAD_CURRENT, dict(ONE_LANE_CURRENT, total_ma=1.1))


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(str(CASES / "no_such_file.dat"))

    def test_garbled_waveform_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_waves(str(CASES / "garbled.dat"))

    def test_garbled_info_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_info(str(CASES / "garbled.info"))

    def test_missing_column_fails(self):
        waves = measure.read_waves(str(CASES / "no_output.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.bit_stream(waves, info(PATTERN))

    def test_command_line_refuses_garbled_input(self):
        self.assertEqual(measure.main(["bits", str(CASES / "garbled.dat"), str(CASES / "garbled.info")]), 2)


if __name__ == "__main__":
    unittest.main()
