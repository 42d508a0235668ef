"""Benches that repeat part of a cell keep the cell's device sizes."""

import os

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
