# Layout pictures for the docs
import os
import klayout.lay as lay

cell = globals().get("cell") or os.environ.get("CELL")
if not cell:
    raise SystemExit("png.py: name the cell: klayout -zz -rd cell=CELL -r layout/png.py")
gds = os.path.join("build", "gds", cell + ".gds")
out = os.path.join("doc", "layout_" + cell + ".png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.exists(gds):
    raise SystemExit(f"png.py: {gds} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, "sg13g2")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
scale = min(40.0, 900.0 / max(box.width(), box.height()))
w, h = int((box.width() + 3.0) * scale), int((box.height() + 1.0) * scale)
view.save_image_with_options(out, w, h, 0, 0, 0, box.enlarged(1.5, 0.5), False)
print(f"png.py: wrote {out}, {w} x {h} px")
