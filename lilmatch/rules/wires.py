"""Layout rules: wires."""

from lilmatch.check import InputError


def validate(section, device_names):
    raise InputError("expectations: the wires rules are not written yet")


def check(report, flat, expect, owned):
    raise InputError("the wires rules are not written yet")
