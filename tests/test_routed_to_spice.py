# routed netlist converter tests

import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import routed_to_spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

KIT = {
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "sg13g2_fill_1": ["VDD", "VSS"],
}

HEADER = """module controller (CLK, PD, BELOW, ABOVE, GAIN, TM, TCODE, CODE, BELOW_PIN, ABOVE_PIN, REGCLK, APPR);
 input CLK;
 input PD;
 input BELOW;
 input ABOVE;
 input [1:0] GAIN;
 input TM;
 input [6:0] TCODE;
 output [63:0] CODE;
 output BELOW_PIN;
 output ABOVE_PIN;
 output REGCLK;
 output APPR;

 wire \\gated[1] ;
 wire net7;
"""

# CLK through a clock gate and a buffer to CODE[5], an inverter from BELOW
# to REGCLK, and a fill cell
CELLS = """ sg13g2_lgcp_1 master_gate (.GATE(TM),
    .CLK(CLK),
    .GCLK(\\gated[1] ));
 sg13g2_buf_1 \\clkbuf[0]  (.A(\\gated[1] ),
    .X(CODE[5]));
 sg13g2_inv_1 u3 (.A(BELOW),
    .Y(net7));
 sg13g2_buf_1 u4 (.A(net7),
    .X(REGCLK));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "controller"
*C_UNIT 1 PF

*NAME_MAP
*1 CLK
*2 gated\\[1\\]
*3 CODE[5]
*4 TM
*5 BELOW
*6 net7
*7 REGCLK

*PORTS
CLK I

*D_NET *1 0.002
*END

*D_NET *2 0.0035
*END

*D_NET *3 0.001
*END

*D_NET *4 0.0005
*END

*D_NET *5 0.0007
*END

*D_NET *6 0.0041
*END

*D_NET *7 0.0003
*END
"""


def caps_of(text):
    return {node: value for node, value in re.findall(r"^Cw\d+ (\S+) VSS (\S+)$", text, re.MULTILINE)}


class Convert(unittest.TestCase):
    def convert(self, verilog=HEADER + CELLS, spef=SPEF):
        return routed_to_spice.convert(verilog, spef, KIT, "0" * 64)

    def test_cells_in_kit_pin_order(self):
        text, counts, dropped, _, _ = self.convert()
        self.assertIn("Xmaster_gate n_gated_1_ CLK TM VDD VSS sg13g2_lgcp_1", text)
        self.assertIn("Xclkbuf_0_ CODE5 n_gated_1_ VDD VSS sg13g2_buf_1", text)
        self.assertEqual(counts, {"sg13g2_lgcp_1": 1, "sg13g2_buf_1": 2, "sg13g2_inv_1": 1})
        self.assertEqual(dropped, 1)

    def test_one_capacitor_per_net_in_femtofarads(self):
        text, _, _, _, total = self.convert()
        caps = caps_of(text)
        self.assertEqual(caps["CLK"], "2f")
        self.assertEqual(caps["n_gated_1_"], "3.5f")
        self.assertEqual(caps["CODE5"], "1f")
        self.assertEqual(caps["n_net7"], "4.1f")
        self.assertEqual(len(caps), 7)
        self.assertAlmostEqual(total * 1e15, 12.1, places=6)

    def test_femtofarad_unit(self):
        spef = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*D_NET *1 0.002", "*D_NET *1 2")
        caps = caps_of(self.convert(spef=spef)[0])
        self.assertEqual(caps["CLK"], "2f")
        self.assertEqual(caps["n_gated_1_"], "0.0035f")

    def test_subcircuit_ports_and_sources(self):
        text = self.convert()[0]
        self.assertIn("* sources sha256 " + "0" * 64, text)
        self.assertIn(".subckt controller VDD VSS CLK PD BELOW ABOVE GAIN1 GAIN0 TM", text)
        self.assertTrue(text.rstrip().endswith(".ends controller"))

    def test_net_without_parasitics_fails(self):
        spef = SPEF.replace("*D_NET *6 0.0041\n*END\n", "")
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(spef=spef)

    def test_parasitics_of_an_unknown_net_fail(self):
        spef = SPEF.replace("*7 REGCLK", "*7 REGCLK\n*8 stray").replace(
            "*D_NET *7 0.0003\n*END\n", "*D_NET *7 0.0003\n*END\n\n*D_NET *8 0.001\n*END\n")
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(spef=spef)

    def test_garbled_capacitance_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(spef=SPEF.replace("*D_NET *2 0.0035", "*D_NET *2 0.00x5"))

    def test_missing_unit_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(spef=SPEF.replace("*C_UNIT 1 PF\n", ""))

    def test_unknown_unit_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"))

    def test_cell_outside_the_kit_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(verilog=HEADER + CELLS.replace("sg13g2_inv_1 u3", "sg13g2_inv_9 u3"))

    def test_assign_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(verilog=HEADER + " assign REGCLK = net7;\n" + CELLS)

    def test_truncated_netlist_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(verilog=HEADER + CELLS[:200])

    def test_missing_port_fails(self):
        verilog = (HEADER + CELLS).replace(" output REGCLK;\n", " wire REGCLK;\n")
        with self.assertRaises(routed_to_spice.ConvertError):
            self.convert(verilog=verilog)


class Sources(unittest.TestCase):
    def fake_root(self, folder):
        for path in ["rtl/controller.sv", "scripts/flow.py", routed_to_spice.GENERATOR,
                     "flow/controller/config.mk", "flow/controller/constraint.sdc"]:
            os.makedirs(os.path.join(folder, os.path.dirname(path)), exist_ok=True)
            with open(os.path.join(folder, path), "w") as handle:
                handle.write(f"{path}\n")

    def test_digest_follows_every_source(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fake_root(folder)
            first = routed_to_spice.source_digest(folder)
            self.assertEqual(routed_to_spice.source_digest(folder), first)
            for path in ["rtl/controller.sv", "flow/controller/constraint.sdc"]:
                with open(os.path.join(folder, path), "a") as handle:
                    handle.write("// changed\n")
                changed = routed_to_spice.source_digest(folder)
                self.assertNotEqual(changed, first)
                first = changed
            with open(os.path.join(folder, "flow/controller/new.tcl"), "w") as handle:
                handle.write("# new\n")
            self.assertNotEqual(routed_to_spice.source_digest(folder), first)

    def test_missing_sources_line_fails(self):
        with self.assertRaises(routed_to_spice.ConvertError):
            routed_to_spice.recorded_digest("* controller\n.subckt controller\n.ends\n")

    def test_committed_netlist_is_current(self):
        # Fails after any change to the RTL, the flow settings or the
        # converter until make routed writes the netlist again.
        path = os.path.join(ROOT, "cells", "controller_routed.spice")
        with open(path) as handle:
            recorded = routed_to_spice.recorded_digest(handle.read())
        self.assertEqual(recorded, routed_to_spice.source_digest(ROOT),
                         "cells/controller_routed.spice is stale, run make routed")


if __name__ == "__main__":
    unittest.main()
