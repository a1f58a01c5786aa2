# =============================================================================
# test_plot_datasheet.py  Inputs of the datasheet plots
# =============================================================================

import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet as plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TRIP_NAMES = ["trip_p_rise_mv", "trip_p_fall_mv", "trip_n_rise_mv", "trip_n_fall_mv"]


def make_folders(root, names, cells=None):
    for name in names:
        (root / name).mkdir(parents=True)
        if cells is not None:
            (root / name / "cells.spice").write_text(cells)
    return root


EXTRACTED_CELLS = "* The cells of bench prbs\n* receiver_core, extracted by Magic\n.subckt receiver_core a b\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench prbs\n.subckt tx_driver a b\n.ends\n"


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

class Values(unittest.TestCase):

    def setUp(self):
        self.path = CASES / "datasheet_values.csv"
        self.table = plots.read_values(self.path)

    def test_value_at_corner_and_bitrate(self):
        self.assertEqual(plots.corner_value(self.table, self.path, "tpd", "typical", "ns", bitrate=1e8), 4.25)
        self.assertEqual(plots.corner_value(self.table, self.path, "tpd", "typical", "ns", bitrate=2e8), 3.75)
        self.assertEqual(plots.corner_value(self.table, self.path, "tpd", "slow_hot", "ns", bitrate=1e8), 5.5)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_values.csv: 0 values of tpd at fast_cold"):
            plots.corner_value(self.table, self.path, "tpd", "fast_cold", "ns", bitrate=1e8)

    def test_missing_condition_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.corner_value(self.table, self.path, "tpd", "typical", "ns")

    def test_other_unit_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"datasheet_values.csv:7: pwd is in 's', not ns"):
            plots.corner_value(self.table, self.path, "pwd", "slow_hot", "ns", bitrate=1e8)

    def test_three_sigma_low_first(self):
        self.assertEqual(plots.three_sigma_low(self.table, self.path, "trip_p_rise", "slow_hot", "mV"), (60.0, 3))

    def test_three_sigma_low_second(self):
        self.assertEqual(plots.three_sigma_low(self.table, self.path, "trip_p_rise", "slow_cold", "mV"), (55.0, 3))

    def test_three_sigma_single_value_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "1 3sigma values of trip_n_rise at slow_hot"):
            plots.three_sigma_low(self.table, self.path, "trip_n_rise", "slow_hot", "mV")

    def test_three_sigma_sample_counts_differ_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.three_sigma_low(self.table, self.path, "trip_n_fall", "slow_hot", "mV")

    def test_garbled_value_fails(self):
        path = CASES / "datasheet_values_garbled.csv"
        table = plots.read_values(path)
        self.assertEqual(plots.corner_value(table, path, "tpd", "typical", "ns", bitrate=1e8), 4.25)
        with self.assertRaisesRegex(plots.PlotError, "datasheet_values_garbled.csv:3: 'five' is not a number"):
            plots.corner_value(table, path, "tpd", "slow_hot", "ns", bitrate=1e8)

    def test_garbled_condition_fails(self):
        path = CASES / "datasheet_values_condition.csv"
        table = plots.read_values(path)
        with self.assertRaisesRegex(plots.PlotError, "datasheet_values_condition.csv:3: unreadable condition 'bitrate=fast'"):
            plots.corner_value(table, path, "tpd", "typical", "ns", bitrate=1e8)

    def test_short_line_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_values_short.csv:3: 4 fields for 5 names"):
            plots.read_values(CASES / "datasheet_values_short.csv")

    def test_other_header_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_values_header.csv: the header"):
            plots.read_values(CASES / "datasheet_values_header.csv")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read .*no_such_values.csv"):
            plots.read_values(CASES / "no_such_values.csv")


# -----------------------------------------------------------------------------
# Logs, waveforms and limits
# -----------------------------------------------------------------------------

