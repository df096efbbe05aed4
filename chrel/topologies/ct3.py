"""ct3: PMOS preamplifier with bled diode loads, mirror stage into C, cross-coupled pair between C and E."""

PORTS = ("VDD", "VSS", "VIN", "VTH", "IBIAS", "OUT")

# name: (drain, gate, source, bulk), in netlist order, which the mismatch draws follow
TERMINALS = {
    "MB": ("IBIAS", "IBIAS", "VDD", "VDD"),
    "M5": ("S", "IBIAS", "VDD", "VDD"),
    "M1": ("A", "VIN", "S", "VDD"),
    "M2": ("B", "VTH", "S", "VDD"),
    "M3": ("A", "A", "VSS", "VSS"),
    "M4": ("B", "B", "VSS", "VSS"),
    "M7": ("N", "IBIAS", "VDD", "VDD"),
    "M18": ("N", "N", "VSS", "VSS"),
    "M19": ("A", "N", "VSS", "VSS"),
    "M20": ("B", "N", "VSS", "VSS"),
    "M8": ("C", "A", "VSS", "VSS"),
    "M9": ("D", "B", "VSS", "VSS"),
    "M10": ("D", "D", "VDD", "VDD"),
    "M11": ("C", "D", "VDD", "VDD"),
    "M6": ("H", "IBIAS", "VDD", "VDD"),
    "M12": ("E", "C", "H", "VDD"),
    "M13": ("C", "E", "H", "VDD"),
    "M22": ("VCL", "IBIAS", "VDD", "VDD"),
    "M23": ("VCL", "VCL", "X", "VSS"),
    "M24": ("X", "X", "VSS", "VSS"),
    "M21": ("A", "VCL", "C", "VSS"),  # clamp on C, fed from A so that its current leaves M8's sink
    "M14": ("E", "C", "VSS", "VSS"),
    "M15": ("E", "IBIAS", "VDD", "VDD"),
    "M16": ("F", "E", "VSS", "VSS"),
    "M17": ("F", "E", "VDD", "VDD"),
    "M25": ("G", "F", "VSS", "VSS"),
    "M26": ("G", "F", "VDD", "VDD"),
    "M27": ("OUT", "G", "VSS", "VSS"),
    "M28": ("OUT", "G", "VDD", "VDD"),
    "M30": ("A", "VCL", "C", "VSS"),  # standard-Vt clamp beside M21, off at the trip point
    "M29": ("C", "N", "VSS", "VSS"),  # sink that centres the one-sided hysteresis
}

# devices that must be equal in model and size
MATCHED = (("M1", "M2"), ("M3", "M4", "M9"), ("M19", "M20"), ("M12", "M13"))

# devices drawn from one finger size, whose finger counts set a ratio
UNITS = (("M3", "M8"), ("M10", "M11"))

# bias keys of the design file
BIAS = ("ibias_ua", "tail_ua", "ih_ua", "k", "kp")

# ratios the design file states, as (numerator, denominator) in W/L
RATIOS = {"k": ("M8", "M3"), "kp": ("M11", "M10")}

# currents the design file states, mirrored from the reference diode MB
CURRENTS = {"tail_ua": "M5", "ih_ua": "M6"}

# internal nets that carry a wiring allowance in the design file
WIRED = ("S", "A", "B", "N", "C", "D", "H", "E", "VCL", "X", "F", "G")

# wired nets that swing against each other, whose coupling counts twice (Miller)
COUPLED = (("C", "E"), ("F", "G"))

CHANNEL = {
    "MB": "p", "M5": "p", "M1": "p", "M2": "p", "M7": "p", "M10": "p", "M11": "p", "M6": "p",
    "M12": "p", "M13": "p", "M22": "p", "M15": "p", "M17": "p", "M26": "p", "M28": "p",
    "M3": "n", "M4": "n", "M18": "n", "M19": "n", "M20": "n", "M8": "n", "M9": "n", "M23": "n",
    "M24": "n", "M21": "n", "M14": "n", "M16": "n", "M25": "n", "M27": "n", "M30": "n", "M29": "n",
}
