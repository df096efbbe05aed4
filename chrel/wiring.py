import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from chrel import fields
from chrel.design import DesignError

FEMTO = 1e15
PLACES = 2  # fF digits the allowance check compares, as printed
AGREEMENT = 0.0001  # netlist total against the sign-off figure, relative
VALUE = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WiringError(DesignError):
    pass


@dataclass(frozen=True)
class Net:
    name: str  # a net, or a coupled pair as C-E
    allowance: float  # fF
    extracted: float  # fF

    @property
    def ratio(self):
        if self.allowance == 0:
            return math.inf if self.extracted else 0.0
        return self.extracted / self.allowance

    @property
    def over(self):
        return _printed(self.extracted) > _printed(self.allowance)


@dataclass(frozen=True)
class Wiring:
    nets: tuple  # in the order of module.WIRED
    total: float  # fF, every capacitor once
    source: str
    pairs: tuple = ()  # in the order of module.COUPLED

    @property
    def worst(self):
        return max(self.nets, key=lambda net: net.ratio)

    @property
    def worst_pair(self):
        return max(self.pairs, key=lambda pair: pair.ratio)

    @property
    def over(self):
        return [item for item in self.nets + self.pairs if item.over]


def _printed(value):
    return float(f"{value:.{PLACES}f}")


def design_nets(design):
    names = list(design.module.PORTS)
    for row in design.module.TERMINALS.values():
        names += row
    return {name.upper(): name for name in names}


def _net(node, nets):
    # Magic names a node after its net, with a suffix after a double underscore.
    return nets.get(node.split("__")[0].upper())


def capacitors(path, nets):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise WiringError(f"{where}: a capacitor needs two nodes and a value, not {line.strip()!r}")
        name, first, second, value = words
        if not VALUE.fullmatch(value) or not 0 < float(value) < math.inf:
            raise WiringError(f"{where}: {name} has {value!r}, not a positive value in farads")
        ends = []
        for node in (first, second):
            net = _net(node, nets)
            if net is None:
                raise WiringError(f"{where}: node {node} of {name} names no net of the design")
            ends.append(net)
        found.append((tuple(ends), float(value) * FEMTO))
    if not found:
        raise WiringError(f"{path}: no capacitor")
    return found


def measure(design, path):
    found = capacitors(path, design_nets(design))

    # a coupling capacitor loads both of its nets
    loads = {}
    for ends, value in found:
        for net in set(ends):
            loads[net] = loads.get(net, 0.0) + value

    missing = [net for net in design.module.WIRED if net not in loads]
    if missing:
        raise WiringError(f"{path}: no capacitor on wired net {', '.join(missing)}")
    nets = tuple(Net(net, design.wiring[net], loads[net]) for net in design.module.WIRED)
    return Wiring(nets, sum(value for _, value in found), str(path), _pairs(design, found))


def _pairs(design, found):
    pairs = []
    for pair in design.module.COUPLED:
        name = "-".join(pair)
        if pair not in design.coupling:
            raise WiringError(f"{design.source}: no coupling allowance for {name}")
        between = sum(value for ends, value in found if set(ends) == set(pair))
        pairs.append(Net(name, design.coupling[pair], between))
    return tuple(pairs)


def signoff_total(path, name):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such report")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise WiringError(f"{path}: not valid JSON: {problem}") from None
    key = f"{name}.wiring_fF"
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict) or key not in figures:
        raise WiringError(f"{path}: no figure {key}")
    return fields.number(WiringError, str(path), key, figures[key], positive=True)


def cross_check(wiring, path, name):
    figure = signoff_total(path, name)
    apart = abs(wiring.total / figure - 1)
    if apart > AGREEMENT:
        raise WiringError(
            f"{wiring.source}: {wiring.total:.3f} fF of wiring, but {path} gives {name}.wiring_fF = "
            f"{figure:.3f} fF, {apart:.2%} apart (more than {AGREEMENT:.2%})"
        )
    return figure


def _ratio(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def table(wiring):
    width = max(len("net"), *(len(net.name) for net in wiring.nets))
    lines = [f"{'net':<{width}}  {'allowance_fF':>12}  {'extracted_fF':>12}  {'ratio':>6}"]
    for net in wiring.nets:
        lines.append(
            f"{net.name:<{width}}  {net.allowance:>12.{PLACES}f}  {net.extracted:>12.{PLACES}f}  {_ratio(net.ratio):>6}"
        )
    worst = wiring.worst
    lines.append(f"wiring_worst = {worst.name} {_ratio(worst.ratio)}")
    lines.append(f"wiring_total_ff = {wiring.total:.3f}")
    return lines


def coupling_table(wiring):
    if not wiring.pairs:
        return []
    width = max(len("pair"), *(len(pair.name) for pair in wiring.pairs))
    lines = [f"{'pair':<{width}}  {'allowance_fF':>12}  {'extracted_fF':>12}  {'ratio':>6}"]
    for pair in wiring.pairs:
        lines.append(
            f"{pair.name:<{width}}  {pair.allowance:>12.{PLACES}f}  {pair.extracted:>12.{PLACES}f}  "
            f"{_ratio(pair.ratio):>6}"
        )
    worst = wiring.worst_pair
    lines.append(f"coupling_worst = {worst.name} {_ratio(worst.ratio)}")
    return lines


def excess(wiring):
    lines = [
        f"{net.name} has {net.extracted:.{PLACES}f} fF of wiring, over its {net.allowance:.{PLACES}f} fF allowance"
        for net in wiring.nets if net.over
    ]
    lines += [
        f"{pair.name} has {pair.extracted:.{PLACES}f} fF of coupling between its nets, over its "
        f"{pair.allowance:.{PLACES}f} fF allowance"
        for pair in wiring.pairs if pair.over
    ]
    return lines
