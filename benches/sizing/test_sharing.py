import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sharing
import study

CORNER = study.Corner("tt_027C", "tt", 1.80, 27)
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
BENCH = os.path.join(study.REPOSITORY, "benches", "retention.sp")


def emitted():
    if not hasattr(emitted, "cells"):
        emitted.cells = study.emitted_cells()
    return emitted.cells


def delay(code, logic):
    return study.Delay("A", "CIN", code, logic, 2 * logic, False)


class Edits(unittest.TestCase):

    def test_precharge_pfet_on_each_net(self):
        fa, _ = emitted()
        after = sharing.edited(fa, sharing.Change(("SX0", "CBN")))
        added = [device for device in after.devices if device not in fa.devices]
        self.assertEqual([(device.name, device.drain, device.gate, device.source, device.model) for device in added],
                         [("XMSPSX0", "SX0", "EN", "VPWR", study.PFET), ("XMCPCBN", "CBN", "EN", "VPWR", study.PFET)])
        self.assertEqual(added[0].parameters, ["w=0.42", "l=0.15", "nf=1", "m=1"])

    def test_precharge_of_a_dynamic_node_or_unknown_net_fails(self):
        fa, _ = emitted()
        for net in ("NS", "FS", "SX9"):
            with self.subTest(net=net):
                with self.assertRaisesRegex(study.StudyError, "no inner tree net %s" % net):
                    sharing.edited(fa, sharing.Change((net,)))

    def test_net_precharged_twice_fails(self):
        fa, _ = emitted()
        with self.assertRaisesRegex(study.StudyError, "already has a device MSPSX1"):
            sharing.edited(fa, sharing.Change(("SX1", "SX1")))

    def test_keeper_just_under_the_rule_fails(self):
        fa, _ = emitted()
        with self.assertRaisesRegex(study.StudyError, "under the sizing rule"):
            sharing.edited(fa, sharing.Change(keeper_length=0.64))
        after = sharing.edited(fa, sharing.Change(keeper_length=0.65))
        lengths = {field for device in after.devices if device.model == study.KEEPER
                   for field in device.parameters if field.startswith("l=")}
        self.assertEqual(lengths, {"l=0.65"})

    def test_swapped_order_keeps_the_functions(self):
        fa, _ = emitted()
        after = sharing.edited(fa, sharing.Change(swapped=(("A", "B"), ("A_N", "B_N"))))
        found = sharing.paths(after)
        sharing.functions_hold(after, found)
        self.assertIn(("NS", ("B", "A", "CIN")), [(path.node, path.order) for path in found])
        self.assertEqual([device.gate for device in after.devices if device.name == "XMSVN1"], ["NS"])

    def test_broken_tree_fails(self):
        fa, _ = emitted()
        after = sharing.edited(fa, sharing.Change(swapped=(("A", "A_N"),)))
        with self.assertRaisesRegex(study.StudyError, "for the code 000"):
            sharing.functions_hold(after, sharing.paths(after))

    def test_keeperless_gates(self):
        fa, _ = emitted()
        after = sharing.keeperless(fa)
        self.assertEqual({device.gate for device in after.devices if device.model == study.KEEPER}, {"VPWR"})
        self.assertEqual(len(after.devices), len(fa.devices))


class Paths(unittest.TestCase):

    def test_fourteen_paths_from_the_top(self):
        fa, _ = emitted()
        found = sharing.paths(fa)
        self.assertEqual(len(found), 14)
        self.assertEqual(found[0], sharing.Path("SUM", "NS", ("A", "B", "CIN")))
        self.assertEqual(sum(1 for path in found if path.node == "NC"), 3)

    def test_tree_without_footer_fails(self):
        fa, _ = emitted()
        cut = fa._replace(devices=[device for device in fa.devices if device.name != "XMSC1"])
        with self.assertRaisesRegex(study.StudyError, "stops at SC1"):
            sharing.paths(cut)

    def test_arrival_order(self):
        self.assertEqual(sharing.arrival_order(("A", "B_N", "CIN")), ("CIN", "A", "B_N"))
        self.assertEqual(sharing.arrival_order(("B", "CIN_N")), ("CIN_N", "B"))


