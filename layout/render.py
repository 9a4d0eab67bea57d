# =============================================================================
# render.py                Layout picture for the datasheet
# =============================================================================

import sys

import klayout.lay as lay


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 560, 800)


if __name__ == "__main__":
    render(*sys.argv[1:3])
