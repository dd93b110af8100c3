# ==================================================================================================
# pavsc/sheet.py
# Row tables of the datasheet and README
# ==================================================================================================
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FROM  = "from the sign-off run's spec/table.md"
USAGE = "usage: python3 -m pavsc.sheet [--specification] CONFIG TABLE_MD PAGE_MD"

# ---- What each bench simulates -------------------------------------------------------------------
WHOLE = ("whole circuit: the core's five cells extracted; bandgap, buffer, ramp reference and "
         "level shifters schematic; controller RTL")
OTA_BLOCK = "OTA, bias and ramp sink, extracted"
SOURCES = {
    "top15":          WHOLE,
    "top0":           WHOLE,
    "code_step_up":   WHOLE,
    "code_step_down": WHOLE,
    "tc":             WHOLE,
    "droop":          WHOLE,
    "noise":          "OTA, bias, ramp sink and array extracted; bandgap and buffer schematic "
                      "(.noise plus kT/C), weighted by the hold measured on the whole circuit",
    "ota_loop":       OTA_BLOCK,
    "ota_offset":     OTA_BLOCK,
    "bias_start":     "OTA, bias and ramp sink extracted; ramp reference schematic",
    "ramp_time":      "bias and ramp sink extracted; ramp reference schematic",
    "cal_decision":   "OTA, bias and ramp sink extracted; comparator shifter schematic",
    "bg_loop":        "bandgap schematic",
    "buf_loop":       "bandgap and buffer schematic",
    "bg_start":       "bandgap and buffer schematic",
    "model":          "the model, from block benches, against one whole-circuit run",
    "ctrl_bench":     "controller RTL around the model (Icarus)",
    "ctrl_reset":     "controller RTL (Icarus)",
    "flow":           "the controller routed by the stock flow (OpenSTA, router, kit DRC)",
    "array_ratio":    "the drawn array alone, extracted",
    "switches_droop": "the drawn switches alone, extracted",
}


# ---- Rows of a configuration ---------------------------------------------------------------------
def rows_of(config, locked=False):
    """{about: (name, bench, stretch, locked)} of every [[spec]] and [[goal]] of config."""
    found = {}
    data = tomllib.loads((ROOT / config).read_text())
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found.update(rows_of(included, locked=True))
    for row in data.get("spec", []) + data.get("goal", []):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise SystemExit(f"{config}: row {row['name']}: no source given for bench {bench}")
        found[row["about"]] = (row["name"], bench, bool(row.get("stretch")), locked)
    return found


def read_table(table_md):
    lines = Path(table_md).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{table_md}: not a table of rows")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise SystemExit(f"{table_md}: a line without the table's eight columns: {line}")
        yield cells


def lookup(rows, cell, config, table_md):
    about = cell.replace("\\|", "|")
    if about not in rows:
        raise SystemExit(f"{table_md}: row '{about}' is not in {config}")
    return rows[about]


# ---- Tables --------------------------------------------------------------------------------------
def table_lines(config, table_md):
    """The run's table with each row's name and what its bench simulates."""
    rows = rows_of(config)
    out = ["| Row | Name | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for cells in read_table(table_md):
        name, bench, _, _ = lookup(rows, cells[0], config, table_md)
        out.append("| " + " | ".join([cells[0], name] + cells[1:] + [SOURCES[bench]]) + " |")
    return out


def specification_lines(config, table_md):
    """The specification's rows alone (the locked file's), binding and stretch."""
    rows = rows_of(config)
    out = ["| Row | Limit | Worst | Where | Simulated |", "|---|---|---|---|---|"]
    for about, limit, worst, unit, where, _, _, status in read_table(table_md):
        _, bench, stretch, locked = lookup(rows, about, config, table_md)
        if not locked:
            continue
        unit = "" if unit == "count" else f" {unit}"
        limit = f"{limit}{unit}" + (", stretch" if stretch else "")
        worst = f"{worst}{unit}" + ("" if status.startswith("met") else f", {status}")
        out.append("| " + " | ".join([about, limit, worst, where, SOURCES[bench]]) + " |")
    if len(out) == 2:
        raise SystemExit(f"{table_md}: no row of the specification")
    return out


# ---- Page ----------------------------------------------------------------------------------------
def write(config, table_md, page, specification=False):
    kind = "specification rows" if specification else "rows"
    begin = f"<!-- {kind} of {config}: written by pavsc.sheet {FROM} -->"
    end = f"<!-- end of {kind} of {config} -->"
    text = Path(page).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise SystemExit(f"{page}: no single pair of markers for the {kind} of {config}")
    lines = (specification_lines if specification else table_lines)(config, table_md)
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(page).write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    specification = arguments[:1] == ["--specification"]
    if specification:
        arguments = arguments[1:]
    if len(arguments) != 3:
        raise SystemExit(USAGE)
    write(*arguments, specification=specification)
