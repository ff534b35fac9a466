# VCO stage cells

import re

import pytest

from angler.blocks.stage import PORTS, Stage
from angler.blocks.vco import Design
from angler.build import build_all
from angler.tcl import GRID_UM
from kit import port_labels as kit_port_labels, read_gds as read

DRAWING = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20),
    "via2": (69, 44), "metal3": (70, 20),
}
# the layers of a MIM load, which the compact stage does not place
MIM_LAYERS = {"via3": (70, 44), "metal4": (71, 20), "via4": (71, 44), "metal5": (72, 20), "capm": (89, 44)}
DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon")
LABEL_LAYERS = {(67, 5): "li", (68, 5): "metal1", (69, 5): "metal2", (70, 5): "metal3",
                (71, 5): "metal4", (72, 5): "metal5"}

# library cells without their own ring, at their signed-off sizes, as listed in the README,
# from the top of the stage down
LIBRARY = ["diffpair_p_w15_l0p5_f2_ab_cs_d1_st", "diffpair_p_w2_l0p15_f1_ab_d1_st",
           "diffpair_n_w1_l0p15_f1_ab_d1_st", "diffpair_n_w7p5_l0p5_f2_ab_cs_d1_st",
           "varactor_w3p5_l0p5_n1_d0_st"]

# pins and area from the README's stage tables (sign-off's area figure)
TRACK_NM = {"outb": 1200, "inb": 3000}
AREA_UM2 = 712.47
AREA_TOLERANCE_UM2 = 0.05
MIRROR_NM = 5

# Area in um2 that differs from the mirror image, plain stage then start-up stage, as
# measured with asymmetry() below. The library pairs and the varactor put side a and
# side b rails at different heights, and the cross rows put outb's rail under outa's.
ASYMMETRIC = {
    "metal1": ("6.13", "7.57", "stripes of the pairs, the varactor and the cross rows reach rails "
               "at different heights on the two sides"),
    "via1": ("1.55", "1.91", "the same stripes"),
    "metal2": ("38.82", "41.88", "side a and side b rails of the pairs, the varactor and the cross "
               "rows sit at different heights"),
    "via2": ("1.76", "1.76", "track vias of those rails"),
    "metal3": ("0.60", "0.60", "a via pad is 20 nm wider than its track on each side, and the pads "
               "of side a and side b sit at their rails' different heights"),
}


@pytest.fixture(scope="module")
def design():
    return Design.load()


@pytest.fixture(scope="module")
def stages(design):
    return {False: Stage(design, False), True: Stage(design, True)}


@pytest.fixture(scope="module")
def built(stages, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    print(f"building both stage cells and their library cells in {folder}")
    build_all(list(stages.values()), build=folder, jobs=2)
    return folder / "gds"


def script_of(stage, folder):
    return stage.script(str(folder / "mag"), str(folder / "gds" / f"{stage.name}.gds"))


def port_labels(layout, top):
    """Layer and position in nm of each port label of the top cell, each exactly once."""
    return kit_port_labels(layout, top, PORTS, LABEL_LAYERS)


def assert_mirrored(labels, left, right):
    layer_left, x_left, y_left = labels[left]
    layer_right, x_right, y_right = labels[right]
    print(f"{left} {labels[left]}, {right} {labels[right]}")
    assert layer_left == layer_right
    assert x_left < 0 < x_right, f"{left} must be on the left"
    assert abs(x_left + x_right) <= MIRROR_NM
    assert abs(y_left - y_right) <= MIRROR_NM


def region(layout, top, layer):
    import klayout.db as kdb

    found = kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[layer]))).merged()
    assert not found.is_empty(), f"{top.name} has no {layer}"
    return found


def asymmetry(layout, top, layer):
    """Where the flattened layer and its mirror image about x = 0 differ."""
    import klayout.db as kdb

    drawn = region(layout, top, layer)
    return (drawn ^ drawn.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))).merged()


def area_um2(layout, top):
    box = top.dbbox()
    return box.width() * box.height()


def assert_area(layout, top):
    area = area_um2(layout, top)
    print(f"{top.name}: {top.dbbox()}, {area:.4f} um2")
    assert abs(area - AREA_UM2) <= AREA_TOLERANCE_UM2


