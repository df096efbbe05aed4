from chrel.design import Device

PORTS = ("VDD", "VSS", "VIN", "VTH", "IBIAS", "OUT")
P, PL, N, NL = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

# CANDIDATE HM: MIRROR GAIN STAGE, HYSTERESIS CURRENT STEERED INTO A OR B
HM = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 16, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 5, 1, 8, ("A", "VIN", "S", "S")),
    "M2": (PL, 5, 1, 8, ("B", "VTH", "S", "S")),
    "M3": (NL, 4, 1, 2, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 4, 1, 2, ("B", "B", "VSS", "VSS")),
    "M8": (NL, 4, 1, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 4, 1, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 2, 2, 1, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 2, 2, 1, ("C", "D", "VDD", "VDD")),
    "M6": (PL, 1.6, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("A", "OUT", "H", "VDD")),
    "M13": (P, 0.42, 0.15, 1, ("B", "E", "H", "VDD")),
    "M14": (N, 1, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (P, 0.42, 0.15, 1, ("E", "C", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 2, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

# CANDIDATE HT: CT3 WITH THE CROSS-COUPLED PAIR ON A TAIL OF ITS OWN
HT = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 16, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 5, 1, 8, ("A", "VIN", "S", "S")),
    "M2": (PL, 5, 1, 8, ("B", "VTH", "S", "S")),
    "M3": (NL, 4, 1, 2, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 4, 1, 2, ("B", "B", "VSS", "VSS")),
    "M8": (NL, 4, 1, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 4, 1, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 0.42, 2, 1, ("C", "C", "VDD", "VDD")),
    "M11": (PL, 0.42, 2, 1, ("D", "D", "VDD", "VDD")),
    "M7": (PL, 4, 1, 2, ("T", "IBIAS", "VDD", "VDD")),
    "M12": (PL, 4, 0.5, 1, ("C", "D", "T", "VDD")),
    "M13": (PL, 4, 0.5, 1, ("D", "C", "T", "VDD")),
    "M14": (N, 1, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (P, 0.42, 0.15, 1, ("E", "C", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 2, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

# CANDIDATE HB: AS HM, WITH PART OF EACH BRANCH BLED BY A CURRENT SOURCE BESIDE THE DIODE
HB = dict(HM)
HB.update({
    "M3": (NL, 2, 1, 2, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 2, 1, 2, ("B", "B", "VSS", "VSS")),
    "M8": (NL, 4, 1, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 4, 1, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 4, 1, 1, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 4, 1, 1, ("C", "D", "VDD", "VDD")),
    "M7": (PL, 4, 1, 2, ("N", "IBIAS", "VDD", "VDD")),
    "M18": (NL, 1, 4, 1, ("N", "N", "VSS", "VSS")),
    "M19": (NL, 2, 4, 1, ("A", "N", "VSS", "VSS")),
    "M20": (NL, 2, 4, 1, ("B", "N", "VSS", "VSS")),
    "M6": (PL, 1.0, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M14": (NL, 1, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (P, 0.42, 1, 1, ("E", "C", "VDD", "VDD")),
})

# CANDIDATE HC: AS HB, WITH THE HYSTERESIS CURRENT STEERED INTO C OR D
HC = dict(HB)
HC.update({
    "M5": (PL, 4, 1, 18, ("S", "IBIAS", "VDD", "VDD")),
    "M6": (PL, 3.6, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("D", "OUT", "H", "VDD")),
    "M13": (P, 0.42, 0.15, 1, ("C", "E", "H", "VDD")),
})

# CANDIDATE HR: C TIED TO D THROUGH A TRIODE DEVICE, READ BY A PMOS MATCHED TO THE D DIODE
HR = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 16, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 5, 1, 8, ("A", "VIN", "S", "S")),
    "M2": (PL, 5, 1, 8, ("B", "VTH", "S", "S")),
    "M3": (NL, 3.08, 0.7, 1, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 3.08, 0.7, 1, ("B", "B", "VSS", "VSS")),
    "M7": (PL, 4, 1, 2, ("N", "IBIAS", "VDD", "VDD")),
    "M18": (NL, 1, 4, 1, ("N", "N", "VSS", "VSS")),
    "M19": (NL, 1.8, 4, 1, ("A", "N", "VSS", "VSS")),
    "M20": (NL, 1.8, 4, 1, ("B", "N", "VSS", "VSS")),
    "M8": (NL, 3.08, 0.7, 2, ("C", "B", "VSS", "VSS")),
    "M9": (NL, 3.08, 0.7, 2, ("D", "A", "VSS", "VSS")),
    "M10": (PL, 2.2, 1, 2, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 2.2, 1, 2, ("C", "D", "VDD", "VDD")),
    "M21": (NL, 0.42, 3.5, 1, ("D", "VDD", "C", "VSS")),
    "M6": (PL, 1.78, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("C", "OUT", "H", "VDD")),
    "M13": (P, 0.42, 0.15, 1, ("D", "E", "H", "VDD")),
    "M22": (PL, 0.5, 1, 1, ("F", "C", "VDD", "VDD")),
    "M23": (NL, 0.5, 4, 1, ("F", "N", "VSS", "VSS")),
    "M14": (N, 1, 0.15, 1, ("E", "F", "VSS", "VSS")),
    "M15": (P, 0.42, 0.15, 1, ("E", "F", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 2, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

# FINAL SIZINGS OF THE NOTE
HM_FINAL = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 18, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 5, 1, 8, ("A", "VIN", "S", "S")),
    "M2": (PL, 5, 1, 8, ("B", "VTH", "S", "S")),
    "M3": (NL, 4, 1, 2, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 4, 1, 2, ("B", "B", "VSS", "VSS")),
    "M8": (NL, 4, 1, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 4, 1, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 4, 1, 1, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 4, 1, 1, ("C", "D", "VDD", "VDD")),
    "M6": (PL, 1, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("A", "OUT", "H", "VDD")),
    "M13": (P, 0.42, 0.15, 1, ("B", "E", "H", "VDD")),
    "M14": (NL, 1, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (P, 0.42, 1, 1, ("E", "C", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 2, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

HT_FINAL = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 16, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 5, 1, 8, ("A", "VIN", "S", "S")),
    "M2": (PL, 5, 1, 8, ("B", "VTH", "S", "S")),
    "M3": (NL, 4, 1, 2, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 4, 1, 2, ("B", "B", "VSS", "VSS")),
    "M8": (NL, 4, 1, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 4, 1, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 1, 0.5, 1, ("C", "C", "VDD", "VDD")),
    "M11": (PL, 1, 0.5, 1, ("D", "D", "VDD", "VDD")),
    "M7": (PL, 4, 1, 12, ("T", "IBIAS", "VDD", "VDD")),
    "M12": (PL, 2, 0.5, 1, ("C", "D", "T", "VDD")),
    "M13": (PL, 2, 0.5, 1, ("D", "C", "T", "VDD")),
    "M14": (N, 1, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (P, 0.42, 0.15, 1, ("E", "C", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 2, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

HC_FINAL = {
    "MB": (PL, 4, 1, 2, ("IBIAS", "IBIAS", "VDD", "VDD")),
    "M5": (PL, 4, 1, 17, ("S", "IBIAS", "VDD", "VDD")),
    "M1": (PL, 10, 0.5, 8, ("A", "VIN", "S", "VDD")),  # bulk on VDD, not on S
    "M2": (PL, 10, 0.5, 8, ("B", "VTH", "S", "VDD")),
    "M3": (NL, 3.74, 0.85, 1, ("A", "A", "VSS", "VSS")),
    "M4": (NL, 3.74, 0.85, 1, ("B", "B", "VSS", "VSS")),
    "M7": (PL, 4, 1, 1, ("N", "IBIAS", "VDD", "VDD")),
    "M18": (NL, 0.5, 4, 1, ("N", "N", "VSS", "VSS")),
    "M19": (NL, 1.8, 4, 1, ("A", "N", "VSS", "VSS")),
    "M20": (NL, 1.8, 4, 1, ("B", "N", "VSS", "VSS")),
    "M8": (NL, 3.74, 0.85, 2, ("C", "A", "VSS", "VSS")),
    "M9": (NL, 3.74, 0.85, 2, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 2.2, 1, 2, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 2.2, 1, 2, ("C", "D", "VDD", "VDD")),
    "M6": (PL, 2.5, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("D", "OUT", "H", "VDD")),
    "M13": (P, 0.42, 0.15, 1, ("C", "E", "H", "VDD")),
    "M22": (PL, 1, 1, 1, ("VCL", "IBIAS", "VDD", "VDD")),
    "M23": (NL, 1, 0.15, 1, ("VCL", "VCL", "X", "VSS")),
    "M24": (NL, 1, 0.15, 1, ("X", "X", "VSS", "VSS")),
    "M21": (NL, 0.42, 1, 1, ("VDD", "VCL", "C", "VSS")),
    "M14": (NL, 2, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (PL, 4, 1, 1, ("E", "IBIAS", "VDD", "VDD")),
    "M16": (N, 1, 0.15, 1, ("OUT", "E", "VSS", "VSS")),
    "M17": (P, 3, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
}

# hc-final with the D branch at ratio 1, a short PMOS mirror of ratio 2 and keepers on A and B
HC2 = dict(HC_FINAL)
HC2.update({
    "M9": (NL, 3.74, 0.85, 1, ("D", "B", "VSS", "VSS")),
    "M10": (PL, 1.1, 0.5, 1, ("D", "D", "VDD", "VDD")),
    "M11": (PL, 1.1, 0.5, 2, ("C", "D", "VDD", "VDD")),
    "M6": (PL, 1.3, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M21": (NL, 1.2, 1, 1, ("VDD", "VCL", "C", "VSS")),
    "M17": (P, 4, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
    "M25": (NL, 0.42, 2, 1, ("VDD", "VCL", "A", "VSS")),  # keepers, appended so that the draws of the others stay
    "M26": (NL, 0.42, 2, 1, ("VDD", "VCL", "B", "VSS")),
})

# ct3 as it went to review: hc-final with M12 re-wired as the cross-coupled partner of M13 on the tail H
CT3_G2 = dict(HC_FINAL)
CT3_G2.update({
    "M6": (PL, 7.5, 1, 1, ("H", "IBIAS", "VDD", "VDD")),
    "M12": (P, 0.42, 0.15, 1, ("E", "C", "H", "VDD")),
    "M21": (NL, 1.2, 1, 1, ("VDD", "VCL", "C", "VSS")),
    "M14": (NL, 3, 0.15, 1, ("E", "C", "VSS", "VSS")),
    "M15": (PL, 2, 1, 1, ("E", "IBIAS", "VDD", "VDD")),
    "M17": (P, 5, 0.15, 1, ("OUT", "E", "VDD", "VDD")),
})

CANDIDATES = {
    "hm": HM, "ht": HT, "hb": HB, "hc": HC, "hr": HR,
    "hm-final": HM_FINAL, "ht-final": HT_FINAL, "hc-final": HC_FINAL, "hc2": HC2, "ct3-g2": CT3_G2,
}

# diffusion length beside a gate, as in chrel.netlist
DIFFUSION = 0.29


def devices(table):
    return {name: Device(name, model, w, l, nf) for name, (model, w, l, nf, _) in table.items()}


def _fmt(value):
    return f"{value:.6g}"


def subckt(name, table):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, (model, w, l, nf, (drain, gate, source, bulk)) in table.items():
        drains, sources = (nf + 1) // 2, (nf + 2) // 2
        junctions = {
            "ad": drains * w * DIFFUSION, "as": sources * w * DIFFUSION,
            "pd": 2 * drains * (w + DIFFUSION), "ps": 2 * sources * (w + DIFFUSION),
        }
        fields = [f"X{device}", drain, gate, source, bulk, f"sky130_fd_pr__{model}"]
        fields += [f"L={_fmt(l)}", f"W={_fmt(w * nf)}", f"nf={nf}"]
        fields += [f"{key}={_fmt(value)}" for key, value in junctions.items()]
        lines.append(" ".join(fields))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def gate_area(table):
    return sum(w * l * nf for model, w, l, nf, _ in table.values())


def override(table, settings):
    """Settings as DEVICE.FIELD=VALUE, with FIELD one of model, w, l, nf, net (D,G,S,B) or drop.

    A net setting on a device that does not exist yet adds it."""
    table = dict(table)
    for item in settings:
        key, _, value = item.partition("=")
        name, _, field = key.partition(".")
        if name not in table and field == "net":
            table[name] = (PL, 1, 1, 1, tuple(value.split(",")))
            continue
        if name not in table:
            raise KeyError(f"no device {name}")
        model, w, l, nf, nets = table[name]
        if field == "model":
            model = value
        elif field == "w":
            w = float(value)
        elif field == "l":
            l = float(value)
        elif field == "nf":
            nf = int(value)
        elif field == "net":
            nets = tuple(value.split(","))
        elif field == "drop":
            del table[name]
            continue
        else:
            raise KeyError(f"unknown field {field}")
        table[name] = (model, w, l, nf, nets)
    return table
