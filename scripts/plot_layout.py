import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.isfile(path) else None


def read_layout(source, tool):
    if not os.path.isfile(source):
        sys.exit(f"{tool}: no such layout: {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"{tool}: cannot read {source}: {error}")
    return layout


def open_view(source, top, tool, texts):
    """A headless view of one cell in the kit's colours, or klayout's own if the kit's file does not load."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    index = view.load_layout(source, True)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    properties = layer_properties()
    if properties:
        try:
            view.load_layer_props(properties, index, True)
        except RuntimeError as error:
            print(f"{tool}: default colours, {properties} did not load: {error}")
    return view


def save(view, top, target, size, tool):
    """Writes the view at the layout's own aspect, so the picture has no wide margins."""
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = min(size[0] / box.width(), size[1] / box.height())
    width, height = max(200, int(box.width() * scale)), max(200, int(box.height() * scale))
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image(target, width, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"{tool}: no image written to {target}")
    print(f"{target}: {top.name}, {box.width():.2f} x {box.height():.2f} um, {os.path.getsize(target) // 1024} kB")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]

    layout = read_layout(source, "plot_layout")
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"plot_layout: {source} holds no cell")
    stem = os.path.splitext(os.path.basename(source))[0]
    named = [cell for cell in tops if cell.name == stem]
    top = named[0] if named else max(tops, key=lambda cell: cell.bbox().area())
    if top.bbox().empty():
        sys.exit(f"plot_layout: {source} draws nothing")

    save(open_view(source, top, "plot_layout", texts=True), top, target, (WIDTH, HEIGHT), "plot_layout")


if __name__ == "__main__":
    main()