def band_nm(stage):
    """The start-up row's place across the whole cell, in nm."""
    scale = round(GRID_UM * 1000)
    half = stage.half_width() * scale
    box = stage.plan()["startup"].box
    return -half, box[1] * scale, half, box[3] * scale


# check the scripts without Magic

@pytest.mark.parametrize("startup", [False, True])
def test_script_labels_ports_in_order(stages, startup, tmp_path):
    stage = stages[startup]
    lines = script_of(stage, tmp_path).splitlines()
    ports = []
    for number, line in enumerate(lines):
        if line.startswith("port make"):
            name = re.fullmatch(r"label (\S+) c \S+", lines[number - 1]).group(1)
            use = re.fullmatch(r"port use (\S+)", lines[number + 1]).group(1)
            ports.append((name, int(line.split()[2]), use))
    print(stage.name, ports)
    uses = {"vdd": "power", "vss": "ground"}
    assert ports == [(name, index, uses.get(name, "signal")) for index, name in enumerate(PORTS, start=1)]
    assert f".subckt {stage.name} {' '.join(PORTS)}\n" in stage.spice()


def test_both_scripts_place_the_ports_alike(stages, tmp_path):
    boxes = {}
    for startup, stage in stages.items():
        lines = script_of(stage, tmp_path).splitlines()
        boxes[startup] = [lines[number - 2:number] for number, line in enumerate(lines)
                          if line.startswith("port make")]
    print(boxes[False])
    assert len(boxes[False]) == len(PORTS)
    assert boxes[False] == boxes[True]


def test_subcells(stages):
    names = {startup: [cell.name for cell in stage.subcells()] for startup, stage in stages.items()}
    print(names)
    assert names[False] == names[True] == LIBRARY
    assert not any(name.startswith("guardring_") for name in names[True])


def test_both_variants_share_the_floorplan(stages, tmp_path):
    plain, startup = stages[False], stages[True]
    print(f"half width {plain.half_width()} and {startup.half_width()} internal units")
    assert plain.half_width() == startup.half_width()
    plans = {variant: {key: entry.box for key, entry in stage.plan().items()}
             for variant, stage in stages.items()}
    assert plans[False] == plans[True]
    assert list(plans[False]) == ["cross_p", "switch_p", "switch_n", "cross_n", "varactor",
                                  "startup", "sink", "source"]

    # only the start-up row's contents differ
    assert set(startup.drawn()) - set(plain.drawn()) == {"startup"}
    gencells = {variant: script_of(stage, tmp_path).count("magic::gencell")
                for variant, stage in stages.items()}
    print(f"kit devices drawn: {gencells}")
    assert gencells == {False: 4, True: 8}


# check the built cells

def test_outline_and_port_labels_are_shared(stages, built):
    found = {}
    for startup, stage in stages.items():
        layout, top = read(built / f"{stage.name}.gds", stage.name)
        found[startup] = (top.dbbox(), port_labels(layout, top))
        print(stage.name, found[startup][0])
    assert found[False] == found[True]


@pytest.mark.parametrize("startup", [False, True])
def test_side_ports_are_mirrored(stages, built, startup):
    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    labels = port_labels(layout, top)
    assert_mirrored(labels, "outa", "outb")
    assert_mirrored(labels, "ina", "inb")
    assert labels["outa"][0] == labels["ina"][0] == "metal3"

    # on the top edge at the README's track positions
    top_nm = top.bbox().top
    for net, x in TRACK_NM.items():
        assert labels[net][1] == x
        assert top_nm - 1000 < labels[net][2] < top_nm


@pytest.mark.parametrize("startup", [False, True])
def test_library_cells_are_placed_once(stages, built, startup):
    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    placed = [instance.cell.name for instance in top.each_inst()]
    kit = [name for name in placed if name.startswith("sky130_fd_pr__")]
    print(stage.name, sorted(placed))
    assert sorted(name for name in placed if name not in kit) == sorted(cell.name for cell in stage.subcells())
    assert len(kit) == (8 if startup else 4)


