import os
import sys

from plot_layout import open_view, read_layout, save

SIZE = 800
LIMIT_BYTES = 200 * 1024
TOP = "lemwell_logic"

# metal and via layers of sky130 (layer, datatype) and the die outline
SHOWN = [(68, 20), (67, 44), (69, 20), (68, 44), (70, 20), (69, 44), (71, 20), (70, 44), (72, 20), (71, 44), (235, 4)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_flow.py 6_final.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]

    layout = read_layout(source, "plot_flow")
    if not layout.has_cell(TOP):
        sys.exit(f"plot_flow: {source} has no cell {TOP}")
    top = layout.cell(TOP)
    if top.bbox().empty():
        sys.exit(f"plot_flow: {TOP} in {source} draws nothing")
    view = open_view(source, top, "plot_flow", texts=False)

    # routing only, because the cells' own layers bury the wires
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        shown += node.visible
        layers.next()
    if not shown:
        sys.exit(f"plot_flow: no routing layer of {source} is in the view")

    save(view, top, target, (SIZE, SIZE), "plot_flow")
    if os.path.getsize(target) > LIMIT_BYTES:
        sys.exit(f"plot_flow: {target} is {os.path.getsize(target) // 1024} kB, over the {LIMIT_BYTES // 1024} kB limit")


if __name__ == "__main__":
    main()
