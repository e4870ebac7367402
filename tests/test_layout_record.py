"""Layout record: its figures, and the pages that quote it"""

import csv
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc/layout_figures.csv"
PAGES = ["README.md", "doc/datasheet.rst", "doc/layout.rst", "doc/replica.rst"]
SIZE = re.compile(r"(\d+\.\d+) (?:x|by) (\d+\.\d+) um(?:[ ,(]+(\d[\d,]*\.\d+) um2)?")
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402


def read_record(path=RECORD):
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return {row["block"]: {key: float(value) for key, value in row.items() if key != "block"}
            for row in csv.DictReader(rows)}


def places(text):
    return len(text.split(".")[1])


def quotes(value, text):
    """True when text is value rounded to text's own decimals (half a last digit either way)."""
    return abs(value - float(text)) <= 0.5 * 10 ** -places(text) + 1e-9


def matches(record, width, height, area):
    for row in record.values():
        if quotes(row["width_um"], width) and quotes(row["height_um"], height):
            return area is None or quotes(row["area_um2"], area.replace(",", ""))
    return False


def test_record_lines_give_areas_and_the_row_span():
    print("layout record: known sizes")
    lines = draw.record_lines((4.0, 2.5), (4.5, 2.5), (4.5, 80.0), (5.0, 60.0))
    rows = {line.split(",")[0]: [float(v) for v in line.split(",")[1:]] for line in lines[2:]}
    assert rows["cell_frame"] == pytest.approx([4.0, 2.5, 10.0])
    assert rows["column"] == pytest.approx([4.5, 80.0, 360.0])
    assert rows["replica"] == pytest.approx([5.0, 60.0, 300.0])
    assert rows["row_span"] == pytest.approx([16 * 4.5 + 5.0, 80.0, (16 * 4.5 + 5.0) * 80.0])


def test_extent_takes_every_layer(tmp_path):
    print("layout record: a shape below the origin counts")
    library = gdstk.Library("extent", unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    top.add(gdstk.rectangle((0, 0), (2, 3), layer=1))
    top.add(gdstk.rectangle((0.5, -0.25), (1, 0), layer=2))
    assert draw.extent(library) == pytest.approx((2.0, 3.25))


def test_size_quotes_are_matched_with_their_precision():
    record = {"column": {"width_um": 4.5, "height_um": 79.085, "area_um2": 355.882}}
    assert matches(record, "4.50", "79.09", "355.9")
    assert matches(record, "4.500", "79.085", None)
    assert not matches(record, "4.50", "79.02", None)
    assert not matches(record, "4.50", "79.09", "382.4")
    assert not matches(record, "79.09", "4.50", None)


def test_the_record_is_complete_and_refuses_a_garbled_file(tmp_path):
    record = read_record()
    assert set(record) == {"cell_frame", "cell_pitch", "column", "replica", "row_span"}
    for row in record.values():
        assert row["area_um2"] == pytest.approx(row["width_um"] * row["height_um"], abs=0.002)
    garbled = tmp_path / "record.csv"
    garbled.write_text("block,width_um,height_um,area_um2\ncolumn,4.5,wide,1\n")
    with pytest.raises(ValueError):
        read_record(garbled)


def test_every_page_quotes_the_record():
    print("layout record: sizes quoted in README and the pages")
    record = read_record()
    stale = []
    for page in PAGES:
        for number, line in enumerate((ROOT / page).read_text().splitlines(), 1):
            for width, height, area in SIZE.findall(line):
                if not matches(record, width, height, area or None):
                    stale.append(f"{page}:{number}: {width} x {height} um {area}")
    assert not stale, "sizes that the layout record does not hold:\n" + "\n".join(stale)