@pytest.mark.parametrize("startup", [False, True])
def test_no_mim_load_is_placed(stages, built, startup):
    """Zero load units: the stage holds nothing on the MIM layers."""
    import klayout.db as kdb

    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    for layer, pair in MIM_LAYERS.items():
        found = kdb.Region(top.begin_shapes_rec(layout.layer(*pair)))
        print(f"{stage.name} {layer}: {found.count()} shapes")
        assert found.is_empty()


def test_stage_refuses_a_mim_load(design):
    import copy

    loaded = copy.deepcopy(design)
    loaded["stage"]["load"]["units"] = 1
    print("a stage with one MIM unit a side")
    with pytest.raises(ValueError, match="no MIM load"):
        Stage(loaded, False)


def symmetry_cases():
    for startup in (False, True):
        for layer in DRAWING:
            marks = ()
            if layer in ASYMMETRIC:
                plain, with_row, cause = ASYMMETRIC[layer]
                area = with_row if startup else plain
                if startup and with_row != plain:
                    cause += ", and the start-up row's gate rails are one-sided"
                marks = pytest.mark.xfail(strict=True, raises=AssertionError,
                                          reason=f"{layer}: {area} um2 differ, {cause}")
            yield pytest.param(startup, layer, marks=marks, id=f"{'startup' if startup else 'plain'}-{layer}")


@pytest.mark.parametrize("startup, layer", list(symmetry_cases()))
def test_mirror_symmetry(stages, built, startup, layer):
    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    differ = asymmetry(layout, top, layer)
    print(f"{stage.name} {layer}: {differ.area() * layout.dbu ** 2:.4f} um2 differ from the mirror image")
    assert differ.is_empty()


@pytest.mark.parametrize("startup", [False, True])
def test_known_asymmetry_is_as_recorded(stages, built, startup):
    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    for layer, figures in ASYMMETRIC.items():
        area = asymmetry(layout, top, layer).area() * layout.dbu ** 2
        print(f"{stage.name} {layer}: {area:.4f} um2, recorded {figures[startup]} um2")
        assert area == pytest.approx(float(figures[startup]), abs=0.05)


def test_startup_row_breaks_symmetry_only_in_its_place(stages, built):
    """The row's islands are not mirror pairs by net, so its wiring is one-sided.

    The devices and dummies are mirror pairs as drawn, but the inner nets startmid and
    dummymid each join a left island to a right one, so their rails are one-sided.
    """
    import klayout.db as kdb

    layouts = {startup: read(built / f"{stage.name}.gds", stage.name) for startup, stage in stages.items()}
    band = kdb.Region(kdb.Box(*band_nm(stages[True])))
    for layer in DRAWING:
        plain = asymmetry(*layouts[False], layer)
        startup = asymmetry(*layouts[True], layer)
        added = (plain ^ startup).merged()
        outside = added - band
        print(f"{layer}: start-up row adds {added.area() * 1e-6:.4f} um2 of asymmetry, "
              f"{outside.area() * 1e-6:.4f} um2 outside its place")
        assert outside.is_empty()
        if layer in DEVICE_LAYERS:
            assert startup.is_empty()


def test_plain_stage_leaves_the_startup_place_empty(stages, built):
    import klayout.db as kdb

    place = kdb.Region(kdb.Box(*band_nm(stages[True])))
    for startup, stage in stages.items():
        layout, top = read(built / f"{stage.name}.gds", stage.name)
        for layer in ("diff", "poly", "licon", "li", "mcon"):
            inside = region(layout, top, layer) & place
            print(f"{stage.name} {layer}: {inside.count()} shapes in the start-up place")
            assert inside.is_empty() != startup


@pytest.mark.parametrize("startup", [False, True])
def test_area(stages, built, startup):
    stage = stages[startup]
    layout, top = read(built / f"{stage.name}.gds", stage.name)
    assert_area(layout, top)
    assert round(top.dbbox().width() * 1000) == 2 * stage.half_width() * round(GRID_UM * 1000)


# check that the checks catch a damaged cell

