# VCO tuning plots
#
# Writes doc/vco_f_vf.png (f against vf at the codes nearest 120, 140 and 160 MHz) and
# doc/vco_f_code.png (f against the DAC code at vf = 0.5 and 1.3 V) from the readings in
# doc/vco_curves.csv, which python -m angler.measure.vco_curves writes. Run it from the top
# of the project (make plots runs both):
#
#     .venv/bin/python doc/plot_vco.py [CSV] [FOLDER]
#
# The plots are drawn as shapes in a KLayout layout and rendered by KLayout, the one
# drawing library that the project already depends on.

import csv
import math
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from render_stage import colour, note  # noqa: E402, the picture script beside this one

WIDTH, HEIGHT = 900, 600            # pixels
BOX = (0.0, 0.0, 120.0, 72.0)       # plot area in layout units (um)
MARGIN = (16.0, 12.0, 30.0, 8.0)    # left, bottom, right, top
TEXT = 2.4                          # text height
CORNER_COLOURS = {"tt": "#1f5fe0", "ss_1v62": "#d0202b", "ff_1v98": "#2f9a3f"}
INK, GRID = "#000000", "#c8c8c8"
BAND = (120.0, 160.0)


def read(path):
    """Rows of the curves file; a missing file, a missing column or a garbled number fails."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run python -m angler.measure.vco_curves first")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != {"corner", "sweep", "code", "vf", "f_mhz"}:
        raise SystemExit(f"{path} does not hold the columns corner, sweep, code, vf and f_mhz")
    try:
        return [(row["corner"], row["sweep"], int(row["code"]), float(row["vf"]), float(row["f_mhz"]))
                for row in rows]
    except (TypeError, ValueError) as error:
        raise SystemExit(f"{path}: {error}")


def ticks(low, high, count=6):
    """Round tick values that span low to high."""
    raw = (high - low) / count
    step = 10 ** math.floor(math.log10(raw))
    step *= next(factor for factor in (1, 2, 2.5, 5, 10) if factor * step >= raw)
    first = math.floor(low / step) * step
    return [first + index * step for index in range(int(math.ceil((high - first) / step)) + 1)], step


class Plot:
    def __init__(self, title, xlabel, ylabel, xrange, yrange):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("plot")
        self.layers = {}
        self.labels = []
        self.xticks = [value for value in ticks(*xrange)[0] if xrange[0] <= value <= xrange[1]]
        self.yticks, _ = ticks(*yrange)
        self.xrange = xrange
        self.yrange = (self.yticks[0], self.yticks[-1])
        x1, y1, x2, y2 = BOX
        for value in self.yticks:
            y = self.y(value)
            self.line([(x1, y), (x2, y)], GRID, 0.15)
            self.text(f"{value:g}", x1 - 1.0, y - TEXT / 2, INK, align="right")
        for value in self.xticks:
            x = self.x(value)
            self.line([(x, y1), (x, y2)], GRID, 0.15)
            self.text(f"{value:g}", x, y1 - 1.2 - TEXT, INK, align="centre")
        self.line([(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)], INK, 0.3)
        self.text(xlabel, (x1 + x2) / 2, y1 - 3.0 - 2 * TEXT, INK, align="centre")
        self.text(ylabel, x1 - 12.0, y2 + 2.0, INK)
        self.text(title, x1, y2 + 2.0 + 1.6 * TEXT, INK, size=1.2 * TEXT)

    def band(self):
        """Dashed lines at the band's edges, 120 and 160 MHz."""
        for edge in BAND:
            self.line([(BOX[0], self.y(edge)), (BOX[2], self.y(edge))], INK, 0.2, dashed=True)

    def layer(self, ink):
        if ink not in self.layers:
            self.layers[ink] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[ink]

    def x(self, value):
        low, high = self.xrange
        return BOX[0] + (value - low) / (high - low) * (BOX[2] - BOX[0])

    def y(self, value):
        low, high = self.yrange
        return BOX[1] + (value - low) / (high - low) * (BOX[3] - BOX[1])

    def line(self, points, ink, width, dashed=False):
        shapes = self.cell.shapes(self.layer(ink))
        if not dashed:
            shapes.insert(kdb.DPath([kdb.DPoint(x, y) for x, y in points], width))
            return
        (xa, ya), (xb, yb) = points
        length = math.hypot(xb - xa, yb - ya)
        for start in range(0, int(length), 2):
            end = min(start + 1.2, length)
            shapes.insert(kdb.DPath([kdb.DPoint(xa + (xb - xa) * share, ya + (yb - ya) * share)
                                     for share in (start / length, end / length)], width))

    def curve(self, points, ink, width, label=None):
        inside = [(self.x(x), self.y(y)) for x, y in points
                  if self.xrange[0] <= x <= self.xrange[1] and self.yrange[0] <= y <= self.yrange[1]]
        if len(inside) >= 2:
            self.line(inside, ink, width)
        if label and inside:
            self.labels.append((inside[-1][1], inside[-1][0] + 1.0, label, ink))

    def place_labels(self):
        """Each curve's label at its right end, pushed apart so that no two overlap."""
        placed = []
        for y, x, label, ink in sorted(self.labels):
            y = max(y, placed[-1] + 1.3 * TEXT) if placed else y
            placed.append(y)
            self.text(label, x, y - TEXT / 2, ink)

    def text(self, string, x, y, ink, align="left", size=TEXT):
        region = kdb.TextGenerator.default_generator().text(string, self.layout.dbu, size)
        width = region.bbox().width() * self.layout.dbu
        shift = {"left": 0.0, "centre": width / 2, "right": width}[align]
        region.move(int(round((x - shift) / self.layout.dbu)), int(round(y / self.layout.dbu)))
        self.cell.shapes(self.layer(ink)).insert(region)

    def save(self, png, comment):
        self.place_labels()
        view = klay.LayoutView()
        for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                           ("cell-box-visible", "false"), ("bitmap-oversampling", "2")):
            view.set_config(key, value)
        index = view.show_layout(self.layout, False)
        view.max_hier()
        view.clear_layers()
        for ink, layer in self.layers.items():
            info = self.layout.get_info(layer)
            properties = klay.LayerPropertiesNode()
            properties.source = f"{info.layer}/{info.datatype}@{index + 1}"
            properties.fill_color = colour(ink)
            properties.frame_color = colour(ink)
            properties.dither_pattern = 0
            properties.width = 1
            view.insert_layer(view.end_layers(), properties)
        left, bottom, right, top = MARGIN
        box = kdb.DBox(BOX[0] - left, BOX[1] - bottom, BOX[2] + right, BOX[3] + top)
        scale = max(box.width() / WIDTH, box.height() / HEIGHT)
        centre = box.center()
        target = kdb.DBox(centre.x - scale * WIDTH / 2, centre.y - scale * HEIGHT / 2,
                          centre.x + scale * WIDTH / 2, centre.y + scale * HEIGHT / 2)
        png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 2, 0, target, False)
        note(png, comment)
        print(f"wrote {png} ({png.stat().st_size} bytes)")


