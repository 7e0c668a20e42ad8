"""Start code of the loop benches, which begin in test mode near the settled code."""

import math

UNITS = 64


def unit_current_ma(vdd):
    """Current of one power-array unit at VOUT 0.9 V, in mA.

    The line runs through the middle of a DC run of power_slice over the
    corners (0.080 to 0.125 mA at 1.1 V, 0.126 to 0.194 mA at 1.2 V, 0.177
    to 0.266 mA at 1.3 V). benches/regulation.sp writes the same line as a
    parameter, and tests/test_load_step.py holds the two equal.
    """
    if vdd < 1.2:
        return 0.095 + 0.6 * (vdd - 1.1)
    return 0.155 + 0.95 * (vdd - 1.2)


def start_code(vdd, load):
    """Code nearest the load over one unit's current, within the array."""
    code = math.floor(1000 * load / unit_current_ma(vdd) + 0.5)
    return int(min(max(code, 1), UNITS))
