import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rated
import study

FA_TEXT = """.SUBCKT omdcvs_fa_1 A NS SUM VPWR VGND VPB VNB
XMSVN1 SUM NS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSVP1 SUM NS VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
.ENDS omdcvs_fa_1
.SUBCKT omdcvs_hs_1 I VPWR VGND VPB VNB
XMA1 NH VPWR HX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMA2 HX VPWR HY VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMI HY I VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
.ENDS omdcvs_hs_1
"""

SLEWS = """
slew_rated_sum_n_000 =  1.325905e-10 targ=  4.68e-09 trig=  4.55e-09
slew_rated_cout_n_000 =  1.291205e-10 targ=  4.67e-09 trig=  4.54e-09
"""


def cells():
    found = study.read_subcircuits(FA_TEXT)
    return found["omdcvs_fa_1"], found["omdcvs_hs_1"]


def delays(run, last, rows):
    return [study.Delay(run, last, code, logic, guard, False) for code, logic, guard in rows]


class Edits(unittest.TestCase):

    def test_device_is_removed(self):
        fa, _ = cells()
        after = rated.edited(fa, rated.Edit((), (), (), ("MSVP1",)))
        self.assertEqual([device.name for device in after.devices], ["XMSVN1"])

    def test_removing_a_missing_device_stops(self):
        fa, _ = cells()
        with self.assertRaises(study.StudyError):
            rated.edited(fa, rated.Edit((), (), (), ("MSVP1B",)))

    def test_size_is_replaced(self):
        fa, _ = cells()
        after = rated.edited(fa, rated.Edit((("MSVN1", "w", 0.64),), (), ()))
        self.assertEqual(after.devices[0].parameters, ["w=0.64", "l=0.15", "nf=1", "m=1"])
        self.assertEqual(fa.devices[0].parameters[0], "w=0.42")

    def test_finger_is_parallel(self):
        fa, _ = cells()
        after = rated.edited(fa, rated.Edit((), (("MSVP1", "MSVP1B", 0.63),), ()))
        finger = after.devices[2]
        self.assertEqual((finger.name, finger.drain, finger.gate, finger.source), ("XMSVP1B", "SUM", "NS", "VPWR"))

    def test_series_device_takes_the_source_side(self):
        _, hs = cells()
        after = rated.edited(hs, rated.Edit((), (), (("MA2", "MA3"),)))
        chain = [(device.name, device.drain, device.source) for device in after.devices[:4]]
        self.assertEqual(chain, [("XMA1", "NH", "HX"), ("XMA2", "HX", "NMA3"), ("XMA3", "NMA3", "HY"), ("XMI", "HY", "VGND")])

    def test_unknown_device_fails(self):
        fa, _ = cells()
        with self.assertRaisesRegex(study.StudyError, "has no device MSVP9"):
            rated.edited(fa, rated.Edit((("MSVP9", "w", 0.64),), (), ()))

    def test_existing_name_fails(self):
        fa, _ = cells()
        with self.assertRaisesRegex(study.StudyError, "already has a device MSVN1"):
            rated.edited(fa, rated.Edit((), (("MSVP1", "MSVN1", 0.63),), ()))

    def test_missing_parameter_fails(self):
        fa, _ = cells()
        device = fa.devices[0]._replace(parameters=["w=0.42", "nf=1"])
        with self.assertRaisesRegex(study.StudyError, "has no l"):
            rated.with_parameter(device, "l", 0.18)
        with self.assertRaisesRegex(study.StudyError, "has no l"):
            rated.parameters_of(device)

    def test_garbled_parameter_fails(self):
        fa, _ = cells()
        device = fa.devices[0]._replace(parameters=["w=0.4x2", "l=0.15"])
        with self.assertRaisesRegex(study.StudyError, "w=0.4x2 is not a number"):
            rated.parameters_of(device)

    def test_added_gate_capacitance(self):
        _, hs = cells()
        after = rated.edited(hs, rated.Edit((("MI", "l", 0.20),), (), ()))
        added = rated.added_gate_capacitance(hs, after)
        self.assertEqual(list(added), ["I"])
        self.assertAlmostEqual(added["I"], 0.42 * 0.05e-12 * rated.OXIDE[study.NFET], delta=1e-20)

    def test_finger_adds_to_the_dynamic_node(self):
        fa, _ = cells()
        after = rated.edited(fa, rated.Edit((), (("MSVP1", "MSVP1B", 0.63),), ()))
        added = rated.added_gate_capacitance(fa, after)
        self.assertEqual(list(added), ["NS"])
        self.assertGreater(added["NS"], 0.7e-15)


