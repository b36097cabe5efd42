# ------------------------------------------------------------------------
# test_conventions.py  pin access and empty rail tracks
# ------------------------------------------------------------------------
import klayout.db as db
import pytest

from cases.layouts import WIDTH, row_cell
from sg13dp import tech
from sg13dp.conventions import check, via_tracks


def _bar(x0, y0, x1, y1):
    return db.Region(db.Box(*(tech.to_dbu(v) for v in (x0, y0, x1, y1))))


@pytest.mark.parametrize("box,tracks", [
    ((0.335, 1.345, 1.105, 1.555), [0.48, 0.96]),     # exact end caps on both tracks
    ((0.336, 1.345, 1.105, 1.555), [0.96]),           # 1 nm short on the left
    ((0.335, 1.345, 1.104, 1.555), [0.48]),           # 1 nm short on the right
    ((0.335, 1.345, 1.105, 1.554), []),               # 1 nm too thin for V1.c
    ((0.855, 1.0, 1.065, 1.29), [0.96]),              # upright landing, end caps in y
    ((0.855, 1.0, 1.065, 1.289), []),
])
def test_via_tracks_at_the_limits(box, tracks):
    assert via_tracks(_bar(*box), 3.84) == tracks


def test_cell_with_two_track_pins_passes(tmp_path):
    assert check(row_cell(tmp_path / "ok.gds"), "case_buf") == []


def test_pin_on_one_track_fails(tmp_path):
    pins = {"A": (tech.METAL1_PIN, (0.336, 1.345, 1.105, 1.555)),
            "Y": (tech.METAL1_PIN, (0.335, 2.155, 1.585, 2.365)),
            "VSS": (tech.METAL1_PIN, (0, -0.22, WIDTH, 0.22)),
            "VDD": (tech.METAL1_PIN, (0, 3.56, WIDTH, 4.0))}
    problems = check(row_cell(tmp_path / "one.gds", pins=pins), "case_buf")
    assert len(problems) == 1 and "pin A" in problems[0]


@pytest.mark.parametrize("box,hits", [
    ((1.3, 0.50, 1.46, 1.2), []),            # starts at the top of track 1
    ((1.3, 0.495, 1.46, 1.2), [1]),          # reaches 5 nm into track 1
    ((1.3, 2.6, 1.46, 3.28), []),            # ends at the bottom of track 8
    ((1.3, 2.6, 1.46, 3.285), [8]),
])
def test_signal_metal_on_rail_tracks(tmp_path, box, hits):
    problems = check(row_cell(tmp_path / "t.gds", metal=[box]), "case_buf")
    assert [int(p.split("track ")[1].split()[0]) for p in problems] == hits


def test_power_metal_may_cross_rail_tracks(tmp_path):
    pins = {"A": (tech.METAL1_PIN, (0.335, 1.345, 1.105, 1.555)),
            "Y": (tech.METAL1_PIN, (0.335, 2.155, 1.585, 2.365)),
            "VSS": (tech.METAL1_PIN, (0, -0.22, WIDTH, 0.22)),
            "VDD": (tech.METAL1_PIN, (0, 3.56, WIDTH, 4.0))}
    gds = row_cell(tmp_path / "p.gds", pins=pins, metal=[(1.3, 0.0, 1.46, 1.0)])
    assert check(gds, "case_buf") == []


def test_garbled_and_unlabelled_inputs_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream")
    assert check(str(path), "case_buf")
    gds = row_cell(tmp_path / "bare.gds", texts={})
    assert check(gds, "case_buf") == ["case_buf has no port labels"]
    assert check(gds, "other") == [f"{gds} has no cell other"]


def test_label_given_twice_is_reported(tmp_path):
    gds = row_cell(tmp_path / "twice.gds")
    layout = db.Layout()
    layout.read(gds)
    layout.cell("case_buf").shapes(layout.layer(*tech.METAL1_TEXT)).insert(
        db.Text("A", db.Trans(db.Vector(900, 1450))))
    layout.write(gds)
    assert check(gds, "case_buf") == ["port A is labelled twice"]
