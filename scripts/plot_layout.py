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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]

    if not os.path.isfile(source):
        sys.exit(f"plot_layout: no such layout: {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {source}: {error}")
    tops = layout.top_cells()
    if not tops:
        sys.exit(f"plot_layout: {source} holds no cell")
    stem = os.path.splitext(os.path.basename(source))[0]
    named = [cell for cell in tops if cell.name == stem]
    top = named[0] if named else max(tops, key=lambda cell: cell.bbox().area())
    if top.bbox().empty():
        sys.exit(f"plot_layout: {source} draws nothing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)

    # kit colours, or klayout's own if the kit's file does not load
    properties = layer_properties()
    if properties:
        try:
            view.load_layer_props(properties, index, True)
        except RuntimeError as error:
            print(f"plot_layout: default colours, {properties} did not load: {error}")

    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the layout so the picture has no wide margins
    box = top.dbbox()
    scale = min(WIDTH / box.width(), HEIGHT / box.height())
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))

    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    view.save_image(target, width, height)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"plot_layout: no image written to {target}")
    print(f"{target}: {top.name}, {box.width():.2f} x {box.height():.2f} um, {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
