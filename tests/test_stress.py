import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

NETLIST = """
.subckt inner A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
.ends
.subckt outer IN OUT VDD VSS
X1 IN MID VDD VSS inner
X2 MID OUT VDD VSS inner
.ends
"""

TAIL = "\n".join(f"{name} = {value}" for name, value in
                 (("c6a", 1e-4), ("c6b", 3e-4), ("c3a", 2e-4), ("c3b", 0), ("c18a", 0), ("c18b", 5e-5),
                  ("disabled_uw", 12.5)))


def log(readings):
    lines = [f"oxide {k} g{terminal} {value}" for k, values in readings.items() for terminal, value in zip("sdb", values)]
    return "\n".join(lines) + "\n" + TAIL + "\n"


class Search(unittest.TestCase):
    def test_flattens_with_hierarchical_names(self):
        library = stress.subcircuits(NETLIST)
        found = stress.devices([("xdut", ["a", "y", "vdd", "0"], "outer")], library)
        self.assertEqual(len(found), 4)
        path, model, nodes = found[1]
        self.assertEqual(path, "xdut.x1.xmp")
        self.assertEqual(model, "sky130_fd_pr__pfet_01v8")
        self.assertEqual(nodes, {"d": "xdut.mid", "g": "a", "s": "vdd", "b": "vdd"})
        self.assertEqual(found[0][2]["s"], "0")

    def test_wrong_port_count_fails(self):
        library = stress.subcircuits(NETLIST)
        with self.assertRaises(stress.StressError):
            stress.devices([("xdut", ["a", "y", "0"], "outer")], library)


class Figures(unittest.TestCase):
    found = [("x.a", "sky130_fd_pr__nfet_g5v0d10v5", {}), ("x.b", "sky130_fd_pr__pfet_g5v0d10v5", {}),
             ("x.c", "sky130_fd_pr__nfet_01v8", {})]

    def test_worst_in_both_orders(self):
        for first, second in (((3.3, 5.1, 0.2), (4.0, 1.0, 3.9)), ((4.0, 1.0, 3.9), (3.3, 5.1, 0.2))):
            values, names = stress.figures(log({0: first, 1: second, 2: (1.8, 0.1, 1.9)}), self.found)
            self.assertAlmostEqual(values["oxide_max_v"], 5.1)
            self.assertAlmostEqual(values["oxide18_max_v"], 1.9)
            self.assertEqual(names["oxide_max_v"], "x.a" if first[1] == 5.1 else "x.b")

    def test_crowbar_and_disabled_known_answer(self):
        values, _ = stress.figures(log({0: (1, 1, 1), 1: (1, 1, 1), 2: (1, 1, 1)}), self.found)
        self.assertAlmostEqual(values["crowbar_ma"], 0.3)
        self.assertAlmostEqual(values["disabled_uw"], 12.5)

    def test_missing_reading_fails(self):
        with self.assertRaises(stress.StressError):
            stress.figures(log({0: (1, 1, 1), 2: (1, 1, 1)}), self.found)

    def test_missing_rail_measure_fails(self):
        text = log({0: (1, 1, 1), 1: (1, 1, 1), 2: (1, 1, 1)}).replace("c3b = 0", "")
        with self.assertRaises(stress.StressError):
            stress.figures(text, self.found)


if __name__ == "__main__":
    unittest.main()
