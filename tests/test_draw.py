import klayout.db as db
import pytest

from andorcheck import cdl, template
from andorcheck.draw import Canvas, Device, LayoutError

SPEC = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 200)

TRANSISTOR = {
    (1, 0): [(100, 200, 1100, 1200)],
    (5, 0): [(450, 20, 650, 1380)],
    (8, 0): [(120, 270, 380, 1130), (820, 270, 1080, 1130), (450, 1340, 650, 1500)],
    (44, 0): [(-170, -70, 1370, 1470)],
}


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, layers in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in layers.items():
            for box in boxes:
                cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return str(path)


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def test_device_moves_activ_to_origin(tmp_path):
    device = Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": TRANSISTOR}))
    assert (device.width, device.height) == (1000, 1000)
    assert box_tuple(device.activ) == (0, 0, 1000, 1000)
    assert [box_tuple(box) for box in device.strips] == [(20, 70, 280, 930), (720, 70, 980, 930)]
    assert [box_tuple(box) for box in device.gate_metal] == [(350, 1140, 550, 1300)]
    assert [box_tuple(box) for box in device.fingers] == [(350, -180, 550, 1180)]


def test_device_ignores_labels(tmp_path):
    path = tmp_path / "dev.gds"
    layout = db.Layout()
    cell = layout.create_cell("dev")
    for (layer, datatype), boxes in TRANSISTOR.items():
        for box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("D", db.Trans(200, 500)))
    layout.write(str(path))
    assert "Metal1.text" not in Device(SPEC, str(path)).shapes


def test_no_top_cell(tmp_path):
    with pytest.raises(LayoutError):
        Device(SPEC, write_gds(tmp_path / "dev.gds", {}))


def test_two_top_cells(tmp_path):
    with pytest.raises(LayoutError):
        Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": TRANSISTOR, "other": TRANSISTOR}))


def test_no_activ(tmp_path):
    layers = {key: boxes for key, boxes in TRANSISTOR.items() if key != (1, 0)}
    with pytest.raises(LayoutError):
        Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": layers}))


@pytest.mark.parametrize("layer", [(99, 0), (10, 0)], ids=["unknown", "metal2"])
def test_layer_not_on_a_device(tmp_path, layer):
    layers = dict(TRANSISTOR)
    layers[layer] = [(0, 0, 100, 100)]
    with pytest.raises(LayoutError):
        Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": layers}))


@pytest.mark.parametrize("layer", [(8, 0), (5, 0)], ids=["metal1", "gatpoly"])
def test_missing_device_layer(tmp_path, layer):
    layers = {key: boxes for key, boxes in TRANSISTOR.items() if key != layer}
    with pytest.raises(LayoutError):
        Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": layers}))


def test_finger_count_differs_from_schematic(tmp_path):
    spec = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 2000, 450, fingers=2)
    with pytest.raises(LayoutError):
        Device(spec, write_gds(tmp_path / "dev.gds", {"dev": TRANSISTOR}))


def test_place(tmp_path):
    device = Device(SPEC, write_gds(tmp_path / "dev.gds", {"dev": TRANSISTOR}))
    canvas = Canvas("cell")
    placed = device.place(canvas, 635, 350)
    assert box_tuple(placed.activ) == (635, 350, 1635, 1350)
    assert box_tuple(placed.gate_metal[0]) == (985, 1490, 1185, 1650)
    assert box_tuple(canvas.region("Activ").bbox()) == (635, 350, 1635, 1350)
    with pytest.raises(LayoutError):
        device.place(canvas, 633, 350)
    with pytest.raises(LayoutError):
        device.place(canvas, 635, 352)


def test_box_on_grid():
    canvas = Canvas("cell")
    assert box_tuple(canvas.box("Metal1", 0, 0, 5, 5)) == (0, 0, 5, 5)


@pytest.mark.parametrize("edges", [(1, 0, 10, 10), (0, 3, 10, 10), (0, 0, 12, 10), (0, 0, 10, 14)])
def test_box_off_grid(edges):
    with pytest.raises(LayoutError):
        Canvas("cell").box("Metal1", *edges)


@pytest.mark.parametrize("edges", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 5, 10)])
def test_empty_box(edges):
    with pytest.raises(LayoutError):
        Canvas("cell").box("Metal1", *edges)


def test_pin_label_on_grid():
    canvas = Canvas("cell")
    canvas.pin("Metal1", "A", 0, 0, 15, 20)
    texts = list(canvas.cell.shapes(canvas.layer("Metal1.text")).each())
    assert [(text.text_string, text.text_pos.x, text.text_pos.y) for text in texts] == [("A", 5, 10)]
    assert canvas.region("Metal1.pin").bbox() == db.Box(0, 0, 15, 20)


def test_frame():
    canvas = Canvas("cell")
    canvas.frame(960)
    side = template.SIDE_OVERHANG
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, 960, template.HEIGHT)
    assert canvas.region("ThickGateOx").bbox() == db.Box(-side, 0, 960 + side, template.HEIGHT)
    assert canvas.region("Metal1").merged().count() == 2
    assert canvas.region("Metal1").bbox() == db.Box(0, -240, 960, 5280)


def test_double_height_frame():
    canvas = Canvas("cell")
    canvas.frame(960, rows=2)
    assert canvas.region("prBoundary").bbox() == db.Box(0, 0, 960, 2 * template.HEIGHT)
    rails = {}
    for text in canvas.cell.shapes(canvas.layer("Metal1.text")).each():
        rails.setdefault(text.text_string, []).append(text.text_pos.y)
    assert {name: sorted(ys) for name, ys in rails.items()} == {"VSS": [0, 10080], "VDD": [5040]}


@pytest.mark.parametrize("rows", [0, 3])
def test_frame_rows_out_of_range(rows):
    with pytest.raises(LayoutError):
        Canvas("cell").frame(960, rows=rows)


def test_row_well():
    canvas = Canvas("cell")
    canvas.row_well(480)
    side = template.SIDE_OVERHANG
    assert canvas.region("NWell").bbox() == db.Box(-side, template.WELL_LINE, 480 + side, template.ROW_WELL_TOP)
    assert canvas.region("pSD").bbox() == db.Box(0, template.PSD_LINE, 480, template.HEIGHT)


def test_one_contact_fits():
    canvas = Canvas("cell")
    canvas.contacts(0, 0, 300, 300)
    assert [box_tuple(box.bbox()) for box in canvas.region("Cont").each()] == [(70, 70, 230, 230)]


def test_no_contact_fits():
    with pytest.raises(LayoutError):
        Canvas("cell").contacts(0, 0, 295, 300)
    with pytest.raises(LayoutError):
        Canvas("cell").contacts(0, 0, 300, 295)


def test_two_contacts_fit():
    canvas = Canvas("cell")
    canvas.contacts(0, 0, 640, 300)
    assert canvas.region("Cont").count() == 2
    canvas = Canvas("cell")
    canvas.contacts(0, 0, 635, 300)
    assert canvas.region("Cont").count() == 1


def test_channel_off_schematic_size(tmp_path):
    spec = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 205)
    with pytest.raises(LayoutError, match="channels drawn as"):
        Device(spec, write_gds(tmp_path / "dev.gds", {"dev": TRANSISTOR}))
