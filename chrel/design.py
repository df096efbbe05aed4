"""Design files: the sizing of one block, as chrel size writes it."""

from dataclasses import dataclass, field

from chrel import fields
from chrel.topologies import ct3

TOPOLOGIES = {"ct3": ct3}

# smallest drawn length and finger width of each device the kit models
MODELS = {
    "nfet_01v8": {"channel": "n", "l_min": 0.15},
    "nfet_01v8_lvt": {"channel": "n", "l_min": 0.15},
    "pfet_01v8": {"channel": "p", "l_min": 0.15},
    "pfet_01v8_lvt": {"channel": "p", "l_min": 0.35},
}
W_MIN = 0.42
GRID = 0.005
RATIO_TOLERANCE = 0.01
TOP_KEYS = ("name", "topology", "bias", "device", "wiring")
OPTIONAL_KEYS = ("coupling",)
DEVICE_KEYS = ("model", "w", "l", "nf")
REFERENCE = "MB"  # diode the bias currents are mirrored from


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float  # finger width, um
    l: float
    nf: int

    @property
    def channel(self):
        return MODELS[self.model]["channel"]

    @property
    def total_w(self):
        return self.w * self.nf

    @property
    def gate_area(self):
        return self.total_w * self.l

    @property
    def aspect(self):
        return self.total_w / self.l


@dataclass(frozen=True)
class Design:
    name: str
    topology: str
    bias: dict
    devices: dict
    source: str
    wiring: dict = field(default_factory=dict)  # net: fF
    coupling: dict = field(default_factory=dict)  # (net, net) in the order of module.COUPLED: fF

    @property
    def module(self):
        return TOPOLOGIES[self.topology]


def _number(where, key, value):
    return fields.number(DesignError, where, key, value, positive=True)


