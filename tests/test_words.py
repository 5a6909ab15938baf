"""The words the project writes: how its files cite the documents it was made from, a word they
no longer use, the thread setting of every ngspice deck, and the last lines of a sign-off.

Citations. A file cites a reference document by its authors and year as the reference index gives
them (FORMS) and a place in it, as in "Barthelemy et al. 2008, Sect. 3.2, Fig. 5": never by file
name, by number or as a nameless document. The scanner (`faults`) reads every text file of the
tree (git's tracked files and the new ones it does not ignore) and reports each of these, with
its rule, file and line:

  name     a reference file's name or stem (the reference folder's *.txt where that folder is
           there, and the three the index lists), or an old numbered name (three digits, "_", six
           hex digits)
  number   a document named by number: one of the words paper, reference, document, doc or
           "ref." before a number; in prose files (.md, .sch, and the strings and comments of
           .toml) a bracketed number such as [2], [1, 2] or [3-5] that follows no word (not an
           index like x[2])
  path     a path into the shared reference folder (after any ../) at a file that is not there
  form     one of the three authors (any case, with or without accent, also glued to a year as
           in a file stem) not followed by the index's form
  unnamed  a document not named: the word paper, thesis, article, publication or document after
           "the", "this" or "that"; reference, seed or source with "'s" after "the"; a place
           "of" such a word
  place    a citation without a place (Sect., Fig., Table, Eq. or Ch. and a number) in its
           sentence; where a sentence cites two documents (or one twice), each citation's place
           lies between it and its neighbours
  bare     a place in a sentence that names no document, in a file that has named none before

Sentences are read from the file's text with comment leaders (#, *, //) taken off the lines and
the lines joined: a sentence ends at ".", "!" or "?" before a capital, a quote or the end (not
after al., Eq., Fig., Sect., Ch., e.g., i.e., cf. or vs.), and at ";", a blank line, a double
quote, "|" and a brace (the ends of strings, table cells and xschem texts). So a citation and its
place are written in one string: a Python string split in two puts them apart. No pattern of the
scanner is spelt out whole in this file where a rule would read it (names and words are built
from parts), and the scanner reads this file too.
"""
from __future__ import annotations

import bisect
import re
import subprocess
from pathlib import Path

import pytest

from rainv import cli, pdk
from rainv import spec as specmod
from rainv.signoff import flow

from .support import ROOT

REFERENCES = ROOT.parent / "shared" / "references"

# Authors as the reference index gives them, and the file stems of the three documents, built
# from parts so that this file holds none of them whole where a rule reads it.
AUTHORS = {"Barth" "elemy": "Barth" "elemy et al. 2008", "Ar" "ya": "Ar" "ya 2013",
           "Kum" "ngern": "Kum" "ngern et al. 2024"}
FORMS = tuple(AUTHORS.values())
KNOWN_STEMS = ("-".join(("barth" "elemy2008", "ota", "cmos", "inverters", "tunable", "bandpass")),
               "-".join(("ar" "ya2013", "thesis", "low", "voltage", "analog", "signal",
                         "processing")),
               "-".join(("kum" "ngern2024", "1v", "tunable", "universal", "filter", "mi", "ota")))

THE = r"(?:the|this|that)\s+"
DOCS = r"(?:pap" r"er|thes" r"is|artic" r"le|public" r"ation|docu" r"ment)"
PLACE = re.compile(r"\b(?:(?:Sect|Fig|Eq|Ch)s?\.\s*\(?\d+(?:\.\d+)*[a-z]?|Table\s+\d+(?:\.\d+)*)")
AUTHOR = re.compile(r"(?<![A-Za-z])(?:barth[eé]lemy|ar" r"ya|kum" r"ngern)(?![a-z])", re.I)
NUMBERED_NAME = re.compile(r"\b\d{3}_[0-9a-f]{6,}\b")
BY_NUMBER = re.compile(r"\b(?:(?:pap" r"er|refer" r"ence|docu" r"ment)\s+#?\d+|ref\.\s*#?\d+|"
                       r"doc\.?\s+#?\d+)\b", re.I)
