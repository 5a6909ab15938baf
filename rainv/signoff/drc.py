"""Design-rule checks with both SKY130 decks: KLayout's sky130A_mr.drc and Magic's drc(full).

Sign off on both: the KLayout deck misses some front-end rules (difftap.9 among them) that
Magic's full deck checks. Each runner works inside the run folder it is given, waits for its tool
to finish (no time limit: a slow machine must not turn into a verdict) and returns a violation
count; the verdict is a count gate (`passes`, limit 0). A tool that fails, a report that is
missing or that does not show the checks ran, raises RainvError: never a false 0.

The parsers are pure functions so that tests can feed them report text.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import pdk
from ..errors import RainvError
from ..runs import run_tool, write_atomic
from .magic import load_script

#: Sign-off limit on DRC violations.
DRC_LIMIT = 0

#: At most this many distinct Magic messages are returned (the count stays exact).
MAX_MESSAGES = 200

#: At most this many of a deck's messages are named in the sign-off report's DRC line.
REPORT_MESSAGES = 5

#: How far (um) round the cell Magic's error listing looks: error areas lie beside the shapes,
#: within a rule's distance of them, far less than this.
LISTING_MARGIN_UM = 100

#: Lines that KLayout's deck logs when its front-end and back-end sections run: without them
#: (feol/beol not set) the deck checks nothing and reports 0.
KLAYOUT_SECTIONS = ("FEOL section", "BEOL section")

_COUNT_TAG = "RAINV_DRC_COUNT"
_WHY_TAG = "RAINV_DRC_WHY"
_DONE_TAG = "RAINV_DRC_DONE"


def passes(count: int, limit: int = DRC_LIMIT) -> bool:
    """The DRC gate: pass when the violation count is at most `limit` (0 for sign-off)."""
    if count < 0:
        raise RainvError(f"negative DRC count {count}")
    return count <= limit


def report_line(klayout: dict, magic: dict, limit: int = DRC_LIMIT) -> str:
    """The sign-off report's DRC line from the two decks' step results: each deck's count and,
    after "failed:", each deck that failed, named, with where to look (KLayout's report file,
    Magic's messages, or why the deck has no count)."""
    line = (f"DRC: KLayout {klayout.get('count', 'error')}, Magic {magic.get('count', 'error')} "
            f"(limit {limit})")
    failed = []
    for name, step in (("KLayout", klayout), ("Magic", magic)):
        if step.get("ok"):
            continue
        if "error" in step:
            failed.append(f"{name} ({step['error']})")
        elif step.get("messages"):
            shown = list(step["messages"])[:REPORT_MESSAGES]
            more = len(step["messages"]) - len(shown)
            failed.append(f"{name} ({'; '.join(shown)}" + (f"; {more} more" if more > 0 else "")
                          + ")")
        elif step.get("report"):
            failed.append(f"{name} (report {step['report']})")
        else:
            failed.append(name)
    return line + (f"; failed: {', '.join(failed)}" if failed else "")


def _parse_lyrdb(text: str) -> ET.Element:
    """The root of a KLayout report database, checked to be one (RainvError otherwise)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as err:
        raise RainvError(f"KLayout DRC report is not valid XML: {err}") from None
    if root.tag != "report-database":
        raise RainvError(f"KLayout DRC report has root <{root.tag}>, not <report-database>")
    if root.find("items") is None:
        raise RainvError("KLayout DRC report has no <items> section")
    return root


def count_lyrdb(text: str) -> int:
    """Number of violations in a KLayout report database (lyrdb XML): its <item> elements.

    Raises RainvError when the text is not a report database or has no <items> section.
    """
    return len(_parse_lyrdb(text).find("items").findall("item"))


def lyrdb_categories(text: str) -> dict[str, int]:
    """Violations by category in a KLayout report database (category name -> item count)."""
    counts: dict[str, int] = {}
    for item in _parse_lyrdb(text).find("items").findall("item"):
        name = (item.findtext("category") or "?").strip().strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


def lyrdb_top(text: str) -> str:
    """The top cell a KLayout report database was made for ('' when it names none)."""
    return (_parse_lyrdb(text).findtext("top-cell") or "").strip()


def klayout_drc(gds: str | Path, top: str, rundir: str | Path) -> tuple[int, Path]:
    """Run KLayout's SKY130 deck (feol, beol, offgrid, floating metal; one thread) on `top`.

    Returns (violation count, report path). The report is rundir/<top>.lyrdb.
    """
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    if not gds.is_file():
        raise RainvError(f"GDS file not found: {gds}")
    report = rundir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    args = ["klayout", "-b", "-r", str(pdk.klayout_drc_deck()),
            "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
            "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
            "-rd", "floating_met=true", "-rd", "thr=1"]
    log = "klayout_drc.log"
    run_tool(args, cwd=rundir, log=log, what="KLayout DRC")
    log_text = (rundir / log).read_text(errors="replace")
    missing = [s for s in KLAYOUT_SECTIONS if s not in log_text]
    if missing:
        raise RainvError(f"KLayout DRC did not run its {' and '.join(missing)}: see {rundir / log}")
    if not report.is_file():
        raise RainvError(f"KLayout DRC wrote no report {report}")
    text = report.read_text(errors="replace")
    checked = lyrdb_top(text)
    if checked and checked != top:
        raise RainvError(f"KLayout DRC checked cell '{checked}', not '{top}'")
    return count_lyrdb(text), report


def magic_drc_script(gds: Path, top: str) -> str:
    """The Tcl script Magic runs: read, full-deck check, count and messages between tags.

    `drc listall why` names only the errors under the box, and `select top cell` leaves the box
    on the cell's shapes: an error area Magic marks outside them (a width error at the cell's
    edge lies just past the shape) would be counted and never named. The box is grown by
    LISTING_MARGIN_UM first."""
    return load_script(gds, top, "RAINV_DRC_ERROR") + f"""\
