"""Column plan of a generated cell and the ruby macro that draws it."""

import dataclasses
import itertools
import math

from voles import template

RAILS = ("VDD", "VSS")
EPSILON = 1e-6


class LayoutError(ValueError):
    pass


@dataclasses.dataclass
class Plan:
    name: str
    sites: int
    columns: list      # (gate, x, n width, p width)
    n: list            # per gap: net, None (no contact) or [left, right] at a break
    p: list
    breaks: dict
    trunks: list       # (net, side, first gap, last gap, pin)
    risers: list       # (net, gap, pin track or None)
    pads: list         # (column, track, grow)


def t(*keys):
    return template.get(*keys)


def up(value, step=0.01):
    return round(math.ceil(round(value / step, 6)) * step, 3)


# geometry that the macro's procedures also compute

def reach():
    return t("devices", "n_length") / 2 + t("contact", "to_gate") + t("contact", "size") / 2


def edge():
    return reach() + t("contact", "size") / 2 + t("contact", "activ_enclosure")


def gap_x(xs, gap):
    if gap == 0:
        return xs[0] - reach()
    if gap == len(xs):
        return xs[-1] + reach()
    return (xs[gap - 1] + xs[gap]) / 2


def pad_span(x, track, grow):
    half_via = t("via1", "size") / 2 + t("via1", "enclosure")
    half_contact = t("contact", "size") / 2
    left, right = min(x - half_contact, track - half_via), max(x + half_contact, track + half_via)
    short = max(t("layout", "pad_width") - (right - left), 0)
    share = {"left": short, "right": 0, "both": math.floor(round(short / 0.01, 6)) * 0.005}[grow]
    return left - share, right + short - share


def riser_span(x, track):
    half = t("contact", "size") / 2
    if track is None:
        return x - half, x + half
    half_via = t("via1", "size") / 2 + t("via1", "enclosure")
    return min(x - half, track - half_via), max(x + half, track + half_via)


def tracks_near(x, reach_um):
    pitch, offset = t("tracks", "metal2", "pitch"), t("tracks", "metal2", "offset")
    first = math.ceil((x - reach_um - offset) / pitch - EPSILON)
    last = math.floor((x + reach_um - offset) / pitch + EPSILON)
    return [round(offset + index * pitch, 3) for index in range(first, last + 1)]


# diffusion

def entry_of(gap):
    return gap[0] if len(gap) == 1 else list(gap)


def contacted(trail, network):
    """Nets that need a contact: rails, ports, nets that reach a gate, and nets that show at two places."""
    seen = {}
    for side in ("n", "p"):
        for gap in getattr(trail, side):
            for net in gap:
                seen[net] = seen.get(net, 0) + 1
    gates = {column.gate for column in trail.columns}
    return {net for net, count in seen.items() if net in RAILS or net == network.output or net in gates or count > 1}


def strip_entries(gaps, needed):
    entries = []
    for gap in gaps:
        if len(gap) == 2:
            entries.append(list(gap))
        else:
            entries.append(gap[0] if gap[0] in needed else None)
    return entries


def pitch(left, right, n_entry, p_entry):
    """Least distance between two poly columns, from the strips on either side of the gap."""
    length_n, length_p = t("devices", "n_length"), t("devices", "p_length")
    contact_gap = 2 * t("contact", "to_gate") + t("contact", "size")
    broken = 2 * edge() + t("activ", "space")
    shared = t("poly", "gate_space")
    stepped = t("activ", "extension") + t("poly", "to_activ")
    need = []
    for entry, length, side in ((n_entry, length_n, 2), (p_entry, length_p, 3)):
        if isinstance(entry, list):
            need.append(broken)
        elif entry is not None:
            need.append(length + contact_gap)
        else:
            unequal = abs(left[side] - right[side]) > EPSILON
            need.append(length + (stepped if unequal else shared))
    return up(max(need))


def margin(column):
    """Least distance from the cell's side to the end of its outer diffusion, set by the tap beside it."""
    _, _, width_n, width_p = column
    short_n = t("strips", "n_bottom") + width_n <= t("margins", "n_activ_short_until") + EPSILON
    short_p = t("strips", "p_top") - width_p >= t("margins", "p_activ_short_from") - EPSILON
    n = t("margins", "n_activ_short") if short_n else t("margins", "n_activ")
    p = t("margins", "p_activ_short") if short_p else t("margins", "p_activ")
    return max(n, p)