BRACKETED = re.compile(r"(?<![\w\]\)])\[\d+(?:\s*[,–-]\s*\d+)*\](?!\()")
REF_PATH = re.compile(r"(?:\.\./)*(?<![\w.-])shared/refer" r"ences/([^\s`'\"()<>\[\],;]*)")
UNNAMED = re.compile(rf"\b{THE}{DOCS}\b|\bthe\s+(?:refer" r"ence|se" r"ed|sou" r"rce)'s\b|"
                     rf"\b(?:Sect|Fig|Eq|Ch|Table)s?\.?\s*[\d.]+(?:\s*(?:and|,)\s*[\d.]+)*\s+of\s+"
                     rf"{THE}(?:{DOCS}|refer" r"ence|se" r"ed|sou" r"rce)\b", re.I)
COMMENT = re.compile(r"^\s*(?:#+|\*+|//)\s?")
NOT_AN_END = ("al", "Eq", "Eqs", "Fig", "Figs", "Sect", "Ch", "e.g", "i.e", "cf", "vs")
SENTENCE_END = re.compile(r"[.!?](?=\s+[A-Z\"'(`]|\s*$)|;|\x00|\"|\||[{}]")
PROSE = (".md", ".sch", ".toml")


def reference_names() -> set[str]:
    """The reference files' names and stems: the folder's *.txt where it is there, and the three
    the index lists."""
    stems = set(KNOWN_STEMS)
    if REFERENCES.is_dir():
        stems |= {p.stem for p in REFERENCES.glob("*.txt")}
    return stems | {s + ".txt" for s in stems}


def tree_files() -> list[Path]:
    """The tree's text files: git's tracked files and the new ones it does not ignore."""
    out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                         cwd=ROOT, capture_output=True, check=True).stdout.decode()
    files = []
    for name in sorted(set(filter(None, out.split("\0")))):
        path = ROOT / name
        if path.is_file() and not path.is_symlink():
            files.append(path)
    return files


def read_text(path: Path) -> str | None:
    """The file as UTF-8 text, None for a binary file."""
    data = path.read_bytes()
    if b"\0" in data:
        return None
    try:
        return data.decode()
    except UnicodeDecodeError:
        return None


def prose_parts(text: str, suffix: str) -> str:
    """What of a prose file is prose: all of .md and .sch; the strings and comments of .toml,
    each line's other characters blanked (an array [1, 2] is data)."""
    if suffix != ".toml":
        return text
    lines = []
    for line in text.splitlines():
        keep = [" "] * len(line)
        for m in re.finditer(r'"[^"]*"|#.*$', line):
            keep[m.start():m.end()] = line[m.start():m.end()]
        lines.append("".join(keep))
    return "\n".join(lines)


def joined(text: str) -> tuple[str, list[int]]:
    """The text with comment leaders taken off each line and the lines joined by a space (a
    blank line by a hard end, \\x00); with the offset at which each line starts."""
    parts, starts, at = [], [], 0
    for line in text.splitlines():
        body = COMMENT.sub("", line).strip()
        piece = (body + " ") if body else "\x00 "
        starts.append(at)
        parts.append(piece)
        at += len(piece)
    return "".join(parts), starts


def sentences(flat: str) -> list[tuple[int, int]]:
    """(start, end) of each sentence of the joined text."""
    out, start = [], 0
    for m in SENTENCE_END.finditer(flat):
        if m.group() == ".":
            word = re.search(r"[\w.]*$", flat[max(0, m.start() - 8):m.start()]).group()
            if word in NOT_AN_END:
                continue
        out.append((start, m.end()))
        start = m.end()
    out.append((start, len(flat)))
    return out