def corners(rows):
    seen = []
    for corner, *_ in rows:
        if corner not in seen:
            seen.append(corner)
    return seen


def sweep(rows, kind):
    """The rows of one kind of sweep and their frequencies; a file without that sweep fails."""
    chosen = [row for row in rows if row[1] == kind]
    if not chosen:
        raise SystemExit(f"the curves file holds no {kind} sweep")
    return chosen, [row[4] for row in chosen]


def plot_vf(rows, png, source):
    chosen, values = sweep(rows, "vf")
    plot = Plot("f against vf at the codes nearest 120, 140 and 160 MHz, extracted VCO",
                "vf (V)", "f (MHz)", (0.5, 1.3), (min(values) - 5, max(values) + 5))
    plot.band()
    for corner in corners(chosen):
        for code in sorted({row[2] for row in chosen if row[0] == corner}):
            points = sorted((row[3], row[4]) for row in chosen if row[0] == corner and row[2] == code)
            plot.curve(points, CORNER_COLOURS.get(corner, INK), 0.5, f"{corner} code {code}")
    plot.save(png, f"Generated by doc/plot_vco.py from {source}")


def plot_code(rows, png, source):
    chosen, values = sweep(rows, "code")
    plot = Plot("f against the DAC code, extracted VCO; thick vf = 0.5 V, thin vf = 1.3 V",
                "DAC code", "f (MHz)", (0, 63), (0, max(values) + 10))
    plot.band()
    for corner in corners(chosen):
        for vf, width in ((0.5, 0.6), (1.3, 0.25)):
            points = sorted((row[2], row[4]) for row in chosen if row[0] == corner and row[3] == vf)
            plot.curve(points, CORNER_COLOURS.get(corner, INK), width, f"{corner}" if vf == 0.5 else None)
    plot.save(png, f"Generated by doc/plot_vco.py from {source}")


if __name__ == "__main__":
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "doc/vco_curves.csv")
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    rows = read(source)
    plot_vf(rows, folder / "vco_f_vf.png", source.name)
    plot_code(rows, folder / "vco_f_code.png", source.name)