def _on_grid(where, key, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{where}: {key} = {value} is off the {GRID} um grid")


def _device(source, name, table, channel):
    where = f"{source}: device {name}"
    fields.table(DesignError, where, table, DEVICE_KEYS, DEVICE_KEYS)
    model = table["model"]
    if model not in MODELS:
        raise DesignError(f"{where}: unknown model {model!r}")
    if MODELS[model]["channel"] != channel:
        raise DesignError(f"{where}: {model} has the wrong channel type for this position")
    w = _number(where, "w", table["w"])
    l = _number(where, "l", table["l"])
    nf = table["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where}: nf must be a whole number of 1 or more, not {nf!r}")
    if w < W_MIN:
        raise DesignError(f"{where}: finger width {w} um is below {W_MIN} um")
    if l < MODELS[model]["l_min"]:
        raise DesignError(f"{where}: length {l} um is below {MODELS[model]['l_min']} um for {model}")
    _on_grid(where, "w", w)
    _on_grid(where, "l", l)
    return Device(name, model, w, l, nf)


def _check_ratio(source, label, stated, num, den):
    ratio = num.aspect / den.aspect
    if abs(stated / ratio - 1) > RATIO_TOLERANCE:
        raise DesignError(
            f"{source}: {label} = {stated} but the sizes of {num.name} and {den.name} give {ratio:.4g}"
        )


def _check_current(source, label, stated, ibias, device, reference):
    current = ibias * device.aspect / reference.aspect
    if abs(stated / current - 1) > RATIO_TOLERANCE:
        raise DesignError(
            f"{source}: {label} = {stated} but ibias_ua and the sizes of {device.name} and "
            f"{reference.name} give {current:.4g}"
        )


def _same_names(given, expected, missing_text, unknown_text):
    missing = [name for name in expected if name not in given]
    if missing:
        raise DesignError(missing_text.format(missing[0]))
    unknown = [name for name in given if name not in expected]
    if unknown:
        raise DesignError(unknown_text.format(unknown[0]))


def _alike(source, devices, group, keys, rule):
    if len({tuple(getattr(devices[member], key) for key in keys) for member in group}) > 1:
        names = ", ".join(group[:-1]) + f" and {group[-1]}"
        raise DesignError(f"{source}: {names} {rule}")


def _wiring(source, table, module, topology):
    where = f"{source}: wiring"
    if not isinstance(table, dict):
        raise DesignError(f"{where}: must be a table of nets")
    _same_names(table, module.WIRED, f"{where}: missing net {{}}", f"{where}: {{}} is not a wired net of {topology}")
    wiring = {}
    for net in module.WIRED:
        value = fields.number(DesignError, where, net, table[net])
        if value < 0:
            raise DesignError(f"{where}: {net} must be 0 fF or more, not {value:g}")
        wiring[net] = value
    return wiring


def _coupling(source, table, module, topology):
    where = f"{source}: coupling"
    if not isinstance(table, dict):
        raise DesignError(f"{where}: must be a table of net pairs such as \"C-E\"")
    pairs = {frozenset(pair): pair for pair in module.COUPLED}
    given = {}
    for key, value in table.items():
        nets = key.split("-")
        if len(nets) != 2 or not all(nets):
            raise DesignError(f"{where}: {key!r} must name two nets as \"C-E\"")
        for net in nets:
            if net not in module.WIRED:
                raise DesignError(f"{where}: {key} names {net}, which is not a wired net of {topology}")
        pair = pairs.get(frozenset(nets))
        if pair is None:
            raise DesignError(f"{where}: {key} is not a coupled pair of {topology}")
        if pair in given:
            raise DesignError(f"{where}: {key} gives the pair {'-'.join(pair)} a second time")
        value = fields.number(DesignError, where, key, value)
        if value < 0:
            raise DesignError(f"{where}: {key} must be 0 fF or more, not {value:g}")
        given[pair] = value

    missing = [pair for pair in module.COUPLED if pair not in given]
    if missing:
        raise DesignError(f"{where}: missing pair {'-'.join(missing[0])}")
    return {pair: given[pair] for pair in module.COUPLED}


def parse(data, source="design"):
    fields.table(DesignError, source, data, TOP_KEYS, TOP_KEYS + OPTIONAL_KEYS)
    name = data["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise DesignError(f"{source}: name must be an identifier, not {name!r}")
    topology = data["topology"]
    if topology not in TOPOLOGIES:
        raise DesignError(f"{source}: unknown topology {topology!r}")
    module = TOPOLOGIES[topology]
    wiring = _wiring(source, data["wiring"], module, topology)

    # an absent table is reported as its first missing pair
    coupling = _coupling(source, data.get("coupling", {}), module, topology)

    bias_table = data["bias"]
    fields.table(DesignError, f"{source}: bias", bias_table, module.BIAS, module.BIAS)
    bias = {key: _number(f"{source}: bias", key, bias_table[key]) for key in module.BIAS}

    tables = data["device"]
    if not isinstance(tables, dict):
        raise DesignError(f"{source}: device must be a table of devices")
    _same_names(
        tables, module.TERMINALS, f"{source}: missing device {{}}", f"{source}: device {{}} is not part of {topology}"
    )
    devices = {
        name: _device(source, name, tables[name], module.CHANNEL[name]) for name in module.TERMINALS
    }

    for group in module.MATCHED:
        _alike(source, devices, group, ("model", "w", "l", "nf"), "must be equal")
    for group in module.UNITS:
        _alike(source, devices, group, ("model", "w", "l"), "must share model, finger width and length")
    for label, (num, den) in module.RATIOS.items():
        _check_ratio(source, label, bias[label], devices[num], devices[den])
    for label, mirror in module.CURRENTS.items():
        _check_current(source, label, bias[label], bias["ibias_ua"], devices[mirror], devices[REFERENCE])
    return Design(name, topology, bias, devices, source, wiring, coupling)


def load(path):
    return parse(fields.read(DesignError, path, "design file"), str(path))
