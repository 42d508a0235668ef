"""Benches that repeat part of a cell keep the cell's device sizes."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def device_sizes(path, names):
    """Size parameters (w, l, ng) of the named device lines of a SPICE file, by instance name."""
    sizes = {}
    with open(os.path.join(ROOT, path)) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].upper() in names:
                sizes[fields[0].upper()] = {key: value for key, _, value in
                                            (field.partition("=") for field in fields if "=" in field)
                                            if key in ("w", "l", "ng")}
    missing = sorted(set(names) - set(sizes))
    if missing:
        raise ValueError(f"{path} has no device {', '.join(missing)}")
    return sizes


def test_noise_bench_repeats_the_amplifiers_first_stage():
    names = {"XMTAIL", "XMINP", "XMINN"}
    assert device_sizes("benches/sa_noise.sp", names) == device_sizes("cells/sense_amp.spice", names)


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="XMNONE"):
        device_sizes("benches/sa_noise.sp", {"XMTAIL", "XMNONE"})


def sdc_output_budget(path):
    """Time that the SDC gives every output after the rising edge: the period less the maximum output delay, ns."""
    with open(os.path.join(ROOT, path)) as sdc:
        text = sdc.read()
    period = re.search(r"^set clk_period (\S+)$", text, re.MULTILINE)
    delay = re.search(r"^set_output_delay -max (\S+) -clock clk \[all_outputs\]$", text, re.MULTILINE)
    if not period or not delay:
        raise ValueError(f"{path} has no clock period or no maximum output delay on all outputs")
    return float(period.group(1)) - float(delay.group(1))


def deck_parameter_ns(path, name):
    """A .param of a deck given in ns (a number with the suffix n)."""
    with open(os.path.join(ROOT, path)) as deck:
        found = re.search(rf"^\.param {name}=(\S+)n$", deck.read(), re.MULTILINE)
    if not found:
        raise ValueError(f"{path} sets no {name} in ns")
    return float(found.group(1))


def test_late_calibration_holds_the_outputs_to_the_sdc_budget():
    budget = sdc_output_budget("flow/tuplatch_ctrl/constraint.sdc")
    assert deck_parameter_ns("benches/calibration_late.sp", "output_budget") == pytest.approx(budget, abs=1e-9)


def test_a_deck_without_the_budget_fails():
    with pytest.raises(ValueError, match="sets no output_budget"):
        deck_parameter_ns("benches/calibration.sp", "output_budget")


def test_an_sdc_without_an_output_delay_fails():
    with pytest.raises(ValueError, match="no maximum output delay"):
        sdc_output_budget("flow/tuplatch_ctrl/config.mk")
