import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).absolute().parents[1]
CELLS = ["th_fc_stage", "th_out_stage"]
GAP_UM = 10.0
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (93, 44), (94, 20), (95, 20)}


def main():
    parser = argparse.ArgumentParser(description="Draw the OTA core cells side by side.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    # BOTH CELLS IN ONE LAYOUT
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_core")
    cells = []
    for name in CELLS:
        source = db.Layout()
        source.read(str(args.gds / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        cells.append(cell)
    tallest = max(cell.dbbox().height() for cell in cells)
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        y = (tallest - box.height()) / 2 - box.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y)))
        x += box.width() + GAP_UM
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())

    # VIEW
    # Cuts and implants are hidden, so the picture shows devices and wiring.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    print(f"{args.out}: {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
