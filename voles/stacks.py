"""Order of the series stacks of a cell, read from its CDL netlist alone."""

import dataclasses

RAILS = {"n": "VSS", "p": "VDD"}


@dataclasses.dataclass(frozen=True)
class Series:
    children: tuple  # from the driven net towards the rail


@dataclasses.dataclass(frozen=True)
class Parallel:
    children: tuple


def label(tree):
    """The gate net of a device; (X|Y) or (X&Y) of a group, its members sorted."""
    if isinstance(tree, (Series, Parallel)):
        joined = ("&" if isinstance(tree, Series) else "|").join(sorted(label(child) for child in tree.children))
        return f"({joined})"
    return tree.gate


def _names(devices):
    return ", ".join(device.name for device in devices)


def _reach(devices, start, blocked=None):
    """The nets reached from start through the devices, never through blocked."""
    seen, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for device in devices:
            if net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other not in seen and other != blocked:
                seen.add(other)
                todo.append(other)
    return seen


def _groups(devices, terminals):
    """The devices split into groups that meet only at the terminals."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in devices:
        if device.drain not in terminals and device.source not in terminals:
            parent[root(device.drain)] = root(device.source)

    groups = {}
    for device in devices:
        inner = [end for end in (device.drain, device.source) if end not in terminals]
        key = root(inner[0]) if inner else device.name
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def _tree(devices, top, bottom, cell):
    if len(devices) == 1:
        device = devices[0]
        if {device.drain, device.source} != {top, bottom}:
            raise ValueError(f"{cell}: {device.name} does not join {top} to {bottom}")
        return device

    # parallel
    groups = _groups(devices, {top, bottom})
    if len(groups) > 1:
        children = [_tree(group, top, bottom, cell) for group in groups]
        return Parallel(tuple(sorted(children, key=label)))

    # series
    if bottom not in _reach(devices, top):
        raise ValueError(f"{cell}: {_names(devices)} do not join {top} to {bottom}")
    inner = {end for device in devices for end in (device.drain, device.source)} - {top, bottom}
    sides = {net: _reach(devices, top, net) for net in sorted(inner)}
    cuts = [net for net, side in sides.items() if bottom not in side]
    if not cuts:
        raise ValueError(f"{cell}: {_names(devices)} between {top} and {bottom} are not series-parallel")

    # the cuts lie in a row along every path, so the one nearest top has the smallest upper side
    cut = min(cuts, key=lambda net: len(sides[net]))
    upper = [device for device in devices if device.drain in sides[cut] or device.source in sides[cut]]
    lower = [device for device in devices if device not in upper]
    children = []
    for part in (_tree(upper, top, cut, cell), _tree(lower, cut, bottom, cell)):
        children += part.children if isinstance(part, Series) else [part]
    return Series(tuple(children))


def _stage(netlist, net, kind, stops):
    """The devices of one kind that reach net through internal nets."""
    rail = RAILS[kind]
    devices = [device for device in netlist.devices if device.kind == kind]
    found, seen, todo = [], {net}, [net]
    while todo:
        here = todo.pop()
        for device in devices:
            if device in found or here not in (device.drain, device.source):
                continue
            found.append(device)
            for end in (device.drain, device.source):
                if end in seen or end == rail:
                    continue
                if end in stops:
                    raise ValueError(f"{netlist.name}: {device.name} joins {net} to {end}")
                seen.add(end)
                todo.append(end)
    return [device for device in devices if device in found]


def _leaves(tree):
    if tree is None:
        return []
    if isinstance(tree, (Series, Parallel)):
        return [device for child in tree.children for device in _leaves(child)]
    return [tree]


def networks(netlist):
    """{net: {"n": pull-down, "p": pull-up}} for each output port, then each internal net that drives a gate.

    A tree is a device, a Series or a Parallel, or None where the net has no device of that kind.
    """
    outputs = netlist.pins("O")
    gates = [device.gate for device in netlist.devices]
    inner = [net for net in dict.fromkeys(gates) if net not in netlist.ports and net not in RAILS.values()]
    stops = set(netlist.ports) | set(RAILS.values()) | set(inner)

    found = {}
    for net in outputs + inner:
        found[net] = {}
        for kind, rail in RAILS.items():
            devices = _stage(netlist, net, kind, stops)
            found[net][kind] = _tree(devices, net, rail, netlist.name) if devices else None

    # every device belongs to one stage
    used = {device.name for sides in found.values() for tree in sides.values() for device in _leaves(tree)}
    stray = [device for device in netlist.devices if device.name not in used]
    if stray:
        raise ValueError(f"{netlist.name}: no path from a driven net to its rail runs through {_names(stray)}")
    return found


def chains(tree):
    """Each series node as its children's labels from the output towards the rail, outermost first."""
    if not isinstance(tree, (Series, Parallel)):
        return []
    own = [[label(child) for child in tree.children]] if isinstance(tree, Series) else []
    return own + [chain for child in tree.children for chain in chains(child)]


def _show(chain):
    return f"[{', '.join(chain)}]"


def faults(netlist, recorded):
    """Where the chains of the netlist and the recorded stack orders ({"n": [...], "p": [...]}) disagree."""
    cell, trees = netlist.name, networks(netlist)
    messages = []
    for kind in RAILS:
        found = [(net, chain) for net, sides in trees.items() for chain in chains(sides[kind])]
        orders = [[str(name) for name in order] for order in (recorded or {}).get(kind) or []]

        # the generator takes the first order recorded for a set of children
        first = {}
        for order in orders:
            first.setdefault(tuple(sorted(order)), order)

        for net, chain in found:
            order = first.get(tuple(sorted(chain)))
            if order is None:
                messages.append(f"{cell}: {kind} chain {_show(chain)} at {net} has no recorded order")
            elif order != chain:
                messages.append(f"{cell}: {kind} chain at {net} is {_show(chain)} from the output, recorded {_show(order)}")

        present = {tuple(sorted(chain)) for _, chain in found}
        for order in orders:
            children = tuple(sorted(order))
            if children not in present:
                messages.append(f"{cell}: recorded {kind} chain {_show(order)} is not in the netlist")
            elif order != first[children]:
                messages.append(f"{cell}: recorded {kind} chain {_show(order)} repeats {_show(first[children])} in another order")
    return messages
