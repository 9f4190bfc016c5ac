import os
import subprocess
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCH = os.path.join(ROOT, "benches", "seq_sim.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "seq_sim")


def figure(text):
    """The bench's figure from text, or None where its parse fails."""
    script = (f"source {{{BENCH}}}\n"
              "if {[catch {failures $env(SEQ_SIM_TEXT)} result]} {puts stderr $result; exit 1}\n"
              "puts $result\n")
    runner = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30,
                            env=dict(os.environ, SEQ_SIM_TEXT=text))
    return int(runner.stdout) if runner.returncode == 0 else None


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Parse(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(figure(case("clean.txt")), 0)
        self.assertEqual(figure(case("three_failures.txt")), 3)

    def test_missing_line_fails(self):
        self.assertIsNone(figure(case("missing.txt")))
        self.assertIsNone(figure(""))

    def test_two_lines_fail(self):
        self.assertIsNone(figure(case("twice.txt")))

    def test_garbled_line_fails(self):
        self.assertIsNone(figure(case("garbled.txt")))
        for line in ("failures = -1", "failures = 2.0", "failures=0", "failures = 1 of 5"):
            self.assertIsNone(figure(line), line)

    def test_count_against_fail_lines(self):
        self.assertIsNone(figure(case("miscounted.txt")))


if __name__ == "__main__":
    unittest.main()