def damaged(built, tmp_path, change, name="vco_stage"):
    layout, top = read(built / f"{name}.gds", name)
    change(layout, top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return read(path, name)


def move_label(name, dx=0, dy=0, rename=None):
    import klayout.db as kdb

    def change(layout, top):
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    text = shape.text.moved(kdb.Vector(dx, dy))
                    if rename:
                        text.string = rename
                    shape.text = text
    return change


def test_missing_cell_or_file_fails(built, tmp_path):
    print("reading a missing file and a missing cell")
    with pytest.raises(AssertionError):
        read(tmp_path / "none.gds", "vco_stage")
    with pytest.raises(AssertionError):
        read(built / "vco_stage.gds", "nokit_stage")


def test_missing_or_doubled_port_label_fails(built, tmp_path):
    import klayout.db as kdb

    def drop_vf(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text.string == "vf":
                    shape.delete()

    def double_outa(layout, top):
        top.shapes(layout.layer(70, 5)).insert(kdb.Text("outa", kdb.Trans(0, 0)))

    for change in (drop_vf, double_outa):
        print(f"labels after {change.__name__}")
        with pytest.raises(AssertionError):
            port_labels(*damaged(built, tmp_path, change))


@pytest.mark.parametrize("dx, dy, passes", [(5, 0, True), (-5, 5, True), (6, 0, False), (-6, 0, False),
                                            (0, 6, False), (0, -6, False)])
def test_mirror_tolerance(built, tmp_path, dx, dy, passes):
    labels = port_labels(*damaged(built, tmp_path, move_label("outb", dx, dy)))
    print(f"outb moved by ({dx}, {dy}) nm")
    if passes:
        assert_mirrored(labels, "outa", "outb")
    else:
        with pytest.raises(AssertionError):
            assert_mirrored(labels, "outa", "outb")


def test_swapped_sides_fail(built, tmp_path):
    def swap(layout, top):
        move_label("outa", rename="swap")(layout, top)
        move_label("outb", rename="outa")(layout, top)
        move_label("swap", rename="outb")(layout, top)

    labels = port_labels(*damaged(built, tmp_path, swap))
    print("outa and outb swapped", labels["outa"], labels["outb"])
    with pytest.raises(AssertionError):
        assert_mirrored(labels, "outa", "outb")


def test_one_sided_shape_is_measured(built, tmp_path):
    """A 1 by 0.5 um poly box clear of every poly shape gives 1 um2, itself and its image."""
    import klayout.db as kdb

    def add(layout, top):
        top.shapes(layout.layer(*DRAWING["poly"])).insert(kdb.Box(4000, -45000, 5000, -44500))

    layout, top = damaged(built, tmp_path, add)
    area = asymmetry(layout, top, "poly").area() * 1e-6
    print(f"one-sided poly box: {area:.4f} um2")
    assert area == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("shift, passes", [(0, True), (-5, False)])
def test_startup_place_bound(stages, built, tmp_path, shift, passes):
    """A one-sided metal 1 box on the place's lower edge passes, and 5 nm lower it fails."""
    import klayout.db as kdb

    bottom = band_nm(stages[True])[1]

    def add(layout, top):
        top.shapes(layout.layer(*DRAWING["metal1"])).insert(
            kdb.Box(4000, bottom + shift, 4500, bottom + shift + 300))

    plain = asymmetry(*read(built / "vco_stage.gds", "vco_stage"), "metal1")
    startup = asymmetry(*damaged(built, tmp_path, add, "vco_stage_startup"), "metal1")
    outside = (plain ^ startup).merged() - kdb.Region(kdb.Box(*band_nm(stages[True])))
    print(f"box {shift} nm from the place's edge: {outside.area() * 1e-6:.4f} um2 outside")
    assert outside.is_empty() == passes


def test_grown_outline_fails(built, tmp_path):
    """One 5 nm grid step in height adds 0.0585 um2 (11.7 um wide), just past the tolerance."""
    import klayout.db as kdb

    def grow(layout, top):
        box = top.bbox()
        top.shapes(layout.layer(*DRAWING["metal1"])).insert(
            kdb.Box(-1000, box.bottom - 5, 1000, box.bottom))

    layout, top = damaged(built, tmp_path, grow)
    print(f"grown outline: {area_um2(layout, top):.4f} um2")
    with pytest.raises(AssertionError):
        assert_area(layout, top)