def faults(name: str, text: str) -> list[tuple[str, int, str]]:
    """Every citation fault of one file's text: (rule, line, what), as the module says. `name`
    is the file's path in the tree (its suffix says whether it is prose)."""
    found = []
    lines = text.splitlines()
    suffix = Path(name).suffix
    names = reference_names()
    for number, line in enumerate(lines, 1):
        low = line.lower()
        found += [("name", number, n) for n in sorted(names) if n.lower() in low]
        found += [("name", number, m.group()) for m in NUMBERED_NAME.finditer(line)]
        found += [("number", number, m.group()) for m in BY_NUMBER.finditer(line)]
        for m in REF_PATH.finditer(line):
            if not (REFERENCES / m.group(1)).exists():
                found.append(("path", number, m.group()))
    if suffix in PROSE:
        for number, line in enumerate(prose_parts(text, suffix).splitlines(), 1):
            found += [("number", number, m.group()) for m in BRACKETED.finditer(line)]
    flat, starts = joined(text)

    def line_of(offset: int) -> int:
        return bisect.bisect_right(starts, offset)

    cites = list(AUTHOR.finditer(flat))
    for m in cites:
        form = next((f for f in FORMS if flat.startswith(f, m.start())), None)
        after = flat[m.start() + len(form):][:1] if form else ""
        if form is None or after.isalnum() or after == "_":
            found.append(("form", line_of(m.start()), flat[m.start():m.start() + 30].strip()))
    found += [("unnamed", line_of(m.start()), m.group()) for m in UNNAMED.finditer(flat)]
    places = list(PLACE.finditer(flat))
    named_before = min((m.start() for m in cites), default=len(flat))
    for start, end in sentences(flat):
        mine = [m for m in cites if start <= m.start() < end]
        spots = [p for p in places if start <= p.start() < end]
        for k, m in enumerate(mine):
            lo = mine[k - 1].end() if k else start
            hi = mine[k + 1].start() if k + 1 < len(mine) else end
            if not any(lo <= p.start() < hi for p in spots):
                found.append(("place", line_of(m.start()), flat[start:end].strip()[:80]))
        if not mine:
            found += [("bare", line_of(p.start()), flat[start:end].strip()[:80])
                      for p in spots if p.start() < named_before]
    return found


# --- the scanner on planted lines -----------------------------------------------------------

B, A, K = FORMS
STEM = KNOWN_STEMS[0]
PLANTED = [
    # (rule, file name, text)
    ("name", "x.py", f"# read {STEM}.txt for the derivation ({B}, Sect. 3.2)"),
    ("name", "x.md", f"The stem {KNOWN_STEMS[1]} is a file name ({A}, Sect. 3.2)."),
    ("name", "x.toml", 'what = "as in 0' '01_3fa2b1, ' f'{B}, Fig. 5"'),
    ("number", "x.md", f"As pap" f"er 2 shows ({B}, Fig. 5)."),
    ("number", "x.py", f"# refer" f"ence 3 ({B}, Fig. 5)"),
    ("number", "x.py", f"# see ref" f". 1 ({B}, Fig. 5)"),
    ("number", "x.toml", f'why = "docu' f'ment 2 ({B}, Fig. 5)"'),
    ("number", "x.md", f"From do" f"c 1 ({B}, Fig. 5)."),
    ("number", "x.md", f"GMD = gm/2 [" f"2] ({B}, Fig. 5)."),
    ("number", "x.sch", f"T {{inv6 [" f"9, 10] ({B}, Fig. 5)}} 0 0 0 0 0.4 0.4 {{}}"),
    ("number", "x.toml", f'# a cell of its own [3-" "5] ({B}, Fig. 5)'.replace('-" "', "-")),
    ("path", "x.md", "See ../shared/refer" "ences/NOT-THERE.md for the places."),
    ("path", "x.py", "# shared/refer" "ences/missing/" + "index.md"),
    ("form", "x.py", f"# {B[:10]} 2008, Sect. 3.2"),
    ("form", "x.py", f"# {B[:10]} et al., Sect. 3.2"),
    ("form", "x.md", f"{B.replace('e', 'é', 1)}, Sect. 3.2, Fig. 5."),
    ("form", "x.md", f"{A[:4]} (PhD thesis), Sect. 3.2."),
    ("form", "x.md", f"{K[:8]} 2024, Table 2."),
    ("form", "x.md", f"{B[:10].lower()}2008 (Sect. 3.2)."),
    ("unnamed", "x.md", f"As th" f"e paper shows ({B}, Fig. 5)."),
    ("unnamed", "x.md", f"As Th" f"e thesis shows ({A}, Sect. 3.2)."),
    ("unnamed", "x.py", "# GCM = 2 gd (Eq. 3 of the refer" f"ence; {B}, Sect. 3.2)"),
    ("unnamed", "x.md", f"The se" f"ed's Fig. 6 ({B}, Sect. 3.3)."),
    ("unnamed", "x.toml", f'w = "as Eq. 6 of th' f'e paper defines it ({B}, Sect. 3.5)"'),
    ("place", "x.py", f'"""inv6: the OTA of {B}.\n\nReference: {B}, Sect. 3.2."""'),
    ("place", "x.md", f"Both {B} and {A} (Sect. 3.2) draw it."),
    ("place", "x.toml", f'what = "the cell of {B}"'),
    ("place", "x.sch", f"T {{nauta: ({B})}} 0 0 0 0 0.4 0.4 {{}}"),
    ("place", "x.md", f"As in {B}.\nFig. 5 shows it."),
    ("bare", "x.md", "A0 (Eq. 6) is the open-loop gain."),
    ("bare", "x.py", f"# GCM = 2 gd (Eq. 3).\n# As {B} write it in Sect. 3.2, Eq. 3."),
]
CLEAN = [
    ("x.md", f"The OTA of {B} (Sect. 3.2, Fig. 5, Eq. 3): GMD = gm/2.\nA0 (Eq. 6) as defined."),
    ("x.md", f"{B}, Sect. 3.4, Fig. 7, Eq. 5; {A}, Sect. 3.2, Fig. 3.1."),
    ("x.md", f"{B} (Sect. 3.4) and {A} (Sect. 3.2) draw it."),
    ("x.py", f"# GMD across VDD ({B} tune 72 to 108.4 uS over VDD 2.0 to 2.5 V: Sect. 3.5,\n"
             "# Fig. 10)"),
    ("x.py", f'TITLE = "Nauta\'s transconductor (Fig. 7 of {B})"'),
    ("x.toml", f'required = "stretch (no written figure; Table 2 of {B} gives 85 nV/rtHz)"\n'
               "row = [1, 2]"),
    ("x.sch", f"T {{inv6: the OTA ({B}, Fig. 5), 8 inverters.}} 0 0 0 0 0.4 0.4 {{}}\n"
              "C {x.sym} 0 0 0 0 {name=x1 lab=out[2]}"),
    ("x.py", "# the reference current 3 uA into the diode; ref 0; v = x[2]"),
    ("x.md", "the spec's [tuning] table and the seed 7 runs; a reference level"),
]


