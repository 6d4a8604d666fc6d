"""Substrate tie distance on small drawn cases"""
import math

import klayout.db as db
import pytest

from meas import latchup

ACTIV, PSD, NWELL = latchup.ACTIV, latchup.PSD, latchup.NWELL


def um(*values):
    return [round(value * 1000) for value in values]


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, *box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.Box(*um(*box)))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def measure(path):
    layout, top = latchup.load(path)
    distance, spot = latchup.worst(*latchup.areas(layout, top))
    return distance / 1000, (spot.x / 1000, spot.y / 1000)


def test_distance_along_a_row(tmp_path):
    # N+ from 5 to 30 um beside a tie ending at 1 um: its far end is 29 um away
    path = write(tmp_path / "row.gds", tie(0, 0, 1, 2) + [(ACTIV, 5, 0, 30, 2)])
    distance, spot = measure(path)
    assert distance == pytest.approx(29.0, abs=0.02)
    assert spot[0] == pytest.approx(30.0, abs=0.1)


def test_distance_on_a_diagonal(tmp_path):
    path = write(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + [(ACTIV, 12, 10, 13, 11)])
    distance, _ = measure(path)
    assert distance == pytest.approx(math.hypot(12, 10), abs=0.02)


@pytest.mark.parametrize("order", [(8, 14), (14, 8)])
def test_picks_the_farther_area_in_either_order(tmp_path, order):
    # two 1 um squares on either side of one tie, at unequal distances
    shapes = tie(0, 0, 1, 1)
    near, far = order
    shapes.append((ACTIV, 1 + near - 1, 0, 1 + near, 1))
    shapes.append((ACTIV, -far, 0, -far + 1, 1))
    distance, spot = measure(write(tmp_path / "pair.gds", shapes))
    assert distance == pytest.approx(max(order), abs=0.02)
    expected = 1 + near if near > far else -far
    assert spot[0] == pytest.approx(expected, abs=0.1)


def test_well_and_psd_change_what_counts(tmp_path):
    # far N+ inside an n-well is a well tap, and far P+ is a tie of its own
    shapes = tie(0, 0, 1, 1) + [(ACTIV, 4, 0, 5, 1)]
    shapes += [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)]
    shapes += tie(60, 0, 61, 1)
    distance, _ = measure(write(tmp_path / "kinds.gds", shapes))
    assert distance == pytest.approx(4.0, abs=0.02)


def test_limit_decides_the_exit(tmp_path, capsys):
    path = write(tmp_path / "limit.gds", tie(0, 0, 1, 1) + [(ACTIV, 1, 0, 20, 1)])
    assert latchup.main([path, "--limit", "19.5"]) == 0
    assert latchup.main([path, "--limit", "18.5"]) == 1
    assert "19.0" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing", "garbled", "no_nplus", "no_tie"])
def test_unjudged_layouts_fail(tmp_path, capsys, case):
    path = str(tmp_path / f"{case}.gds")
    if case == "garbled":
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02not a stream")
    elif case == "no_nplus":
        write(path, tie(0, 0, 1, 1))
    elif case == "no_tie":
        write(path, [(ACTIV, 0, 0, 1, 1)])
    assert latchup.main([path]) == 1
    assert "latchup: FAIL" in capsys.readouterr().out
