import os
import subprocess
import sys
import tempfile
import unittest
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")


class Generated(unittest.TestCase):
    def test_photon_trains_are_current(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(os.path.join(CASES, "photons_gen.py"), folder)
        subprocess.run([sys.executable, os.path.join(folder, "photons_gen.py")], check=True)
        for name in ("burst_photons.sp", "sweep_photons.sp"):
            with open(os.path.join(folder, name)) as fresh, open(os.path.join(CASES, name)) as committed:
                self.assertEqual(fresh.read(), committed.read(), f"{name} is stale: run tests/cases/photons_gen.py")

    def test_burst_has_twelve_photons(self):
        with open(os.path.join(CASES, "burst_photons.sp")) as handle:
            text = handle.read()
        fixed = text.split("VPHA pha 0 pwl(")[1].split(")")[0].split()
        self.assertEqual((len(fixed) - 2) // 8, 10)          # 8 far apart + 2 inside a hold
        self.assertEqual(text.count("BWIN"), 2)              # 2 during a recharge


if __name__ == "__main__":
    unittest.main()
