# =============================================================================
# test_plot_quad.py  Inputs of the four-lane datasheet plots
# =============================================================================

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import plot_quad  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

QUAD_EXTRACTED = "* The cells of bench prbs_quad\n* receiver_core_quad, extracted by Magic\n.subckt receiver_core_quad a\n.ends\n"
ONE_LANE_EXTRACTED = "* The cells of bench model\n* receiver_core, extracted by Magic\n.subckt receiver_core a\n.ends\n"
LANES_LOG = "errors = 0\ntpd_ns = 4.5\ntpd_ns_lane0 = 3.5\ntpd_ns_lane1 = 4.5\ntpd_ns_lane2 = 4.0\ntpd_ns_lane3 = 3.75\n"


def folder(root, name, cells=None, log=None):
    path = root / name
    path.mkdir(parents=True)
    if cells is not None:
        (path / "cells.spice").write_text(cells)
    if log is not None:
        (path / "post.log").write_text(log)
    return path


class Lanes(unittest.TestCase):

    def test_each_lane_in_order(self):
        with tempfile.TemporaryDirectory() as root:
            run = folder(pathlib.Path(root), "typical", log=LANES_LOG)
            self.assertEqual(plot_quad.lane_figures(run, "tpd_ns"), [3.5, 4.5, 4.0, 3.75])

    def test_missing_lane_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run = folder(pathlib.Path(root), "typical", log=LANES_LOG.replace("tpd_ns_lane2 = 4.0\n", ""))
            with self.assertRaisesRegex(PlotError, "no tpd_ns_lane2"):
                plot_quad.lane_figures(run, "tpd_ns")

    def test_garbled_lane_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run = folder(pathlib.Path(root), "typical", log=LANES_LOG.replace("3.75", "3.7x"))
            with self.assertRaisesRegex(PlotError, "is not a number"):
                plot_quad.lane_figures(run, "tpd_ns")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run = folder(pathlib.Path(root), "typical")
            with self.assertRaises(PlotError):
                plot_quad.lane_figures(run, "tpd_ns")


class Netlist(unittest.TestCase):

    def test_extracted_four_lane_core(self):
        with tempfile.TemporaryDirectory() as root:
            runs = [folder(pathlib.Path(root), name, cells=QUAD_EXTRACTED) for name in ("a", "b")]
            self.assertEqual(plot_quad.netlist(runs), plot_quad.EXTRACTED)

    def test_one_lane_core_is_not_the_four_lane_one(self):
        with tempfile.TemporaryDirectory() as root:
            runs = [folder(pathlib.Path(root), "a", cells=ONE_LANE_EXTRACTED)]
            self.assertNotEqual(plot_quad.netlist(runs), plot_quad.EXTRACTED)

    def test_mixed_fail(self):
        with tempfile.TemporaryDirectory() as root:
            runs = [folder(pathlib.Path(root), "a", cells=QUAD_EXTRACTED),
                    folder(pathlib.Path(root), "b", cells=ONE_LANE_EXTRACTED)]
            with self.assertRaisesRegex(PlotError, "mix"):
                plot_quad.netlist(runs)


class Main(unittest.TestCase):

    def test_missing_run_stops_before_any_plot(self):
        with tempfile.TemporaryDirectory() as root:
            out = pathlib.Path(root) / "out"
            out.mkdir()
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(plot_quad.main([str(pathlib.Path(root) / "none"), str(out)]), 2)
            self.assertIn("no such folder", error.getvalue())
            self.assertEqual(list(out.iterdir()), [])

    def test_run_without_held_folders_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run, out = pathlib.Path(root) / "run", pathlib.Path(root) / "out"
            (run / "spec" / "prbs_quad").mkdir(parents=True)
            out.mkdir()
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(plot_quad.main([str(run), str(out)]), 2)
            self.assertIn("held_ramp_quad", error.getvalue())
            self.assertEqual(list(out.iterdir()), [])


if __name__ == "__main__":
    unittest.main()
