"""Series-parallel transistor networks of a cell, in the one-stage and the inverter-output form."""

import dataclasses
import itertools

from voles import expression


@dataclasses.dataclass(frozen=True)
class Leaf:
    gate: str
    key: int


@dataclasses.dataclass(frozen=True)
class Series:
    children: tuple  # from the output node towards the rail


@dataclasses.dataclass(frozen=True)
class Parallel:
    children: tuple


@dataclasses.dataclass
class Stage:
    output: str
    pulldown: object
    pullup: object
    role: str
    drive: float = 1.0


@dataclasses.dataclass
class Network:
    form: str
    stages: list
    inputs: list
    output: str

    @property
    def transistors(self):
        return sum(2 * len(leaves(stage.pulldown)) for stage in self.stages)


class NetworkError(ValueError):
    pass


def leaves(tree):
    if isinstance(tree, Leaf):
        return [tree]
    return [leaf for child in tree.children for leaf in leaves(child)]


def label(tree):
    """A name of the tree that does not depend on the order of its children."""
    if isinstance(tree, Leaf):
        return tree.gate
    inner = sorted(label(child) for child in tree.children)
    joined = ("&" if isinstance(tree, Series) else "|").join(inner)
    return f"({joined})" if len(inner) > 1 else joined


def dual(tree):
    if isinstance(tree, Leaf):
        return tree
    kind = Parallel if isinstance(tree, Series) else Series
    return kind(tuple(dual(child) for child in tree.children))


def canonical(tree):
    """Parallel children sorted by label; series order is kept, since it is a design choice."""
    if isinstance(tree, Leaf):
        return tree
    children = tuple(canonical(child) for child in tree.children)
    if isinstance(tree, Parallel):
        children = tuple(sorted(children, key=label))
    return type(tree)(children)


def complement(name):
    return f"{name}_n"


# expression to tree

def tree_of(node, keys):
    if isinstance(node, expression.Var):
        return Leaf(node.name, next(keys))
    if isinstance(node, expression.Not) and isinstance(node.arg, expression.Var):
        return Leaf(complement(node.arg.name), next(keys))
    if isinstance(node, (expression.And, expression.Or)):
        kind = Series if isinstance(node, expression.And) else Parallel
        children = []
        for part in node.args:
            child = tree_of(part, keys)
            children += child.children if isinstance(child, kind) else [child]
        return kind(tuple(children)) if len(children) > 1 else children[0]
    raise NetworkError(f"{expression.text(node)} is not in negation normal form")


def inverter(net, output, keys, role, drive=1.0):
    leaf = Leaf(net, next(keys))
    return Stage(output, leaf, leaf, role, drive)


def stage_of(function, output, keys, role, drive=1.0):
    pulldown = canonical(tree_of(function, keys))
    return Stage(output, pulldown, canonical(dual(pulldown)), role, drive)


def complemented(function):
    return sorted({leaf.arg.name for leaf in expression.literals(function) if isinstance(leaf, expression.Not)})


def input_inverters(names, keys):
    return [inverter(name, complement(name), keys, "input inverter") for name in names]


def one_stage(function, inputs, output, drive=1.0):
    """F = !G with G = !F as the pull-down, and inverters on complemented inputs."""
    keys = itertools.count()
    pulldown = expression.negate(function)
    stages = input_inverters(complemented(pulldown), keys)
    stages.append(stage_of(pulldown, output, keys, "main", drive))
    return Network("one-stage", stages, list(inputs), output)


def inverter_output(function, inputs, output, drive=1.0):
    """A stage for !F with F as the pull-down, and an output inverter."""
    keys = itertools.count()
    pulldown = expression.nnf(function)
    inner = complement(output)
    stages = input_inverters(complemented(pulldown), keys)
    stages.append(stage_of(pulldown, inner, keys, "main"))
    stages.append(inverter(inner, output, keys, "output inverter", drive))
    return Network("inverter-output", stages, list(inputs), output)


def synthesise(function, inputs, output, drive=1.0):
    """Both forms; the one with fewer transistors, and the one-stage form on a tie."""
    forms = [one_stage(function, inputs, output, drive), inverter_output(function, inputs, output, drive)]
    used = set(inputs) | {output}
    for form in forms:
        clash = {stage.output for stage in form.stages[:-1]} & used
        if clash:
            raise NetworkError(f"internal net {', '.join(sorted(clash))} has the name of a port")
    return min(forms, key=lambda form: (form.transistors, form.form != "one-stage"))


def series_chains(tree):
    """Every series node of a tree, outermost first."""
    if isinstance(tree, Leaf):
        return []
    own = [tree] if isinstance(tree, Series) else []
    return own + [chain for child in tree.children for chain in series_chains(child)]


def chain_order(chain):
    return [label(child) for child in chain.children]


def ordered(tree, orders):
    """The tree with each series chain in its recorded order (labels from the output towards the rail)."""
    if isinstance(tree, Leaf):
        return tree
    children = [ordered(child, orders) for child in tree.children]
    if isinstance(tree, Series):
        names = sorted(label(child) for child in children)
        matches = [order for order in orders if sorted(order) == names]
        if not matches:
            raise NetworkError(f"no stack order is recorded for the chain {label(tree)}")
        by_label = {}
        for child in children:
            by_label.setdefault(label(child), []).append(child)
        children = [by_label[name].pop(0) for name in matches[0]]
    return type(tree)(tuple(children))


def with_orders(network, orders):
    """orders: {"n": [[label, ...], ...], "p": [...]}, per stage role "main" unless stated."""
    stages = [dataclasses.replace(stage, pulldown=ordered(stage.pulldown, orders.get("n", [])),
                                  pullup=ordered(stage.pullup, orders.get("p", [])))
              for stage in network.stages]
    return dataclasses.replace(network, stages=stages)


def orders_of(network):
    found = {"n": [], "p": []}
    for stage in network.stages:
        found["n"] += [chain_order(chain) for chain in series_chains(stage.pulldown)]
        found["p"] += [chain_order(chain) for chain in series_chains(stage.pullup)]
    return found


def all_orders(network):
    """Every combination of series orders of the network, as with_orders() takes them."""
    chains = [("n", chain) for stage in network.stages for chain in series_chains(stage.pulldown)]
    chains += [("p", chain) for stage in network.stages for chain in series_chains(stage.pullup)]
    choices = [itertools.permutations(chain_order(chain)) for _, chain in chains]
    for combination in itertools.product(*choices):
        orders = {"n": [], "p": []}
        for (side, _), order in zip(chains, combination):
            orders[side].append(list(order))
        yield orders


def shape(tree):
    """The tree's structure with its devices, whatever the order of any node's children."""
    if isinstance(tree, Leaf):
        return ("device", tree.key, tree.gate)
    return (type(tree).__name__, tuple(sorted(shape(child) for child in tree.children)))


def is_dual(pulldown, pullup):
    return shape(dual(pulldown)) == shape(pullup)
