import pya

WIDTH = 2.0

layout = pya.Layout()
layout.read(in_gds)
top = layout.top_cell()
seal = layout.layer(39, 0)

if action == "draw":
    if not top.begin_shapes_rec(seal).at_end():
        raise RuntimeError("the layout already has EdgeSeal shapes")
    die = pya.Region(top.bbox())
    top.shapes(seal).insert(die.sized(int(round(WIDTH / layout.dbu))) - die)
elif action == "erase":
    top.shapes(seal).clear()
    if not top.begin_shapes_rec(seal).at_end():
        raise RuntimeError("EdgeSeal shapes are left below the top cell")
else:
    raise RuntimeError(f"unknown action {action!r}")

layout.write(out_gds)