drc style drc(full)
drc check
drc catchup
set rainv_count [drc list count total]
puts "{_COUNT_TAG} $rainv_count"
box grow c {LISTING_MARGIN_UM}um
foreach {{rainv_msg rainv_boxes}} [drc listall why] {{
    puts "{_WHY_TAG} [llength $rainv_boxes] $rainv_msg"
}}
puts "{_DONE_TAG}"
quit -noprompt
"""


def parse_magic_drc(log_text: str, limit: int = MAX_MESSAGES) -> tuple[int, list[str]]:
    """(count, messages) from the log of magic_drc_script.

    The count is what `drc list count total` printed; messages are the distinct `drc listall
    why` strings, at most `limit` of them. Raises RainvError when the script did not finish, the
    count is missing or unreadable, or Magic lists messages beside a zero count.
    """
    count = None
    messages: list[str] = []
    boxes = 0
    done = False
    for line in log_text.splitlines():
        if line.startswith("RAINV_DRC_ERROR"):
            raise RainvError(f"Magic DRC: {line.split(' ', 1)[-1]}")
        if line.startswith(_COUNT_TAG):
            value = line[len(_COUNT_TAG):].strip()
            if not re.fullmatch(r"\d+", value):
                raise RainvError(f"Magic DRC printed an unreadable count '{value}'")
            count = int(value)
        elif line.startswith(_WHY_TAG):
            rest = line[len(_WHY_TAG):].strip()
            number, _, message = rest.partition(" ")
            boxes += int(number) if number.isdigit() else 1
            if message and message not in messages and len(messages) < limit:
                messages.append(message)
        elif line.strip() == _DONE_TAG:
            done = True
    if count is None or not done:
        raise RainvError("Magic DRC did not finish its script (no count printed)")
    if count == 0 and boxes:
        raise RainvError(f"Magic DRC counted 0 but listed {boxes} error areas")
    return count, messages


def magic_drc(gds: str | Path, top: str, rundir: str | Path) -> tuple[int, list[str]]:
    """Run Magic's drc(full) deck on `top` of `gds` inside `rundir`: (count, why messages)."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    if not gds.is_file():
        raise RainvError(f"GDS file not found: {gds}")
    script = write_atomic(rundir / "magic_drc.tcl", magic_drc_script(gds, top))
    log = "magic_drc.log"
    # the script by its name in the run folder (Magic runs there), the GDS braced inside it
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), script.name],
             cwd=rundir, log=log, what="Magic DRC")
    return parse_magic_drc((rundir / log).read_text(errors="replace"))
