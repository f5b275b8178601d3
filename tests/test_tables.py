"""The characteriser's figures against transients written apart from it, at the typical corner."""

import re

import liberty.parser
import pytest

from voles import characterize, spice
from voles.liberty_view import grid, plain
from voles.template import ROOT

CORNER = spice.corner("typ_3p30V_25C")
TYPICAL = ROOT / "lib" / "voles_hv_typ_3p30V_25C.lib"
VDD = CORNER.vdd


def cell(name):
    library = liberty.parser.parse_liberty(TYPICAL.read_text())
    return library.get_group("cell", name)


def table(name, related, kind, group="timing"):
    pin = [pin for pin in cell(name).get_groups("pin") if pin.get("direction") == "output"][0]
    owner = [entry for entry in pin.get_groups(group) if plain(entry.get("related_pin")) == related][0]
    return grid(owner.get_group(kind))


def simulate(tmp_path, cells, body):
    deck = "\n".join(["second simulation", *spice.header(CORNER, cells), body, ".end"]) + "\n"
    found = {}
    for line in spice.run(deck, tmp_path, "second").splitlines():
        match = re.match(r"^figure (\w+) = (\S+)$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_delay_of_a_table_point(tmp_path):
    slew, load = characterize.SLEWS[3], characterize.LOADS[4]
    ramp = slew / 0.6
    body = f"""
x1 a b y vdd 0 hv_nand2_1
vdd vdd 0 {VDD}
vb b 0 {VDD}
va a 0 pwl(0 0 1n 0 {1 + ramp}n {VDD} 12n {VDD} {12 + ramp}n 0)
cl y 0 {load}p
.control
tran 1p 24n
meas tran fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
meas tran rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1
echo "figure fall = $&fall"
echo "figure rise = $&rise"
.endc"""
    found = simulate(tmp_path, ["hv_nand2_1"], body)
    rise, fall = table("hv_nand2_1", "A", "cell_rise")[3][4], table("hv_nand2_1", "A", "cell_fall")[3][4]
    assert abs(rise - fall) / max(rise, fall) > 0.05, "the edges must differ here for a swap to show"
    assert found["rise"] * 1e9 == pytest.approx(rise, rel=0.02)
    assert found["fall"] * 1e9 == pytest.approx(fall, rel=0.02)


def test_input_capacitance_from_a_ramp(tmp_path):
    body = f"""
x1 a y vdd 0 hv_inv_1
vdd vdd 0 {VDD}
va a 0 pwl(0 0 1n 0 1.125n {VDD} 20n {VDD})
cl y 0 10f
.control
tran 1p 8n
meas tran charge integ i(va) from=0.5n to=8n
echo "figure charge = $&charge"
.endc"""
    found = simulate(tmp_path, ["hv_inv_1"], body)
    pin = cell("hv_inv_1").get_group("pin", "A")
    assert -found["charge"] / VDD * 1e12 == pytest.approx(float(pin.get("capacitance")), rel=0.05)


def test_internal_energy_from_the_supply(tmp_path):
    body = f"""
x1 a y vdd 0 hv_inv_1
vdd vdd 0 {VDD}
va a 0 pwl(0 0 1n 0 1.125n {VDD} 6n {VDD} 6.125n 0)
cl y 0 10f
.control
tran 1p 11n
meas tran falling integ i(vdd) from=0.5n to=6n
meas tran rising integ i(vdd) from=6n to=11n
echo "figure falling = $&falling"
echo "figure rising = $&rising"
.endc"""
    found = simulate(tmp_path, ["hv_inv_1"], body)
    row, column = characterize.DATASHEET_POINT
    rise = table("hv_inv_1", "A", "rise_power", "internal_power")[row][column]
    fall = table("hv_inv_1", "A", "fall_power", "internal_power")[row][column]
    by_hand = {"rise": (-found["rising"] * VDD - 10e-15 * VDD ** 2) * 1e12, "fall": -found["falling"] * VDD * 1e12}
    assert abs(rise - fall) > 0.01, "the edges must differ here for a swap to show"
    assert by_hand["rise"] == pytest.approx(rise, rel=0.05)
    assert by_hand["fall"] == pytest.approx(fall, abs=0.05 * abs(rise))
    per_toggle = (by_hand["rise"] + by_hand["fall"]) / 2
    assert per_toggle == pytest.approx((rise + fall) / 2, rel=0.05)


def test_slowest_ramp_and_least_load(tmp_path):
    slew, load = characterize.SLEWS[-1], characterize.LOADS[0]
    ramp = slew / 0.6
    body = f"""
x1 a y vdd 0 hv_inv_1
vdd vdd 0 {VDD}
va a 0 pwl(0 0 1n 0 {1 + ramp}n {VDD} 12n {VDD} {12 + ramp}n 0)
cl y 0 {load}p
.control
tran 1p 24n 0 1p
meas tran delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
meas tran transition trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1
echo "figure delay = $&delay"
echo "figure transition = $&transition"
.endc"""
    found = simulate(tmp_path, ["hv_inv_1"], body)
    last = len(characterize.SLEWS) - 1
    assert found["delay"] * 1e9 == pytest.approx(table("hv_inv_1", "A", "cell_fall")[last][0], rel=0.03, abs=0.002)
    assert found["transition"] * 1e9 == pytest.approx(table("hv_inv_1", "A", "rise_transition")[last][0], rel=0.03, abs=0.002)


def held_power(name, pin, state):
    group = [group for group in cell(name).get_group("pin", pin).get_groups("internal_power")
             if plain(group.get("when")) == state][0]
    row = characterize.DATASHEET_POINT[0]
    return {edge: [float(word) for word in plain(group.get_group(f"{edge}_power").get("values")[0]).split(",")][row]
            for edge in ("rise", "fall")}


def test_held_input_energy_from_its_operating_point(tmp_path):
    # B1 rising and falling while A1 and A2 hold Y low, each edge in an instance of its own started from the
    # operating point of the state before it, over a longer window than the characteriser's
    ramp = characterize.SLEWS[characterize.DATASHEET_POINT[0]] / 0.6
    body = f"""
xr vdd vdd br yr vddr 0 hv_aoi21_1
xf vdd vdd bf yf vddf 0 hv_aoi21_1
vdd vdd 0 {VDD}
vddr vddr 0 {VDD}
vddf vddf 0 {VDD}
vbr br 0 pwl(0 0 1n 0 {1 + ramp}n {VDD})
vbf bf 0 pwl(0 {VDD} 1n {VDD} {1 + ramp}n 0)
cr yr 0 10f
cf yf 0 10f
.control
tran 1p 7n 0 10p
meas tran rising integ i(vddr) from=0.5n to=7n
meas tran falling integ i(vddf) from=0.5n to=7n
meas tran before_rise find v(xr.p1) at=0.5n
meas tran before_fall find v(xf.p1) at=0.5n
echo "figure rising = $&rising"
echo "figure falling = $&falling"
echo "figure before_rise = $&before_rise"
echo "figure before_fall = $&before_fall"
.endc"""
    found = simulate(tmp_path, ["hv_aoi21_1"], body)
    table = held_power("hv_aoi21_1", "B1", "A1&A2")

    # p1, between B1's PMOS and the A1/A2 pair, a threshold above Y with B1 low and near VDD with B1 high
    assert found["before_rise"] == pytest.approx(0.89, abs=0.05)
    assert found["before_fall"] == pytest.approx(3.28, abs=0.05)
    by_hand = {"rise": -found["rising"] * VDD * 1e12, "fall": -found["falling"] * VDD * 1e12}
    assert abs(table["rise"] - table["fall"]) > 0.5 * abs(table["fall"]), "the edges must differ here for a swap to show"
    assert by_hand["rise"] == pytest.approx(table["rise"], rel=0.02)
    assert by_hand["fall"] == pytest.approx(table["fall"], rel=0.02)
    assert by_hand["rise"] + by_hand["fall"] == pytest.approx(table["rise"] + table["fall"], rel=0.05)


@pytest.mark.parametrize("name, pin, held, ports, cycle", [
    ("hv_aoi21_1", "B1", "A1&A2", {"A1": VDD, "A2": VDD}, -0.007),
    ("hv_nand2_1", "A", "!B", {"B": 0}, 0.35),
])
def test_held_input_energy_in_steady_toggling(tmp_path, name, pin, held, ports, cycle):
    # cycle in fJ; five settled cycles of 4.25 ns with 125 ps ramps, each edge in its own half period
    order = {"hv_aoi21_1": ["A1", "A2", "B1"], "hv_nand2_1": ["A", "B"]}[name]
    sources = "\n".join(f"v{port} {port.lower()} 0 {level}" for port, level in ports.items())
    body = f"""
x1 {' '.join(port.lower() for port in order)} y vdd 0 {name}
vdd vdd 0 {VDD}
{sources}
v{pin} {pin.lower()} 0 pulse(0 {VDD} 0.5n 0.125n 0.125n 2n 4.25n)
cl y 0 10f
.control
tran 1p 40n 0 10p
meas tran rising integ i(vdd) from=17.5n to=19.625n
meas tran falling integ i(vdd) from=19.625n to=21.75n
meas tran cycles integ i(vdd) from=17.5n to=38.75n
echo "figure rising = $&rising"
echo "figure falling = $&falling"
echo "figure cycles = $&cycles"
.endc"""
    found = simulate(tmp_path, [name], body)
    table = held_power(name, pin, held)
    rising, falling = -found["rising"] * VDD * 1e12, -found["falling"] * VDD * 1e12
    per_cycle = -found["cycles"] * VDD * 1e12 / 5

    # the state before a rise is the same as at its operating point, but a node that floats before a fall
    # has no time to be recharged, so the Liberty's fall is the dearer
    assert rising == pytest.approx(table["rise"], abs=5e-4)
    assert falling <= table["fall"] + 5e-4
    assert per_cycle == pytest.approx(rising + falling, abs=2.5e-4)
    assert per_cycle * 1e3 == pytest.approx(cycle, abs=0.002)
