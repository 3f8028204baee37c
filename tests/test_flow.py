"""Flow report tests"""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "flow.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Slack(unittest.TestCase):
    def test_hold_worse(self):
        print("flow: a negative hold slack at the fast corner is the worst")
        self.assertEqual(flow.parse_slack(case("flow_timing_fast.log"), "fast"), -0.0235)

    def test_setup_worse(self):
        print("flow: a setup slack below the hold slack is the worst")
        text = "corner slow hold_slack_ns 0.1935\ncorner slow setup_slack_ns 0.0871\n"
        self.assertEqual(flow.parse_slack(text, "slow"), 0.0871)

    def test_order(self):
        print("flow: the worst slack does not depend on the order of the lines")
        text = "corner slow setup_slack_ns 0.1935\ncorner slow hold_slack_ns 0.0871\n"
        self.assertEqual(flow.parse_slack(text, "slow"), 0.0871)

    def test_missing_hold(self):
        print("flow: a run without a hold slack fails")
        with self.assertRaises(flow.ReportError):
            flow.parse_slack("corner fast setup_slack_ns 5.4417\n", "fast")

    def test_wrong_corner(self):
        print("flow: a slack of the other corner fails")
        with self.assertRaises(flow.ReportError):
            flow.parse_slack(case("flow_timing_fast.log"), "slow")

    def test_garbled(self):
        print("flow: a garbled slack line fails")
        text = "corner fast setup_slack_ns 5.44x7\ncorner fast hold_slack_ns 0.1\n"
        with self.assertRaises(flow.ReportError):
            flow.parse_slack(text, "fast")

    def test_unconstrained(self):
        print("flow: an infinite slack of an unconstrained design fails")
        text = "corner fast setup_slack_ns 1e+30\ncorner fast hold_slack_ns 0.1\n"
        with self.assertRaises(flow.ReportError):
            flow.parse_slack(text, "fast")


class Violations(unittest.TestCase):
    def test_route_drc(self):
        print("flow: two entries of the router's report count as two violations")
        self.assertEqual(flow.count_route_drc(case("flow_drc_two.rpt")), 2)

    def test_route_drc_clean(self):
        print("flow: an empty router's report counts as none")
        self.assertEqual(flow.count_route_drc(""), 0)

    def test_route_drc_truncated(self):
        print("flow: an entry without its box fails")
        with self.assertRaises(flow.ReportError):
            flow.count_route_drc(case("flow_drc_truncated.rpt"))

    def test_route_drc_garbled(self):
        print("flow: an unknown line in the router's report fails")
        with self.assertRaises(flow.ReportError):
            flow.count_route_drc(case("flow_drc_two.rpt") + "Error: Fail to open DRC report file\n")

    def test_antenna_last_check(self):
        print("flow: the antenna count is the last check's")
        self.assertEqual(flow.count_antenna(case("flow_route.log"), "net _31_\n"), 1)

    def test_antenna_missing(self):
        print("flow: a route log without an antenna check fails")
        with self.assertRaises(flow.ReportError):
            flow.count_antenna("[INFO DRT-0199]   Number of violations = 0.\n", "")

    def test_antenna_report_disagrees(self):
        print("flow: an antenna report that lists nets under a clean check fails")
        log = "[INFO ANT-0002] Found 0 net violations.\n"
        with self.assertRaises(flow.ReportError):
            flow.count_antenna(log, "net _31_\n")

    def test_electrical(self):
        print("flow: slew, capacitance and fanout counts add up, and setup counts stay out")
        self.assertEqual(flow.count_electrical(case("flow_finish.rpt")), 7)

    def test_electrical_missing(self):
        print("flow: a final report without the fanout count fails")
        text = case("flow_finish.rpt").replace("max fanout violation count 0", "")
        with self.assertRaises(flow.ReportError):
            flow.count_electrical(text)

    def test_electrical_garbled(self):
        print("flow: an unparsed count fails")
        text = case("flow_finish.rpt").replace("max cap violation count 5", "max cap violation count -")
        with self.assertRaises(flow.ReportError):
            flow.count_electrical(text)


class Script(unittest.TestCase):
    def test_failed_flow(self):
        print("flow: a flow that can't run exits non-zero and prints no figure")
        with tempfile.TemporaryDirectory() as directory:
            environment = dict(os.environ, FLOW_HOME=os.path.join(directory, "nokit"))
            result = subprocess.run([sys.executable, SCRIPT, "--work", os.path.join(directory, "work")],
                                    capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_report(self):
        print("flow: a missing report fails")
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(flow.ReportError):
                flow.read(os.path.join(directory, "5_route_drc.rpt"))


if __name__ == "__main__":
    unittest.main()
