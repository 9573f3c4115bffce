# LEF writer tests

import os
import re
import shutil
import subprocess
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as db
import pytest

from thresh import library, tech
from thresh.cells import GENERATORS, schdfrbp, schinv
from thresh.views import access, lef

ROOT = Path(__file__).resolve().parents[1]
KIT_TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

WIDTH = 2880
HEIGHT = 7560

# Devices of the synthetic cell, dbu: a gate on A and a drain on Y
A_ACTIV = (1000, 700, 1600, 1100)
A_GATE = (1200, 700, 1330, 1100)
A_CONTACT = (1200, 1300, 1330, 1430)
Y_ACTIV = (1700, 4400, 2500, 5300)
Y_DRAIN = (1700, 4400, 2300, 5300)
Y_CONTACT = (1800, 4600, 1960, 4760)


def base_cell():
    """Return a six-site cell in the double-height template as shapes and labels."""
    shapes = {
        tech.PRBOUNDARY: [(0, 0, WIDTH, HEIGHT)],
        tech.METAL1: [
            # rails
            (0, -220, WIDTH, 220),
            (0, 7340, WIDTH, 7780),
            (0, 3560, WIDTH, 4000),
            # VSS stub
            (400, 220, 560, 900),
            # A, an L of two overlapping boxes
            (300, 1200, 1500, 1700),
            (300, 1600, 600, 2300),
            # Y
            (1600, 4500, 2800, 5200),
            # n3
            (1800, 1200, 2500, 1500),
            # unlabelled
            (300, 5600, 1000, 6000),
        ],
        tech.METAL1_PIN: [
            (0, -220, WIDTH, 220),
            (0, 7340, WIDTH, 7780),
            (0, 3560, WIDTH, 4000),
            (700, 1300, 1100, 1600),
            (1600, 4500, 2800, 5200),
        ],
        tech.ACTIV: [A_ACTIV, Y_ACTIV],
        tech.GATPOLY: [(1200, 600, 1330, 1500), (2300, 4300, 2430, 5400)],
        tech.CONT: [A_CONTACT, Y_CONTACT],
    }
    labels = [
        ("VSS", 1440, 0),
        ("VSS", 1440, 7560),
        ("VDD", 1440, 3780),
        ("A", 900, 1450),
        ("Y", 2200, 4850),
        ("n3", 2000, 1350),
    ]
    return shapes, labels


def draw(path, shapes, labels, name="tc_schinv_1", reverse=False):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    for layer, boxes in sorted(shapes.items()):
        index = layout.layer(*layer)
        for box in reversed(boxes) if reverse else boxes:
            cell.shapes(index).insert(db.Box(*box))
    text_layer = layout.layer(*tech.METAL1_TEXT)
    for text, x, y in reversed(labels) if reverse else labels:
        cell.shapes(text_layer).insert(db.Text(text, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result.merged()


def same_area(rects, boxes):
    return (region(rects) ^ region(boxes)).is_empty()


@pytest.fixture
def gds_dir(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    return folder


def write_one(gds_dir, tmp_path, shapes, labels, name="tc_schinv_1", **options):
    draw(gds_dir / f"{name}.gds", shapes, labels, name=name)
    return lef.write_views(gds_dir, tmp_path / "lef", [name], **options)


def test_microns_format():
    print("formatting dbu values")
    assert lef.microns(0) == "0.000"
    assert lef.microns(480) == "0.480"
    assert lef.microns(-220) == "-0.220"
    assert lef.microns(7780) == "7.780"


def test_rectangles_cover_region():
    print("cutting an L and a ring into rectangles")
    shape = db.Region(db.Box(0, 0, 1000, 200)) + db.Region(db.Box(0, 0, 200, 1000))
    rects = lef.rectangles(shape)
    assert (db.Region([box for box in rects]).merged() ^ shape.merged()).is_empty()
    assert len(rects) == 2

    ring = db.Region(db.Box(0, 0, 900, 900)) - db.Region(db.Box(300, 300, 600, 600))
    rects = lef.rectangles(ring)
    assert (db.Region(rects).merged() ^ ring).is_empty()
    assert sum(box.area() for box in rects) == ring.area()


def test_rectangles_reject_diagonal_metal():
    print("rejecting a triangle of Metal1")
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(500, 0), db.Point(0, 500)]))
    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.rectangles(triangle)


