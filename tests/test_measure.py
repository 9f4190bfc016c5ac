import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def piecewise(points, step=1e-12):
    """Samples of a piecewise-linear signal [(t, v), ...] every step seconds."""
    count = int(round(points[-1][0] / step))
    time = [i * step for i in range(count + 1)]
    values, k = [], 0
    for moment in time:
        while k < len(points) - 2 and moment > points[k + 1][0]:
            k += 1
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * min(max((moment - t0) / (t1 - t0), 0), 1))
    return time, values


def event_wave(fall_ns=0.5, rise_ns=0.4, start_ns=10.0, recharge_ns=16.0, end_ns=20.0, rest=6.6):
    """One quench: CAT falls linearly over fall_ns, rises linearly over rise_ns; QG kicked 0.6 -> 3.0 V."""
    n = 1e-9
    time, cat = piecewise([(0, rest), (start_ns * n, rest), ((start_ns + fall_ns) * n, 0),
                           (recharge_ns * n, 0), ((recharge_ns + rise_ns) * n, rest), (end_ns * n, rest)])
    _, qg = piecewise([(0, 0.6), ((start_ns + 0.1) * n, 0.6), ((start_ns + 0.2) * n, 3.0),
                       ((start_ns + 2) * n, 3.0), ((start_ns + 2.5) * n, 0.6), (end_ns * n, 0.6)])
    _, ph = piecewise([(0, 0), ((start_ns - 0.05) * n, 0), ((start_ns - 0.04) * n, 1),
                       ((start_ns + 0.06) * n, 1), ((start_ns + 0.07) * n, 0), (end_ns * n, 0)])
    _, pulse = piecewise([(0, 0), ((start_ns + 0.3) * n, 0), ((start_ns + 0.32) * n, 1.8),
                          ((recharge_ns + 1) * n, 1.8), ((recharge_ns + 1.02) * n, 0), (end_ns * n, 0)])
    _, arm3 = piecewise([(0, 3.3), ((start_ns + 0.4) * n, 3.3), ((start_ns + 0.42) * n, 0),
                         ((recharge_ns + 1.1) * n, 0), ((recharge_ns + 1.12) * n, 3.3), (end_ns * n, 3.3)])
    vpb = [0.6] * len(time)
    iav = [1e-4 if start_ns * n <= t <= (start_ns + 1) * n else 0.0 for t in time]   # 0.1 pC
    i6 = [2e-3 if recharge_ns * n <= t <= (recharge_ns + 0.5) * n else 0.0 for t in time]  # 1 pC
    return {"time": time, "cat": cat, "qg": qg, "ph": ph, "pulse": pulse, "arm3": arm3,
            "vpb": vpb, "iav": iav, "i6": i6}


def joined(first, second):
    """Two records one after the other (the second shifted by the first's length)."""
    shift = first["time"][-1] + 1e-12
    return {name: first[name] + ([t + shift for t in second[name]] if name == "time" else second[name])
            for name in first}


class Primitives(unittest.TestCase):
    def test_crossing_edges_are_not_swapped(self):
        time, values = piecewise([(0, 0), (1e-9, 1), (2e-9, 0)])
        self.assertAlmostEqual(measure.crossings(time, values, 0.25, "rise")[0], 0.25e-9, delta=1e-13)
        self.assertAlmostEqual(measure.crossings(time, values, 0.25, "fall")[0], 1.75e-9, delta=1e-13)

    def test_integral_known_answer(self):
        time, values = piecewise([(0, 1e-3), (2e-9, 1e-3)])
        self.assertAlmostEqual(measure.integral(time, values, 0.5e-9, 1.5e-9), 1e-12, delta=1e-16)

    def test_worst_inside_both_orders(self):
        self.assertEqual(measure.worst_inside([6.0, 9.5], 5, 10), 9.5)
        self.assertEqual(measure.worst_inside([9.5, 6.0], 5, 10), 9.5)
        self.assertEqual(measure.worst_inside([5.2, 9.5], 5, 10), 5.2)
        self.assertEqual(measure.worst_inside([9.5, 5.2], 5, 10), 5.2)


class QuenchFigures(unittest.TestCase):
    def test_known_answer(self):
        event = measure.quench_event(event_wave(), 9.96e-9, 20e-9)
        self.assertAlmostEqual(event["fall_ps"], 400.0, delta=1.0)        # 80 % of 500 ps
        self.assertAlmostEqual(event["recharge_ps"], 320.0, delta=1.0)    # 80 % of 400 ps
        crossing = 10e-9 + 0.2 / 6.6 * 0.5e-9
        self.assertAlmostEqual(event["reaction_ps"], (10.15e-9 - crossing) * 1e12, delta=1.0)
        self.assertAlmostEqual(event["dead_ns"], 16.04 - crossing * 1e9, delta=0.002)
        self.assertAlmostEqual(event["charge_pc"], 0.1, delta=0.002)
        self.assertAlmostEqual(event["q6_pc"], 1.0, delta=0.01)
        self.assertAlmostEqual(event["qg_rearm_mv"], 0.0, delta=0.01)

    def test_worse_of_two_in_both_orders(self):
        slow, fast = event_wave(fall_ns=0.8), event_wave(fall_ns=0.4)
        for first, second in ((slow, fast), (fast, slow)):
            figures = measure.quench(joined(first, second))
            self.assertAlmostEqual(figures["fall_ps"], 640.0, delta=1.0)
            self.assertEqual(figures["pulses"], 2)

    def test_no_kick_fails(self):
        wave = event_wave()
        wave["qg"] = [0.6] * len(wave["time"])
        with self.assertRaises(measure.MeasureError):
            measure.quench(wave)

    def test_missing_column_fails(self):
        wave = event_wave()
        del wave["qg"]
        with self.assertRaises(measure.MeasureError):
            measure.quench(wave)

    def test_event_without_recharge_fails(self):
        wave = event_wave(recharge_ns=30.0, end_ns=25.0)
        with self.assertRaises(measure.MeasureError):
            measure.quench(wave)