class Wiring(unittest.TestCase):

    def test_every_internal_node_gets_its_figure(self):
        fa, _ = emitted()
        lines = sharing.wired(fa, "omdcvs_fa_1")
        self.assertIn("Cwire_NS NS VGND 2.981f", lines)
        self.assertIn("Cwire_CBN CBN VGND 0.179f", lines)
        self.assertFalse([line for line in lines if line.endswith(" 1f")])
        self.assertEqual(lines[-1], ".ends")

    def test_node_without_figure_fails(self):
        fa, _ = emitted()
        extra = fa._replace(devices=fa.devices + [fa.devices[0]._replace(name="XMX", drain="NX")])
        with self.assertRaisesRegex(study.StudyError, "no extracted wiring for NX"):
            sharing.wired(extra, "omdcvs_fa_1")


class Decks(unittest.TestCase):

    def test_source_keeps_long_times_exact(self):
        line = sharing.source("A", "a", [(1000500.0, 0.0), (4.5, 1.8), (1.5, 0.0)])
        self.assertEqual(line, "VA a 0 pwl(0 0 4.5n 0 4.6n 1.8 1000500n 1.8 1000500.1n 0)")

    def test_retention_windows_match_the_bench(self):
        fa, _ = emitted()
        lines, names = sharing.retention_deck(CORNER, LIBRARY, fa, sharing.paths(fa))
        with open(BENCH) as bench:
            text = bench.read()
        self.assertIn(".meas tran p0_sharing min v(xfa.ns) from=4.5n to=1000005.5n", text)
        self.assertIn(".meas tran p0_node min v(xfa.ns) from=6n to=1000005.5n", text)
        self.assertIn(".meas tran sharing_bench_0 min v(xbench.ns) from=4.5n to=1000005.5n", lines)
        self.assertIn(".meas tran hold_bench_0 min v(xbench.ns) from=6n to=1000005.5n", lines)
        self.assertEqual(len(names), 4 * 14)
        cin = [line for line in lines if line.startswith("VCIN_bench ")][0]
        self.assertIn("5.5n 0 5.6n 0.4 1000500n 0.4", cin)

    def test_noise_pulse_on_the_last_input_only(self):
        fa, _ = emitted()
        found = sharing.paths(fa)[:1]
        lines, names = sharing.noise_deck(CORNER, LIBRARY, fa, found)
        self.assertIn("VCIN_1 cin_1 0 pwl(0 0 2n 0 2.1n 0.75 2.6n 0.75 2.7n 0)", lines)
        self.assertIn("VA_1 a_1 0 pwl(0 0 1.5n 0 1.6n 1.8 5n 1.8 5.1n 0)", lines)
        self.assertEqual(len(names), 2 * len(sharing.PULSES))
        self.assertTrue([line for line in lines if " fa_keeperless" in line])


