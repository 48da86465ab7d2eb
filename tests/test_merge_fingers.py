"""Tests of the finger merge for the extracted OTA"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

NETLIST = """* ota, extracted by Magic
.subckt ota outp ibias vdd vss
X0 outp ibias vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 vss ibias outp vss sg13_lv_nmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 outp ibias vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=6u l=0.25u pre_layout=0
X4 outp vss vss rsil l=0.1025m w=0.5u
Cw0 outp vss 1.5e-15
.ends ota
"""


def devices(lines):
    return [line for line in lines if " sg13_lv_" in line]


class Merge(unittest.TestCase):
    def test_joins_parallel_fingers_with_swapped_ends(self):
        print("merge: two fingers of one device, one of them turned round")
        merged, before, after = merge_fingers.merge(NETLIST.splitlines())
        self.assertEqual((before, after), (4, 2))
        joined = devices(merged)[0].split()
        values = dict(word.split("=") for word in joined[6:])
        self.assertEqual(joined[1:6], ["outp", "ibias", "vss", "vss", "sg13_lv_nmos"])
        self.assertEqual((values["w"], values["ng"], values["l"]), ("4u", "2", "1u"))
        self.assertEqual((values["ad"], values["as"]), ("0.76p", "0.88p"))
        self.assertEqual((values["pd"], values["ps"]), ("4.76u", "5.38u"))

    def test_keeps_other_lengths_and_every_other_element(self):
        print("merge: another length stays apart, resistor and capacitor stay, dummy goes")
        merged, _, _ = merge_fingers.merge(NETLIST.splitlines())
        self.assertIn("l=0.5u ng=1", devices(merged)[1])
        self.assertFalse(any(line.split()[1:5] == ["vss"] * 4 for line in devices(merged)))
        self.assertIn("X4 outp vss vss rsil l=0.1025m w=0.5u", merged)
        self.assertIn("Cw0 outp vss 1.5e-15", merged)

    def test_refuses_a_file_with_no_subcircuit(self):
        print("merge: a garbled input must fail")
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "bad.spice")
            with open(source, "w") as handle:
                handle.write("X0 a b c d sg13_lv_nmos w=2u l=1u\n")
            done = subprocess.run([sys.executable, SCRIPT, source, os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
