import math
import re
import tomllib

import pytest

from voles import spice
from voles.template import ROOT

CONFIG = tomllib.loads((ROOT / "signoff" / "voles.toml").read_text())
BENCHES = {bench["name"]: ROOT / bench["deck"] for bench in CONFIG["bench"]}
TYPICAL = spice.corner("typ_3p30V_25C")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
LOAD = 10e-15


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name}: {text!r} is not finite")
        if found.get(name, value) != value:
            raise ValueError(f"{name} printed twice, as {found[name]} and {value}")
        found[name] = value
    return found


def figure(found, name):
    if name not in found:
        raise LookupError(f"no figure {name}; printed: {', '.join(sorted(found)) or 'none'}")
    return found[name]


def simulate(text, cells, folder, name="deck"):
    title, _, body = text.partition("\n")
    deck = "\n".join([title, *spice.header(TYPICAL, cells), body])
    return figures(spice.run(deck, folder, name))


def bench(name):
    return BENCHES[name].read_text()


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def copies(found, total):
    kind, unit = total.split("_")
    return {name: value for name, value in found.items() if name != total and name.startswith(kind + "_") and name.endswith("_" + unit)}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    cells = {"ds_hv_inv_1": "hv_inv_1", "ds_hv_nand2_1": "hv_nand2_1", "ds_hv_aoi21_1": "hv_aoi21_1"}
    return {name: simulate(bench(name), [cell], tmp_path_factory.mktemp(name)) for name, cell in cells.items()}


# parsing

def test_figures_read():
    assert figures("Circuit: x\ndelay_ps = 105.7\nfall_a   =  9.9e-11 targ=  6.1e-09\n") == {"delay_ps": 105.7, "fall_a": 9.9e-11}


@pytest.mark.parametrize("line", ["delay_ps = fast", "delay_ps = nan", "delay_ps = inf", "delay_ps = 1\ndelay_ps = 2"])
def test_figures_garbled(line):
    with pytest.raises(ValueError):
        figures(line + "\n")


def test_figure_missing():
    with pytest.raises(LookupError):
        figure(figures("delay_ps = 1\n"), "toggle_mhz")


# datasheet benches against a transient written here

def test_inverter_delay_and_energy(results, tmp_path):
    vdd, half = TYPICAL.vdd, TYPICAL.vdd / 2
    deck = f"""inverter at a 125 ps ramp and 10 fF
vsupply dd 0 {vdd}
vramp in 0 pwl(0 0 1n 0 1.125n {vdd} 3n {vdd} 3.125n 0)
xinv in y dd 0 hv_inv_1
cload y 0 {LOAD}
.tran 1p 6n
.meas tran falling trig v(in) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran rising trig v(in) val={half} fall=1 targ v(y) val={half} rise=1
.meas tran drawn integ i(vsupply) from=0.5n to=5.5n
.end
"""
    found = simulate(deck, ["hv_inv_1"], tmp_path)
    slower = max(figure(found, "falling"), figure(found, "rising")) * 1e12
    energy = (vdd * -figure(found, "drawn") - LOAD * vdd**2) / 2 * 1e15
    datasheet = results["ds_hv_inv_1"]
    assert figure(datasheet, "delay_ps") == pytest.approx(slower, rel=0.02)
    assert figure(datasheet, "energy_fj") == pytest.approx(energy, rel=0.05)


@pytest.mark.parametrize("name", ["ds_hv_nand2_1", "ds_hv_aoi21_1"])
def test_worst_of_copies(results, name):
    found = results[name]
    delays, energies, toggles = copies(found, "delay_ps"), copies(found, "energy_fj"), copies(found, "toggle_mhz")
    assert len(delays) == 2 * len(energies) == 2 * len(toggles) >= 4
    assert len(set(delays.values())) > 1 and len(set(energies.values())) > 1 and len(set(toggles.values())) > 1
    assert figure(found, "delay_ps") == max(delays.values())
    assert figure(found, "energy_fj") == max(energies.values())
    assert figure(found, "toggle_mhz") == min(toggles.values())