def test_synthetic_cell_round_trip(gds_dir, tmp_path):
    print("writing the synthetic cell and reading it back")
    shapes, labels = base_cell()
    written = write_one(gds_dir, tmp_path, shapes, labels)
    assert [path.name for path in written] == ["tc_schinv_1.lef", "tc_sites.lef"]

    text = written[0].read_text()
    assert text.startswith("# Written by thresh.views.lef from tc_schinv_1.gds\n")
    for line in (
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "  DATABASE MICRONS 1000 ;",
        "MACRO tc_schinv_1",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN tc_schinv_1 0 0 ;",
        "  SIZE 2.880 BY 7.560 ;",
        "  SYMMETRY X Y ;",
        "  SITE tc_DoubleSite ;",
        "END LIBRARY",
    ):
        assert line in text.splitlines(), line
    assert "Metal2" not in text and "Via1" not in text

    macro = access.read_lef(written[0])["tc_schinv_1"]
    assert macro.size == (WIDTH, HEIGHT)
    assert macro.site == "tc_DoubleSite"
    assert macro.symmetry == ("X", "Y")
    assert sorted(macro.pins) == ["A", "VDD", "VSS", "Y"]

    # Check the signal pins
    pin_a = macro.pins["A"]
    assert (pin_a.direction, pin_a.use) == ("INPUT", "SIGNAL")
    assert len(pin_a.ports) == 1
    assert same_area(pin_a.rects(), [(300, 1200, 1500, 1700), (300, 1600, 600, 2300)])
    pin_y = macro.pins["Y"]
    assert (pin_y.direction, pin_y.use) == ("OUTPUT", "SIGNAL")
    assert same_area(pin_y.rects(), [(1600, 4500, 2800, 5200)])

    # Check the power pins
    vss = macro.pins["VSS"]
    assert (vss.direction, vss.use) == ("INOUT", "GROUND")
    assert len(vss.ports) == 2
    lower = [rect for _, rect in vss.ports[0]]
    upper = [rect for _, rect in vss.ports[1]]
    assert same_area(lower, [(0, -220, WIDTH, 220), (400, 220, 560, 900)])
    assert same_area(upper, [(0, 7340, WIDTH, 7780)])
    vdd = macro.pins["VDD"]
    assert (vdd.direction, vdd.use) == ("INOUT", "POWER")
    assert same_area(vdd.rects(), [(0, 3560, WIDTH, 4000)])
    assert text.count("SHAPE ABUTMENT ;") == 2

    # Check that OBS holds n3 and the unlabelled metal
    assert {layer for layer, _ in macro.obstructions} == {"Metal1"}
    assert same_area([rect for _, rect in macro.obstructions], [(1800, 1200, 2500, 1500), (300, 5600, 1000, 6000)])

    # Check that all metal is under one pin or OBS
    every = [rect for pin in macro.pins.values() for rect in pin.rects()] + [rect for _, rect in macro.obstructions]
    assert sum((rect[2] - rect[0]) * (rect[3] - rect[1]) for rect in every) == region(shapes[tech.METAL1]).area()


def test_site_lef(gds_dir, tmp_path):
    print("checking the site LEF")
    shapes, labels = base_cell()
    write_one(gds_dir, tmp_path, shapes, labels)
    text = (tmp_path / "lef" / "tc_sites.lef").read_text()
    assert text.startswith("# Written by thresh.views.lef\n")
    assert "SITE tc_DoubleSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.480 BY 7.560 ;\nEND tc_DoubleSite\n" in text
    assert text == lef.format_sites()


def test_committed_site_lef_is_current():
    print("comparing lef/tc_sites.lef with the writer")
    assert (ROOT / "lef" / "tc_sites.lef").read_text() == lef.format_sites()


def test_synthetic_cell_pins_are_reachable(gds_dir, tmp_path):
    print("counting Metal2 tracks on the synthetic cell")
    shapes, labels = base_cell()
    written = write_one(gds_dir, tmp_path, shapes, labels)
    accesses = access.file_access(written[0])
    assert [item.pin for item in accesses] == ["A", "Y"]
    assert access.failures(accesses) == []


