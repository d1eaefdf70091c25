# Drawing helpers

import os

import klayout.db as db

from kiepair import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def check_layout(layout):
    """Refuse anything but a layout in kiepair's database unit."""
    if not isinstance(layout, db.Layout):
        raise ValueError(f"layout must be a klayout.db.Layout, not {layout!r}")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"layout database unit {layout.dbu} um differs from kiepair's {tech.DBU} um")


def check_cell(cell):
    if not isinstance(cell, db.Cell):
        raise ValueError(f"cell must be a klayout.db.Cell, not {cell!r}")
    check_layout(cell.layout())


def write_gds(layout, path):
    """Write GDS without time stamps, so the same source always gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw a rectangle in database units, refusing anything off the 5 nm grid."""
    for value in (left, bottom, right, top):
        if not tech.on_grid(value):
            raise ValueError(f"{name} box edge {value} nm is off the {tech.GRID} nm grid")
    if right <= left or top <= bottom:
        raise ValueError(f"{name} box ({left}, {bottom}, {right}, {top}) is empty")
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))
    return db.Box(left, bottom, right, top)


def label(cell, metal, text, box_shape):
    """Label a port on its metal with a text and a pin shape."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal)).insert(box_shape)
    cell.shapes(layer(layout, metal + ".pin")).insert(box_shape)
    centre = box_shape.center()
    cell.shapes(layer(layout, metal + ".label")).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def contact_row(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2 // tech.GRID * tech.GRID
    return [first + index * (size + space) for index in range(count)]


def read_layout(path):
    """Read a GDS file, failing on a missing or unreadable one."""
    if not isinstance(path, (str, os.PathLike)):
        raise ValueError(f"layout path must be a file name, not {path!r}")
    if not os.path.isfile(path):
        raise ValueError(f"no such layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    return layout


def read_cell(path, cell_name):
    """Read a GDS file and return its layout and the named cell, failing on a missing one."""
    if not isinstance(cell_name, str) or not cell_name:
        raise ValueError(f"cell name must be a non-empty string, not {cell_name!r}")
    layout = read_layout(path)
    if not layout.has_cell(cell_name):
        raise ValueError(f"cell {cell_name} is not in {path}")
    return layout, layout.cell(cell_name)


def labels(cell, name):
    """Every text of a label layer in cell and its instances, as (string, Point) in database units."""
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return
    texts = db.RecursiveShapeIterator(layout, cell, index)
    texts.shape_flags = db.Shapes.STexts
    while not texts.at_end():
        text = texts.shape().text.transformed(texts.trans())
        yield text.string, db.Point(text.x, text.y)
        texts.next()


def inside_point(polygon):
    """A point inside a polygon, the mean of the corners of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


def trace_stack(cell_name, dbu, regions, stack):
    """Extract the islands of regions, each layer of stack joined to the next."""
    extractor = db.LayoutToNetlist(cell_name, dbu)
    for name in stack:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()
    return extractor
