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


if __name__ == "__main__":
    unittest.main()
