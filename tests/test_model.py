# =============================================================================
# test_model.py  Known answers for the channel model's parameter bench
# =============================================================================

import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import model_quad  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 20e-12
VDD = 3.3
TRIP = 0.1
DATA_EDGES = [(300.1e-9, 1), (340.1e-9, -1), (380.1e-9, 1), (420.1e-9, -1)]


def ramp_response(time, start, ramp, tau, scale):
    """Node against replica after a linear plate ramp of drive scale."""
    since = time - start
    if since <= 0:
        return 0.0
    if since <= ramp:
        return scale * tau / ramp * (1 - math.exp(-since / tau))
    return scale * tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-(since - ramp) / tau)


def level(time, steps, high, low=0.0, edge=20e-12):
    """A logic wave starting low that steps at each (moment, direction) with a short linear edge."""
    value = low
    for moment, direction in steps:
        if time < moment:
            break
        share = min(1.0, (time - moment) / edge)
        value = low + (high - low) * (share if direction > 0 else 1 - share)
    return value


def path_record(delay_rise=1.3e-9, delay_fall=1.4e-9, edge=0.8e-9, divider=0.2, tau=3e-9,
                compare_rise=2.0e-9, compare_fall=2.2e-9, celement_rise=0.9e-9, celement_fall=1.0e-9):
    ramp = edge / 0.8
    scale = divider * VDD
    crossing = model.trip_time(TRIP, scale, tau, ramp)

    # each line's edges: (plate ramp start, direction)
    line_p, line_n = [], []
    for moment, direction in DATA_EDGES:
        line_p.append((moment + (delay_rise if direction > 0 else delay_fall) - ramp / 2, direction))
        line_n.append((moment + (delay_fall if direction > 0 else delay_rise) - ramp / 2, -direction))

    # comparator p's true output and comparator n's, at the model's own trip moments
    true_p = [(start + crossing + (compare_rise if sense > 0 else compare_fall), sense) for start, sense in line_p]
    true_n = [(start + crossing + (compare_rise if sense > 0 else compare_fall), sense) for start, sense in line_n]
    out = []
    for (moment_p, sense), (moment_n, _) in zip(true_p, true_n):
        out.append((max(moment_p, moment_n) + (celement_rise if sense > 0 else celement_fall), sense))

    waves = {name: [] for name in ["time", "data_in", "tx_p", "tx_n", "node_p", "node_n",
                                   "compare_pb", "compare_n", "data_out", "vdd_rx"]}
    for index in range(int(460e-9 / STEP)):
        time = index * STEP
        waves["time"].append(time)
        waves["data_in"].append(level(time, [(moment - 0.1e-9, sense) for moment, sense in DATA_EDGES], 1.2, edge=0.2e-9))
        waves["tx_p"].append(level(time, line_p, VDD, edge=ramp))
        waves["tx_n"].append(VDD - level(time, [(start, -sense) for start, sense in line_n], VDD, edge=ramp))
        waves["node_p"].append(sum(sense * ramp_response(time, start, ramp, tau, scale) for start, sense in line_p))
        waves["node_n"].append(sum(sense * ramp_response(time, start, ramp, tau, scale) for start, sense in line_n))
        waves["compare_pb"].append(VDD - level(time, true_p, VDD))
        waves["compare_n"].append(VDD - level(time, [(moment, -sense) for moment, sense in true_n], VDD))
        waves["data_out"].append(level(time, out, VDD))
        waves["vdd_rx"].append(VDD)
    return waves


TRIPS = {"trip_p_rise_mv": 100.0, "trip_p_fall_mv": 100.0, "trip_n_rise_mv": 100.0, "trip_n_fall_mv": 100.0}


