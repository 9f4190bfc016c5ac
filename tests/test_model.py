import os
import subprocess
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
LIB = os.path.join(ROOT, "benches", "model_lib.tcl")
MODEL = [os.path.join(ROOT, "model", "lamqr_model.sv"), os.path.join(ROOT, "model", "lamqr_model_tb.sv")]


def tcl(script):
    """Runs script after the model bench's procedures; returns (ok, last line)."""
    done = subprocess.run(["tclsh"], input=f"source {{{LIB}}}\n{script}\n", capture_output=True,
                          text=True, cwd=ROOT)
    lines = (done.stdout + done.stderr).strip().split("\n")
    return done.returncode == 0, lines[-1]


def tcl_value(script):
    ok, line = tcl(f"if {{[catch {{puts [{script}]}} message]}} {{puts \"failed: $message\"; exit 1}}")
    return ok, line


class Figures(unittest.TestCase):
    def test_known_figures(self):
        ok, line = tcl_value('dict get [parse_figures "x\\na = 1.5\\nb = -2e-3\\n"] b')
        self.assertTrue(ok, line)
        self.assertAlmostEqual(float(line), -2e-3)

    def test_garbled_figure_fails(self):
        ok, line = tcl_value('parse_figures "a = 1.5x\\n"')
        self.assertFalse(ok)
        self.assertIn("not a number", line)

    def test_simulator_error_fails(self):
        ok, line = tcl_value('parse_figures "a = 1\\nError: measure  x  when(WHEN) : out of interval\\n"')
        self.assertFalse(ok)
        self.assertIn("simulator", line)

    def test_empty_figure_is_missing(self):
        ok, line = tcl_value('require [parse_figures "y = \\n"] {y} deck')
        self.assertFalse(ok)
        self.assertIn("printed no y", line)


class Decks(unittest.TestCase):
    def test_parameter_replaced(self):
        ok, line = tcl_value('set_params ".param full=1 tph=40n" {tph 12n}')
        self.assertTrue(ok, line)
        self.assertEqual(line, ".param full=1 tph=12n")

    def test_unknown_parameter_fails(self):
        ok, line = tcl_value('set_params ".param full=1" {tkin 0}')
        self.assertFalse(ok)

    def test_missing_include_fails(self):
        ok, line = tcl_value('inline_includes [pwd] ".include benches/nokit_missing.sp"')
        self.assertFalse(ok)
        self.assertIn("missing", line)


class Times(unittest.TestCase):
    def test_dead_time_is_the_sum_of_block_delays(self):
        script = ("model_times [dict create react_ns 0.9 det_ns 1.0] "
                  "[dict create rst_rise_ns 5.0 pulse_fall_ns 7.5] "
                  "[dict create onset_ns 0.1 fall_ns 0.7 rst_start_ns 0.5 recharge_ns 0.4]")
        ok, line = tcl_value(f"set t [{script}]; list [dict get $t t_dead] [dict get $t t_rearm]")
        self.assertTrue(ok, line)
        dead, rearm = (float(word) for word in line.split())
        self.assertAlmostEqual(dead, 6.5)
        self.assertAlmostEqual(rearm, 2.0)

    def test_negative_time_fails(self):
        script = ("model_times [dict create react_ns 0.9 det_ns 1.0] "
                  "[dict create rst_rise_ns 5.0 pulse_fall_ns 4.0] "
                  "[dict create onset_ns 0.1 fall_ns 0.7 rst_start_ns 0.5 recharge_ns 0.4]")
        ok, line = tcl_value(script)
        self.assertFalse(ok)

    def test_worse_event_in_both_orders(self):
        for first, second in ((6.0, 6.6), (6.6, 6.0)):
            script = (f"dead_error [dict create dead1_ns 6.3 dead2_ns 6.3] "
                      f"[dict create dead1_ns {first} dead2_ns {second}]")
            ok, line = tcl_value(script)
            self.assertTrue(ok, line)
            self.assertAlmostEqual(float(line), 5.0, places=6)

    def test_missing_circuit_figure_fails(self):
        ok, line = tcl_value("dead_error [dict create dead1_ns 6 dead2_ns 6] [dict create dead1_ns 6]")
        self.assertFalse(ok)


class Model(unittest.TestCase):
    """The model in Icarus: T_DEAD 6 ns, T_REARM 1 ns, T_ONSET 0.1 ns."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="lamqr_model_")
        cls.vvp = os.path.join(cls.folder, "tb.vvp")
        params = {"T_ONSET": 0.1, "T_REACT": 0.8, "T_DEAD": 6.0, "T_REARM": 1.0}
        defines = [f"-Plamqr_model_tb.{name}={value}" for name, value in params.items()]
        subprocess.run(["iverilog", "-g2012", *defines, "-o", cls.vvp, *MODEL], check=True)

    def run_model(self, *args):
        done = subprocess.run(["vvp", "-n", self.vvp, *args], capture_output=True, text=True, check=True)
        return {line.split(" = ")[0]: float(line.split(" = ")[1])
                for line in done.stdout.split("\n") if " = " in line}

    def test_dead_time_of_both_events(self):
        figures = self.run_model("+quench")
        self.assertAlmostEqual(figures["dead1_ns"], 6.0, places=3)
        self.assertAlmostEqual(figures["dead2_ns"], 6.0, places=3)
        self.assertEqual(figures["pulses"], 2)

    def test_slow_periodic_train_is_counted_whole(self):
        figures = self.run_model("+periodic", "+period_ns=10", "+photons=100")
        self.assertEqual(figures["counts"], 100)

    def test_photon_during_recharge_is_counted(self):
        # 7 ns apart: each photon lands 0.1 ns before the previous event rearms, and is seen then
        figures = self.run_model("+periodic", "+period_ns=7", "+photons=100")
        self.assertEqual(figures["counts"], 100)

    def test_photons_inside_the_hold_are_lost(self):
        # 4 ns apart: every second photon falls inside the 6.1 ns from photon to recharge
        figures = self.run_model("+periodic", "+period_ns=4", "+photons=100")
        self.assertAlmostEqual(figures["counts"], 50, delta=1)

    def test_poisson_rate_follows_the_seed(self):
        first = self.run_model("+poisson", "+rate_mcps=100", "+photons=20000", "+seed=3")
        again = self.run_model("+poisson", "+rate_mcps=100", "+photons=20000", "+seed=3")
        self.assertEqual(first["counts"], again["counts"])
        self.assertAlmostEqual(first["photon_mcps"], 100, delta=10)
        # non-paralysable with a dead time between 6.1 and 7.1 ns
        rate = first["photon_mcps"] * 1e-3
        self.assertLess(first["counted_mcps"], 1e3 * rate / (1 + rate * 6.1) * 1.02)
        self.assertGreater(first["counted_mcps"], 1e3 * rate / (1 + rate * 7.1) * 0.98)


if __name__ == "__main__":
    unittest.main()
