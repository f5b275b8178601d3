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


# flip-flop bench against a transient and a toggle check written here

FLOP = "ds_hv_dfrbp_1"


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    return simulate(bench(FLOP), ["hv_dfrbp_1"], tmp_path_factory.mktemp(FLOP))


def test_flop_delay_and_energy(flop, tmp_path):
    # CLK rises at 1, 6, 11, 16 and 21 ns, and D changes 1.25 ns ahead of each rise from the second on,
    # so that Q rises at 6 and 16 ns and falls at 11 and 21 ns
    vdd, half = TYPICAL.vdd, TYPICAL.vdd / 2
    deck = f"""flip-flop at a 5 ns clock with D from a source
vsupply dd 0 {vdd}
vreset reset 0 pwl(0 0 0.2n 0 0.325n {vdd})
vclock clk 0 pulse(0 {vdd} 1n 125p 125p 2.375n 5n)
vdata d 0 pulse(0 {vdd} 4.75n 125p 125p 4.875n 10n)
xff clk d q qn reset dd 0 hv_dfrbp_1
cq q 0 {LOAD}
cqn qn 0 {LOAD}
.tran 1p 26n
.meas tran rising trig v(clk) val={half} rise=2 targ v(q) val={half} rise=1
.meas tran falling trig v(clk) val={half} rise=3 targ v(q) val={half} fall=1
.meas tran later trig v(clk) val={half} rise=4 targ v(q) val={half} rise=2
.meas tran drawn integ i(vsupply) from=5.5n to=25.5n
.end
"""
    found = simulate(deck, ["hv_dfrbp_1"], tmp_path)
    rising, falling = figure(found, "rising") * 1e12, figure(found, "falling") * 1e12
    assert figure(found, "later") * 1e12 == pytest.approx(rising, rel=0.002)
    assert figure(flop, "delay_clk_rise_ps") == pytest.approx(rising, rel=0.02)
    assert figure(flop, "delay_clk_fall_ps") == pytest.approx(falling, rel=0.02)
    assert figure(flop, "delay_ps") == pytest.approx(max(rising, falling), rel=0.02)

    # four CLK cycles, in which Q and Q_N each rise twice
    energy = (vdd * -figure(found, "drawn") - 4 * LOAD * vdd**2) / 4 * 1e15
    assert figure(flop, "energy_fj") == pytest.approx(energy, rel=0.05)


def crossings(times, levels, level):
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return found


def toggles(times, levels, start, stop, cycles, vdd):
    """Q crosses VDD/2 once a cycle between start and stop, and between crossings reaches 90% or 10% of VDD."""
    inside = [(time, level) for time, level in zip(times, levels) if start <= time <= stop]
    times, levels = [time for time, _ in inside], [level for _, level in inside]
    found = crossings(times, levels, vdd / 2)
    if len(found) != cycles:
        return False
    for (begin, rising), (end, _) in zip(found, found[1:]):
        between = [level for time, level in zip(times, levels) if begin <= time <= end]
        if (max(between) < 0.9 * vdd) if rising else (min(between) > 0.1 * vdd):
            return False
    return True


def test_crossings_read():
    times, levels = [0, 1, 2, 3, 4], [0, 2, 0, 2, 2]
    assert crossings(times, levels, 1) == [(0.5, True), (1.5, False), (2.5, True)]


@pytest.mark.parametrize("levels, expected", [
    ([0, 3.3, 0, 3.3, 0, 3.3, 0, 3.3, 0], True),
    ([0, 3.3, 0, 3.3, 3.3, 3.3, 0, 3.3, 0], False),
    ([0, 3.3, 0, 2.9, 0, 3.3, 0, 3.3, 0], False),
    ([0, 3.3, 0.4, 3.3, 0, 3.3, 0, 3.3, 0], False),
])
def test_toggles_judged(levels, expected):
    # eight samples a cycle apart hold a square wave; a missed edge, a short rise and a short fall fail
    times = [0.5 + index for index in range(len(levels))]
    assert toggles(times, levels, 0, 9, 8, 3.3) is expected


def test_flop_toggle_edge(flop, tmp_path):
    # D from Q_N, as in the bench, with 8 cycles to settle and 8 judged
    vdd, mhz = TYPICAL.vdd, figure(flop, "toggle_mhz")
    lines, periods = [], {}
    for label, factor in (("under", 0.97), ("over", 1.03)):
        period = 1 / (factor * mhz * 1e6)
        periods[label] = period
        lines += [
            f"vsupply_{label} dd_{label} 0 {vdd}",
            f"vclock_{label} clk_{label} 0 pulse(0 {vdd} {1e-9 + period / 2:.6e} 125p 125p "
            f"{period / 2 - 125e-12:.6e} {period:.6e})",
            f"xff_{label} clk_{label} qn_{label} q_{label} qn_{label} reset dd_{label} 0 hv_dfrbp_1",
            f"cq_{label} q_{label} 0 {LOAD}",
            f"cqn_{label} qn_{label} 0 {LOAD}",
        ]
    stop = 1e-9 + 17 * max(periods.values())
    deck = "\n".join(["flip-flop toggled either side of its rate", f"vreset reset 0 pwl(0 0 0.4n 0 0.525n {vdd})",
                      *lines, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.6e}",
                      "wrdata levels.txt v(q_under) v(q_over)", "quit 0", ".endc", ".end"]) + "\n"
    simulate(deck, ["hv_dfrbp_1"], tmp_path)
    header, *rows = (tmp_path / "levels.txt").read_text().splitlines()
    assert header.split() == ["time", "v(q_under)", "v(q_over)"]
    columns = list(zip(*[[float(word) for word in row.split()] for row in rows]))
    judged = {}
    for number, label in enumerate(("under", "over"), start=1):
        first = 1e-9 + periods[label] / 2
        judged[label] = toggles(columns[0], columns[number], first + 8 * periods[label],
                                first + 16 * periods[label], 8, vdd)
    assert judged == {"under": True, "over": False}


@pytest.mark.parametrize("data", ["0", "dd_t", "q_t"])
def test_flop_that_cannot_toggle_has_no_rate(tmp_path, data):
    # D tied low, tied high, or taken from Q, so that no CLK rise changes Q
    text = edited(bench(FLOP), "x_t clk_t qn_t q_t qn_t reset dd_t 0 hv_dfrbp_1",
                  f"x_t clk_t {data} q_t qn_t reset dd_t 0 hv_dfrbp_1")
    with pytest.raises(spice.SpiceError):
        simulate(text, ["hv_dfrbp_1"], tmp_path)
    assert "toggle_mhz" not in figures((tmp_path / "deck.log").read_text())


@pytest.mark.parametrize("source", ["vd_clk d_clk 0 0", "vd_clk d_clk 0 pulse(0 {vdd} 7n 125p 125p 3.875n 8n)"])
def test_flop_that_misses_its_edges(tmp_path, source):
    # D held low, and D late for the CLK rise at 6 ns, so that Q does not follow it there
    text = bench(FLOP)
    line = next(line for line in text.splitlines() if line.startswith("vd_clk "))
    with pytest.raises(spice.SpiceError):
        simulate(edited(text, line, source), ["hv_dfrbp_1"], tmp_path)
    assert "delay_ps" not in figures((tmp_path / "deck.log").read_text())