def test_output_is_deterministic(gds_dir, tmp_path):
    print("writing twice and from shapes in reverse order")
    shapes, labels = base_cell()
    draw(gds_dir / "tc_schinv_1.gds", shapes, labels)
    lef.write_views(gds_dir, tmp_path / "first", ["tc_schinv_1"])
    lef.write_views(gds_dir, tmp_path / "second", ["tc_schinv_1"])

    reversed_dir = tmp_path / "reversed_gds"
    reversed_dir.mkdir()
    draw(reversed_dir / "tc_schinv_1.gds", shapes, labels, reverse=True)
    lef.write_views(reversed_dir, tmp_path / "third", ["tc_schinv_1"])

    for name in ("tc_schinv_1.lef", "tc_sites.lef"):
        first = (tmp_path / "first" / name).read_bytes()
        assert first == (tmp_path / "second" / name).read_bytes()
        assert first == (tmp_path / "third" / name).read_bytes()


def test_directions_by_argument(gds_dir, tmp_path):
    print("taking directions from an argument for a cell outside the table")
    shapes, labels = base_cell()
    written = write_one(
        gds_dir, tmp_path, shapes, labels, name="tc_probe_1", directions={"tc_probe_1": {"A": "INPUT", "Y": "INOUT"}}
    )
    macro = access.read_lef(written[0])["tc_probe_1"]
    assert macro.pins["Y"].direction == "INOUT"


def test_duplicate_label_on_one_piece_is_one_port(gds_dir, tmp_path):
    print("accepting a second A label on the same metal")
    shapes, labels = base_cell()
    shapes[tech.METAL1_PIN].append((350, 1900, 550, 2200))
    labels.append(("A", 450, 2000))
    written = write_one(gds_dir, tmp_path, shapes, labels)
    assert len(access.read_lef(written[0])["tc_schinv_1"].pins["A"].ports) == 1


# Error cases

def expect_error(gds_dir, tmp_path, shapes, labels, error, pattern, name="tc_schinv_1", **options):
    with pytest.raises(error, match=pattern) as caught:
        write_one(gds_dir, tmp_path, shapes, labels, name=name, **options)
    print(f"  {error.__name__}: {caught.value}")
    assert not (tmp_path / "lef").exists()


def test_missing_gds(tmp_path):
    print("missing GDS")
    with pytest.raises(lef.LayoutReadError, match="no such GDS file"):
        lef.write_views(tmp_path, tmp_path / "lef", ["tc_schinv_1"])
    assert not (tmp_path / "lef").exists()


def test_garbled_gds(gds_dir, tmp_path):
    print("text file in place of GDS, and a truncated stream")
    (gds_dir / "tc_schinv_1.gds").write_text("this is not a stream\n")
    with pytest.raises(lef.LayoutReadError, match="not a readable GDS stream"):
        lef.write_views(gds_dir, tmp_path / "lef", ["tc_schinv_1"])

    shapes, labels = base_cell()
    whole = draw(tmp_path / "whole.gds", shapes, labels).read_bytes()
    (gds_dir / "tc_schinv_1.gds").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(lef.LayoutReadError, match="not a readable GDS stream"):
        lef.write_views(gds_dir, tmp_path / "lef", ["tc_schinv_1"])
    assert not (tmp_path / "lef").exists()


def test_missing_top_cell(gds_dir, tmp_path):
    print("GDS without the named cell")
    shapes, labels = base_cell()
    draw(gds_dir / "tc_schinv_1.gds", shapes, labels, name="tc_other_1")
    with pytest.raises(lef.LayoutReadError, match="no cell named tc_schinv_1"):
        lef.write_views(gds_dir, tmp_path / "lef", ["tc_schinv_1"])


def test_no_boundary(gds_dir, tmp_path):
    print("no prBoundary")
    shapes, labels = base_cell()
    del shapes[tech.PRBOUNDARY]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.OutlineError, "no prBoundary")


