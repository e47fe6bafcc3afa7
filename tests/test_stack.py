import os

import pytest

from righolt import stack

CASES = os.path.join(os.path.dirname(__file__), "cases")


def stage():
    with open(os.path.join(CASES, "stack_stage.spice")) as file:
        return file.read()


def test_devices_at_a_b_and_tails():
    ports, devices = stack.subckt_devices(stage(), "righolt_stage1")
    assert ports[:6] == ["FG1P", "FG1N", "FG2P", "FG2N", "VBN", "FAST"]
    # the pfet, the dummy, the switch and the resistor are left out
    assert stack.stack_devices(devices) == ["x0", "x1", "x4"]


def test_continuation_line_joined():
    _, devices = stack.subckt_devices(stage(), "righolt_stage1")
    assert ("x4", ["B", "FG1N", "s1n", "VSS"], stack.NFET) in devices


def test_missing_subckt_fails():
    with pytest.raises(stack.Failure):
        stack.subckt_devices(stage(), "righolt_stage2")


def test_missing_ends_fails():
    with pytest.raises(stack.Failure):
        stack.subckt_devices(stage().replace(".ends righolt_stage1", ""), "righolt_stage1")


def test_margin_known_answer():
    text = "@m.xs1.x0.m[vds] = 3.0e-01\n@m.xs1.x0.m[vdsat] = 1.0e-01\n"
    text += "@m.xs1.x1.m[vds] = -2.5e-01\n@m.xs1.x1.m[vdsat] = 5.0e-02\n"
    margins = stack.margins(text, [("a", "@m.xs1.x0.m"), ("b", "@m.xs1.x1.m")])
    assert margins["a"] == pytest.approx(200.0)
    # a source-drain swap in the extraction gives a negative vds
    assert margins["b"] == pytest.approx(200.0)


def test_margin_missing_value_fails():
    text = "@m.xs1.x0.m[vds] = 3.0e-01\n"
    with pytest.raises(stack.Failure):
        stack.margins(text, [("a", "@m.xs1.x0.m")])


def test_margin_garbled_value_fails():
    text = "@m.xs1.x0.m[vds] = 3.0e-01\n@m.xs1.x0.m[vdsat] = 1.0e-0x\n"
    with pytest.raises(stack.Failure):
        stack.margins(text, [("a", "@m.xs1.x0.m")])


def test_smallest_in_both_orders():
    low, high = (40.0, "xstage1.xt1n", 1), (90.0, "xstage1.xm1", -1)
    assert stack.smallest([low, high]) == low
    assert stack.smallest([high, low]) == low


def test_smallest_of_nothing_fails():
    with pytest.raises(stack.Failure):
        stack.smallest([])
