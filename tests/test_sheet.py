# ==================================================================================================
# tests/test_sheet.py
# Row tables of the datasheet and README
# ==================================================================================================
from pathlib import Path

import pytest

from pavsc import sheet

CASES = Path(__file__).parent / "cases" / "sheet"
CORE  = "signoff/pavsc_core.toml"
IP    = "signoff/pavsc.toml"


def markers(kind, config):
    return (f"<!-- {kind} of {config}: written by pavsc.sheet"
            " from the sign-off run's spec/table.md -->",
            f"<!-- end of {kind} of {config} -->")


# ---- Every row -----------------------------------------------------------------------------------
def test_each_row_gets_its_name_and_source():
    lines = sheet.table_lines(CORE, CASES / "core_table.md")
    assert lines[0].startswith("| Row | Name |") and lines[0].endswith("| Simulated |")
    names = [line.split(" | ")[1] for line in lines[2:]]
    assert names == ["array_ratio", "switches_droop", "ota_pm"]
    assert lines[2].endswith("| the drawn array alone, extracted |")


def test_a_row_not_in_the_configuration_is_refused():
    with pytest.raises(SystemExit, match="not in"):
        sheet.table_lines(CORE, CASES / "core_table_stranger.md")


def test_a_line_short_of_columns_is_refused(tmp_path):
    table = tmp_path / "table.md"
    lines = (CASES / "core_table.md").read_text().splitlines()
    table.write_text("\n".join(lines[:2] + [lines[2].rsplit(" | ", 1)[0] + " |"]) + "\n")
    with pytest.raises(SystemExit, match="eight columns"):
        sheet.table_lines(CORE, table)


def test_the_table_goes_between_its_markers(tmp_path):
    begin, end = markers("rows", CORE)
    page = tmp_path / "sheet.md"
    page.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    sheet.write(CORE, CASES / "core_table.md", page)
    text = page.read_text()
    assert "old" not in text and text.startswith("before\n") and text.endswith(f"{end}\nafter\n")
    assert "| array_ratio |" in text


# ---- The specification's rows --------------------------------------------------------------------
def test_only_the_specification_rows_are_kept():
    lines = sheet.specification_lines(IP, CASES / "ip_table.md")
    assert lines[0] == "| Row | Limit | Worst | Where | Simulated |"
    assert len(lines) == 4
    assert lines[2].startswith("| \\|V_REF - 2.0*V_BG\\| at code 15")
    assert "| at most 12 mV | 4.6247 mV | slow_cold |" in lines[2]
    assert not any("bottom plate" in line for line in lines)


def test_a_stretch_row_says_so_and_its_miss():
    stretch = sheet.specification_lines(IP, CASES / "ip_table.md")[3]
    assert "| at most 250 uV, stretch | 388.8 uV, missed on the schematic (stretch) |" in stretch


def test_a_table_without_a_specification_row_is_refused():
    with pytest.raises(SystemExit, match="no row of the specification"):
        sheet.specification_lines(CORE, CASES / "core_table.md")


def test_the_specification_table_has_markers_of_its_own(tmp_path):
    page = tmp_path / "readme.md"
    begin, end = markers("rows", IP)
    page.write_text(f"{begin}\n{end}\n")
    with pytest.raises(SystemExit, match="no single pair of markers"):
        sheet.write(IP, CASES / "ip_table.md", page, specification=True)
    begin, end = markers("specification rows", IP)
    page.write_text(f"{begin}\n{end}\n")
    sheet.write(IP, CASES / "ip_table.md", page, specification=True)
    assert "| at most 250 uV, stretch |" in page.read_text()