@pytest.mark.parametrize("width", [WIDTH - 5, WIDTH + 5, WIDTH - 240])
def test_width_off_site_grid(gds_dir, tmp_path, width):
    print(f"width {width} dbu")
    shapes, labels = base_cell()
    shapes[tech.PRBOUNDARY] = [(0, 0, width, HEIGHT)]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.OutlineError, "not a whole number of 0.480 um sites")


@pytest.mark.parametrize("height", [HEIGHT - 5, HEIGHT + 5, 3780])
def test_wrong_height(gds_dir, tmp_path, height):
    print(f"height {height} dbu")
    shapes, labels = base_cell()
    shapes[tech.PRBOUNDARY] = [(0, 0, WIDTH, height)]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.OutlineError, "expected 7.560 um")


def test_boundary_off_origin(gds_dir, tmp_path):
    print("prBoundary moved off the origin")
    shapes, labels = base_cell()
    shapes[tech.PRBOUNDARY] = [(480, 0, WIDTH + 480, HEIGHT)]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.OutlineError, "not at the origin")


def test_label_not_over_pin_shape(gds_dir, tmp_path):
    print("label A beside its pin shape")
    shapes, labels = base_cell()
    labels = [label if label[0] != "A" else ("A", 400, 1450) for label in labels]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "label A at \\(0.400, 1.450\\) is not over")


def test_pin_shape_without_metal(gds_dir, tmp_path):
    print("pin shape and label of A away from any Metal1")
    shapes, labels = base_cell()
    shapes[tech.METAL1_PIN].append((1200, 2500, 1400, 2800))
    labels = [label if label[0] != "A" else ("A", 1300, 2600) for label in labels]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "has no Metal1 under it")


def test_duplicate_signal_label(gds_dir, tmp_path):
    print("label A on two separate pieces of metal")
    shapes, labels = base_cell()
    shapes[tech.METAL1_PIN].append((300, 5600, 1000, 6000))
    labels.append(("A", 600, 5800))
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "signal pin A is labelled on separate Metal1 pieces")


def test_two_labels_on_one_piece(gds_dir, tmp_path):
    print("labels A and Y on one piece of metal")
    shapes, labels = base_cell()
    labels.append(("Y", 1000, 1400))
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "carries labels A and Y")


@pytest.mark.parametrize("power", ["VDD", "VSS"])
def test_missing_power_pin(gds_dir, tmp_path, power):
    print(f"no {power} label")
    shapes, labels = base_cell()
    labels = [label for label in labels if label[0] != power]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, f"required pin {power} has no label")


@pytest.mark.parametrize("rail_y", [0, 7560])
def test_vss_on_one_rail_only(gds_dir, tmp_path, rail_y):
    print(f"VSS label left off the rail at y = {rail_y}")
    shapes, labels = base_cell()
    labels = [label for label in labels if label != ("VSS", 1440, rail_y)]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, f"VSS does not cover its rail at y = {rail_y / 1000:.3f}")


def test_missing_signal_pin(gds_dir, tmp_path):
    print("no Y label")
    shapes, labels = base_cell()
    labels = [label for label in labels if label[0] != "Y"]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "pin Y has no label")


def test_unknown_pin_name(gds_dir, tmp_path):
    print("pin label B that the direction table does not know")
    shapes, labels = base_cell()
    shapes[tech.METAL1_PIN].append((300, 5600, 1000, 6000))
    labels.append(("B", 600, 5800))
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "pin label B .* has no direction")


def test_unknown_cell(gds_dir, tmp_path):
    print("cell outside the direction table")
    shapes, labels = base_cell()
    expect_error(gds_dir, tmp_path, shapes, labels, lef.PinError, "no pin directions known", name="tc_probe_1")


@pytest.mark.parametrize("layer", [tech.METAL2, tech.VIA1, (10, 2)])
def test_metal2_or_via1_rejected(gds_dir, tmp_path, layer):
    print(f"shape on {layer[0]}/{layer[1]}")
    shapes, labels = base_cell()
    shapes[layer] = [(300, 1300, 500, 1500)]
    expect_error(gds_dir, tmp_path, shapes, labels, lef.ForbiddenLayerError, "cells must contain no Metal2 or Via1")


