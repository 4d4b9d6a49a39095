"""A small PNG of a drawn block from its GDS (`make layout-png`):

    klayout -zz -r layout/png.py -rd gds=build/gds/core.gds -rd png=doc/layout_core.png

Run inside KLayout (its `pya` module), with the kit's layer properties so the
layers have the kit's colours. The PNG is a generated file, committed with
this generator: it shows the block as `make gds` draws it at the commit that
made it.
"""

import os

import pya  # noqa: F401  (KLayout's own module; this script runs inside klayout -zz -r)

WIDTH, HEIGHT = 640, 640


def main():
    gds, png = globals().get("gds"), globals().get("png")
    if not gds or not png:
        raise SystemExit("give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such file")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")


main()