class PathParameters(unittest.TestCase):
    def check(self, found, expected, tolerance):
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=tolerance * abs(value), msg=name)

    def test_known_answer(self):
        found = model.path_parameters(path_record(), TRIPS)
        self.check(found, {"tx_delay_rise_ns": 1.3, "tx_delay_fall_ns": 1.4, "tx_edge_ns": 0.8,
                           "divider": 0.2, "tau_ns": 3.0, "trip_rise_mv": 100, "trip_fall_mv": 100,
                           "compare_rise_ns": 2.0, "compare_fall_ns": 2.2,
                           "celement_rise_ns": 0.9, "celement_fall_ns": 1.0}, 0.02)

    def test_other_values_both_ways(self):
        # swapped rise and fall figures, a divider twice as large, a shorter tau
        found = model.path_parameters(path_record(delay_rise=1.4e-9, delay_fall=1.3e-9, divider=0.4, tau=1.5e-9,
                                                  compare_rise=2.2e-9, compare_fall=2.0e-9,
                                                  celement_rise=1.0e-9, celement_fall=0.9e-9), TRIPS)
        self.check(found, {"tx_delay_rise_ns": 1.4, "tx_delay_fall_ns": 1.3, "divider": 0.4, "tau_ns": 1.5,
                           "compare_rise_ns": 2.2, "compare_fall_ns": 2.0,
                           "celement_rise_ns": 1.0, "celement_fall_ns": 0.9}, 0.02)

    def test_swapped_comparator_output_fails(self):
        waves = path_record()
        waves["compare_pb"] = [VDD - value for value in waves["compare_pb"]]
        with self.assertRaises(MeasureError):
            model.path_parameters(waves, TRIPS)

    def test_missing_column_fails(self):
        waves = path_record()
        del waves["node_n"]
        with self.assertRaises(MeasureError):
            model.path_parameters(waves, TRIPS)

    def test_trip_beyond_the_pulse_fails(self):
        trips = dict(TRIPS, trip_p_rise_mv=900.0, trip_n_rise_mv=900.0)
        with self.assertRaises(MeasureError):
            model.path_parameters(path_record(), trips)


class Equations(unittest.TestCase):
    def test_ramp_peak(self):
        # a ramp much shorter than tau gives the whole divided swing
        self.assertAlmostEqual(model.ramp_peak(3.3, 1.0, 1e-6), 3.3, places=4)
        self.assertAlmostEqual(model.ramp_peak(1.0, 1.0, 1.0), 1 - math.exp(-1), places=9)

    def test_trip_time(self):
        # under a long ramp the node settles at scale tau / T, and reaches half of it at tau ln 2
        self.assertAlmostEqual(model.trip_time(0.5, 1.0e3, 1.0, 1.0e3), math.log(2), places=6)
        with self.assertRaises(MeasureError):
            model.trip_time(0.7, 1.0, 1.0, 1.0)

    def test_delay_error_both_orders(self):
        self.assertAlmostEqual(model.delay_error_pct(4.4, 4.0), 10.0)
        self.assertAlmostEqual(model.delay_error_pct(3.6, 4.0), 10.0)
        self.assertAlmostEqual(model.delay_error_pct(8.0, 4.0), 100.0)
        with self.assertRaises(MeasureError):
            model.delay_error_pct(4.0, 0.0)


class ErringSlew(unittest.TestCase):
    def test_limit_above_the_start(self):
        found = model.erring_slew(lambda slew: slew >= 600.0, False)
        self.assertGreaterEqual(found, 600.0)
        self.assertLessEqual(found, 600.0 * (1 + model.SLEW_RESOLUTION))

    def test_limit_below_the_start(self):
        # a model that errs at 20 V/us must not read as meeting 20 V/us
        found = model.erring_slew(lambda slew: slew >= 9.0, False)
        self.assertGreaterEqual(found, 9.0)
        self.assertLess(found, 10.0)

    def test_errs_without_a_triangle(self):
        self.assertEqual(model.erring_slew(lambda slew: True, True), 0.0)

    def test_never_errs_fails(self):
        with self.assertRaises(model.ModelError):
            model.erring_slew(lambda slew: False, False)