def test_failed_cell_writes_nothing(gds_dir, tmp_path):
    print("one good and one bad cell in one run")
    shapes, labels = base_cell()
    draw(gds_dir / "tc_schinv_1.gds", shapes, labels)
    del shapes[tech.PRBOUNDARY]
    draw(gds_dir / "tc_schinv_4.gds", shapes, labels, name="tc_schinv_4")
    with pytest.raises(lef.OutlineError):
        lef.write_views(gds_dir, tmp_path / "lef", ["tc_schinv_1", "tc_schinv_4"])
    assert not (tmp_path / "lef").exists()


# Command line

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "thresh.views.lef", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120
    )


def test_cli_writes_and_reports(gds_dir, tmp_path):
    print("running the command line on the synthetic cell")
    shapes, labels = base_cell()
    draw(gds_dir / "tc_schinv_1.gds", shapes, labels)
    result = run_cli("--gds", str(gds_dir), "--out", str(tmp_path / "lef"), "tc_schinv_1")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert f"wrote {tmp_path / 'lef' / 'tc_schinv_1.lef'}" in result.stdout
    assert f"wrote {tmp_path / 'lef' / 'tc_sites.lef'}" in result.stdout
    assert sorted(path.name for path in (tmp_path / "lef").iterdir()) == ["tc_schinv_1.lef", "tc_sites.lef"]


def test_cli_error_is_one_line(gds_dir, tmp_path):
    print("running the command line on a garbled GDS")
    (gds_dir / "tc_schinv_1.gds").write_bytes(b"\x00\x01garbage")
    result = run_cli("--gds", str(gds_dir), "--out", str(tmp_path / "lef"), "tc_schinv_1")
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("lef: error: ")
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "lef").exists()


# OpenROAD reader

def test_openroad_reads_lef(gds_dir, tmp_path):
    print("reading the kit tech LEF, the site LEF and the cell LEF in OpenROAD")
    assert shutil.which("openroad"), "openroad is not on the path"
    assert KIT_TECH_LEF.is_file(), f"kit tech LEF missing: {KIT_TECH_LEF}"
    shapes, labels = base_cell()
    written = write_one(gds_dir, tmp_path, shapes, labels)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {KIT_TECH_LEF}\n"
        f"read_lef {tmp_path / 'lef' / 'tc_sites.lef'}\n"
        f"read_lef {written[0]}\n"
        "set master [[ord::get_db] findMaster tc_schinv_1]\n"
        'puts "master [$master getName] [$master getWidth] [$master getHeight] [[$master getSite] getName]"\n'
        'foreach term [$master getMTerms] { puts "term [$term getName] [$term getIoType] [$term getSigType]" }\n'
    )
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    output = result.stdout + result.stderr
    assert "[ERROR" not in output
    assert "[WARNING" not in output
    assert "master tc_schinv_1 2880 7560 tc_DoubleSite" in output
    for term in ("term A INPUT SIGNAL", "term Y OUTPUT SIGNAL", "term VDD INOUT POWER", "term VSS INOUT GROUND"):
        assert term in output


# Antenna figures

def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def antenna_lines(text, pin):
    """Return the ANTENNA lines of PIN, which come before its first PORT."""
    lines = text.splitlines()
    start = lines.index(f"  PIN {pin}")
    end = lines.index("    PORT", start)
    return [line for line in lines[start:end] if "ANTENNA" in line]


def antenna_figure(text, pin, kind):
    found = [line.split() for line in antenna_lines(text, pin) if line.split()[0] == f"ANTENNA{kind}AREA"]
    assert len(found) == 1, f"{pin}: {len(found)} ANTENNA{kind}AREA lines"
    words = found[0]
    assert words[2:] == ["LAYER", "Metal1", ";"], words
    assert re.fullmatch(r"\d+\.\d{4}", words[1]), words[1]
    return Decimal(words[1])


def um2(value):
    """Round a hand calculation in um2 to the LEF's four decimals."""
    return Decimal(value).quantize(Decimal("0.0001"), rounding=ROUND_HALF_UP)