class Files(unittest.TestCase):

    def test_printed_figures(self):
        found = plots.read_printed(CASES / "datasheet_comparator.log", TRIP_NAMES)
        self.assertEqual(found, {"trip_p_rise_mv": 103.7553, "trip_p_fall_mv": 81.87357,
                                 "trip_n_rise_mv": 87.33501, "trip_n_fall_mv": 96.40961})

    def test_printed_name_missing_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_comparator.log: no trip_mv"):
            plots.read_printed(CASES / "datasheet_comparator.log", TRIP_NAMES + ["trip_mv"])

    def test_printed_garbled_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_comparator_garbled.log:2: 'eighty' is not a number"):
            plots.read_printed(CASES / "datasheet_comparator_garbled.log", TRIP_NAMES)

    def test_printed_not_finite_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_comparator_nan.log:2: trip_p_fall_mv is not finite"):
            plots.read_printed(CASES / "datasheet_comparator_nan.log", TRIP_NAMES)

    def test_printed_twice_with_other_value_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "datasheet_comparator_twice.log:5: trip_p_fall_mv printed again"):
            plots.read_printed(CASES / "datasheet_comparator_twice.log", TRIP_NAMES)

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read .*no_such.log"):
            plots.read_printed(CASES / "no_such.log", TRIP_NAMES)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"no_output.dat: no column data_out, v\(vss_tx\)"):
            plots.read_columns(CASES / "no_output.dat", ["time", "data_in", "data_out", "v(vss_tx)"])

    def test_column_not_finite_fails(self):
        waves = plots.read_columns(CASES / "datasheet_bits_nan.dat", ["time", "data_in"])
        self.assertEqual(waves["data_in"], [0.0, 1.2, 1.2])
        with self.assertRaisesRegex(plots.PlotError, "datasheet_bits_nan.dat: column data_out"):
            plots.read_columns(CASES / "datasheet_bits_nan.dat", ["time", "data_in", "data_out"])

    def test_garbled_waveform_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "garbled.dat"):
            plots.read_columns(CASES / "garbled.dat", ["time"])

    def test_garbled_info_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "garbled.info"):
            plots.read_keys(CASES / "garbled.info", ["bit_time", "start"])

    def test_limits(self):
        path = CASES / "datasheet_limits.toml"
        corners, rows = plots.read_limits(path)
        self.assertEqual(plots.limit(rows, "tpd", "max", "ns", path), 8.0)
        self.assertEqual(plots.limit(rows, "trip_p_rise", "min", "mV", path), 40.0)
        self.assertEqual(plots.corner_label(corners, "typical", path), "typical (tt, 3.3 V, 25 °C)")

    def test_limit_in_other_unit_fails(self):
        path = CASES / "datasheet_limits.toml"
        _, rows = plots.read_limits(path)
        with self.assertRaisesRegex(plots.PlotError, "row pwd is in 'ps', not ns"):
            plots.limit(rows, "pwd", "max", "ns", path)

    def test_limit_missing_fails(self):
        path = CASES / "datasheet_limits.toml"
        _, rows = plots.read_limits(path)
        with self.assertRaisesRegex(plots.PlotError, "no min limit for row tpd"):
            plots.limit(rows, "tpd", "min", "ns", path)
        with self.assertRaisesRegex(plots.PlotError, "no max limit for row kick"):
            plots.limit(rows, "kick", "max", "mV", path)

    def test_corner_without_temperature_fails(self):
        path = CASES / "datasheet_limits.toml"
        corners, _ = plots.read_limits(path)
        with self.assertRaisesRegex(plots.PlotError, "corner slow_hot"):
            plots.corner_label(corners, "slow_hot", path)


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

