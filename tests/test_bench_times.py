"""Known answers for scripts/bench_times.py."""

import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end, names=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for name, stamp in zip(names, (start, end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))


class BenchTimes(unittest.TestCase):

    def setUp(self):
        self.spec = pathlib.Path(tempfile.mkdtemp())

    def test_known_answer_both_orders(self):
        # the longest run is found whether it comes first or last
        make_run(self.spec / "trim/a", 1000, 1240)
        make_run(self.spec / "trim/b", 1000, 1060)
        make_run(self.spec / "vref/a", 1000, 1030)
        make_run(self.spec / "vref/b", 1000, 1090)
        times = bench_times.bench_times(self.spec)
        self.assertEqual(times["trim"], (2, 300, 240))
        self.assertEqual(times["vref"], (2, 120, 90))
        self.assertIn("trim", bench_times.report(times).splitlines()[1])

    def test_command_bench(self):
        make_run(self.spec / "model/tt", 1000, 1170, ("command.log.cmd", "command.log"))
        make_run(self.spec / "model/ss_cold", 1000, 1200, ("command.log.cmd", "command.log"))
        self.assertEqual(bench_times.bench_times(self.spec)["model"], (2, 370, 200))
        (self.spec / "model/tt/command.log").unlink()
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_both_kinds_in_one_run_fail(self):
        make_run(self.spec / "model/tt", 1000, 1170)
        for name in ("command.log.cmd", "command.log"):
            (self.spec / "model/tt" / name).write_text("")
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_missing_log_fails(self):
        make_run(self.spec / "trim/a", 1000, 1240)
        (self.spec / "trim/a/run.log").unlink()
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_log_older_than_deck_fails(self):
        make_run(self.spec / "trim/a", 1240, 1000)
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec)

    def test_missing_folder_fails(self):
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(self.spec / "nothing")


if __name__ == "__main__":
    unittest.main()