@pytest.mark.parametrize("dbu2, written", [
    (0, "0.0000"), (49, "0.0000"), (50, "0.0001"), (149, "0.0001"), (150, "0.0002"),
    (250, "0.0003"), (52000, "0.0520"), (1023000, "1.0230"), (12345678, "12.3457"),
])
def test_square_microns(dbu2, written):
    print(f"{dbu2} dbu2 is {written} um2")
    assert lef.square_microns(dbu2) == written


def test_synthetic_antenna_figures(gds_dir, tmp_path):
    print("gate area on A and drain area on Y of the synthetic cell")
    shapes, labels = base_cell()
    text = write_one(gds_dir, tmp_path, shapes, labels)[0].read_text()
    print("\n".join(antenna_lines(text, "A") + antenna_lines(text, "Y")))

    # Check the kit's form and order
    assert antenna_lines(text, "A") == ["    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.0520 LAYER Metal1 ;"]
    assert antenna_lines(text, "Y") == ["    ANTENNADIFFAREA 0.5400 LAYER Metal1 ;"]
    assert area(A_GATE) == 52000 and area(Y_DRAIN) == 540000
    assert antenna_lines(text, "VDD") == [] and antenna_lines(text, "VSS") == []


def test_gate_on_other_net_not_counted(gds_dir, tmp_path):
    print("a second gate on n3 leaves A's figure alone")
    shapes, labels = base_cell()
    shapes[tech.ACTIV].append((1900, 700, 2400, 1000))
    shapes[tech.GATPOLY].append((2000, 600, 2130, 1350))
    shapes[tech.CONT].append((2000, 1250, 2130, 1380))
    text = write_one(gds_dir, tmp_path, shapes, labels)[0].read_text()
    assert antenna_figure(text, "A", "GATE") == Decimal("0.0520")


def test_two_gates_on_one_pin_add(gds_dir, tmp_path):
    print("a second gate on A's GatPoly doubles its figure")
    shapes, labels = base_cell()
    shapes[tech.ACTIV].append((1000, 1550, 1600, 1950))
    shapes[tech.GATPOLY].append((1200, 1500, 1330, 2050))
    text = write_one(gds_dir, tmp_path, shapes, labels)[0].read_text()
    assert antenna_figure(text, "A", "GATE") == Decimal("0.1040")


def test_inout_pin_writes_what_it_has(gds_dir, tmp_path):
    print("INOUT pin Y with a drain and no gate")
    shapes, labels = base_cell()
    written = write_one(
        gds_dir, tmp_path, shapes, labels, name="tc_probe_1", directions={"tc_probe_1": {"A": "INPUT", "Y": "INOUT"}}
    )
    assert antenna_lines(written[0].read_text(), "Y") == ["    ANTENNADIFFAREA 0.5400 LAYER Metal1 ;"]


def test_smallest_gate_written(gds_dir, tmp_path):
    print("a gate of 50 dbu2 is written as 0.0001 um2")
    shapes, labels = base_cell()
    shapes[tech.ACTIV][0] = (1325, 700, 1600, 710)
    text = write_one(gds_dir, tmp_path, shapes, labels)[0].read_text()
    assert antenna_figure(text, "A", "GATE") == Decimal("0.0001")


def test_gate_that_rounds_to_zero(gds_dir, tmp_path):
    print("a gate of 45 dbu2 would be written as zero")
    shapes, labels = base_cell()
    shapes[tech.ACTIV][0] = (1325, 700, 1600, 709)
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError, "input pin A reaches no gate")


def test_input_without_contact(gds_dir, tmp_path):
    print("A's GatPoly without its contact")
    shapes, labels = base_cell()
    shapes[tech.CONT].remove(A_CONTACT)
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError, "input pin A reaches no gate .* no ANTENNAGATEAREA")


def test_input_without_activ(gds_dir, tmp_path):
    print("A's GatPoly over no Activ")
    shapes, labels = base_cell()
    shapes[tech.ACTIV].remove(A_ACTIV)
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError, "input pin A reaches no gate")