class Figures(unittest.TestCase):

    def test_lowest_and_highest_in_both_orders(self):
        low, high = ("NS A B CIN", 0.862), ("NSN A B_N CIN", 0.879)
        self.assertEqual(sharing.lowest([low, high]), low)
        self.assertEqual(sharing.lowest([high, low]), low)
        self.assertEqual(sharing.highest([low, high]), high)
        self.assertEqual(sharing.highest([high, low]), high)
        with self.assertRaises(study.StudyError):
            sharing.lowest([])

    def test_longest_logic_delay_in_both_orders(self):
        short, long = delay("000", 200e-12), delay("011", 210e-12)
        self.assertEqual(sharing.logic_delay([short, long]), long)
        self.assertEqual(sharing.logic_delay([long, short]), long)
        with self.assertRaises(study.StudyError):
            sharing.logic_delay([])

    def test_margin_takes_the_least_of_both_runs(self):
        low = [study.Delay("A", "CIN", "000", 200e-12, 226e-12, False)]
        high = [study.Delay("B", "EN", "000", 200e-12, 260e-12, False)]
        self.assertAlmostEqual(sharing.margin({"A": low, "B": high}), 1.13)
        self.assertAlmostEqual(sharing.margin({"A": high, "B": low}), 1.13)
        with self.assertRaises(study.StudyError):
            sharing.margin({"A": [], "B": high})

    def test_sharing_limit_is_inclusive(self):
        self.assertTrue(sharing.sharing_holds({"retention": {("sharing", "bench"): ("NS", 0.90)}}))
        self.assertFalse(sharing.sharing_holds({"retention": {("sharing", "bench"): ("NS", 0.8999)}}))

    def test_fractions_outside_the_rails_fail(self):
        with self.assertRaisesRegex(study.StudyError, "outside the rails"):
            sharing.fractions({"sharing_bench_0": 2.1}, "sharing_bench_", CORNER, "retention")
        with self.assertRaisesRegex(study.StudyError, "no figure hold_bench_"):
            sharing.fractions({"sharing_bench_0": 1.7}, "hold_bench_", CORNER, "retention")

    def test_retention_worst_path(self):
        fa, _ = emitted()
        found = sharing.paths(fa)[:2]
        values = {}
        for variant in ("bench", "arrival"):
            for kind in ("sharing", "hold"):
                values.update({"%s_%s_0" % (kind, variant): 1.60, "%s_%s_1" % (kind, variant): 1.55})
        values["sharing_bench_0"] = 1.50
        figures = sharing.retention_figures(values, found, CORNER, "retention")
        self.assertEqual(figures[("sharing", "bench")][0], "NS A B CIN")
        self.assertAlmostEqual(figures[("sharing", "bench")][1], 1.50 / 1.80)
        self.assertEqual(figures[("hold", "arrival")][0], "NS A B_N CIN_N")

    def test_threshold_just_past_the_limit(self):
        found = sharing.threshold({0.70: 0.801, 0.75: 0.799, 0.80: 0.5})
        self.assertEqual(found.bound, "at")
        self.assertAlmostEqual(found.height, 0.725)

    def test_threshold_at_the_limit_passes(self):
        found = sharing.threshold({0.70: 0.90, 0.75: 0.80, 0.80: 0.70})
        self.assertEqual(found.bound, "at")
        self.assertAlmostEqual(found.height, 0.75)

    def test_threshold_outside_the_heights(self):
        self.assertEqual(sharing.threshold({0.85: 0.9, 0.70: 0.95}), sharing.Threshold(0.85, "above"))
        self.assertEqual(sharing.threshold({0.85: 0.0, 0.70: 0.79}), sharing.Threshold(0.70, "below"))
        with self.assertRaises(study.StudyError):
            sharing.threshold({})

    def test_threshold_takes_the_first_crossing(self):
        found = sharing.threshold({0.70: 0.90, 0.75: 0.70, 0.80: 0.85, 0.85: 0.60})
        self.assertAlmostEqual(found.height, 0.70 + 0.05 * 0.10 / 0.20)

    def test_separating_heights(self):
        intact = {0.70: 0.95, 0.75: 0.80, 0.80: 0.85, 0.85: 0.79}
        bare = {0.70: 0.60, 0.75: 0.799, 0.80: 0.80, 0.85: 0.10}
        self.assertEqual(sharing.separating(intact, bare), [0.75])

    def test_energy_needs_charge_from_every_source(self):
        values = {"charge_vpower": -80e-15, "charge_vinputs": -24e-15, "charge_venable": -16e-15}
        self.assertAlmostEqual(sharing.energy_of(values, CORNER, "energy"), 1.8 * 120e-15 / 8)
        values["charge_venable"] = 1e-16
        with self.assertRaisesRegex(study.StudyError, "venable delivered"):
            sharing.energy_of(values, CORNER, "energy")


class Runs(unittest.TestCase):

    def test_unknown_candidate_fails(self):
        with self.assertRaisesRegex(study.StudyError, "no candidate k040"):
            sharing.main(["sharing.py", "build/sharing", "k040"])

    def test_missing_model_library_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/opt/nokit"}):
            with self.assertRaisesRegex(study.StudyError, "no model library /opt/nokit"):
                sharing.main(["sharing.py", "build/sharing"])

    def test_missing_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaisesRegex(study.StudyError, "cannot run ngspice"):
                    study.run_deck(folder, "empty", ["empty deck", ".end"])


if __name__ == "__main__":
    unittest.main()
