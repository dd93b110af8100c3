"""The datasheet's row tables (pavsc.sheet): each line of a run's table gets its row's name and what
its bench simulates; a line whose row the configuration does not hold is refused."""
from pathlib import Path

import pytest

from pavsc import sheet

CASES = Path(__file__).parent / "cases" / "sheet"
CORE = "signoff/pavsc_core.toml"


def test_each_row_gets_its_name_and_source():
    lines = sheet.table_lines(CORE, CASES / "core_table.md")
    assert lines[0].startswith("| Row | Name |") and lines[0].endswith("| Simulated |")
    assert [line.split(" | ")[1] for line in lines[2:]] == ["array_ratio", "switches_droop", "ota_pm"]
    assert lines[2].endswith("| the drawn array alone, extracted |")


def test_a_row_not_in_the_configuration_is_refused():
    with pytest.raises(SystemExit, match="not in"):
        sheet.table_lines(CORE, CASES / "core_table_stranger.md")


def test_the_table_goes_between_its_markers(tmp_path):
    begin = f"<!-- rows of {CORE}: written by pavsc.sheet from the sign-off run's spec/table.md -->"
    end = f"<!-- end of rows of {CORE} -->"
    page = tmp_path / "sheet.md"
    page.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    sheet.write(CORE, CASES / "core_table.md", page)
    text = page.read_text()
    assert "old" not in text and text.startswith("before\n") and text.endswith(f"{end}\nafter\n")
    assert "| array_ratio |" in text