class Folders(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_folder_by_number_value(self):
        bench = make_folders(self.root / "prbs", ["typical_bitrate_100000000.0", "typical_bitrate_200000000.0",
                                                   "slow_hot_bitrate_100000000.0"])
        self.assertEqual(plots.run_folder(bench, "typical", bitrate=1e8).name, "typical_bitrate_100000000.0")
        self.assertEqual(plots.run_folder(bench, "typical", bitrate=2e8).name, "typical_bitrate_200000000.0")
        self.assertEqual(plots.run_folder(bench, "slow_hot", bitrate=1e8).name, "slow_hot_bitrate_100000000.0")

    def test_folder_with_two_parameters(self):
        bench = make_folders(self.root / "powerup", ["typical_data_level_0_ramp_side_1",
                                                      "typical_data_level_1_ramp_side_0",
                                                      "typical_data_level_0_ramp_side_0"])
        found = plots.run_folder(bench, "typical", data_level=0, ramp_side=1)
        self.assertEqual(found.name, "typical_data_level_0_ramp_side_1")
        found = plots.run_folder(bench, "typical", ramp_side=0, data_level=1)
        self.assertEqual(found.name, "typical_data_level_1_ramp_side_0")

    def test_folder_with_other_parameters_left_out(self):
        bench = make_folders(self.root / "kick", ["typical", "typical_vdd_rx_level_2.7_vdd_tx_level_3.6"])
        self.assertEqual(plots.run_folder(bench, "typical").name, "typical")
        found = plots.run_folder(bench, "typical", vdd_rx_level=2.7, vdd_tx_level=3.6)
        self.assertEqual(found.name, "typical_vdd_rx_level_2.7_vdd_tx_level_3.6")

    def test_folder_missing_fails(self):
        bench = make_folders(self.root / "ground_ramp", ["typical_ground_slew_50"])
        with self.assertRaisesRegex(plots.PlotError, "no run folder for typical ground_slew=20"):
            plots.run_folder(bench, "typical", ground_slew=20)
        with self.assertRaisesRegex(plots.PlotError, "no such folder"):
            plots.run_folder(self.root / "prbs", "typical", bitrate=1e8)

    def test_two_folders_for_one_setting_fail(self):
        bench = make_folders(self.root / "ground_ramp", ["typical_ground_slew_20", "typical_ground_slew_20.0"])
        with self.assertRaisesRegex(plots.PlotError, "2 run folders for typical ground_slew=20"):
            plots.run_folder(bench, "typical", ground_slew=20)

    def test_samples_in_number_order(self):
        names = [f"slow_hot_sample_{number}" for number in (3, 10, 1, 2, 4, 5, 6, 7, 8, 9)] + ["slow_cold_sample_1"]
        bench = make_folders(self.root / "comparator", names)
        found = [folder.name for folder in plots.sample_folders(bench, "slow_hot")]
        self.assertEqual(found, [f"slow_hot_sample_{number}" for number in range(1, 11)])
        self.assertEqual([folder.name for folder in plots.sample_folders(bench, "slow_cold")], ["slow_cold_sample_1"])

    def test_sample_gap_fails(self):
        bench = make_folders(self.root / "comparator", ["slow_hot_sample_1", "slow_hot_sample_2", "slow_hot_sample_4"])
        with self.assertRaisesRegex(plots.PlotError, "not numbered 1 to 3"):
            plots.sample_folders(bench, "slow_hot")

    def test_no_samples_fail(self):
        bench = make_folders(self.root / "comparator", ["slow_hot_sample_1"])
        with self.assertRaisesRegex(plots.PlotError, "no mismatch samples at slow_cold"):
            plots.sample_folders(bench, "slow_cold")

    def test_netlist_extracted(self):
        bench = make_folders(self.root / "prbs", ["typical", "slow_hot"], EXTRACTED_CELLS)
        self.assertEqual(plots.netlist([bench / "typical", bench / "slow_hot"]), plots.EXTRACTED)

    def test_netlist_schematic(self):
        bench = make_folders(self.root / "prbs", ["typical"], SCHEMATIC_CELLS)
        self.assertEqual(plots.netlist([bench / "typical"]), plots.SCHEMATIC)

    def test_netlists_mixed_fail(self):
        make_folders(self.root / "prbs", ["typical"], EXTRACTED_CELLS)
        make_folders(self.root / "prbs", ["slow_hot"], SCHEMATIC_CELLS)
        with self.assertRaisesRegex(plots.PlotError, "mix the extracted and the schematic"):
            plots.netlist([self.root / "prbs" / "typical", self.root / "prbs" / "slow_hot"])

    def test_netlist_without_cells_fails(self):
        bench = make_folders(self.root / "prbs", ["typical"])
        with self.assertRaisesRegex(plots.PlotError, "cannot read .*typical/cells.spice"):
            plots.netlist([bench / "typical"])

    def test_missing_run_stops_before_any_plot(self):
        out = self.root / "plots"
        out.mkdir()
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = plots.main([str(self.root / "no_run"), str(out)])
        self.assertEqual(status, 2)
        self.assertIn("no_run: no such folder", errors.getvalue())
        self.assertEqual(list(out.iterdir()), [])

    def test_run_without_values_stops_before_any_plot(self):
        run = self.root / "run"
        make_folders(run / "spec" / "prbs", ["typical_bitrate_100000000.0"], EXTRACTED_CELLS)
        out = self.root / "plots"
        out.mkdir()
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            status = plots.main([str(run), str(out)])
        self.assertEqual(status, 2)
        self.assertIn("bits.dat", errors.getvalue())
        self.assertEqual(list(out.iterdir()), [])


# -----------------------------------------------------------------------------
# Footers
# -----------------------------------------------------------------------------

class Footers(unittest.TestCase):

    def test_path_in_this_checkout_is_relative(self):
        inside = plots.ROOT / "build" / "signoff" / "channel" / "spec" / "prbs" / "typical" / "bits.dat"
        self.assertEqual(plots.shown(inside), pathlib.Path("build/signoff/channel/spec/prbs/typical/bits.dat"))

    def test_path_in_another_clone_starts_at_its_build_folder(self):
        other = pathlib.Path("/elsewhere/clone/build/signoff/channel/spec/kick/typical/kick.dat")
        self.assertEqual(plots.shown(other), pathlib.Path("build/signoff/channel/spec/kick/typical/kick.dat"))

    def test_path_with_no_build_folder_keeps_its_name_alone(self):
        self.assertEqual(plots.shown(pathlib.Path("/elsewhere/settle.dat")), pathlib.Path("settle.dat"))

    def test_stamp_names_no_absolute_path(self):
        with tempfile.TemporaryDirectory() as folder:
            data = pathlib.Path(folder) / "build" / "bits.dat"
            data.parent.mkdir()
            data.write_text("time\n")
            text = plots.stamp(data)
        self.assertTrue(text.startswith("build/bits.dat, written "), text)
        self.assertNotIn(folder, text)


# -----------------------------------------------------------------------------
# Bias plot inputs
# -----------------------------------------------------------------------------

def bias_log(floor=-0.6, ceiling=0.6, skip=None, extra=None):
    lines = []
    for level in range(9):
        lines.append(f"tap_move_{level}_mv = {(level - 4) * 1.5 + (0.25 if level > 4 else 0.0)}")
    for level in range(11):
        lines.append(f"compare_extra_{level}_ns = {0.05 * (6 - level)}")
    lines += [f"compare_floor_v = {floor}", f"compare_ceiling_v = {ceiling}"]
    if extra:
        lines.append(extra)
    return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"


class BiasInputs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def make(self, **options):
        bench = make_folders(self.root / "spec" / "model", plots.CORNERS, EXTRACTED_CELLS)
        for corner in plots.CORNERS:
            (bench / corner / "command.log").write_text(bias_log(**options))
        return self.root

    def test_known_answer(self):
        curve = plots.load_bias(self.make())["curves"]["slow_cold"]
        self.assertEqual([round(value, 9) for value in curve["current_ma"]],
                         [-1.2, -0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 1.2])
        self.assertEqual(curve["move_mv"][0], -6.0)
        self.assertEqual(curve["move_mv"][8], 6.25)
        self.assertEqual([round(value, 9) for value in curve["common_v"]], [-0.6, -0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6])
        self.assertAlmostEqual(curve["extra_ns"][0], 0.2, places=9)
        self.assertAlmostEqual(curve["extra_ns"][-1], -0.2, places=9)

    def test_span_keeps_only_its_levels(self):
        curve = plots.load_bias(self.make(floor=-0.3, ceiling=0.15))["curves"]["typical"]
        self.assertEqual([round(value, 9) for value in curve["common_v"]], [-0.3, -0.15, 0.0, 0.15])

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no tap_move_3_mv"):
            plots.load_bias(self.make(skip="tap_move_3_mv"))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "'lots' is not a number"):
            plots.load_bias(self.make(extra="compare_floor_v = lots"))

    def test_span_off_the_levels_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "off the levels"):
            plots.load_bias(self.make(floor=0.3))

    def test_missing_corner_fails(self):
        root = self.make()
        for item in (root / "spec" / "model" / "fast_cold").iterdir():
            item.unlink()
        (root / "spec" / "model" / "fast_cold").rmdir()
        with self.assertRaisesRegex(plots.PlotError, "fast_cold: no such folder"):
            plots.load_bias(root)


if __name__ == "__main__":
    unittest.main()