class OtherBenches(unittest.TestCase):
    def test_power_known_answer(self):
        # six events 25 ns apart, 2 mW on VDD6 and 1 mW on VDD3 throughout, 20 uA into IBC
        record = event_wave(start_ns=5, recharge_ns=11, end_ns=25)
        for _ in range(5):
            record = joined(record, event_wave(start_ns=5, recharge_ns=11, end_ns=25))
        size = len(record["time"])
        record.update(p6=[2e-3] * size, p3=[1e-3] * size, p18=[0.0] * size, ibc=[20e-6] * size, ibdt=[0.0] * size)
        figures = measure.power(record)
        self.assertAlmostEqual(figures["total_mw"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["p6"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["ibc_ua"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["rate_mcps"], 40.0, delta=0.1)

    def test_power_needs_six_photons(self):
        record = event_wave()
        size = len(record["time"])
        record.update(p6=[0.0] * size, p3=[0.0] * size, p18=[0.0] * size, ibc=[0.0] * size, ibdt=[0.0] * size)
        with self.assertRaises(measure.MeasureError):
            measure.power(record)

    def test_burst_counts_and_worst_charge_in_both_orders(self):
        small, large = event_wave(), event_wave()
        large["iav"] = [2 * value for value in large["iav"]]
        for first, second in ((small, large), (large, small)):
            figures = measure.burst(joined(first, second))
            self.assertEqual(figures["pulses"], 2)
            self.assertEqual(figures["photons"], 2)
            self.assertAlmostEqual(figures["charge_pc"], 0.2, delta=0.005)

    def prodtest_wave(self, bits, done=1.8, passed=1.8):
        time, tpull = piecewise([(0, 0), (1e-9, 0), (1.05e-9, 1.8), (2e-9, 1.8), (2.05e-9, 0), (5e-9, 0)])
        _, pulse = piecewise([(0, 0), (1.5e-9, 0), (1.55e-9, 1.8), (3e-9, 1.8), (3.05e-9, 0), (5e-9, 0)])
        wave = {"time": time, "tpull": tpull, "pulse": pulse, "done": [0.0] * (len(time) - 1) + [done],
                "pass": [passed] * len(time)}
        for k, bit in enumerate(bits):
            wave[f"c{4 - k}"] = [1.8 * bit] * len(time)
        return wave

    def test_prodtest_reads_count_msb_first(self):
        self.assertEqual(measure.prodtest(self.prodtest_wave([1, 0, 0, 0, 0]))["count"], 16)
        self.assertEqual(measure.prodtest(self.prodtest_wave([0, 0, 0, 0, 1]))["count"], 1)
        figures = measure.prodtest(self.prodtest_wave([0, 1, 1, 0, 0], passed=0.0))
        self.assertEqual((figures["count"], figures["pass"], figures["pulls"], figures["pulses"]), (12, 0, 1, 1))

    def test_prodtest_without_done_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.prodtest(self.prodtest_wave([1, 0, 0, 0, 0], done=0.0))


class Idle(unittest.TestCase):
    def wave(self, end=1e-3, arm3=(0.0, 0.0, 3.3, 3.3, 3.3, 3.3)):
        # ARM3 rises through 1.65 V at 30 ns; the start figure is read 5 ns later, at 35 ns
        time = [0.0, 29e-9, 31e-9, 35e-9, end / 2, end]
        return {"time": time, "sense": [2.5, 2.5, 2.55, 2.48, 2.495, 2.503], "vrst": [2.5] * 6,
                "qg": [0.5, 0.5, 0.53, 0.52, 0.51, 0.499], "vpb": [0.5] * 6, "pulse": [0.0] * 6,
                "arm3": list(arm3)}

    def test_known_answer_and_sign(self):
        figures = measure.idle(self.wave())
        self.assertAlmostEqual(figures["armed_ns"], 30.0, delta=1e-6)
        self.assertAlmostEqual(figures["sense_end_mv"], 3.0, delta=1e-6)
        self.assertAlmostEqual(figures["qg_end_mv"], -1.0, delta=1e-6)
        self.assertAlmostEqual(figures["sense_start_mv"], -20.0, delta=1e-6)
        self.assertAlmostEqual(figures["qg_start_mv"], 20.0, delta=1e-6)
        self.assertEqual(figures["pulses"], 0)

    def test_short_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.idle(self.wave(end=1e-6))

    def test_pixel_that_never_arms_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.idle(self.wave(arm3=(0.0,) * 6))

    def test_missing_arm3_fails(self):
        wave = self.wave()
        del wave["arm3"]
        with self.assertRaises(measure.MeasureError):
            measure.idle(wave)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        wave = measure.load(self.write("time cat\n0 1\n1e-9 2\n2e-9 3\n"))
        self.assertEqual(wave["cat"], [1.0, 2.0, 3.0])

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load(self.write("time cat\n0 1\n1e-9 x2\n2e-9 3\n"))

    def test_short_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load(self.write("time cat\n0 1\n1e-9\n2e-9 3\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load("/nonexistent/quench.txt")

    def test_cli_fails_on_missing_file(self):
        self.assertEqual(measure.main(["measure.py", "quench", "/nonexistent/quench.txt"]), 1)


if __name__ == "__main__":
    unittest.main()
