"""The datasheet's tables of rows, from the table that a sign-off run wrote.

  python3 -m pavsc.sheet CONFIG TABLE_MD DATASHEET_MD

signoff writes spec/table.md for each configuration: one line a row (limit, worst figure, where,
status). This script adds to each line the row's name and what its bench simulates (the
extracted drawn cells, schematics, the model or the logic), and writes the lines into the
datasheet between the markers that name that table:

  <!-- rows of CONFIG: written by pavsc.sheet from the sign-off run's spec/table.md -->
  ...
  <!-- end of rows of CONFIG -->

A table line whose row is not in CONFIG (nor in the files it includes), or a row of CONFIG whose
bench is not in SOURCES, is an error: the datasheet never shows a row without saying what made it.
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

WHOLE = ("whole circuit: the core's five cells extracted; bandgap, buffer and level shifters "
         "schematic; controller RTL")
SOURCES = {
    "top15": WHOLE, "top0": WHOLE, "code_step_up": WHOLE, "code_step_down": WHOLE, "tc": WHOLE,
    "droop": WHOLE,
    "noise": "OTA, bias, ramp sink and array extracted; bandgap and buffer schematic (.noise plus kT/C)",
    "ota_loop": "OTA, bias and ramp sink, extracted",
    "ota_offset": "OTA, bias and ramp sink, extracted",
    "cal_decision": "OTA, bias and ramp sink extracted; comparator shifter schematic",
    "bias_start": "OTA, bias and ramp sink, extracted",
    "bg_loop": "bandgap schematic", "buf_loop": "bandgap and buffer schematic",
    "bg_start": "bandgap and buffer schematic",
    "model": "the model, from block benches, against one whole-circuit run",
    "ctrl_bench": "controller RTL around the model (Icarus)", "ctrl_reset": "controller RTL (Icarus)",
    "flow": "the controller routed by the stock flow (OpenSTA, router, kit DRC)",
    "array_ratio": "the drawn array alone, extracted",
    "switches_droop": "the drawn switches alone, extracted",
}


def rows_of(config):
    """{about: (name, bench)} of every [[spec]] and [[goal]] in config and the files it includes."""
    found = {}
    data = tomllib.loads((ROOT / config).read_text())
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found.update(rows_of(inc))
    for row in data.get("spec", []) + data.get("goal", []):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise SystemExit(f"{config}: row {row['name']}: no source given for bench {bench}")
        found[row["about"]] = (row["name"], bench)
    return found


def table_lines(config, table_md):
    """The run's table with two more columns: the row's name and what its bench simulates."""
    rows = rows_of(config)
    lines = Path(table_md).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{table_md}: not a table of rows")
    out = ["| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        about = cells[0].replace("\\|", "|").strip()
        if about not in rows:
            raise SystemExit(f"{table_md}: row '{about}' is not in {config}")
        name, bench = rows[about]
        out.append("| " + " | ".join([cells[0], name] + cells[1:] + [SOURCES[bench]]) + " |")
    return out


def write(config, table_md, sheet):
    begin = f"<!-- rows of {config}: written by pavsc.sheet from the sign-off run's spec/table.md -->"
    end = f"<!-- end of rows of {config} -->"
    text = Path(sheet).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"{sheet}: no single pair of markers for {config}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(sheet).write_text(head + begin + "\n" + "\n".join(table_lines(config, table_md)) + "\n" + end + tail)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    write(*sys.argv[1:])
