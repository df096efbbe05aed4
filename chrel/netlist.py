"""SPICE netlist of a design, the schematic that layout and benches are held to."""

from pathlib import Path

# diffusion length beside a gate, as the kit's symbols estimate it
DIFFUSION = 0.29


def _fmt(value):
    return f"{value:.6g}"


def junctions(finger, nf):
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def device_line(design, name):
    device = design.devices[name]
    drain, gate, source, bulk = design.module.TERMINALS[name]
    fields = [f"X{name}", drain, gate, source, bulk, f"sky130_fd_pr__{device.model}"]
    fields += [f"L={_fmt(device.l)}", f"W={_fmt(device.total_w)}", f"nf={device.nf}"]
    fields += [f"{key}={_fmt(value)}" for key, value in junctions(device.w, device.nf).items()]
    return " ".join(fields)


def subckt(design):
    lines = [f"* {design.name}: {design.topology}, written by chrel from {design.source}"]
    lines.append(f".subckt {design.name} {' '.join(design.module.PORTS)}")
    lines += [device_line(design, name) for name in design.module.TERMINALS]
    lines.append(f".ends {design.name}")
    return "\n".join(lines) + "\n"


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design.name}.spice"
    path.write_text(subckt(design))
    return path
