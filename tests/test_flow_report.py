# =============================================================================
# test_flow_report.py  Known-answer tests of the logic flows' report reader
# =============================================================================

import contextlib
import io
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow_report  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow_report.main(arguments)
    return status, output.getvalue(), errors.getvalue()


def whole(timing="flow_timing.rpt", routing="flow_routing.rpt", klayout="flow_klayout.lyrdb"):
    return ["--timing", f"slow={CASES / timing}", "--timing", f"fast={CASES / 'flow_timing_negative.rpt'}",
            "--routing", str(CASES / routing), "--route-drc", str(CASES / "flow_route_drc.rpt"),
            "--klayout", str(CASES / klayout)]


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

# The timing cases hold lines of a slow-corner report of tx_refresh, and
# made-up lines with negative slacks.
class Timing(unittest.TestCase):

    def test_known_answer(self):
        worst = flow_report.read_timing(case("flow_timing.rpt"))
        self.assertEqual(flow_report.fold(worst, "max"), 1.3373)
        self.assertEqual(flow_report.fold(worst, "min"), 0.3886)
        self.assertEqual(worst[("max", "setup")], 2.5462)
        self.assertEqual(worst[("max", "recovery")], 2.1364)
        self.assertEqual(worst[("min", "removal")], 2.8294)

    def test_negative_slack_keeps_its_sign(self):
        worst = flow_report.read_timing(case("flow_timing_negative.rpt"))
        self.assertEqual(flow_report.fold(worst, "max"), -0.75)
        self.assertEqual(flow_report.fold(worst, "min"), -0.05)

    def test_worst_in_both_orders(self):
        text = case("flow_timing.rpt")
        checks = [line for line in text.splitlines() if line.startswith("timing_check")]
        others = [line for line in text.splitlines() if not line.startswith("timing_check")]
        for order in (checks, checks[::-1]):
            worst = flow_report.read_timing("\n".join(order + others))
            self.assertEqual(worst[("max", "output_setup")], 1.3373)
            self.assertEqual(worst[("min", "hold")], 0.3886)

    def test_bad_reports_fail(self):
        for name in ("flow_timing_short.rpt", "flow_timing_garbled.rpt",
                     "flow_timing_unconstrained.rpt", "flow_timing_unannotated.rpt"):
            with self.subTest(name), self.assertRaises(flow_report.ReportError):
                flow_report.read_timing(case(name))

    def test_missing_hold_side_fails(self):
        text = "\n".join(line for line in case("flow_timing.rpt").splitlines()
                         if not line.startswith("timing_check min"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.read_timing(text)


# -----------------------------------------------------------------------------
# Routing and DRC
# -----------------------------------------------------------------------------

# flow_route_drc.rpt holds the first three markers that the router's checker
# wrote for a routed tx_refresh with four cells moved onto their neighbours'
# wires. flow_klayout.lyrdb is the kit DRC's report of two 0.1 um Metal1 bars,
# cut down to the one rule that fired.
class Layout(unittest.TestCase):

    def test_known_counts(self):
        self.assertEqual(flow_report.read_routing(case("flow_routing.rpt")),
                         {"antenna_nets": 2, "unrouted_nets": 1})
        self.assertEqual(flow_report.count_route_drc(case("flow_route_drc.rpt")), 3)
        self.assertEqual(flow_report.count_route_drc(""), 0)
        self.assertEqual(flow_report.count_klayout_drc(case("flow_klayout.lyrdb")), 2)

    def test_bad_reports_fail(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.read_routing(case("flow_routing_short.rpt"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.count_route_drc(case("flow_route_drc_garbled.rpt"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.count_klayout_drc(case("flow_klayout_garbled.lyrdb"))


# -----------------------------------------------------------------------------
# Whole command
# -----------------------------------------------------------------------------

class Command(unittest.TestCase):

    def test_figures(self):
        status, output, _ = run_main(whole())
        self.assertEqual(status, 0)
        lines = output.splitlines()
        for line in ("setup_slack_slow_ns = 1.3373", "hold_slack_slow_ns = 0.3886",
                     "setup_slack_fast_ns = -0.7500", "hold_slack_fast_ns = -0.0500",
                     "route_drc = 3", "antenna = 2", "unrouted = 1", "klayout_drc = 2",
                     "violations = 8"):
            self.assertIn(line, lines)

    def test_any_bad_report_prints_no_figure(self):
        for arguments in (whole(timing="flow_timing_garbled.rpt"),
                          whole(routing="flow_routing_short.rpt"),
                          whole(klayout="flow_klayout_garbled.lyrdb"),
                          whole(klayout="no_such_report.lyrdb")):
            with self.subTest(arguments):
                status, output, errors = run_main(arguments)
                self.assertEqual(status, 1)
                self.assertEqual(output, "")
                self.assertIn("flow_report:", errors)


if __name__ == "__main__":
    unittest.main()