def test_copies_reversed(results, tmp_path):
    text = bench("ds_hv_nand2_1")
    assert text.count("foreach tag a_1 b_1\n") == 5
    found = simulate(text.replace("foreach tag a_1 b_1\n", "foreach tag b_1 a_1\n"), ["hv_nand2_1"], tmp_path)
    for name in ("delay_ps", "energy_fj", "toggle_mhz"):
        assert figure(found, name) == figure(results["ds_hv_nand2_1"], name)


def test_toggle_edge(results, tmp_path):
    vdd, mhz = TYPICAL.vdd, figure(results["ds_hv_inv_1"], "toggle_mhz")
    lines, stops = [], {}
    for label, factor in (("under", 0.97), ("over", 1.03)):
        period = 1 / (factor * mhz * 1e6)
        lines += [
            f"vsupply_{label} dd_{label} 0 {vdd}",
            f"vclock_{label} in_{label} 0 pulse(0 {vdd} 0 125p 125p {period / 2 - 125e-12:.6e} {period:.6e})",
            f"xinv_{label} in_{label} y_{label} dd_{label} 0 hv_inv_1",
            f"cload_{label} y_{label} 0 {LOAD}",
            f".meas tran top_{label} max v(y_{label}) from={10 * period:.6e} to={12 * period:.6e}",
            f".meas tran bottom_{label} min v(y_{label}) from={10 * period:.6e} to={12 * period:.6e}",
        ]
        stops[label] = 12 * period
    deck = "\n".join(["inverter toggled either side of its rate", *lines, f".tran 1p {max(stops.values()):.6e}", ".end"]) + "\n"
    found = simulate(deck, ["hv_inv_1"], tmp_path)
    swings = {label: figure(found, f"top_{label}") >= 0.9 * vdd and figure(found, f"bottom_{label}") <= 0.1 * vdd for label in stops}
    assert swings == {"under": True, "over": False}


@pytest.mark.parametrize("bounds", [("200e6", "1e9"), ("3e9", "3.2e9")])
def test_toggle_search_at_a_bound(tmp_path, bounds):
    text = edited(bench("ds_hv_inv_1"), "let fmin = 200e6\n", f"let fmin = {bounds[0]}\n")
    text = edited(text, "let fmax = 3.2e9\n", f"let fmax = {bounds[1]}\n")
    with pytest.raises(spice.SpiceError):
        simulate(text, ["hv_inv_1"], tmp_path)
    assert "toggle_mhz" not in figures((tmp_path / "deck.log").read_text())


def test_output_that_does_not_switch(tmp_path):
    text = bench("ds_hv_inv_1")
    line = next(line for line in text.splitlines() if line.startswith("vin_a "))
    with pytest.raises(spice.SpiceError):
        simulate(edited(text, line, "vin_a in_a 0 0"), ["hv_inv_1"], tmp_path)
    assert "delay_ps" not in figures((tmp_path / "deck.log").read_text())


# tap bench

def current_bound():
    rows = [row for row in CONFIG["spec"] if row["figure"] == "tap_hv_tap_1.rail_current_pa"]
    assert len(rows) == 1 and set(rows[0]) & {"min", "max"} == {"max"}
    return rows[0]["max"]


def test_tap(tmp_path):
    found = simulate(bench("tap_hv_tap_1"), ["hv_tap_1"], tmp_path)
    assert figure(found, "rail_current_pa") <= current_bound()
    extracted = (ROOT / "build" / "extracted" / "hv_tap_1.spice").read_text()
    on_vdd = sum(float(value) for value in re.findall(r"^Cw\d+ (?:VDD \S+|\S+ VDD) (\S+)$", extracted, re.M))
    assert on_vdd > 0
    assert figure(found, "rail_cap_ff") == pytest.approx(on_vdd * 1e15, rel=0.02)


def with_path(resistance, folder):
    text = edited(bench("tap_hv_tap_1"), "\n.control\n", f"\nrpath dd_dc 0 {resistance:.6g}\n.control\n")
    return figure(simulate(text, ["hv_tap_1"], folder), "rail_current_pa")


def test_tap_with_a_path(tmp_path):
    assert with_path(1e6, tmp_path) > current_bound()


@pytest.mark.parametrize("share, above", [(0.9, False), (1.1, True)])
def test_tap_near_its_bound(tmp_path, share, above):
    resistance = TYPICAL.vdd / (share * current_bound() * 1e-12)
    assert (with_path(resistance, tmp_path) > current_bound()) == above