def test_output_without_drain(gds_dir, tmp_path):
    print("Y's contact removed from its drain")
    shapes, labels = base_cell()
    shapes[tech.CONT].remove(Y_CONTACT)
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError,
                 "output pin Y reaches no source or drain .* no ANTENNADIFFAREA")


def test_output_contact_on_gate_only(gds_dir, tmp_path):
    print("Y contacted to GatPoly and no diffusion")
    shapes, labels = base_cell()
    shapes[tech.ACTIV].remove(Y_ACTIV)
    shapes[tech.GATPOLY].append((1750, 4550, 2010, 4810))
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError, "output pin Y reaches no source or drain")


def test_inout_without_device(gds_dir, tmp_path):
    print("INOUT pin Y reaching nothing")
    shapes, labels = base_cell()
    shapes[tech.CONT].remove(Y_CONTACT)
    expect_error(gds_dir, tmp_path, shapes, labels, lef.AntennaError, "pin Y reaches neither a gate nor a source",
                 name="tc_probe_1", directions={"tc_probe_1": {"A": "INPUT", "Y": "INOUT"}})


def test_cli_antenna_error(gds_dir, tmp_path):
    print("running the command line on a cell whose A has no gate")
    shapes, labels = base_cell()
    shapes[tech.CONT].remove(A_CONTACT)
    draw(gds_dir / "tc_schinv_1.gds", shapes, labels)
    result = run_cli("--gds", str(gds_dir), "--out", str(tmp_path / "lef"), "tc_schinv_1")
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("lef: error: tc_schinv_1: input pin A reaches no gate")
    assert not (tmp_path / "lef").exists()


# Antenna figures of the library cells