@pytest.mark.parametrize("rule, name, text", PLANTED,
                         ids=[f"{r}-{k}" for k, (r, _, _) in enumerate(PLANTED)])
def test_each_rule_flags_a_planted_line(rule, name, text):
    """Each rule of the scanner flags the line planted for it."""
    got = faults(name, text)
    assert rule in {r for r, _, _ in got}, (rule, text, got)


@pytest.mark.parametrize("name, text", CLEAN, ids=[str(k) for k in range(len(CLEAN))])
def test_the_scanner_passes_what_is_right(name, text):
    """What the rules allow: a citation with its place (before or after it, across lines of one
    comment), a place later in a file that has named its document, a TOML array, a bus index,
    reference currents and Monte Carlo seeds."""
    assert faults(name, text) == []


def test_the_rules_name_the_line():
    text = f"one\n\ntwo: as th" f"e paper shows ({B}, Fig. 5)\n"
    assert faults("x.md", text) == [("unnamed", 3, "th" "e paper")]


def test_the_scanner_reads_the_tree():
    """The files it reads: the spec, the cells' schematics, the README, this file."""
    names = {p.relative_to(ROOT).as_posix() for p in tree_files()}
    assert {"README.md", "spec/gm100u.toml", "spec/unmet.toml", "rainv/cells/inv6.sch",
            "tests/test_words.py", "tests/cases/inv6_no_model.spice"} <= names


def test_every_citation_names_authors_year_and_place():
    """No file of the tree names a reference by file name or number, points at a reference file
    that is not there, cites an author without the index's form, leaves a document unnamed, or
    cites without a place (the rules above)."""
    bad = []
    for path in tree_files():
        text = read_text(path)
        if text is not None:
            rel = path.relative_to(ROOT).as_posix()
            bad += [f"{rel}:{line}: {rule}: {what}" for rule, line, what in faults(rel, text)]
    assert not bad, "\n".join(bad)


# --- a word no longer used ----------------------------------------------------------------------

RETIRED = re.compile(r"\b" + "br" "ief" + r"\b", re.I)


