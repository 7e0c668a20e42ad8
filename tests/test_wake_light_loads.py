# light-load wake-up record tests

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_figures as datasheet  # noqa: E402
import wake_light_loads as record  # noqa: E402

LOADS = [0.00001, 0.00005, 0.0002]
LOGS = {"1e-05": "settle_ns = 1180.2\nfinal_mv = 1053.1\nwake_peak_mv = 1065.4\n",
        "5e-05": "settle_ns = 227.112\nfinal_mv = 906.999\nwake_peak_mv = 929.052\n",
        "0.0002": "settle_ns = 230.303\nfinal_mv = 899.486\nwake_peak_mv = 912.394\n"}


def run_folder(logs=LOGS, extra=()):
    """Wake-up runs as signoff sim leaves them, with the 1.1 V runs of the 4 mA row beside them."""
    top = tempfile.mkdtemp()
    names = [(f"fast_hot_gain_4.0_iload_{load}_window_mv_20.0", text) for load, text in logs.items()]
    names += [(f"fast_hot_gain_4.0_iload_{load}_vdd_1.1_window_mv_20.0", "settle_ns = 1\n") for load in logs]
    for name, text in names + list(extra):
        os.makedirs(os.path.join(top, name))
        with open(os.path.join(top, name, "run.log"), "w") as handle:
            handle.write(text)
    return top


class Collect(unittest.TestCase):
    def test_rows_in_load_order_with_their_figures(self):
        rows = record.collect(run_folder(), LOADS[::-1])
        self.assertEqual(rows, [(0.01, 1180.2, 1065.4, 1053.1, "no"),
                                (0.05, 227.112, 929.052, 906.999, "yes"),
                                (0.2, 230.303, 912.394, 899.486, "yes")])

    def test_record_reads_back_with_the_least_load(self):
        path = os.path.join(tempfile.mkdtemp(), "wake_light_loads.csv")
        record.write_record(path, record.collect(run_folder(), LOADS), "make wake-light-loads at 1fe028b, test")
        rows, commit = datasheet.light_loads(path)
        self.assertEqual(commit, "1fe028b")
        self.assertEqual(datasheet.least_load(rows), 0.05)
        self.assertEqual(open(path).read().splitlines()[2], "0.01,1180.2,1065.4,1053.1,no")

    def test_missing_run_fails(self):
        logs = {load: text for load, text in LOGS.items() if load != "5e-05"}
        with self.assertRaises(datasheet.FigureError):
            record.collect(run_folder(logs), LOADS)

    def test_missing_figure_fails(self):
        logs = dict(LOGS, **{"5e-05": "settle_ns = 227.1\nfinal_mv = 907.0\n"})
        with self.assertRaises(datasheet.FigureError):
            record.collect(run_folder(logs), LOADS)

    def test_garbled_figure_fails(self):
        logs = dict(LOGS, **{"5e-05": "settle_ns = 227.1\nfinal_mv = 9o7.0\nwake_peak_mv = 929\n"})
        with self.assertRaises(datasheet.FigureError):
            record.collect(run_folder(logs), LOADS)

    def test_failed_transient_fails(self):
        logs = dict(LOGS, **{"5e-05": "error: the transient stopped at 3e-07 s\n"})
        with self.assertRaises(datasheet.FigureError):
            record.collect(run_folder(logs), LOADS)

    def test_run_at_another_corner_fails(self):
        extra = [("tt_gain_4.0_iload_1e-05_window_mv_20.0", LOGS["1e-05"])]
        with self.assertRaises(datasheet.FigureError):
            record.collect(run_folder(extra=extra), LOADS)

    def test_missing_folder_fails(self):
        with self.assertRaises(datasheet.FigureError):
            record.collect(os.path.join(tempfile.mkdtemp(), "wakeup"), LOADS)


if __name__ == "__main__":
    unittest.main()
