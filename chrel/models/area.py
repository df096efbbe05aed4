"""Area: the bounding box of the floorplan, summed from the primitives that draw it, without writing a GDS."""

from chrel.layout import floorplan


def area_um2(design):
    return floorplan.best(design).area_um2