def schematic_devices(cell):
    """Read (drain, gate, source, w, l) in um from a cell's schematic."""
    devices = []
    for line in (ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        devices.append((*words[1:4], Decimal(values["w"].rstrip("u")), Decimal(values["l"].rstrip("u"))))
    return devices


@pytest.fixture(scope="module")
def library_lefs(tmp_path_factory):
    print("drawing the library cells and writing their LEF")
    gds = tmp_path_factory.mktemp("gds")
    out = tmp_path_factory.mktemp("lef")
    for name in library.CELLS:
        layout, _ = GENERATORS[name]()
        layout.write(str(gds / f"{name}.gds"))
    lef.write_views(gds, out, library.CELLS)
    return {name: (out / f"{name}.lef").read_text() for name in library.CELLS}


def test_schinv_input_gate_area(library_lefs):
    # Mn1, Mn2, Mp1 and Mp2 take A, at the core's widths and one gate length
    core = {name: Decimal(str(width)) for name, width in library.CORE.items()}
    length = Decimal(str(library.GATE_LENGTH))
    expected = (core["Mn1"] + core["Mn2"] + core["Mp1"] + core["Mp2"]) * length
    written = antenna_figure(library_lefs["tc_schinv_1"], "A", "GATE")
    print(f"tc_schinv_1 A: (1.2 + 1.2 + 1.5 + 1.5) x 0.13 = {expected} um2, LEF {written}")
    assert written == um2(expected)


def test_schinv_output_drain_area(library_lefs):
    # Mn4 and Mp4 share Y on one drain column Y_END long
    widths = Decimal(str(library.INV_1["n"])) + Decimal(str(library.INV_1["p"]))
    expected = widths * Decimal(str(schinv.Y_END))
    written = antenna_figure(library_lefs["tc_schinv_1"], "Y", "DIFF")
    print(f"tc_schinv_1 Y: (0.74 + 1.12) x 0.55 = {expected} um2, LEF {written}")
    assert written == um2(expected)


def test_flipflop_clock_gate_area(library_lefs):
    # CLK drives only the first clock inverter
    length = Decimal(str(library.GATE_LENGTH))
    expected = (Decimal(str(schdfrbp.CLOCK_N)) + Decimal(str(schdfrbp.CLOCK_P))) * length
    written = antenna_figure(library_lefs["tc_schdfrbp_1"], "CLK", "GATE")
    print(f"tc_schdfrbp_1 CLK: (0.52 + 0.78) x 0.13 = {expected} um2, LEF {written}")
    assert written == um2(expected)


def test_flipflop_output_drain_area(library_lefs):
    # Q is the drain of Mn20 and Mp20, on a column Q_DRAIN long
    widths = sum(w for drain, _, _, w, _ in schematic_devices("tc_schdfrbp_1") if drain == "Q")
    expected = widths * Decimal(str(schdfrbp.Q_DRAIN))
    written = antenna_figure(library_lefs["tc_schdfrbp_1"], "Q", "DIFF")
    print(f"tc_schdfrbp_1 Q: {widths} x 0.46 = {expected} um2, LEF {written}")
    assert widths == Decimal("1.86")
    assert written == um2(expected)


@pytest.mark.parametrize("cell", library.CELLS)
def test_every_input_matches_schematic(library_lefs, cell):
    devices = schematic_devices(cell)
    for pin, direction in lef.PIN_DIRECTIONS[cell].items():
        if direction != lef.INPUT:
            assert not [line for line in antenna_lines(library_lefs[cell], pin) if "GATEAREA" in line]
            continue
        expected = sum(w * l for _, gate, _, w, l in devices if gate == pin)
        written = antenna_figure(library_lefs[cell], pin, "GATE")
        print(f"{cell} {pin}: schematic {expected} um2, LEF {written}")
        assert expected > 0
        assert written == um2(expected)


def test_schinv_without_input_contact(tmp_path):
    print("tc_schinv_1 with the contact on A's GatPoly removed")
    layout, cell = GENERATORS["tc_schinv_1"]()
    contacts = cell.shapes(layout.layer(*tech.CONT))
    pins = db.Region(cell.shapes(layout.layer(*tech.METAL1_PIN)))
    a_label = next(shape.text for shape in cell.shapes(layout.layer(*tech.METAL1_TEXT)).each() if shape.text_string == "A")
    a_pin = pins.interacting(db.Region(db.Box(a_label.x - 1, a_label.y - 1, a_label.x + 1, a_label.y + 1)))
    poly = db.Region(cell.shapes(layout.layer(*tech.GATPOLY)))
    removed = [shape for shape in contacts.each()
               if not a_pin.interacting(db.Region(shape.box)).is_empty()
               and not poly.interacting(db.Region(shape.box)).is_empty()]
    assert len(removed) == 1
    contacts.erase(removed[0])

    gds = tmp_path / "gds"
    gds.mkdir()
    layout.write(str(gds / "tc_schinv_1.gds"))
    with pytest.raises(lef.AntennaError, match="tc_schinv_1: input pin A reaches no gate") as caught:
        lef.write_views(gds, tmp_path / "lef", ["tc_schinv_1"])
    print(f"  {caught.value}")
    assert not (tmp_path / "lef").exists()


def test_openroad_reads_antenna(gds_dir, tmp_path):
    print("reading the synthetic cell's antenna figures through OpenROAD's database")
    assert shutil.which("openroad"), "openroad is not on the path"
    assert KIT_TECH_LEF.is_file(), f"kit tech LEF missing: {KIT_TECH_LEF}"
    shapes, labels = base_cell()
    written = write_one(gds_dir, tmp_path, shapes, labels)
    script = tmp_path / "antenna.py"
    script.write_text(
        "import odb\n"
        "database = odb.dbDatabase.create()\n"
        f"for path in ({str(KIT_TECH_LEF)!r}, {str(tmp_path / 'lef' / 'tc_sites.lef')!r}, {str(written[0])!r}):\n"
        "    odb.read_lef(database, path)\n"
        "for term in database.findMaster('tc_schinv_1').getMTerms():\n"
        "    model = term.getDefaultAntennaModel()\n"
        "    gates = [(area, layer.getName()) for area, layer in model.getGateArea()] if model else []\n"
        "    drains = [(area, layer.getName()) for area, layer in term.getDiffArea()]\n"
        "    print('antenna', term.getName(), gates, drains)\n"
    )
    result = subprocess.run(
        ["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    output = result.stdout + result.stderr
    assert "[ERROR" not in output and "[WARNING" not in output
    assert "antenna A [(0.052, 'Metal1')] []" in output
    assert "antenna Y [] [(0.54, 'Metal1')]" in output
    assert "antenna VDD [] []" in output
