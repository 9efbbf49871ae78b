"""Layout plot and area"""

import argparse
import sys

import klayout.db as db

# Drawing layers, bottom to top: name, GDS layer and datatype, colour, filled
# The MIM and TopMetal1 are drawn as outlines, so the devices under them stay visible.
LAYERS = [
    ("NWell", (31, 0), "#d8c8a0", True),
    ("Activ", (1, 0), "#3cb043", True),
    ("GatPoly", (5, 0), "#d03030", True),
    ("Metal1", (8, 0), "#3060d0", True),
    ("Metal2", (10, 0), "#c060c0", True),
    ("Metal3", (30, 0), "#e0a020", True),
    ("Metal4", (50, 0), "#20a0a0", True),
    ("MIM", (36, 0), "#202020", False),
    ("TopMetal1", (126, 0), "#a05020", False),
]


def read_layout(path, cell_name=None):
    """Top cell of a GDS file, or the named cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} has no cell {cell_name}")
    return layout, cell


def extent(layout, cell):
    """Width, height and area of the cell's bounding box, in um and um2."""
    box = cell.dbbox()
    if box.empty():
        raise ValueError(f"cell {cell.name} is empty")
    return box.width(), box.height(), box.width() * box.height()


def layer_polygons(layout, cell, layer):
    """Merged polygons of one layer, as lists of (x, y) points in um."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes = []
    for polygon in region.each():
        simple = polygon.to_simple_polygon()
        shapes.append([(point.x * layout.dbu, point.y * layout.dbu) for point in simple.each_point()])
    return shapes


def plot(layout, cell, output, title):
    """Draw the drawing layers to a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    width, height, _ = extent(layout, cell)
    # The legend takes a fixed margin under the axes, so it clears the x label at any aspect.
    legend_margin = 0.35
    figure_height = 8 * height / width + 1.2
    figure, axes = plt.subplots(figsize=(8, figure_height))
    handles = []
    for name, layer, colour, filled in LAYERS:
        shapes = layer_polygons(layout, cell, layer)
        if not shapes:
            continue
        if filled:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
        else:
            axes.add_collection(PolyCollection(shapes, facecolors="none", edgecolors=colour, linewidths=1.2))
            handles.append(plt.Rectangle((0, 0), 1, 1, facecolor="none", edgecolor=colour, label=name))
    box = cell.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8)
    figure.tight_layout(rect=(0, legend_margin / figure_height, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = read_layout(arguments.gds, arguments.cell)
        width, height, area = extent(layout, cell)
    except ValueError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"layout_plot: {cell.name} width_um = {width:.2f}")
    print(f"layout_plot: {cell.name} height_um = {height:.2f}")
    print(f"layout_plot: {cell.name} area_um2 = {area:.0f}")
    if arguments.png:
        plot(layout, cell, arguments.png, arguments.title or cell.name)
        print(f"layout_plot: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