class Slews(unittest.TestCase):

    def test_reads_load_rail_and_code(self):
        values = study.read_results(SLEWS, ["slew_rated_sum_n_000", "slew_rated_cout_n_000"], "slew")
        found = sorted(rated.slews_of(values, "slew"))
        self.assertEqual(found[1], rated.Slew("rated", "000", "SUM_N", 1.325905e-10))

    def test_missing_slew_fails(self):
        with self.assertRaisesRegex(study.StudyError, "no result line for slew_rated_sum_000"):
            study.read_results(SLEWS, ["slew_rated_sum_000"], "slew")

    def test_garbled_slew_fails(self):
        with self.assertRaisesRegex(study.StudyError, "slew_rated_sum_000 is not a number"):
            study.read_results("slew_rated_sum_000 = failed\n", ["slew_rated_sum_000"], "slew")

    def test_zero_slew_fails(self):
        with self.assertRaisesRegex(study.StudyError, "not a rise"):
            rated.slews_of({"slew_rated_sum_000": 0.0}, "slew")

    def test_slowest_and_fastest_in_both_orders(self):
        slow = rated.Slew("rated", "000", "SUM_N", 133e-12)
        fast = rated.Slew("rated", "000", "COUT_N", 129e-12)
        for order in ([slow, fast], [fast, slow]):
            with self.subTest(first=order[0].rail):
                self.assertEqual(rated.slowest(order), slow)
                self.assertEqual(rated.fastest(order), fast)


class Margins(unittest.TestCase):

    def test_guard_follows_the_watched_rail(self):
        values = {"delay_guard_i": 200e-12, "delay_guard_i_n": 210e-12}
        found = rated.guard_by_code(values, "B")
        self.assertEqual(found["delay_guard_010"], 200e-12)
        self.assertEqual(found["delay_guard_101"], 210e-12)

    def test_missing_guard_fails(self):
        with self.assertRaisesRegex(study.StudyError, "no figure delay_guard_i_n"):
            rated.guard_by_code({"delay_guard_i": 200e-12}, "A")

    def test_worst_margin_in_both_orders(self):
        close, loose = ("011", 190e-12, 200e-12), ("000", 150e-12, 200e-12)
        self.assertEqual(rated.worst_margin(delays("A", "CIN", [close, loose])).code, "011")
        self.assertEqual(rated.worst_margin(delays("A", "CIN", [loose, close])).code, "011")

    def test_no_delays_fail(self):
        with self.assertRaisesRegex(study.StudyError, "no delays"):
            rated.worst_margin([])

    def test_holds_needs_both_runs_and_the_fight(self):
        good = delays("A", "CIN", [("000", 150e-12, 180e-12)])
        bad = delays("B", "EN", [("000", 170e-12, 180e-12)])
        fight = (("000 NSN", 0.05), ("I high", 0.09))
        self.assertTrue(rated.holds({"vdd": 1.8, "A": good, "B": good, "fight": fight}))
        self.assertFalse(rated.holds({"vdd": 1.8, "A": good, "B": bad, "fight": fight}))
        self.assertFalse(rated.holds({"vdd": 1.8, "A": bad, "B": good, "fight": fight}))
        self.assertFalse(rated.holds({"vdd": 1.8, "A": good, "B": good, "fight": (("000 NSN", 0.37), ("I high", 0.09))}))


class Report(unittest.TestCase):

    def test_report_says_which_hold(self):
        candidates = rated.CANDIDATES[:2]
        fight = (("000 NSN", 0.05), ("I high", 0.09))
        slow = rated.Slew("rated", "000", "SUM_N", 133e-12)
        fast = rated.Slew("light", "000", "COUT_N", 44e-12)
        figures, drivers = {}, {}
        for candidate, logic in zip(candidates, (190e-12, 150e-12)):
            rows = [("000", logic, 192e-12)]
            figures[candidate.name] = {corner.name: {
                "vdd": corner.vdd, "fight": fight, "B": delays("B", "EN", rows),
                "A": delays("A", "A", rows) + delays("A", "B", rows) + delays("A", "CIN", rows)} for corner in study.CORNERS}
            drivers[candidate.fa] = ([candidate.name], {corner.name: (slow, fast) for corner in study.CORNERS})
        costs = {"a": (0, []), "b1": (4, [("fa_1", "NS", 0.8e-15)])}
        lines = rated.report(candidates, figures, drivers, costs, "sky130.lib.spice", 1.0, 40).splitlines()
        rows = [line for line in lines if line.startswith(("a ", "b1 ")) and line.endswith(("yes", "no"))]
        self.assertEqual([row.split()[-1] for row in rows], ["no", "yes"])
        self.assertIn("b1   4               fa_1 NS +0.80 fF", lines)


if __name__ == "__main__":
    unittest.main()
