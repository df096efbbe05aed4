"""ct3_first: PMOS preamplifier with diode loads, mirrored latch, two inverters (the signed-off trig block)."""

PORTS = ("VDD", "VSS", "VIN", "VTH", "IBIAS", "OUT")

# name: (drain, gate, source, bulk)
TERMINALS = {
    "MB": ("IBIAS", "IBIAS", "VDD", "VDD"),
    "M5": ("S", "IBIAS", "VDD", "VDD"),
    "M1": ("A", "VIN", "S", "S"),
    "M2": ("B", "VTH", "S", "S"),
    "M3": ("A", "A", "VSS", "VSS"),
    "M4": ("B", "B", "VSS", "VSS"),
    "M8": ("C", "A", "VSS", "VSS"),
    "M9": ("D", "B", "VSS", "VSS"),
    "M10": ("C", "C", "VDD", "VDD"),
    "M11": ("D", "D", "VDD", "VDD"),
    "M12": ("C", "D", "VDD", "VDD"),
    "M13": ("D", "C", "VDD", "VDD"),
    "M14": ("E", "C", "VSS", "VSS"),
    "M15": ("E", "C", "VDD", "VDD"),
    "M16": ("OUT", "E", "VSS", "VSS"),
    "M17": ("OUT", "E", "VDD", "VDD"),
}

# devices that must be equal in model and size
MATCHED = (("M1", "M2"), ("M3", "M4"), ("M8", "M9"), ("M10", "M11"), ("M12", "M13"))

# devices drawn from one finger size, whose finger counts set a ratio
UNITS = ()

# bias keys of the design file
BIAS = ("ibias_ua", "tail_ua", "k", "alpha")

# ratios the design file states, as (numerator, denominator) in W/L
RATIOS = {"alpha": ("M12", "M10"), "k": ("M8", "M3")}

# currents the design file states, mirrored from the reference diode MB
CURRENTS = {"tail_ua": "M5"}

# internal nets that carry a wiring allowance in the design file
WIRED = ()

CHANNEL = {
    "MB": "p", "M5": "p", "M1": "p", "M2": "p", "M10": "p", "M11": "p", "M12": "p", "M13": "p",
    "M15": "p", "M17": "p",
    "M3": "n", "M4": "n", "M8": "n", "M9": "n", "M14": "n", "M16": "n",
}
