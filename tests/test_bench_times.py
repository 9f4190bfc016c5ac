import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


def touch(path, moment):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    open(path, "w").close()
    os.utime(path, (moment, moment))


class Times(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_known_answer(self):
        spec = os.path.join(self.root, "lamqr", "spec")
        touch(f"{spec}/quench/tt/run.log.cmd", 1000)
        touch(f"{spec}/quench/tt/run.log", 1040)
        touch(f"{spec}/quench/tt/post.log.cmd", 1040)
        touch(f"{spec}/quench/tt/post.log", 1042)
        touch(f"{spec}/quench/ss_hot/run.log.cmd", 1000)
        touch(f"{spec}/quench/ss_hot/run.log", 1010)
        touch(f"{spec}/stress/tt/command.log.cmd", 2000)
        touch(f"{spec}/stress/tt/command.log", 2090)
        times = bench_times.bench_times(spec)
        self.assertEqual(times["quench"], (2, 52.0, 42.0))
        self.assertEqual(times["stress"], (1, 90.0, 90.0))

    def test_log_without_start_fails(self):
        spec = os.path.join(self.root, "lamqr", "spec")
        touch(f"{spec}/quench/tt/run.log", 1040)
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_times(spec)

    def test_faults_are_counted(self):
        config = os.path.join(self.root, "lamqr")
        touch(f"{config}/spec/quench/tt/run.log.cmd", 1000)
        touch(f"{config}/spec/quench/tt/run.log", 1030)
        touch(f"{config}/faults/slip/run/spec/quench/tt/run.log.cmd", 3000)
        touch(f"{config}/faults/slip/run/spec/quench/tt/run.log", 3005)
        touch(f"{config}/faults/slip/run/spec/quench/ss_hot/run.log.cmd", 3000)
        touch(f"{config}/faults/slip/run/spec/quench/ss_hot/run.log", 3012)
        self.assertEqual(bench_times.fault_times(config), {"slip": (2, 17.0, 12.0)})

    def test_fault_without_runs_fails(self):
        config = os.path.join(self.root, "lamqr")
        os.makedirs(f"{config}/faults/slip/run/spec")
        with self.assertRaises(bench_times.TimesError):
            bench_times.fault_times(config)

    def test_layout_fault_simulates_nothing(self):
        config = os.path.join(self.root, "lamqr_div")
        touch(f"{config}/faults/slip/run.log", 3000)
        os.makedirs(f"{config}/faults/slip/run")
        self.assertEqual(bench_times.fault_times(config), {"slip": (0, 0.0, 0.0)})

    def test_no_run_fails(self):
        with self.assertRaises(bench_times.TimesError):
            bench_times.main(self.root)


if __name__ == "__main__":
    unittest.main()