def test_the_retired_word_flags_a_planted_line():
    assert RETIRED.search("the " + "BR" "IEF" + " said so") and not RETIRED.search("br" "iefly")


def test_no_file_uses_the_retired_word():
    """The spec's written figure is its field `required`, the figure as the specification first
    stated it; the word for the old name of that field is in no file of the tree."""
    bad = []
    for path in tree_files():
        text = read_text(path)
        for number, line in enumerate((text or "").splitlines(), 1):
            if RETIRED.search(line):
                bad.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not bad, "\n".join(bad)


# --- every ngspice deck runs on one thread ------------------------------------------------------

CONTROL, ENDC = "." + "control", "." + "endc"
THREADS = "set num_threads" + "=1"
BLOCK = re.compile(re.escape(CONTROL) + r"\b(.*?)" + re.escape(ENDC) + r"\b", re.S)
# an analysis or run command of ngspice, as a deck line or a Python string of one
ANALYSIS = re.compile(r"(?:^|[\"'\s])(?:op|ac|dc|tran|noise|run|tf|sens|pz)(?=[\s\"'\\]|$)",
                      re.M)
RUNS_NGSPICE = re.compile(r"(?:run|Popen|popen|call)\(\s*\[\s*[\"']" + "ng" "spice" + r"[\"']")


def deck_faults(text: str) -> list[str]:
    """The control blocks of a text (a deck, a template, or Python that writes one) that run an
    analysis before `set num_threads=1`, or lack it; and, for Python that starts ngspice itself,
    a file with no control block and no deck template of tests/cases."""
    bad = []
    for m in BLOCK.finditer(text):
        body = m.group(1)
        first = ANALYSIS.search(body)
        at = body.find(THREADS)
        if at < 0 or (first is not None and first.start() < at):
            line = text.count("\n", 0, m.start()) + 1
            bad.append(f"line {line}: a control block without {THREADS} first")
    if RUNS_NGSPICE.search(text) and not BLOCK.search(text) and ".cir.j2" not in text:
        bad.append("starts ngspice on a deck with no control block")
    return bad


DECK_PLANTED = [
    f"* t\nV1 a 0 1\n{CONTROL}\nop\nquit\n{ENDC}\n.end\n",
    f"* t\n{CONTROL}\nop\n{THREADS}\nquit\n{ENDC}\n",
    'lines = ["V1 a 0 1", "' + CONTROL + '"]\nlines += ["op", "quit", "' + ENDC + '", ".end"]\n',
    "subprocess.run([\"ng" "spice\", \"-b\", \"d.cir\"])\nDECK = '* t\\n.op\\n.end'\n",
]
DECK_CLEAN = [
    f"* t\n{CONTROL}\n{THREADS}\nop\nquit 0\n{ENDC}\n",
    'lines = ["' + CONTROL + '", "' + THREADS + '", "set filetype=binary"]\nlines += ["op"]\n'
    'lines += ["quit 0", "' + ENDC + '"]\n',
    f"* t\n{CONTROL}\n{THREADS}\nalter vb dc = 0.2\nop\n{ENDC}\n",
]


@pytest.mark.parametrize("text", DECK_PLANTED, ids=["deck", "late", "python", "no-block"])
def test_a_deck_without_one_thread_is_flagged(text):
    assert deck_faults(text)


@pytest.mark.parametrize("text", DECK_CLEAN, ids=["deck", "python", "alter"])
def test_a_deck_on_one_thread_passes(text):
    assert deck_faults(text) == []


def test_every_deck_of_the_tests_and_of_rainv_runs_on_one_thread():
    """ngspice runs BSIM4 on every core unless told otherwise: every deck a test or rainv's
    templates write sets num_threads=1 before its first analysis (the tests share the cores)."""
    bad, seen = [], 0
    for path in tree_files():
        rel = path.relative_to(ROOT).as_posix()
        if not rel.startswith(("tests/", "rainv/")):
            continue
        text = read_text(path) or ""
        seen += len(BLOCK.findall(text))
        bad += [f"{rel}: {b}" for b in deck_faults(text)]
    assert seen >= 8, seen               # the templates, lut.py and the tests' own decks
    assert not bad, "\n".join(bad)
