"""Fine stage floorplan picture and area by part, from the built GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn in the picture: (layer, datatype), fill colour
SHOWN = {
    (64, 18): "#c8b6e2",   # deep n-well
    (64, 20): "#f2d7a6",   # n-well
    (65, 20): "#7fb77e",   # diffusion
    (65, 44): "#4f8a4e",   # tap
    (66, 20): "#d9534f",   # poly
    (68, 20): "#5b7fbf",   # met1
    (69, 20): "#9a6fb0",   # met2
    (70, 20): "#d9a441",   # met3
    (71, 20): "#3c9d9b",   # met4
}

# Plan's split of the 40,000 um2 area row (um2)
PLAN = {"lines": 25000, "arbiters": 5000, "bias and decoupling": 4000, "rings and margins": 6000}


def area_by_part(layout, top):
    """Area of each part (um2): the delay cells of both lines with their bus, the arbiters, the bias heads."""
    dbu = layout.dbu
    cells = {name: layout.cell(name) for name in ("slow_line", "fast_line", "delay_cell", "arbiter", "line_bias",
                                                     "line_decap")}
    missing = [name for name, cell in cells.items() if cell is None]
    if missing:
        raise SystemExit(f"floorplan: the GDS has no cells {missing}")
    parts = {"lines": 0.0, "arbiters": 0.0, "bias and decoupling": 0.0}
    for row in ("slow_line", "fast_line"):
        line = db.Box()
        head = db.Box()
        for inst in cells[row].each_inst():
            box = inst.bbox()
            if inst.cell.name == "delay_cell":
                line += box
            else:
                head += box
        # Count the bus and shields past the end cells with the line, and the landing zone with the head
        whole = cells[row].bbox()
        line = db.Box(line.left, line.bottom, whole.right, line.top)
        head = db.Box(whole.left, line.bottom, line.left, line.top)
        parts["lines"] += line.area() * dbu * dbu
        parts["bias and decoupling"] += head.area() * dbu * dbu
    arbiters = [inst.bbox() for inst in top.each_inst() if inst.cell.name == "arbiter"]
    parts["arbiters"] = sum(box.area() for box in arbiters) * dbu * dbu
    total = top.bbox().area() * dbu * dbu
    parts["rings and margins"] = total - sum(parts.values())
    return parts, total, len(arbiters)


def draw(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if key in SHOWN:
            props.fill_color = props.frame_color = int(SHOWN[key][1:], 16)
            props.dither_pattern = 0 if key == (64, 18) else 5
        view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("grid-visible", "false")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/vdl_fine.gds", help="built layout of the fine stage")
    parser.add_argument("--png", default="doc/vdl_fine_floorplan.png", help="picture to write")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"floorplan: {args.gds} is missing; build it with make build", file=sys.stderr)
        return 2

    # Read the layout and split its area
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"floorplan: {args.gds} is not a readable GDS ({str(error).splitlines()[0]})", file=sys.stderr)
        return 2
    top = layout.cell("vdl_fine")
    if top is None:
        print(f"floorplan: {args.gds} has no cell vdl_fine", file=sys.stderr)
        return 2
    parts, total, count = area_by_part(layout, top)
    print(f"floorplan: {args.gds}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um, "
          f"{total:.0f} um2, {count} arbiters")
    for name, area in parts.items():
        print(f"floorplan: {name:22s} {area:8.0f} um2 (plan {PLAN[name]} um2)")

    # Draw the picture
    draw(args.gds, args.png, args.width)
    print(f"floorplan: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
