# Generates doc/tap_array.png from build/layout/tap_array.gds. Run it with KLayout's Python ($PYTHON_EXE).
import numpy as np
import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/tap_array.gds"
PNG = "doc/tap_array.png"
WIDTH = 1600

# layer, colour, dither (0 solid, 1 frame only, others hatched)
LAYERS = [
    ((64, 20), 0xb8e0b0, 0),   # nwell
    ((65, 20), 0x30a030, 0),   # diffusion
    ((66, 20), 0xd03030, 0),   # poly
    ((68, 20), 0x3050e0, 0),   # metal1
    ((69, 20), 0xf09020, 0),   # metal2
    ((70, 20), 0x40c0c0, 5),   # metal3 and shield
    ((89, 44), 0xc040c0, 0),   # mim
    ((71, 20), 0x909000, 9),   # metal4
    ((72, 20), 0x806040, 1),   # metal5 line and plates
]


def render(view, box, width):
    height = max(1, round(width * box.height() / box.width()))
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    # the buffer starts with its width and height
    return np.frombuffer(pixels.to_bytes(), dtype=np.uint32)[2:].reshape(height, width)


view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.max_hier()
for (layer, datatype), colour, dither in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)

# whole block on top, driver end and coil end below
bbox = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
whole = render(view, bbox, WIDTH)
half = WIDTH // 2 - 4
driver = render(view, db.DBox(bbox.left, bbox.bottom, bbox.left + 120, bbox.top), half)
coil = render(view, db.DBox(1215, bbox.bottom, 1405, bbox.top), half)

rows = max(driver.shape[0], coil.shape[0])
canvas = np.full((whole.shape[0] + 8 + rows, WIDTH), 0xffffffff, dtype=np.uint32)
canvas[:whole.shape[0]] = whole
canvas[whole.shape[0] + 8:whole.shape[0] + 8 + driver.shape[0], :half] = driver
canvas[whole.shape[0] + 8:whole.shape[0] + 8 + coil.shape[0], WIDTH - half:] = coil
header = np.array([WIDTH, canvas.shape[0]], dtype=np.uint32)
lay.PixelBuffer.from_bytes(header.tobytes() + canvas.tobytes()).write_png(PNG)
