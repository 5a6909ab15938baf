"""The written specification (spec/gm100u.toml) and the list of figures not yet met (spec/unmet.toml).

A row holds one figure: its key as the benches report it, a unit, a sense (min or max), the limit,
the brief's figure and the conditions. `check` holds a value against a row; `evaluate` takes the
worst value of each row over every condition a bench ran; `reconcile` holds an evaluation against
the unmet list: a binding row that fails must be listed, a listed row that passes is an error.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import RainvError

DEFAULT_SPEC = Path("spec/gm100u.toml")
DEFAULT_UNMET = Path("spec/unmet.toml")
SENSES = ("min", "max")
KINDS = ("binding", "stretch")
ROW_FIELDS = ("key", "what", "unit", "sense", "limit", "brief", "kind", "conditions")


@dataclass(frozen=True)
class Row:
    key: str
    what: str
    unit: str
    sense: str
    limit: float
    brief: str
    kind: str
    conditions: str
    changed: str = ""


@dataclass(frozen=True)
class Spec:
    name: str
    conditions: dict
    rows: tuple[Row, ...]
    path: Path = field(default=DEFAULT_SPEC)

    def row(self, key: str) -> Row:
        for row in self.rows:
            if row.key == key:
                return row
        raise RainvError(f"spec {self.path} has no row '{key}'")


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RainvError(f"spec file not found: {path}") from None
    except tomllib.TOMLDecodeError as exc:
        raise RainvError(f"malformed TOML in {path}: {exc}") from None


def load(path: Path | str = DEFAULT_SPEC) -> Spec:
    """Read and validate a spec; any defect is a one-line RainvError naming the file and row."""
    path = Path(path)
    data = _read_toml(path)
    for key in ("name", "conditions", "row"):
        if key not in data:
            raise RainvError(f"malformed spec {path}: no '{key}'")
    if not isinstance(data["row"], list) or not data["row"]:
        raise RainvError(f"malformed spec {path}: 'row' must be a non-empty array of tables")
    rows, seen = [], set()
    for number, raw in enumerate(data["row"], 1):
        missing = [name for name in ROW_FIELDS if name not in raw]
        if missing:
            raise RainvError(f"malformed spec {path}: row {number} lacks {', '.join(missing)}")
        unknown = sorted(set(raw) - set(ROW_FIELDS) - {"changed"})
        if unknown:
            raise RainvError(f"malformed spec {path}: row {number} has unknown field {unknown[0]}")
        if raw["sense"] not in SENSES:
            raise RainvError(f"malformed spec {path}: row '{raw['key']}' sense must be min or max")
        if raw["kind"] not in KINDS:
            raise RainvError(f"malformed spec {path}: row '{raw['key']}' kind must be binding or stretch")
        limit = raw["limit"]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise RainvError(f"malformed spec {path}: row '{raw['key']}' limit must be a number")
        if raw["key"] in seen:
            raise RainvError(f"malformed spec {path}: row '{raw['key']}' appears twice")
        seen.add(raw["key"])
        rows.append(Row(**{**raw, "limit": float(limit)}))
    conditions = data["conditions"]
    for key in ("corner", "temp_C", "vdd_V", "freq_Hz", "dc_freq_Hz",
                "ac_start_Hz", "ac_stop_Hz", "ac_points_per_decade"):
        if key not in conditions:
            raise RainvError(f"malformed spec {path}: [conditions] lacks {key}")
    return Spec(name=data["name"], conditions=conditions, rows=tuple(rows), path=path)


def check(row: Row, value: float | None) -> bool:
    """True when `value` meets the row: >= limit for min, <= limit for max. None/NaN fails."""
    if value is None or not math.isfinite(value):
        return False
    return value >= row.limit if row.sense == "min" else value <= row.limit


def worst(row: Row, values: list[float | None]) -> float | None:
    """The value that decides the row: the lowest for a min row, the highest for a max row."""
    if any(v is None or not math.isfinite(v) for v in values):
        return float("nan")
    if not values:
        return None
    return min(values) if row.sense == "min" else max(values)


@dataclass(frozen=True)
class Verdict:
    row: Row
    view: str
    value: float | None  # None: not measured
    ok: bool


def evaluate(spec: Spec, results: list[dict]) -> list[Verdict]:
    """One verdict per row and view: worst value over every condition of that view."""
    views = sorted({r["view"] for r in results}) or ["sch"]
    verdicts = []
    for view in views:
        mine = [r for r in results if r["view"] == view]
        for row in spec.rows:
            values = [r[row.key] for r in mine if row.key in r]
            value = worst(row, values) if values else None
            verdicts.append(Verdict(row, view, value, value is not None and check(row, value)))
    return verdicts


ANY_VIEW = "*"


@dataclass(frozen=True)
class Unmet:
    key: str
    view: str
    reason: str


def load_unmet(path: Path | str = DEFAULT_UNMET, spec: Spec | None = None) -> list[Unmet]:
    path = Path(path)
    data = _read_toml(path)
    entries = []
    for number, raw in enumerate(data.get("unmet", []), 1):
        if not {"key", "reason"} <= set(raw):
            raise RainvError(f"malformed {path}: entry {number} needs key and reason")
        if spec is not None:
            spec.row(raw["key"])
        entries.append(Unmet(raw["key"], raw.get("view", ANY_VIEW), raw["reason"]))
    return entries


def reconcile(verdicts: list[Verdict], unmet: list[Unmet]) -> list[str]:
    """Problems that fail CI: a binding row that fails unlisted, a listed row that now passes."""
    listed = {(u.key, u.view) for u in unmet}
    problems = []
    for v in verdicts:
        is_listed = (v.row.key, v.view) in listed or (v.row.key, ANY_VIEW) in listed
        if v.value is None:
            if v.row.kind == "binding" and not is_listed:
                problems.append(f"{v.row.key} ({v.view}) is not measured and not in spec/unmet.toml")
            continue
        if v.ok and is_listed:
            problems.append(f"{v.row.key} ({v.view}) now passes at {v.value:.4g} {v.row.unit}: "
                            "remove it from spec/unmet.toml")
        if not v.ok and not is_listed and v.row.kind == "binding":
            problems.append(f"{v.row.key} ({v.view}) fails at {v.value:.4g} {v.row.unit} "
                            f"(limit {v.row.sense} {v.row.limit:g}) and is not in spec/unmet.toml")
    return problems


def table(verdicts: list[Verdict]) -> str:
    """A Markdown table: row, view, limit, worst value, status."""
    lines = ["| figure | view | limit | worst | status | brief |", "|---|---|---|---|---|---|"]
    for v in verdicts:
        op = ">=" if v.row.sense == "min" else "<="
        value = "-" if v.value is None else f"{v.value:.4g}"
        status = "not measured" if v.value is None else ("pass" if v.ok else "FAIL")
        lines.append(f"| {v.row.key} | {v.view} | {op} {v.row.limit:g} {v.row.unit} | {value} | "
                     f"{status} | {v.row.brief} |")
    return "\n".join(lines)
