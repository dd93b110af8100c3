# ==================================================================================================
# pavsc/flowreport.py
# Figures of the controller's stock OpenROAD flow run
# ==================================================================================================
import json
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import MeasureError, print_figures, run_post
from .worst import worst

CORNERS        = ("slow", "fast")
SLACK_LIMIT_NS = 1e6   # below OpenSTA's infinity (1e30), its slack where no path is timed
ROUTER_KEY     = "detailedroute__route__drc_errors"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_STA_LINES = {
    "setup_slack_ns":  re.compile(rf"^setup_slack_ns ({_NUMBER})$"),
    "hold_slack_ns":   re.compile(rf"^hold_slack_ns ({_NUMBER})$"),
    "timed_endpoints": re.compile(r"^timed_endpoints (\d+)$"),
    "open_outputs":    re.compile(r"^open_outputs (\d+)$"),
}
_COUNTS = ("timed_endpoints", "open_outputs")
_ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def _read_text(path, what):
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{what}: {path} does not exist")
    return p.read_text(errors="replace")


# ---- Timing --------------------------------------------------------------------------------------
def read_sta(path):
    """{'corner', 'setup_slack_ns', 'hold_slack_ns', 'timed_endpoints'} of one corner's report."""
    lines = [line.strip() for line in _read_text(path, "timing report").splitlines()]
    begins = [i for i, line in enumerate(lines) if line.startswith("pavsc_sta begin")]
    ends = [i for i, line in enumerate(lines) if line == "pavsc_sta end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise MeasureError(f"{path}: not one complete 'pavsc_sta begin ... pavsc_sta end' block")

    # closing block
    head = lines[begins[0]].split()
    if len(head) != 3:
        raise MeasureError(f"{path}: the block names no corner: {lines[begins[0]]!r}")
    result = {"corner": head[2]}
    for line in lines[begins[0] + 1:ends[0]]:
        for key, pattern in _STA_LINES.items():
            m = pattern.match(line)
            if m:
                if key in result:
                    raise MeasureError(f"{path}: {key} given twice")
                result[key] = int(m.group(1)) if key in _COUNTS else float(m.group(1))
                break
        else:
            raise MeasureError(f"{path}: unparsed line in the closing block: {line!r}")
    for key in _STA_LINES:
        if key not in result:
            raise MeasureError(f"{path}: no {key} line")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        value = result[key]
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: {key} {value} is no slack of a timed path")
    if result["timed_endpoints"] < 1:
        raise MeasureError(f"{path}: no timed endpoint")

    # parasitic annotation and open outputs above the block
    annotation, listed, section = {}, {"unannotated": [], "partially unannotated": []}, None
    open_pins = []
    for line in lines[:begins[0]]:
        m = _ANNOTATION.match(line)
        if m:
            annotation[m.group(2)] = int(m.group(1))
            section = m.group(2)
        elif line.startswith("open output "):
            open_pins.append(line[len("open output "):].strip())
            section = None
        elif section and line and " " not in line:
            listed[section].append(line)
        else:
            section = None
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise MeasureError(f"{path}: no parasitic annotation count (report_parasitic_annotation)")
    if any(len(listed[k]) != annotation[k] for k in annotation):
        raise MeasureError(f"{path}: the annotation report lists {listed}, "
                           f"not its counts {annotation}")
    if len(open_pins) != result["open_outputs"]:
        raise MeasureError(f"{path}: {len(open_pins)} open outputs listed, "
                           f"{result['open_outputs']} counted")
    # Accept an unannotated driver only where it drives no net, because it then has no wire.
    missing = [pin for pin in listed["unannotated"] if pin not in open_pins]
    if missing or annotation["partially unannotated"]:
        raise MeasureError(f"{path}: drivers without extracted parasitics: "
                           f"{missing + listed['partially unannotated']}")
    return result


def slacks(reports):
    """(setup, hold) worst slacks in ns over the corners' reports, each as (corner, value)."""
    corners = [r["corner"] for r in reports]
    if sorted(corners) != sorted(CORNERS):
        raise MeasureError(f"corners {corners}: need each of {list(CORNERS)} once")
    setup = worst({r["corner"]: r["setup_slack_ns"] for r in reports}, "min")
    hold = worst({r["corner"]: r["hold_slack_ns"] for r in reports}, "min")
    return setup, hold


# ---- Routing and DRC -----------------------------------------------------------------------------
def read_router(json_path, rpt_path):
    """Violations that the detailed router left: its metrics, held to its own list of them."""
    try:
        metrics = json.loads(_read_text(json_path, "router metrics"))
    except json.JSONDecodeError as err:
        raise MeasureError(f"{json_path}: not JSON ({err})") from None
    count = metrics.get(ROUTER_KEY) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasureError(f"{json_path}: no count {ROUTER_KEY}")

    # each violation as type, srcs and bbox lines
    listed = 0
    expect = "type"
    for line in _read_text(rpt_path, "router violations").splitlines():
        if not line.strip():
            continue
        if expect == "type" and line.startswith("violation type: "):
            listed += 1
            expect = "srcs"
        elif expect == "srcs" and line.startswith("\tsrcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.match(
                rf"^\tbbox = \(\s*{_NUMBER},\s*{_NUMBER}\) - "
                rf"\(\s*{_NUMBER},\s*{_NUMBER}\) on Layer \S+$",
                line):
            expect = "type"
        else:
            raise MeasureError(f"{rpt_path}: unparsed line {line!r}")
    if expect != "type":
        raise MeasureError(f"{rpt_path}: the last violation is cut short")
    if listed != count:
        raise MeasureError(f"router: the metrics say {count} violations, the report lists {listed}")
    return count


def read_lyrdb(path, top="pavsc_ctrl"):
    """{rule: markers} of one KLayout DRC result database on the cell top."""
    try:
        root = ET.fromstring(_read_text(path, "DRC results"))
    except ET.ParseError as err:
        raise MeasureError(f"{path}: not a result database ({err})") from None
    if root.tag != "report-database":
        raise MeasureError(f"{path}: not a result database (root {root.tag!r})")
    if root.findtext("top-cell") != top:
        raise MeasureError(f"{path}: top cell {root.findtext('top-cell')!r}, not {top!r}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise MeasureError(f"{path}: no categories or no items")
    rules = [c.findtext("name") for c in categories.iter("category")]
    if not rules:
        raise MeasureError(f"{path}: the deck checked no rule")
    markers = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise MeasureError(f"{path}: a marker with no rule")
        markers[rule] = markers.get(rule, 0) + 1
    return markers


# ---- Figures -------------------------------------------------------------------------------------
def figures(sta_paths, json_path, rpt_path, lyrdb_paths):
    """The bench's three figures, and a comment on where each came from."""
    reports = [read_sta(p) for p in sta_paths]
    (setup_corner, setup), (hold_corner, hold) = slacks(reports)
    router = read_router(json_path, rpt_path)
    if not lyrdb_paths:
        raise MeasureError("no DRC results given")
    drc = {}
    for path in lyrdb_paths:
        for rule, n in read_lyrdb(path).items():
            drc[rule] = drc.get(rule, 0) + n
    comment = [
        "setup " + ", ".join(f"{r['corner']} {r['setup_slack_ns']:.4f}" for r in reports)
        + f" ns; hold " + ", ".join(f"{r['corner']} {r['hold_slack_ns']:.4f}" for r in reports)
        + f" ns (worst: setup {setup_corner}, hold {hold_corner})",
        f"router {router}, DRC {sum(drc.values())}"
        + (" (" + ", ".join(f"{k} {v}" for k, v in sorted(drc.items())) + ")" if drc else ""),
    ]
    values = {"setup_slack_ns": setup, "hold_slack_ns": hold,
              "route_violations": router + sum(drc.values())}
    return values, comment


def main(argv):
    if len(argv) < 6:
        raise SystemExit("usage: python3 -m pavsc.flowreport STA_SLOW STA_FAST ROUTE_JSON "
                         "ROUTE_RPT DRC_LYRDB [DRC_LYRDB ...]")
    values, comment = figures(argv[1:3], argv[3], argv[4], argv[5:])
    for line in comment:
        print(f"* {line}")
    print_figures(values)


if __name__ == "__main__":
    run_post("flowreport", main, sys.argv)
