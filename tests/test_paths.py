import klayout.db as db
import pytest

from layout import paths

MET3, MET4, VIA3 = (70, 20), (71, 20), (70, 44)
MET3_LABEL = (70, 5)


def write(tmp_path, shapes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wires")
    for spec, (x0, y0, x1, y1) in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    for spec, text, x, y in labels:
        cell.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(x, y)))
    path = tmp_path / "wires.gds"
    layout.write(str(path))
    return paths.Drawing(str(path))


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001))


def strip_net(drawing):
    return drawing.net_at("met3", db.DPoint(0.5, 0.5))


# a straight wire: sheet resistance times squares between the terminals
def test_straight_wire(tmp_path):
    drawing = write(tmp_path, [(MET3, (0, 0, 40, 1))])
    ohms, _ = paths.resistance(drawing, strip_net(drawing), ("met3", box(0, 0, 1, 1)), ("met3", box(39, 0, 40, 1)))
    assert ohms == pytest.approx(38 * paths.SHEET["met3"], rel=0.03)


def test_wider_wire_halves_the_resistance(tmp_path):
    drawing = write(tmp_path, [(MET3, (0, 0, 40, 2))])
    ohms, _ = paths.resistance(drawing, strip_net(drawing), ("met3", box(0, 0, 1, 2)), ("met3", box(39, 0, 40, 2)))
    assert ohms == pytest.approx(19 * paths.SHEET["met3"], rel=0.03)


# cuts in parallel: one via3 against an array of four
@pytest.mark.parametrize("count", [1, 4])
def test_via_array(tmp_path, count):
    cuts = [(VIA3, (0.5 + 0.4 * i, 0.5, 0.7 + 0.4 * i, 0.7)) for i in range(count)]
    drawing = write(tmp_path, [(MET3, (0, 0, 2.2, 1.2)), (MET4, (0, 0, 2.2, 1.2))] + cuts)
    ohms, _ = paths.resistance(drawing, strip_net(drawing), ("met3", box(0, 0, 2.2, 1.2)), ("met4", box(0, 0, 2.2, 1.2)))
    assert ohms == pytest.approx(paths.CUT["via3"] / count, rel=0.01)


# a probe off the current path reads the drop only up to where it leaves the wire
@pytest.mark.parametrize("tap, share", [(20.0, 0.5), (39.0, 0.0)])
def test_sense_probe(tmp_path, tap, share):
    drawing = write(tmp_path, [(MET3, (0, 0, 40, 1)), (MET3, (tap - 0.5, 1, tap + 0.5, 11))])
    ohms, drop = paths.resistance(drawing, strip_net(drawing), ("met3", box(0, 0, 1, 1)), ("met3", box(39, 0, 40, 1)),
                                  ("met3", box(tap - 0.5, 10, tap + 0.5, 11)))
    assert drop == pytest.approx(share * ohms, abs=0.03 * ohms)


# missing or broken inputs fail
def test_terminals_on_two_nets_fail(tmp_path):
    drawing = write(tmp_path, [(MET3, (0, 0, 10, 1)), (MET3, (20, 0, 30, 1))])
    with pytest.raises(paths.Missing):
        paths.resistance(drawing, strip_net(drawing), ("met3", box(0, 0, 1, 1)), ("met3", box(29, 0, 30, 1)))


def test_missing_label_fails(tmp_path):
    drawing = write(tmp_path, [(MET3, (0, 0, 10, 1))], [(MET3_LABEL, "vb", 5, 0.5)])
    assert drawing.label("vb")[0] == "met3"
    with pytest.raises(paths.Missing):
        drawing.label("va")


def test_core_paths_missing_fail(tmp_path):
    drawing = write(tmp_path, [(MET3, (0, 0, 10, 1))], [(MET3_LABEL, "va", 5, 0.5)])
    _, _, _, errors, _ = paths.measure(drawing.path)
    assert len(errors) == 5


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        paths.Drawing(str(path))
