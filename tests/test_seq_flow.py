"""Short tests of the flow script's report parsing (flow/reports.tcl): known slacks and counts,
the worst corner picked in both orders, and reports that must fail."""

import os
import subprocess
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
REPORTS = os.path.join(ROOT, "flow", "reports.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "seq_flow")


def case(name):
    return os.path.join(CASES, name)


def figures(slow, fast, route="route_clean.log", drc="drc_clean.rpt"):
    """Runs flow_figures in tclsh; returns (exit code, stdout, stderr)."""
    script = (
        f"source {{{REPORTS}}}\n"
        f"if {{[catch {{puts [figure_lines [flow_figures {{{case(slow)}}} {{{case(fast)}}} "
        f"{{{case(route)}}} {{{case(drc)}}}]]}} message]}} {{\n"
        "    puts stderr $message\n"
        "    exit 1\n"
        "}\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    return run.returncode, run.stdout, run.stderr


def values(stdout):
    """The name = number lines; every other line must be a comment."""
    found = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


class Slacks(unittest.TestCase):
    def test_setup_worst_at_slow(self):
        code, out, err = figures("setup_at_slow.slow.rpt", "setup_at_slow.fast.rpt")
        self.assertEqual(code, 0, err)
        self.assertEqual(values(out), {"setup_slack_ns": -0.150, "hold_slack_ns": 0.095,
                                       "violations": 0})
        self.assertIn("# slow corner: setup -0.150 ns, hold 0.640 ns", out)
        self.assertIn("# fast corner: setup 3.210 ns, hold 0.095 ns", out)

    def test_setup_worst_at_fast(self):
        code, out, err = figures("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt")
        self.assertEqual(code, 0, err)
        self.assertEqual(values(out), {"setup_slack_ns": 0.260, "hold_slack_ns": 0.012,
                                       "violations": 0})

    def test_corners_swapped(self):
        code, out, err = figures("setup_at_slow.fast.rpt", "setup_at_slow.slow.rpt")
        self.assertEqual(code, 0, err)
        self.assertEqual(values(out)["setup_slack_ns"], -0.150)
        self.assertEqual(values(out)["hold_slack_ns"], 0.095)


class Violations(unittest.TestCase):
    def test_last_iteration_and_last_antenna_check(self):
        # 3 left by the last iteration (228 before), 2 nets in the last check (6 before, 3 pins)
        code, out, err = figures("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt",
                                 "route_dirty.log", "drc_dirty.rpt")
        self.assertEqual(code, 0, err)
        self.assertEqual(values(out)["violations"], 5)
        self.assertIn("# routing violations after detailed route: 3, antenna violations: 2", out)


class MustFail(unittest.TestCase):
    def assert_fails(self, *args, says):
        code, out, err = figures(*args)
        self.assertNotEqual(code, 0, out)
        self.assertIn(says, err)
        self.assertEqual(out, "")

    def test_missing_corner_report(self):
        self.assert_fails("absent.rpt", "setup_at_fast.fast.rpt", says="missing report")

    def test_missing_drc_report(self):
        self.assert_fails("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt", "route_clean.log",
                          "absent.rpt", says="missing report")

    def test_infinite_slack(self):
        self.assert_fails("unbounded.rpt", "setup_at_fast.fast.rpt", says="unreadable slack 'INF'")

    def test_no_hold_slack(self):
        self.assert_fails("setup_at_fast.slow.rpt", "no_hold.rpt", says="no hold slack")

    def test_unconstrained_endpoints(self):
        self.assert_fails("unconstrained.rpt", "setup_at_fast.fast.rpt", says="unexpected line")

    def test_route_not_finished(self):
        self.assert_fails("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt",
                          "route_unfinished.log", "drc_dirty.rpt", says="did not complete")

    def test_no_antenna_check(self):
        self.assert_fails("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt",
                          "route_no_antenna.log", says="no antenna check")

    def test_report_disagrees_with_log(self):
        self.assert_fails("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt",
                          "route_dirty.log", "drc_clean.rpt", says="lists 0 violations")

    def test_garbled_drc_report(self):
        self.assert_fails("setup_at_fast.slow.rpt", "setup_at_fast.fast.rpt",
                          "route_dirty.log", "drc_garbled.rpt", says="unexpected line")


if __name__ == "__main__":
    unittest.main()