# wiring

def places(entries, net):
    found = []
    for gap, entry in enumerate(entries):
        if entry == net or (isinstance(entry, list) and net in entry):
            found.append(gap)
    return found


def wiring(name, n, p):
    """Trunks and risers: a net seen at several gaps of a strip runs along that strip's inner edge,
    and a net on both strips crosses the middle once."""
    nets = sorted({entry for entries in (n, p) for item in entries if item is not None
                   for entry in (item if isinstance(item, list) else [item])} - set(RAILS))
    choices = []
    for net in nets:
        on_n, on_p = places(n, net), places(p, net)
        options = []
        for gap in (sorted(set(on_n) | set(on_p)) if on_n and on_p else [None]):
            trunks = []
            for side, found in (("n", on_n), ("p", on_p)):
                spread = sorted(set(found) | ({gap} if gap is not None and found else set()))
                if len(spread) > 1:
                    trunks.append((net, side, spread[0], spread[-1]))
            options.append((trunks, [(net, gap)] if gap is not None else []))
        choices.append(options)
    for combination in itertools.product(*choices):
        trunks = [trunk for option in combination for trunk in option[0]]
        risers = [riser for option in combination for riser in option[1]]
        if legal_wiring(n, p, trunks, risers):
            return trunks, risers
    raise LayoutError(f"{name}: no trunk and riser assignment keeps the nets apart")


def legal_wiring(n, p, trunks, risers):
    strips = {"n": n, "p": p}
    for net, side, first, last in trunks:
        for gap in range(first, last + 1):
            entry = strips[side][gap]
            if isinstance(entry, list) or entry not in (None, net, *RAILS):
                return False
    for (one, side, first, last), (other, side_b, first_b, last_b) in itertools.combinations(trunks, 2):
        if side == side_b and not (last < first_b or last_b < first):
            return False
    if len({gap for _, gap in risers}) < len(risers):
        return False
    for net, gap in risers:
        for side in ("n", "p"):
            entry = strips[side][gap]
            if isinstance(entry, list) or entry not in (None, net, *RAILS):
                return False
    return True


# pins

def pin_choices(name, xs, gates, inputs, risers, trunks, width):
    """Tracks of the input pads and of the output's riser, with every shape in the middle M1.b apart."""
    space, side_margin = t("metal1", "space"), t("margins", "metal1")
    pads = []
    for net in inputs:
        where = [index for index, gate in enumerate(gates) if gate == net]
        if len(where) != 1:
            raise LayoutError(f"{name}: input {net} drives {len(where)} columns; joining fingers is not built yet")
        index = where[0]
        pads.append([(index, track, grow, pad_span(xs[index], track, grow))
                     for track in tracks_near(xs[index], 0.6) for grow in ("both", "left", "right")])
    rising = []
    for net, gap in risers:
        x = gap_x(xs, gap)
        rising.append([(net, gap, track, riser_span(x, track)) for track in tracks_near(x, 0.5)] + [(net, gap, None, riser_span(x, None))])
    best = None
    for chosen_pads in itertools.product(*pads):
        spans = [choice[3] for choice in chosen_pads]
        if not fits(spans, space, side_margin, width):
            continue
        for chosen_risers in itertools.product(*rising):
            every = spans + [choice[3] for choice in chosen_risers]
            if not fits(every, space, side_margin, width):
                continue
            unpinned = sum(choice[2] is None for choice in chosen_risers)
            length = sum(right - left for left, right in every)
            key = (unpinned, round(length, 4), [(choice[1], choice[2]) for choice in chosen_pads])
            if best is None or key < best[0]:
                best = (key, chosen_pads, chosen_risers)
    return best and (best[1], best[2])


def fits(spans, space, side_margin, width):
    ordered = sorted(spans)
    if ordered and (ordered[0][0] < side_margin - EPSILON or ordered[-1][1] > width - side_margin + EPSILON):
        return False
    return all(following[0] - before[1] >= space - EPSILON for before, following in zip(ordered, ordered[1:]))


