"""Finger merge of extracted netlists."""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(name, folder):
    target = pathlib.Path(folder, "merged.spice")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name), str(target)],
                          capture_output=True, text=True)
    lines = target.read_text().splitlines() if target.is_file() else []
    return done, lines


def instance(lines, name, cell="pair"):
    """Terminals and sizes of the one instance NAME in subcircuit CELL."""
    start = lines.index(f".subckt {cell} vdd vss in out")
    body = lines[start:lines.index(f".ends {cell}", start)]
    found = [line.split() for line in body if line.split()[:1] == [name]]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines for {name}")
    words = found[0]
    return words[1:6], dict(word.split("=") for word in words[6:])


class MergeFingers(unittest.TestCase):

    def test_parallel_fingers_become_one_instance(self):
        print("merge_fingers: three parallel fingers, one of them turned round", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            done, lines = merge("fingers_known.spice", folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        terminals, sizes = instance(lines, "X0")
        self.assertEqual(terminals, ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"])
        self.assertEqual((sizes["m"], sizes["mult"], sizes["w"], sizes["l"]), ("3", "3", "2", "0.5"))
        # X1's drain is vss, so its source sizes count on the out side
        self.assertAlmostEqual(float(sizes["ad"]), (0.3 + 0.4 + 0.6) / 3, places=4)
        self.assertAlmostEqual(float(sizes["as"]), (0.6 + 0.9 + 1.2) / 3, places=4)
        self.assertAlmostEqual(float(sizes["pd"]), (2 + 3 + 4) / 3, places=4)
        self.assertAlmostEqual(float(sizes["ps"]), (4 + 6 + 8) / 3, places=4)
        self.assertNotIn("X1", [line.split()[0] for line in lines if line.strip()])
        self.assertEqual(len([line for line in lines if line.startswith("X0 ")]), 2)

    def test_other_lengths_subcircuits_and_elements_stay_apart(self):
        print("merge_fingers: another length, a shorted dummy, a resistor, a second subcircuit", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            done, lines = merge("fingers_known.spice", folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(instance(lines, "X3")[1]["m"], "1")
        self.assertEqual(instance(lines, "X5")[1]["m"], "1")
        self.assertNotIn("X4", [line.split()[0] for line in lines if line.strip()])
        self.assertIn("X6 out vss vss sky130_fd_pr__res_high_po_0p35 l=30", lines)
        self.assertIn("C0 out vss 1.5f", lines)
        self.assertEqual(instance(lines, "X0", "copy")[1]["m"], "1")
        self.assertTrue(lines[0].endswith("extracted by Magic"))
        self.assertIn("7 fingers in 4 instances", lines[1])

    def test_merged_instance_draws_the_same_current(self):
        print("merge_fingers: drain current of the fingers and of the merged instance at tt", flush=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        currents = []
        with tempfile.TemporaryDirectory() as folder:
            done, _ = merge("fingers_known.spice", folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            pathlib.Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
            for netlist in (CASES / "fingers_known.spice", pathlib.Path(folder, "merged.spice")):
                deck = pathlib.Path(folder, "current.sp")
                deck.write_text(f"* finger current\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                f".include {netlist}\nvdd vdd 0 1.8\nvin in 0 0.9\nvout out 0 0.6\n"
                                "x1 vdd 0 in out pair\n.control\nop\nlet current = -i(vout)\n"
                                "echo \"current = $&current\"\n.endc\n.end\n")
                run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                     env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=120)
                found = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("current =")]
                self.assertEqual(len(found), 1, run.stdout[-1500:] + run.stderr[-1500:])
                currents.append(float(found[0]))
        self.assertGreater(currents[0], 1e-6)
        self.assertAlmostEqual(currents[1] / currents[0], 1, delta=1e-4)

    def test_garbled_sizes_fail(self):
        for name, words in [("fingers_garbled.spice", "not a number"), ("fingers_no_width.spice", "no w"),
                            ("fingers_no_ends.spice", "no .ends")]:
            print(f"merge_fingers: {name}", flush=True)
            with tempfile.TemporaryDirectory() as folder:
                done, lines = merge(name, folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn(words, done.stderr)
            self.assertEqual(lines, [])

    def test_missing_netlist_fails(self):
        print("merge_fingers: a netlist that is not there", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            done, lines = merge("fingers_absent.spice", folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not found", done.stderr)


if __name__ == "__main__":
    unittest.main()
