import json

import klayout.db as db
import pytest

from boltburst import current_density


def draw(path, via_count=10):
    """A strap of 3 um Metal2 over 2 um Metal3, and a row of Via1 cuts on a Metal1 strip."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strap")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*current_density.GDS_LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    box("Metal2", 0, 0, 20, 3)
    box("Metal3", 0, 0.5, 20, 2.5)
    box("Metal1", 0, 10, 20, 10.5)
    for index in range(via_count):
        x = 0.2 + 0.41 * index
        box("Via1", x, 10.15, x + 0.19, 10.34)
    # a piece of TopMetal2 in two parts along one line
    box("TopMetal2", 0, 20, 4, 22)
    box("TopMetal2", 6, 20, 7.5, 22)
    layout.write(str(path))
    return path


def items():
    return [
        {"name": "strap", "kind": "cut", "layers": ["Metal2", "Metal3"], "line": [10, -1, 10, 4],
         "current": ["ia"], "share": 1.0},
        {"name": "row", "kind": "vias", "layer": "Via1", "box": [0, 10, 20, 10.5], "current": ["ib"], "share": 1.0},
        {"name": "pad", "kind": "cut", "layers": ["TopMetal2"], "line": [-1, 21, 9, 21],
         "current": ["ia", "ib"], "share": 0.5},
    ]


@pytest.fixture
def drawing(tmp_path):
    return current_density.Drawing(draw(tmp_path / "strap.gds"))


def test_widths_and_counts_are_read_from_the_drawing(drawing):
    assert drawing.width("Metal2", [10, -1, 10, 4]) == pytest.approx(3.0)
    assert drawing.width("Metal3", [10, -1, 10, 4]) == pytest.approx(2.0)
    assert drawing.width("TopMetal2", [-1, 21, 9, 21]) == pytest.approx(5.5)
    assert drawing.via_count("Via1", [0, 10, 20, 10.5]) == 10
    assert drawing.via_count("Via1", [0, 10, 2.1, 10.5]) == 5


def test_ratios_follow_the_limits(drawing):
    # strap: 3 um x 2 + 2 um x 2 = 10 mA; row: 10 x 0.4 = 4 mA; pad: 5.5 um x 16 = 88 mA
    rows = current_density.evaluate(drawing, items(), {"ia": 5.0, "ib": 2.0})
    ratio = {row["name"]: row["ratio"] for row in rows}
    assert ratio["strap"] == pytest.approx(0.5)
    assert ratio["row"] == pytest.approx(0.5)
    assert ratio["pad"] == pytest.approx(3.5 / 88)


@pytest.mark.parametrize("currents, expected", [({"ia": 12.0, "ib": 1.0}, "strap"), ({"ia": 1.0, "ib": 12.0}, "row")])
def test_worst_is_picked_in_either_order(drawing, currents, expected):
    rows = current_density.evaluate(drawing, items(), currents)
    assert current_density.worst(rows)["name"] == expected
    assert current_density.worst(list(reversed(rows)))["name"] == expected


def test_a_cut_via_row_raises_the_ratio(tmp_path):
    full = current_density.Drawing(draw(tmp_path / "full.gds", via_count=40))
    cut = current_density.Drawing(draw(tmp_path / "cut.gds", via_count=4))
    currents = {"ia": 1.0, "ib": 13.0}
    full_ratio = current_density.worst(current_density.evaluate(full, items(), currents))
    cut_ratio = current_density.worst(current_density.evaluate(cut, items(), currents))
    assert full_ratio["ratio"] == pytest.approx(13.0 / 16.0)
    assert cut_ratio["name"] == "row"
    assert cut_ratio["ratio"] == pytest.approx(13.0 / 1.6)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(current_density.CheckError):
        current_density.Drawing(tmp_path / "absent.gds")


def test_a_missing_current_fails(drawing):
    with pytest.raises(current_density.CheckError, match="no current ib"):
        current_density.evaluate(drawing, items(), {"ia": 5.0})


def test_a_missing_via_row_fails(tmp_path):
    drawing = current_density.Drawing(draw(tmp_path / "none.gds", via_count=0))
    with pytest.raises(current_density.CheckError, match="no Via1"):
        current_density.evaluate(drawing, items(), {"ia": 5.0, "ib": 2.0})


def test_a_line_that_crosses_no_metal_fails(drawing):
    astray = [{"name": "astray", "kind": "cut", "layers": ["Metal2"], "line": [30, -1, 30, 4], "current": ["ia"],
               "share": 1.0}]
    with pytest.raises(current_density.CheckError, match="no Metal2"):
        current_density.evaluate(drawing, astray, {"ia": 5.0})


@pytest.mark.parametrize("share", [0, 1.5, -0.5])
def test_a_share_outside_zero_to_one_fails(drawing, share):
    bad = [dict(items()[0], share=share)]
    with pytest.raises(current_density.CheckError):
        current_density.evaluate(drawing, bad, {"ia": 5.0})


def test_a_slanted_line_fails(drawing):
    slanted = [dict(items()[0], line=[0, 0, 5, 5])]
    with pytest.raises(current_density.CheckError):
        current_density.evaluate(drawing, slanted, {"ia": 5.0})


def test_current_record_is_read_in_milliamperes(tmp_path):
    record = tmp_path / "currents.txt"
    lines = ["# average device currents, A"]
    for device in current_density.DEVICES:
        lines += [f"ic_{device} 0.0123", f"ib_{device} 2.0E-05"]
    record.write_text("\n".join(lines) + "\n")
    currents = current_density.read_currents(record)
    assert currents["ic_cb_p"] == pytest.approx(12.3)
    assert currents["ie_ce_n"] == pytest.approx(12.32)


@pytest.mark.parametrize("text", ["ic_cb_p 0.01\n", "ic_cb_p nan\n", "ic_cb_p twelve\n", "garbled line here\n"])
def test_a_garbled_or_short_current_record_fails(tmp_path, text):
    record = tmp_path / "currents.txt"
    record.write_text(text)
    with pytest.raises(current_density.CheckError):
        current_density.read_currents(record)


def test_a_missing_current_record_fails(tmp_path):
    with pytest.raises(current_density.CheckError):
        current_density.read_currents(tmp_path / "absent.txt")


def test_path_list_without_items_fails(tmp_path):
    paths = tmp_path / "paths.json"
    paths.write_text(json.dumps({"cell": "strap"}))
    with pytest.raises(current_density.CheckError):
        current_density.read_paths(paths)
    with pytest.raises(current_density.CheckError):
        current_density.read_paths(tmp_path / "absent.json")
