import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import study

CORNER = study.Corner("tt_027C", "tt", 1.80, 27)

MEASURES = """
  Measurements for Transient Analysis

delay_sum_011       =  1.575238e-10 targ=  4.672524e-09 trig=  4.515000e-09
delay_guard_011     =  2.237880e-10 targ=  4.738788e-09 trig=  4.515000e-09
Total elapsed time (seconds) = 57.195
"""


def delays(run, last, rows):
    return [study.Delay(run, last, code, logic, guard, False) for code, logic, guard in rows]


class ReadResults(unittest.TestCase):

    def test_reads_each_name(self):
        values = study.read_results(MEASURES, ["delay_sum_011", "delay_guard_011"], "run_b")
        self.assertEqual(values, {"delay_sum_011": 1.575238e-10, "delay_guard_011": 2.237880e-10})

    def test_echo_line(self):
        values = study.read_results("fight_hs_i = 0.0913415\n", ["fight_hs_i"], "fight")
        self.assertEqual(values, {"fight_hs_i": 0.0913415})

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(study.StudyError, "no result line for delay_carry_011"):
            study.read_results(MEASURES, ["delay_sum_011", "delay_carry_011", "delay_guard_011"], "run_b")

    def test_duplicated_line_fails(self):
        text = MEASURES + "delay_sum_011       =  1.6e-10 targ=  4.67e-09 trig=  4.51e-09\n"
        with self.assertRaisesRegex(study.StudyError, "delay_sum_011 appears twice"):
            study.read_results(text, ["delay_sum_011", "delay_guard_011"], "run_b")

    def test_garbled_lines_fail(self):
        for line in ("delay_sum_011 = failed", "delay_sum_011 =", "delay_sum_011 1.5e-10",
                     "delay_sum_011 = 1.5e-1x0", "delay_sum_011 = nan"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(study.StudyError, "delay_sum_011 is not a number"):
                    study.read_results(line + "\n", ["delay_sum_011"], "run_b")

    def test_empty_echo_fails(self):
        with self.assertRaisesRegex(study.StudyError, "fight_hs_i_n is not a number"):
            study.read_results("fight_hs_i = 0.09\nfight_hs_i_n = \n", ["fight_hs_i", "fight_hs_i_n"], "fight")


class WorstCase(unittest.TestCase):

    def test_fight_takes_the_higher_node(self):
        low, high = ("000 NSN", 0.048), ("011 NC", 0.053)
        self.assertEqual(study.fight_worst([low, high]), high)
        self.assertEqual(study.fight_worst([high, low]), high)

    def test_margin_takes_the_lower_ratio(self):
        close = ("011", 167e-12, 215e-12)
        loose = ("000", 153e-12, 215e-12)
        self.assertEqual(study.margin_worst(delays("A", "A", [close, loose])).code, "011")
        self.assertEqual(study.margin_worst(delays("A", "A", [loose, close])).code, "011")

    def test_margin_delays_take_the_later_output(self):
        values = {}
        for code in study.CODES:
            label = study.code_label(code)
            values.update({"delay_sum_" + label: 150e-12, "delay_carry_" + label: 170e-12, "delay_guard_" + label: 220e-12})
        rows = study.margin_delays(values, "B", "CIN", "run_b")
        self.assertEqual({row.logic for row in rows}, {170e-12})

    def test_settled_carry_is_not_counted(self):
        values = {}
        for code in study.CODES:
            label = study.code_label(code)
            carry = -80e-12 if code[0] == code[1] else 170e-12
            values.update({"delay_sum_" + label: 150e-12, "delay_carry_" + label: carry, "delay_guard_" + label: 220e-12})
        rows = study.margin_delays(values, "A", "CIN", "run_a")
        self.assertEqual([row.code for row in rows if row.settled], ["000", "001", "110", "111"])
        self.assertEqual({row.logic for row in rows if row.settled}, {150e-12})

    def test_early_carry_that_depends_on_the_edge_fails(self):
        values = {}
        for code in study.CODES:
            label = study.code_label(code)
            values.update({"delay_sum_" + label: 150e-12, "delay_carry_" + label: -80e-12, "delay_guard_" + label: 220e-12})
        with self.assertRaisesRegex(study.StudyError, "code 010 has a carry delay"):
            study.margin_delays(values, "A", "CIN", "run_a")


class Limits(unittest.TestCase):

    def test_node_just_past_the_limit(self):
        self.assertTrue(study.node_met(0.1999 * CORNER.vdd, CORNER.vdd))
        self.assertFalse(study.node_met(0.2001 * CORNER.vdd, CORNER.vdd))

    def test_ratio_just_past_the_limit(self):
        self.assertTrue(study.ratio_met(1.15))
        self.assertFalse(study.ratio_met(1.1499))

    def test_report_says_not_met(self):
        fight = (("011 NC", 0.37), ("I_N high", 0.09))
        rows = [("011", 200e-12, 229e-12)]
        figures = {corner.name: {"fight": fight, "A": delays("A", "A", rows) + delays("A", "B", rows) + delays("A", "CIN", rows),
                                 "B": delays("B", "EN", rows)} for corner in study.CORNERS}
        lines = study.report(figures, "sky130.lib.spice", 1.0, 25).splitlines()
        verdicts = [line for line in lines if line.startswith("tt_027C") and "met" in line]
        self.assertEqual(verdicts, ["tt_027C   NOT MET      met          NOT MET   NOT MET"])


if __name__ == "__main__":
    unittest.main()
