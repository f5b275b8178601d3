"""Writes hv_dfrbp_1_typ.txt, a made-up characterisation of the flip-flop in the form that voles.liberty_view.write takes."""

import itertools
import pprint
from pathlib import Path

SLEWS = (0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4)
LOADS = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)
STEPS = (0.075, 0.3, 1.2)
HEADING = ("# made up for tests/test_liberty.py and tests/test_verilog.py by tests/cases/liberty/make_case.py, not characterised:\n"
           "# every table is d0 + k1*index_1 + k2*index_2 with made-up d0, k1 and k2\n")

# (d0, k1, k2) of each table, in ns, ns per ns, ns per pF or pJ alike
ARCS = {
    ("CLK", "Q"): {"cell_rise": (0.36, 0.11, 6.2), "rise_transition": (0.045, 0.02, 16.0), "cell_fall": (0.33, 0.10, 4.9),
                   "fall_transition": (0.038, 0.015, 9.6), "rise_power": (0.082, 0.006, 0.04), "fall_power": (0.079, 0.005, 0.03)},
    ("CLK", "Q_N"): {"cell_rise": (0.40, 0.11, 6.0), "rise_transition": (0.047, 0.02, 13.8), "cell_fall": (0.385, 0.10, 5.1),
                     "fall_transition": (0.040, 0.016, 9.9), "rise_power": (0.084, 0.006, 0.042), "fall_power": (0.081, 0.005, 0.032)},
    ("RESET_B", "Q"): {"cell_fall": (0.29, 0.13, 5.0), "fall_transition": (0.039, 0.017, 9.7), "fall_power": (0.061, 0.004, 0.03)},
    ("RESET_B", "Q_N"): {"cell_rise": (0.35, 0.14, 6.1), "rise_transition": (0.048, 0.021, 15.5), "rise_power": (0.066, 0.004, 0.035)},
}
CONSTRAINTS = {
    ("D", "setup_rising"): {"rise_constraint": (0.21, 0.18, -0.05), "fall_constraint": (0.26, 0.15, -0.04)},
    ("D", "hold_rising"): {"rise_constraint": (-0.04, 0.02, 0.06), "fall_constraint": (0.035, -0.03, 0.07)},
    ("RESET_B", "recovery_rising"): {"rise_constraint": (0.17, 0.12, -0.03)},
    ("RESET_B", "removal_rising"): {"rise_constraint": (-0.08, 0.03, 0.05)},
}
# (when, (d0, k1) of rise_power, (d0, k1) of fall_power) against the pin's own transition
INPUT_POWER = {
    "CLK": [({"D": False, "RESET_B": True, "Q": False}, (0.021, 0.004), (0.026, 0.005)),
            ({"D": True, "RESET_B": True, "Q": True}, (0.022, 0.004), (0.027, 0.005)),
            ({"D": False, "RESET_B": False, "Q": False}, (0.019, 0.003), (0.024, 0.004)),
            ({"D": True, "RESET_B": False, "Q": False}, (0.020, 0.003), (0.025, 0.004))],
    "D": [({"CLK": False, "RESET_B": True}, (0.008, 0.002), (0.009, 0.002)),
          ({"CLK": True, "RESET_B": True}, (0.004, 0.001), (0.005, 0.001)),
          ({"CLK": False, "RESET_B": False}, (0.006, 0.002), (0.007, 0.002)),
          ({"CLK": True, "RESET_B": False}, (0.003, 0.001), (0.0035, 0.001))],
    "RESET_B": [({"CLK": False, "D": False, "Q": False}, (0.012, 0.003), (0.014, 0.003)),
                ({"CLK": False, "D": True, "Q": False}, (0.013, 0.003), (0.016, 0.003)),
                ({"CLK": True, "D": False, "Q": False}, (0.011, 0.002), (0.013, 0.002)),
                ({"CLK": True, "D": True, "Q": False}, (0.012, 0.002), (0.015, 0.002))],
}


def plane(coefficients, first, second):
    d0, k1, k2 = coefficients
    return {(row, column): round(d0 + k1 * x + k2 * y, 7) for (row, x), (column, y) in itertools.product(enumerate(first), enumerate(second))}


def line(coefficients):
    d0, k1 = coefficients
    return {row: round(d0 + k1 * x, 7) for row, x in enumerate(SLEWS)}


def leakage():
    states = []
    for number, (clock, data, clear) in enumerate(itertools.product((False, True), repeat=3)):
        for bit in (False, True) if clear else (False,):
            states.append(({"CLK": clock, "D": data, "RESET_B": clear, "Q": bit}, round((18 + 2.1 * number + 3.4 * bit) * 1e-12, 15)))
    return states


def case():
    return {
        "slews": SLEWS, "loads": LOADS, "constraint_slews": STEPS, "resolution": 0.001,
        "pins": {"CLK": {"rise_capacitance": 0.00312, "fall_capacitance": 0.00296},
                 "D": {"rise_capacitance": 0.00187, "fall_capacitance": 0.00201},
                 "RESET_B": {"rise_capacitance": 0.00405, "fall_capacitance": 0.00388}},
        "arcs": {arc: {kind: plane(value, SLEWS, LOADS) for kind, value in tables.items()} for arc, tables in ARCS.items()},
        "constraints": {check: {kind: plane(value, STEPS, STEPS) for kind, value in tables.items()} for check, tables in CONSTRAINTS.items()},
        "widths": {("CLK", "high"): 0.31, ("CLK", "low"): 0.36, ("RESET_B", "low"): 0.42},
        "input_power": {pin: [(state, {"rise_power": line(rise), "fall_power": line(fall)}) for state, rise, fall in entries]
                        for pin, entries in INPUT_POWER.items()},
        "leakage": leakage(),
        "area": 75.3984,
    }


if __name__ == "__main__":
    Path(__file__).with_name("hv_dfrbp_1_typ.txt").write_text(HEADING + pprint.pformat(case(), width=120, sort_dicts=False) + "\n")