def trunk_pin_ok(xs, trunk):
    _, _, first, last = trunk
    half = t("contact", "size") / 2
    end = t("via1", "size") / 2 + t("via1", "end")
    return bool(tracks_near((gap_x(xs, first) + gap_x(xs, last)) / 2, (gap_x(xs, last) - gap_x(xs, first)) / 2 + half - end))


# plan

def plan(name, network, trail, sizes):
    gates = [column.gate for column in trail.columns]
    stage_outputs = {stage.output for stage in network.stages[:-1]}
    if stage_outputs & set(gates):
        raise LayoutError(f"{name}: joining an internal net to a gate is not built yet")
    needed = contacted(trail, network)
    n, p = strip_entries(trail.n, needed), strip_entries(trail.p, needed)
    columns = [(column.gate, 0.0, sizes["n", column.key], sizes["p", column.key]) for column in trail.columns]
    pitches = [pitch(columns[index - 1], columns[index], n[index], p[index]) for index in range(1, len(columns))]
    offsets = [0.0] + list(itertools.accumulate(pitches))
    left, right = margin(columns[0]), margin(columns[-1])
    content = offsets[-1] + 2 * edge()
    site = t("site", "width")
    trunks, risers = wiring(name, n, p)
    sites = math.ceil((content + left + right) / site - EPSILON)
    for extra in range(4):
        width = round((sites + extra) * site, 3)
        slack = round(width - content - left - right, 3)
        steps = sorted(range(int(round(slack / 0.01)) + 1), key=lambda step: (abs(step * 0.01 - slack / 2), step))
        for step in steps:
            first = round(left + edge() + step * 0.01, 3)
            xs = [round(first + offset, 3) for offset in offsets]
            found = pin_choices(name, xs, gates, network.inputs, risers, trunks, width)
            if not found:
                continue
            pads, rising = found
            pinned = [(net, gap, track) for net, gap, track, _ in rising]
            trunk_list = [(net, side, first_gap, last_gap, False) for net, side, first_gap, last_gap in trunks]
            if not any(net == network.output and track is not None for net, _, track in pinned):
                usable = [index for index, trunk in enumerate(trunk_list) if trunk[0] == network.output and trunk_pin_ok(xs, trunks[index])]
                if not usable:
                    continue
                net, side, first_gap, last_gap, _ = trunk_list[usable[0]]
                trunk_list[usable[0]] = (net, side, first_gap, last_gap, True)
            return Plan(name, sites + extra, [(gate, x, wn, wp) for (gate, _, wn, wp), x in zip(columns, xs)], n, p,
                        trail.breaks, trunk_list, pinned, [(index, track, grow) for index, track, grow, _ in pads])
    raise LayoutError(f"{name}: no placement of the pins fits within {sites + 3} sites")


# macro

def ruby(value):
    if value is None:
        return "nil"
    if isinstance(value, list):
        return "[" + ", ".join(ruby(item) for item in value) + "]"
    return f'"{value}"'


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if "." in f"{value:.3f}" else str(value)


def macro(cell_plan):
    lines = ["# generated by voles.layout from cells/library.yaml and template/hv_row.yaml; edit those, not this file",
             'require "voles_cell"', "", f'Voles.row("{cell_plan.name}", {cell_plan.sites}) do |cell|',
             "  cell.gate_order " + ", ".join(f'"{gate}"' for gate, *_ in cell_plan.columns),
             f"  cell.breaks n: {cell_plan.breaks['n']}, p: {cell_plan.breaks['p']}", ""]
    lines += [f'  cell.column "{gate}", {number(x)}, n: {number(wn)}, p: {number(wp)}' for gate, x, wn, wp in cell_plan.columns]
    lines += [f"  cell.diffusion :n, {ruby(cell_plan.n)}", f"  cell.diffusion :p, {ruby(cell_plan.p)}", ""]
    lines += [f'  cell.trunk "{net}", :{side}, {first}, {last}' + (", pin: true" if pin else "")
              for net, side, first, last, pin in cell_plan.trunks]
    lines += [f'  cell.riser "{net}", {gap}' + (f", pin: {number(track)}" if track is not None else "")
              for net, gap, track in cell_plan.risers]
    lines += [f"  cell.pad {index}, {number(track)}, grow: :{grow}" for index, track, grow in cell_plan.pads]
    lines.append("end")
    return "\n".join(lines) + "\n"
