"""Tests of the pointer flow's report readers and netlist writer"""

import importlib.util
import os
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow_run", "flow/run.py")
logic = load("logic_run", "tests/logic/run.py")

TIMING = """[INFO ORD-0030] Using 1 thread(s).
timing: setup slow derated 13.7524
timing: hold slow derated 0.5091
timing: setup fast derated 14.4285
timing: hold fast derated 0.1506
timing: derate_pct 5
timing: clock_to_sel slow derated 0.6942
timing: setup slow plain 13.8177
timing: hold slow plain 0.5412
timing: setup fast plain 14.4560
timing: hold fast plain 0.1679
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
  <item><category>'M1.a'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'M2.a'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
 </items>
</report-database>
"""

ROUTE = """violation type: Short
    srcs: net5 net7
    bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4) on Layer Metal2
violation type: MinStp
    srcs: net9
    bbox = ( 21.1, 30.2 ) - ( 21.3, 30.4) on Layer Metal3
"""

VERILOG = """module dwa_pointer (clk, rst_n, sel, therm);
 input clk;
 output [2:0] sel;
 input [2:0] therm;
 wire \\pointer[0] ;
 sg13g2_buf_1 input1 (.A(therm[1]),
    .X(\\pointer[0] ));
 sg13g2_dfrbpq_1 \\sel[0]$_DFF_PN0_  (.D(\\pointer[0] ),
    .Q(sel[0]),
    .CLK(clk),
    .RESET_B(rst_n));
endmodule
"""

CELLS = """* kit cells
.subckt sg13g2_buf_1 A X VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


class Reports(unittest.TestCase):
    def test_route_violations_are_counted(self):
        print("flow: two router violations, then none")
        self.assertEqual(flow.route_violations(ROUTE), 2)
        self.assertEqual(flow.route_violations(""), 0)

    def test_antenna_check_is_the_last_one(self):
        log = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
               "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
        self.assertEqual(flow.antenna_violations(log), 1)

    def test_missing_antenna_check_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_drc_items_are_counted(self):
        print("flow: three DRC items")
        self.assertEqual(flow.drc_violations(DRC), 3)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_violations(DRC[:200])
        with self.assertRaises(flow.FlowError):
            flow.drc_violations("<report-database><categories/></report-database>")

    def test_timing_gives_the_worst_corner(self):
        print("flow: slack at both corners with the derate")
        figures = flow.timing(TIMING)
        self.assertAlmostEqual(figures["setup_slack_ns"], 13.7524)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1506)
        self.assertAlmostEqual(figures["derate_pct"], 5)
        self.assertAlmostEqual(figures["setup_fast_ns"], 14.4285)
        self.assertAlmostEqual(figures["hold_slow_ns"], 0.5091)
        self.assertAlmostEqual(figures["clock_to_sel_ns"], 0.6942)

    def test_missing_or_garbled_timing_fails(self):
        for broken in (TIMING.replace("timing: hold fast derated 0.1506\n", ""),
                       TIMING.replace("0.1506", "INF"),
                       TIMING.replace("0.1506", "0.15.06"),
                       TIMING.replace("timing: derate_pct 5\n", ""),
                       TIMING.replace("0.6942", "0"),
                       ""):
            with self.assertRaises(flow.FlowError):
                flow.timing(broken)

    def test_derate_that_moved_nothing_fails(self):
        unchanged = TIMING.replace("13.8177", "13.7524").replace("14.4560", "14.4285")
        with self.assertRaises(flow.FlowError):
            flow.timing(unchanged)


class Netlist(unittest.TestCase):
    def test_cells_in_the_kit_order(self):
        print("flow: two cells written as kit subcircuits")
        text, count = flow.spice_netlist(VERILOG, CELLS, "a test netlist")
        self.assertEqual(count, 2)
        lines = text.splitlines()
        self.assertIn(".subckt dwa_pointer_cells clk rst_n therm0 therm1 therm2 sel0 sel1 sel2 vdd vss", lines)
        self.assertIn("Xinput1 therm1 n_pointer_0 vdd vss sg13g2_buf_1", lines)
        self.assertIn("Xsel_0___DFF_PN0_ sel0 clk n_pointer_0 rst_n vdd vss sg13g2_dfrbpq_1", lines)
        self.assertEqual(text.count(".subckt sg13g2_"), 2)

    def test_unknown_cell_or_assignment_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.spice_netlist(VERILOG.replace("sg13g2_buf_1", "sg13g2_buf_16"), CELLS, "a test netlist")
        with self.assertRaises(flow.FlowError):
            flow.spice_netlist(VERILOG.replace("endmodule", " assign sel[1] = clk;\nendmodule"), CELLS, "a test")
        with self.assertRaises(flow.FlowError):
            flow.spice_netlist("module dwa_pointer (clk);\nendmodule\n", CELLS, "a test netlist")


class LogicSummary(unittest.TestCase):
    def test_last_summary_line_counts(self):
        print("logic: summary lines of a testbench")
        self.assertEqual(logic.summary("failures = 3\nlogic: again\nfailures = 0\n", "failures"), 0)

    def test_missing_summary_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.summary("logic: 3575 cycles, 7164 checks, 0 failed\n", "failures")
        with self.assertRaises(logic.BenchError):
            logic.summary("failures = x\n", "failures")


if __name__ == "__main__":
    unittest.main()
