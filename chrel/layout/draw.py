"""Shapes in nm, grouped as the cells they are written to."""

import klayout.db as db

from chrel.design import DesignError
from chrel.layout import tech


class LayoutError(DesignError):
    """A design the primitives cannot draw, or a drawing that breaks their own rules."""


class Drawing:
    def __init__(self, name):
        self.name = name
        self.shapes = {}
        self.texts = []
        self.children = []

    def box(self, layer, left, bottom, right, top):
        if layer not in tech.LAYERS:
            raise LayoutError(f"{self.name}: unknown layer {layer}")
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty {layer} box {left} {bottom} {right} {top}")
        for value in (left, bottom, right, top):
            if value % tech.GRID:
                raise LayoutError(f"{self.name}: {layer} box off the {tech.GRID} nm grid")
        shape = db.Box(left, bottom, right, top)
        self.shapes.setdefault(layer, []).append(shape)
        return shape

    def rect(self, layer, shape):
        return self.box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def text(self, layer, string, x, y):
        self.texts.append((layer, string, x, y))

    def place(self, child, trans=None):
        self.children.append((child, trans or db.Trans()))

    def extent(self, layers=None):
        """Bounding box of the named layers (all when None), children included."""
        if isinstance(layers, str):
            layers = (layers,)
        total = db.Box()
        for layer, shapes in self.shapes.items():
            if layers is None or layer in layers:
                for shape in shapes:
                    total += shape
        for child, trans in self.children:
            inner = child.extent(layers)
            if not inner.empty():
                total += inner.transformed(trans)
        return total

    def boxes(self, layer, trans=None):
        """Every box of one layer, flattened into this drawing's frame."""
        trans = trans or db.Trans()
        found = [shape.transformed(trans) for shape in self.shapes.get(layer, [])]
        for child, inner in self.children:
            found += child.boxes(layer, trans * inner)
        return found

    def emit(self, layout, cells=None):
        cells = {} if cells is None else cells
        if id(self) in cells:
            return cells[id(self)]
        if layout.has_cell(self.name):
            raise LayoutError(f"two cells are named {self.name}")
        cell = layout.create_cell(self.name)
        cells[id(self)] = cell
        for layer, shapes in self.shapes.items():
            index = layout.layer(*tech.LAYERS[layer])
            for shape in shapes:
                cell.shapes(index).insert(shape)
        for layer, string, x, y in self.texts:
            index = layout.layer(*tech.LAYERS[layer])
            cell.shapes(index).insert(db.Text(string, db.Trans(x, y)))
        for child, trans in self.children:
            cell.insert(db.CellInstArray(child.emit(layout, cells).cell_index(), trans))
        return cell


def spread(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = max(1, (high - low + space) // (size + space))
    span = count * size + (count - 1) * space
    start = low + ((high - low - span) // 2) // tech.GRID * tech.GRID
    return [start + index * (size + space) for index in range(count)]


def via1(drawing, x, y):
    """A via1 cut centred on (x, y), snapped down to the grid."""
    half = tech.VIA // 2
    left = (x - half) // tech.GRID * tech.GRID
    bottom = (y - half) // tech.GRID * tech.GRID
    drawing.box("via1", left, bottom, left + tech.VIA, bottom + tech.VIA)