class Decks(unittest.TestCase):
    def test_assemble_drops_listed_cells_and_includes_once(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder).resolve()
            (root / "circuits").mkdir()
            (root / "benches").mkdir()
            (root / "circuits/leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
            (root / "circuits/other.spice").write_text(".subckt other a\nC1 a 0 1p\n.ends other\n")
            (root / "circuits/top.spice").write_text(
                ".include leaf.spice\n.include other.spice\n.subckt top a\nX1 a 0 leaf\n.ends top\n")
            (root / "benches/deck.sp").write_text(
                "deck title\n.include $ROOT/circuits/top.spice\n.include $ROOT/circuits/other.spice\n"
                ".include /elsewhere/kit.spice\n.include /elsewhere/kit.spice\nX1 n top\n.end\n")
            netlist = root / "cells.spice"
            netlist.write_text(".subckt LEAF a b\nR1 a b 2k\n.ends LEAF\n")
            out = root / "out.sp"
            model.assemble(root / "benches/deck.sp", out, "/run/header.spice", netlist, root)
            lines = out.read_text().split("\n")
            self.assertEqual(lines[0], "deck title")
            self.assertEqual(lines[1:3], ['.include "/run/header.spice"', f'.include "{netlist}"'])
            text = "\n".join(lines)
            self.assertNotIn(".subckt leaf", text)
            self.assertEqual(text.count(".subckt other"), 1)
            self.assertEqual(text.count(".subckt top"), 1)
            self.assertEqual(text.count("/elsewhere/kit.spice"), 1)
            self.assertNotIn("$ROOT", text)

    def test_printed_figures(self):
        text = "junk\ntrip_p_rise_mv = 81.5\n  set_delay_ns   =  -1.0e+00\n"
        self.assertEqual(model.printed(text, ["trip_p_rise_mv", "set_delay_ns"], "log"),
                         {"trip_p_rise_mv": 81.5, "set_delay_ns": -1.0})
        with self.assertRaises(model.ModelError):
            model.printed(text, ["trip_n_rise_mv"], "log")


# -----------------------------------------------------------------------------
# Tap, input range and receive supply
# -----------------------------------------------------------------------------

def tap_record(moves_mv=(-5.0, -4.0, -3.0, -1.8, 0.0, 1.8, 2.8, 3.4, 3.9), rest=1.97, vdd=3.3,
               spike_ohm=270.0, spike_ns=2.3, resistor=5000.0, ground_shift_ns=0.375, step=50e-12):
    """The tap at each current level of model_tap.sp, with a spike of the
    model's shape after each step and a node that rises with its current."""
    time, tap, node_p, replica_p, supply = [], [], [], [], []
    spike_time = spike_ns * 1e-9
    for index in range(int(model.GROUND_END / step) + 1):
        moment = index * step
        value = rest
        for level in range(model.TAP_LEVELS):
            if model.TAP_FIRST + level * model.TAP_HOLD <= moment < model.TAP_FIRST + (level + 1) * model.TAP_HOLD:
                value = rest + moves_mv[level] * 1e-3
        for start, sign in ((model.TAP_STEP_UP, 1), (model.TAP_STEP_DOWN, -1)):
            since = moment - start
            if 0 < since < model.TAP_STEP_DOWN - model.TAP_STEP_UP:
                value += sign * spike_ohm * model.TAP_STEP * (since / spike_time) * math.exp(1 - since / spike_time)
        time.append(moment)
        tap.append(value)
        node_p.append(value + (resistor * model.NODE_CURRENT if moment >= model.NODE_START + 10e-9 else 0.0))
        since = moment - model.NODE_END
        replica_p.append(value + (ground_shift_ns * 1e-9 * model.GROUND_SLEW * (1 - math.exp(-since / 2e-9)) if since > 0 else 0.0))
        supply.append(vdd)
    return {"time": time, "tap": tap, "node_p": node_p, "replica_p": replica_p, "vdd": supply}


class OptionalDecks(unittest.TestCase):
    """run_decks with run_deck replaced: decks named 'bad' fail."""

    def setUp(self):
        self.real = model.run_deck

        def fake(name, folder):
            if name.startswith("bad"):
                raise model.ModelError(f"{name}: ngspice failed (1)")
            return "", 2.0

        model.run_deck = fake

    def tearDown(self):
        model.run_deck = self.real

    def test_optional_failure_is_recorded(self):
        seconds, failed = model.run_decks(("good", "bad_held"), None, optional=("bad_held",))
        self.assertEqual(seconds, {"good": 2.0})
        self.assertEqual(list(failed), ["bad_held"])

    def test_required_failure_raises(self):
        with self.assertRaises(model.ModelError):
            model.run_decks(("bad_powerup", "good"), None, optional=("good",))


class TapParameters(unittest.TestCase):
    def test_known_answer(self):
        found = model.tap_parameters(tap_record())
        self.assertAlmostEqual(found["tap_share"], 1.97 / 3.3, places=4)
        self.assertAlmostEqual(found["tap_move_0_mv"], -5.0, places=3)
        self.assertAlmostEqual(found["tap_move_8_mv"], 3.9, places=3)
        self.assertAlmostEqual(found["tap_move_4_mv"], 0.0, places=6)
        self.assertAlmostEqual(found["tap_spike_ohm"], 270.0, delta=3.0)
        self.assertAlmostEqual(found["tap_spike_ns"], 2.3, delta=0.06)
        self.assertAlmostEqual(found["line_r_kohm"], 5.0, places=3)
        self.assertAlmostEqual(found["ground_shift_ns"], 0.375, places=4)

    def test_other_values(self):
        found = model.tap_parameters(tap_record(spike_ohm=135.0, spike_ns=4.6, resistor=10000.0, ground_shift_ns=0.75))
        self.assertAlmostEqual(found["ground_shift_ns"], 0.75, places=4)
        self.assertAlmostEqual(found["tap_spike_ohm"], 135.0, delta=2.0)
        self.assertAlmostEqual(found["tap_spike_ns"], 4.6, delta=0.06)
        self.assertAlmostEqual(found["line_r_kohm"], 10.0, places=3)

    def test_swapped_current_fails(self):
        record = tap_record(moves_mv=(3.9, 3.4, 2.8, 1.8, 0.0, -1.8, -3.0, -4.0, -5.0))
        with self.assertRaises(MeasureError):
            model.tap_parameters(record)

    def test_falling_replica_fails(self):
        with self.assertRaises(MeasureError):
            model.tap_parameters(tap_record(ground_shift_ns=-0.375))

    def test_spike_of_the_wrong_sense_fails(self):
        with self.assertRaises(MeasureError):
            model.tap_parameters(tap_record(spike_ohm=-270.0))

    def test_missing_column_fails(self):
        record = tap_record()
        del record["node_p"]
        with self.assertRaises(MeasureError):
            model.tap_parameters(record)


RANGE_TRIPS = {"trip_p_rise_mv": 100.0, "trip_p_fall_mv": 100.0, "trip_n_rise_mv": 100.0, "trip_n_fall_mv": 100.0}
RANGE_SCALE, RANGE_TAU, RANGE_RAMP = 0.72, 1.9e-9, 1.4e-9


def range_record(delays_ns, undecided=(), vdd=3.3, rest=1.97, step=20e-12, start_low=False):
    """Comparator outputs that follow each level's pulses by its delay,
    counted from the moment that the model's pulse passes the trip distance;
    a level in undecided leaves both outputs where they are. start_low
    starts both outputs where each level's first pulse sends them."""
    crossing = model.trip_time(0.1, RANGE_SCALE, RANGE_TAU, RANGE_RAMP)
    # compare_pb and compare_n both fall at each level's first pulse and rise at its second
    steps = []
    for level in range(model.RANGE_LEVELS):
        if level in undecided:
            continue
        start = model.RANGE_FIRST + level * model.RANGE_PERIOD
        steps.append((start + model.RANGE_RISE + crossing + delays_ns[level] * 1e-9, -1))
        steps.append((start + model.RANGE_FALL + crossing + delays_ns[level] * 1e-9, 1))
    waves = {name: [] for name in ["time", "replica_p", "replica_n", "compare_pb", "compare_n", "vdd"]}
    end = model.RANGE_FIRST + model.RANGE_LEVELS * model.RANGE_PERIOD
    for index in range(int(end / step)):
        moment = index * step
        level = min(max(int((moment - model.RANGE_FIRST) // model.RANGE_PERIOD), 0), model.RANGE_LEVELS - 1)
        replica = rest + (model.RANGE_LOW + level * model.RANGE_PITCH if moment >= model.RANGE_FIRST else 0.0)
        output = 0.0 if start_low else vdd
        for at, sense in steps:
            if moment >= at:
                output = vdd if sense > 0 else 0.0
        waves["time"].append(moment)
        waves["replica_p"].append(replica)
        waves["replica_n"].append(replica)
        waves["compare_pb"].append(output)
        waves["compare_n"].append(output)
        waves["vdd"].append(vdd)
    return waves


class RangeParameters(unittest.TestCase):
    def measure(self, waves):
        return model.range_parameters(waves, RANGE_TRIPS, RANGE_SCALE, RANGE_TAU, RANGE_RAMP)

    def test_known_answer(self):
        delays = [3.0, 2.0, 1.6, 1.5, 1.45, 1.42, 1.4, 1.4, 1.41, 1.43, 1.5]
        found = self.measure(range_record(delays))
        self.assertAlmostEqual(found["compare_extra_0_ns"], 1.6, delta=0.03)
        self.assertAlmostEqual(found["compare_extra_6_ns"], 0.0, delta=0.03)
        self.assertAlmostEqual(found["compare_extra_10_ns"], 0.1, delta=0.03)
        self.assertAlmostEqual(found["compare_floor_v"], -0.9, places=9)
        self.assertAlmostEqual(found["compare_ceiling_v"], 0.6, places=9)

    def test_undecided_ends_narrow_the_range(self):
        delays = [1.4] * model.RANGE_LEVELS
        found = self.measure(range_record(delays, undecided=(0, 1, 10)))
        self.assertAlmostEqual(found["compare_floor_v"], -0.6, places=9)
        self.assertAlmostEqual(found["compare_ceiling_v"], 0.45, places=9)
        # each output stays high there, so only the falling edges are tested
        self.assertEqual(found["compare_undecided_0"], 2)
        self.assertEqual(found["compare_undecided_5"], 0)

    def test_edge_already_at_its_level_is_left_out(self):
        delays = [1.4] * model.RANGE_LEVELS
        found = self.measure(range_record(delays, undecided=(0, 1), start_low=True))
        self.assertAlmostEqual(found["compare_floor_v"], -0.6, places=9)
        self.assertEqual(found["compare_undecided_2"], 0)
        self.assertAlmostEqual(found["compare_extra_2_ns"], 0.0, delta=0.03)

    def test_undecided_at_rest_fails(self):
        with self.assertRaises(MeasureError):
            self.measure(range_record([1.4] * model.RANGE_LEVELS, undecided=(model.RANGE_REST_LEVEL,)))

    def test_replica_off_its_level_fails(self):
        waves = range_record([1.4] * model.RANGE_LEVELS)
        waves["replica_n"] = [value * 0.9 for value in waves["replica_n"]]
        with self.assertRaises(MeasureError):
            self.measure(waves)

    def test_missing_column_fails(self):
        waves = range_record([1.4] * model.RANGE_LEVELS)
        del waves["compare_n"]
        with self.assertRaises(MeasureError):
            self.measure(waves)


def powerup_record(threshold, vdd=3.3, ramp=2e-6, step=0.1e-9):
    """Plates toggling every 20 ns under a supply ramp; data_out follows
    them once the supply passes threshold."""
    waves = {name: [] for name in ["time", "data_in", "data_out", "vdd_rx"]}
    for index in range(int((ramp + 200e-9) / step)):
        moment = index * step
        supply = vdd * min(moment / ramp, 1.0)
        phase = (moment - 10e-9) % 40e-9
        data = 1 if moment >= 10e-9 and phase < 20e-9 else 0
        waves["time"].append(moment)
        waves["data_in"].append(vdd * data)
        waves["data_out"].append(supply * data if supply >= threshold else 0.0)
        waves["vdd_rx"].append(supply)
    return waves


class ReceiveSupply(unittest.TestCase):
    def test_known_answer(self):
        for threshold in (1.3, 2.6):
            found = model.receive_supply_min(powerup_record(threshold))
            self.assertGreaterEqual(found, threshold)
            self.assertLess(found, threshold + 0.07)

    def test_never_working_fails(self):
        with self.assertRaises(MeasureError):
            model.receive_supply_min(powerup_record(5.0))

    def test_no_threshold_fails(self):
        waves = powerup_record(0.0)
        waves["data_out"] = [3.3 * (value > 0) for value in waves["data_in"]]
        waves["vdd_rx"] = [3.3] * len(waves["time"])
        with self.assertRaises(MeasureError):
            model.receive_supply_min(waves)


# -----------------------------------------------------------------------------
# Held ground triangles
# -----------------------------------------------------------------------------

HELD_TRIANGLES = [("slow", 565e-9), ("fast", 1565e-9)]


def held_record(moves, delays_ns, step=0.05e-9, vdd=3.3, rest=1.97):
    """Tap, nodes and replicas that hold moves[(name, slope)] = (tap, nodes,
    replicas) against the rest over the end of each slope, data toggling every
    40 ns from 445 ns, and comparators that follow each edge after
    delays_ns(edge time)."""
    edges = [445.1e-9 + 40e-9 * index for index in range(50)]
    waves = {name: [] for name in ["time", "data_in", "tap", "node_p", "node_n", "replica_p", "replica_n",
                                   "compare_pb", "compare_n", "vdd_rx"]}
    for index in range(int(2425e-9 / step)):
        moment = index * step
        tap = nodes = replicas = 0.0
        for name, start in HELD_TRIANGLES:
            for slope, end in (("rise", start + 400e-9), ("fall", start + 800e-9)):
                if end - 100e-9 <= moment <= end:
                    tap, nodes, replicas = moves[(name, slope)]
        passed = [edge for edge in edges if edge <= moment]
        data = len(passed) % 2
        output = vdd
        for count, edge in enumerate(edges):
            if moment >= edge + delays_ns(edge) * 1e-9:
                output = 0.0 if count % 2 == 0 else vdd
        pulse = 0.3 if passed and moment - passed[-1] < 5e-9 else 0.0
        waves["time"].append(moment)
        waves["data_in"].append(1.2 * data)
        waves["tap"].append(rest + tap)
        waves["node_p"].append(rest + nodes + pulse)
        waves["node_n"].append(rest + nodes - pulse)
        waves["replica_p"].append(rest + replicas)
        waves["replica_n"].append(rest + replicas)
        waves["compare_pb"].append(output)
        waves["compare_n"].append(output)
        waves["vdd_rx"].append(vdd)
    return waves


HELD_MOVES = {("slow", "rise"): (0.001, 0.012, 0.012), ("slow", "fall"): (-0.001, -0.012, -0.012),
              ("fast", "rise"): (0.004, 0.30, 0.29), ("fast", "fall"): (-0.005, -0.31, -0.30)}


class HeldFigures(unittest.TestCase):
    def test_known_answer(self):
        found = model.held_figures(held_record(HELD_MOVES, lambda edge: 3.0), HELD_TRIANGLES)
        self.assertAlmostEqual(found["slow_tap_rise_mv"], 1.0, places=6)
        self.assertAlmostEqual(found["fast_tap_fall_mv"], -5.0, places=6)
        self.assertAlmostEqual(found["fast_nodes_rise_v"], 1.97 + 0.30, places=6)
        self.assertAlmostEqual(found["fast_replicas_fall_v"], 1.97 - 0.30, places=6)
        self.assertAlmostEqual(found["slow_compare_ns"], 3.0, delta=0.06)
        self.assertEqual(found["fast_undecided"], 0)

    def test_worst_delay_both_orders(self):
        # a slow edge early in the fast triangle, then late in it
        for slow_edge in (1605.1e-9, 2285.1e-9):
            found = model.held_figures(held_record(HELD_MOVES, lambda edge: 6.0 if abs(edge - slow_edge) < 1e-12 else 3.0),
                                       HELD_TRIANGLES)
            self.assertAlmostEqual(found["fast_compare_ns"], 6.0, delta=0.06)
            self.assertAlmostEqual(found["slow_compare_ns"], 3.0, delta=0.06)

    def test_undecided_edge(self):
        found = model.held_figures(held_record(HELD_MOVES, lambda edge: 60.0 if abs(edge - 1645.1e-9) < 1e-12 else 3.0),
                                   HELD_TRIANGLES)
        self.assertGreaterEqual(found["fast_undecided"], 1)
        self.assertAlmostEqual(found["fast_compare_ns"], model.HELD_WINDOW * 1e9, places=6)

    def test_missing_column_fails(self):
        waves = held_record(HELD_MOVES, lambda edge: 3.0)
        del waves["replica_n"]
        with self.assertRaises(MeasureError):
            model.held_figures(waves, HELD_TRIANGLES)


class HeldComparison(unittest.TestCase):
    TRANSISTORS = {"fast_tap_rise_mv": 4.0, "fast_nodes_rise_v": 2.27, "fast_replicas_rise_v": 2.26,
                   "fast_compare_ns": 3.0, "fast_undecided": 0, "slow_tap_rise_mv": 1.0,
                   "slow_nodes_rise_v": 1.98, "slow_replicas_rise_v": 1.98, "slow_compare_ns": 2.8, "slow_undecided": 0}

    def test_errors_in_both_orders(self):
        for sign in (1, -1):
            model_figures = dict(self.TRANSISTORS, fast_tap_rise_mv=4.0 + sign * 2.0,
                                 fast_nodes_rise_v=2.27 + sign * 0.010, slow_compare_ns=2.8 + sign * 0.5)
            found = model.held_comparison(self.TRANSISTORS, model_figures)
            self.assertAlmostEqual(found["held_error_tap_mv"], 2.0, places=9)
            self.assertAlmostEqual(found["held_error_nodes_mv"], 10.0, places=6)
            self.assertAlmostEqual(found["held_error_replicas_mv"], 0.0, places=9)
            self.assertAlmostEqual(found["held_error_compare_ns"], 0.5, places=9)
            self.assertAlmostEqual(found["held_error_fast_nodes_rise_mv"], sign * 10.0, places=6)

    def test_missing_model_figure_fails(self):
        model_figures = dict(self.TRANSISTORS)
        del model_figures["fast_compare_ns"]
        with self.assertRaises(MeasureError):
            model.held_comparison(self.TRANSISTORS, model_figures)


# -----------------------------------------------------------------------------
# Four lanes
# -----------------------------------------------------------------------------

def quad_record(lanes):
    """A four-lane record of one-lane records, one a lane, the shared columns
    taken from lane 0."""
    waves = {name: lanes[0][name] for name in model_quad.SHARED if name in lanes[0]}
    for lane, record in enumerate(lanes):
        for name, wave in record.items():
            if name not in model_quad.SHARED:
                waves[f"{name}{lane}"] = wave
    return waves


class LaneWaves(unittest.TestCase):
    WAVES = {"time": [0, 1], "tap": [2, 2], "vdd_rx": [3, 3], "node_p0": [4, 4], "node_p1": [5, 5],
             "node_p3": [6, 6], "node_p11": [7, 7]}

    def test_known_answer(self):
        found = model_quad.lane_waves(self.WAVES, 1)
        self.assertEqual(found, {"time": [0, 1], "tap": [2, 2], "vdd_rx": [3, 3], "node_p": [5, 5]})
        self.assertEqual(model_quad.lane_waves(self.WAVES, 3)["node_p"], [6, 6])

    def test_missing_lane_fails(self):
        with self.assertRaises(MeasureError):
            model_quad.lane_waves(self.WAVES, 2)
        with self.assertRaises(MeasureError):
            model_quad.lane_waves(self.WAVES, 4)


QUAD_BITS = 40
QUAD_INFO = {"bit_time": 10e-9, "start": 445e-9, "bits": QUAD_BITS, "input_threshold": 0.6}


def bits_lane(delay_ns, phase, step=0.05e-9, vdd=3.3):
    """data_in carrying the PRBS7 from bit phase on, from 445 ns, and data_out
    following each edge delay_ns later; 0.2 ns edges."""
    bits = model_prbs_bits(phase)
    waves = {"time": [], "data_in": [], "data_out": [], "vdd_rx": []}
    for index in range(int(430e-9 / step), int(880e-9 / step)):
        moment = index * step
        waves["time"].append(moment)
        waves["data_in"].append(1.2 * bit_level(moment, bits))
        waves["data_out"].append(vdd * bit_level(moment - delay_ns * 1e-9, bits))
        waves["vdd_rx"].append(vdd)
    return waves


def model_prbs_bits(phase, count=QUAD_BITS + 1):
    state, bits = 0x7F, []
    for _ in range(phase + count):
        bits.append(state >> 6 & 1)
        state = (state << 1 | ((state >> 6) ^ (state >> 5)) & 1) & 0x7F
    return bits[phase:]


def bit_level(moment, bits, start=445.1e-9, edge=0.2e-9):
    """The bit stream's level, held at the complement of the first bit before start."""
    position = (moment - start) / 10e-9
    if position < 0:
        return 1 - bits[0]
    index = min(int(position), len(bits) - 1)
    before = bits[index - 1] if index > 0 else 1 - bits[0]
    share = min(1.0, (moment - start - index * 10e-9) / edge)
    return before + (bits[index] - before) * share


def quad_bits_record(delays_ns):
    return quad_record([bits_lane(delay, 32 * lane) for lane, delay in enumerate(delays_ns)])


class BitsComparison(unittest.TestCase):
    def test_known_answer(self):
        found = model_quad.bits_comparison(quad_bits_record([3.0, 3.0, 3.0, 3.0]), dict(QUAD_INFO, lanes=4),
                                           quad_bits_record([3.0, 3.3, 3.0, 2.4]), QUAD_INFO)
        self.assertAlmostEqual(found["reference_tpd_ns"], 3.0, delta=0.02)
        self.assertAlmostEqual(found["window_tpd_ns"], 3.3, delta=0.02)
        self.assertAlmostEqual(found["tpd_error_pct_lane1"], 10.0, delta=0.5)
        self.assertAlmostEqual(found["tpd_error_pct_lane3"], 20.0, delta=0.5)
        self.assertAlmostEqual(found["tpd_error_pct"], 20.0, delta=0.5)
        self.assertEqual(found["reference_errors"], 0)

    def test_worst_lane_both_orders(self):
        # the largest error on the first lane, then on the last, and twice too slow
        for delays, worst in (([3.6, 3.0, 3.0, 3.3], 20.0), ([3.0, 3.0, 2.7, 6.0], 100.0)):
            found = model_quad.bits_comparison(quad_bits_record([3.0] * 4), QUAD_INFO,
                                               quad_bits_record(delays), QUAD_INFO)
            self.assertAlmostEqual(found["tpd_error_pct"], worst, delta=0.5)

    def test_missing_lane_fails(self):
        waves = quad_bits_record([3.0] * 4)
        del waves["data_out2"]
        with self.assertRaises(MeasureError):
            model_quad.bits_comparison(waves, QUAD_INFO, quad_bits_record([3.0] * 4), QUAD_INFO)

    def test_quad_bits_counts_every_lane(self):
        waves = quad_bits_record([3.0, 3.0, 3.0, 5.0])
        found = model_quad.quad_bits(waves, QUAD_BITS)
        self.assertAlmostEqual(found["tpd_ns"], 5.0, delta=0.02)
        self.assertEqual(found["errors"], 0)
        waves["data_out1"] = [0.0] * len(waves["time"])
        self.assertGreater(model_quad.quad_bits(waves, QUAD_BITS)["errors"], 0)


class HeldQuadComparison(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # a coarser step than HeldFigures', since every case reads eight lanes
        step = 0.1e-9
        cls.base = held_record(HELD_MOVES, lambda edge: 3.0, step)
        moved = dict(HELD_MOVES)
        moved[("fast", "rise")] = (0.004, 0.310, 0.29)
        cls.moved = held_record(moved, lambda edge: 3.0, step)
        cls.slow = held_record(HELD_MOVES, lambda edge: 3.5, step)

    def comparison(self, lanes):
        return model_quad.held_quad_comparison(quad_record([self.base] * 4), quad_record(lanes))

    def test_known_answer(self):
        found = self.comparison([self.base, self.slow, self.moved, self.base])
        self.assertAlmostEqual(found["held_error_nodes_mv"], 10.0, places=6)
        self.assertAlmostEqual(found["held_error_nodes_mv_lane2"], 10.0, places=6)
        self.assertAlmostEqual(found["held_error_nodes_mv_lane0"], 0.0, places=9)
        self.assertAlmostEqual(found["held_error_compare_ns"], 0.5, delta=0.11)
        self.assertAlmostEqual(found["held_error_compare_ns_lane2"], 0.0, delta=0.11)
        self.assertAlmostEqual(found["held_error_tap_mv"], 0.0, places=9)
        self.assertAlmostEqual(found["held_fast_nodes_rise_v_lane2"], 1.97 + 0.30, places=6)
        self.assertAlmostEqual(found["held_model_fast_nodes_rise_v_lane2"], 1.97 + 0.31, places=6)

    def test_worst_lane_both_orders(self):
        for lanes, worst in (([self.moved, self.base, self.base, self.base], "lane0"),
                             ([self.base, self.base, self.base, self.moved], "lane3")):
            found = self.comparison(lanes)
            self.assertAlmostEqual(found["held_error_nodes_mv"], 10.0, places=6)
            self.assertAlmostEqual(found[f"held_error_nodes_mv_{worst}"], 10.0, places=6)

    def test_missing_lane_fails(self):
        waves = quad_record([self.base] * 4)
        for name in [name for name in waves if name.endswith("0") and name not in model_quad.SHARED]:
            del waves[name]
        with self.assertRaises(MeasureError):
            model_quad.held_quad_comparison(quad_record([self.base] * 4), waves)


# -----------------------------------------------------------------------------
# The model on its own defaults
# -----------------------------------------------------------------------------

def prbs_record(delay_ns, late_bit=None, late_ns=0.0, step=0.05e-9, vdd=3.3):
    """The 127-bit PRBS7 of model_prbs.sv from 445 ns, and data_out following
    each edge delay_ns later, or late_ns later from bit late_bit on."""
    bits = model_prbs_bits(0, model.PRBS_BITS)
    waves = {"time": [], "data_in": [], "data_out": [], "vdd_rx": []}
    # the switch falls mid-bit, where both delays read the same level
    late_from = 445.1e-9 + late_bit * 10e-9 - 5e-9 if late_bit is not None else None
    for index in range(int(430e-9 / step), int(1740e-9 / step)):
        moment = index * step
        delay = late_ns if late_from is not None and moment - late_ns * 1e-9 >= late_from else delay_ns
        waves["time"].append(moment)
        waves["data_in"].append(1.2 * bit_level(moment, bits))
        waves["data_out"].append(vdd * bit_level(moment - delay * 1e-9, bits))
        waves["vdd_rx"].append(vdd)
    return waves


class DefaultsFigures(unittest.TestCase):
    def test_known_answer(self):
        found = model.defaults_figures(prbs_record(3.2), 0, 4.0)
        self.assertAlmostEqual(found["defaults_tpd_ns"], 3.2, delta=0.02)
        self.assertAlmostEqual(found["defaults_tpd_error_pct"], 20.0, delta=0.5)
        self.assertEqual(found["defaults_errors"], 0)

    def test_slow_and_fast_both_count(self):
        # 20% fast, 20% slow and twice too slow against 4 ns
        for delay, error in ((3.2, 20.0), (4.8, 20.0), (8.0, 100.0)):
            found = model.defaults_figures(prbs_record(delay), 0, 4.0)
            self.assertAlmostEqual(found["defaults_tpd_error_pct"], error, delta=0.5)

    def test_worst_edge_after_the_first_forty_bits(self):
        # a slower edge late in the sequence sets the largest delay
        found = model.defaults_figures(prbs_record(3.0, late_bit=100, late_ns=4.5), 0, 4.0)
        self.assertAlmostEqual(found["defaults_tpd_ns"], 4.5, delta=0.02)
        self.assertAlmostEqual(found["defaults_tpd_error_pct"], 12.5, delta=0.5)

    def test_unknown_output_counts_as_an_error(self):
        self.assertEqual(model.defaults_figures(prbs_record(3.0), 5, 4.0)["defaults_errors"], 1)

    def test_missing_or_short_record_fails(self):
        waves = prbs_record(3.0)
        del waves["data_out"]
        with self.assertRaises(MeasureError):
            model.defaults_figures(waves, 0, 4.0)
        waves = {name: wave[:len(wave) // 2] for name, wave in prbs_record(3.0).items()}
        with self.assertRaises(MeasureError):
            model.defaults_figures(waves, 0, 4.0)
        with self.assertRaises(MeasureError):
            model.defaults_figures(prbs_record(3.0), 0, 0.0)


if __name__ == "__main__":
    unittest.main()
