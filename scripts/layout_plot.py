"""Layout plot and area"""

import argparse
import sys

import klayout.db as db

# Drawing layers, bottom to top: name, GDS layer and datatype, colour, filled
# Metal5, the MIM and TopMetal1 are drawn as outlines, so the devices under them stay visible.
LAYERS = [
    ("NWell", (31, 0), "#d8c8a0", True),
    ("Activ", (1, 0), "#3cb043", True),
    ("GatPoly", (5, 0), "#d03030", True),
    ("Metal1", (8, 0), "#3060d0", True),
    ("Metal2", (10, 0), "#c060c0", True),
    ("Metal3", (30, 0), "#e0a020", True),
    ("Metal4", (50, 0), "#20a0a0", True),
    ("Metal5", (67, 0), "#808080", False),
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


def placements(sizes, row_width):
    """Lower-left corner of each block, packed left to right in rows no wider than row_width, 20 um apart."""
    gap = 20.0
    corners, x, y, row_height = [], 0.0, 0.0, 0.0
    for width, height in sizes:
        if x > 0 and x + width > row_width:
            x, y, row_height = 0.0, y - row_height - gap, 0.0
        corners.append((x, y))
        x += width + gap
        row_height = max(row_height, height)
    # Rows go down from the first; shift each block so its top meets its row's top.
    return [(cx, cy - sizes[k][1]) for k, (cx, cy) in enumerate(corners)]


def plot(blocks, output, title):
    """Draw the drawing layers of one or more cells, side by side at one scale, to a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    sizes = [extent(layout, cell)[:2] for layout, cell in blocks]
    widest = max(width for width, _ in sizes)
    corners = placements(sizes, max(widest, sum(width for width, _ in sizes) / 2 + widest / 2))
    offsets = []
    for (layout, cell), (x, y) in zip(blocks, corners):
        box = cell.dbbox()
        offsets.append((x - box.left, y - box.bottom))
    left = min(x for x, _ in corners)
    right = max(x + width for (x, _), (width, _) in zip(corners, sizes))
    bottom = min(y for _, y in corners)
    top = max(y + height for (_, y), (_, height) in zip(corners, sizes))
    label_room = 12.0 if len(blocks) > 1 else 0.0
    width, height = right - left, top - bottom + label_room
    # The legend takes a fixed margin under the axes, five layers a line, so it clears the x label
    # at any aspect.
    legend_margin = 0.6
    figure_height = 8 * height / width + 1.5
    figure, axes = plt.subplots(figsize=(8, figure_height))
    handles = []
    for name, layer, colour, filled in LAYERS:
        shapes = []
        for (layout, cell), (dx, dy) in zip(blocks, offsets):
            shapes += [[(x + dx, y + dy) for x, y in shape] for shape in layer_polygons(layout, cell, layer)]
        if not shapes:
            continue
        if filled:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55, label=name))
        else:
            axes.add_collection(PolyCollection(shapes, facecolors="none", edgecolors=colour, linewidths=1.2))
            handles.append(plt.Rectangle((0, 0), 1, 1, facecolor="none", edgecolor=colour, label=name))
    if len(blocks) > 1:
        for (layout, cell), (x, y), (block_width, block_height) in zip(blocks, corners, sizes):
            axes.text(x, y + block_height + 2.0, f"{cell.name}, {block_width * block_height:.0f} um2", fontsize=8)
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top + label_room)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)
    figure.legend(handles=handles, loc="lower center", ncol=min(len(handles), 5), fontsize=8)
    figure.tight_layout(rect=(0, legend_margin / figure_height, 1, 1))
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    parser.add_argument("--png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    if arguments.cell and len(arguments.gds) > 1:
        print("layout_plot: --cell names the cell of one file only", file=sys.stderr)
        return 1
    blocks = []
    try:
        for path in arguments.gds:
            layout, cell = read_layout(path, arguments.cell)
            width, height, area = extent(layout, cell)
            print(f"layout_plot: {cell.name} width_um = {width:.2f}")
            print(f"layout_plot: {cell.name} height_um = {height:.2f}")
            print(f"layout_plot: {cell.name} area_um2 = {area:.0f}")
            blocks.append((layout, cell))
    except ValueError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    if len(blocks) > 1:
        total = sum(extent(layout, cell)[2] for layout, cell in blocks)
        print(f"layout_plot: all area_um2 = {total:.0f}")
    if arguments.png:
        plot(blocks, arguments.png, arguments.title or blocks[0][1].name)
        print(f"layout_plot: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
