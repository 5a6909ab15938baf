"""The written specification (spec/gm100u.toml) and the list of figures not yet met (spec/unmet.toml).

A row holds one figure: its key as the benches report it, a unit, a sense (min or max), the limit,
the written figure and the conditions. `check` holds a value against a row; `evaluate` takes the
worst value of each row over every binding point a bench ran (the nominal point and every tuned
point; fixed-VDD points away from nominal are information); `reconcile` holds an evaluation
against the unmet list: a binding row that fails must be listed, a listed row that passes is an
error. The [tuning] table adds one gate of its own, `tune_err_pct`: GMD within the tolerance of
its target at every tuned point, i.e. the tuning range covers every corner and temperature.
`load` checks every corner, temperature, VDD and view the spec names against what the kit and
the benches accept (rainv.pdk), so a command meets them valid.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk
from .errors import UsageError

# The project's spec and unmet list, found from the package, so the defaults work from any folder.
PROJECT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = PROJECT / "spec" / "gm100u.toml"
DEFAULT_UNMET = PROJECT / "spec" / "unmet.toml"
SENSES = ("min", "max")
KINDS = ("binding", "stretch")
VIEWS = ("sch", "pex")      # the schematic and the extracted netlist
ROW_FIELDS = ("key", "what", "unit", "sense", "limit", "required", "kind", "conditions")
TUNING_FIELDS = ("knob", "min_V", "max_V", "target", "tol_pct", "max_solves", "signoff_points")
TUNE_KEY = "tune_err_pct"
MC_FIELDS = ("runs", "runs_full", "runs_full_tuned", "seed", "corner", "temp_C", "rows")
# A binding row read over local mismatch is the gate `<key>@mc` (rainv.mc: its 3-sigma side).
MC_SUFFIX = "@mc"
# [benches]: name -> (kind, lower bound exclusive); "n" a number, "i" a whole number, "band" and
# "sweep" lists of numbers.
BENCH_FIELDS = {
    "thd_freq_Hz": "n", "thd_vpp": "n", "thd_load_ohm": "n", "thd_settle_periods": "i",
    "thd_periods": "i", "thd_points_per_period": "i", "thd_harmonics": "i", "thd_amp_tol_pct": "n",
    "noise_freq_Hz": "n", "noise_band_Hz": "band", "noise_points_per_decade": "i",
    "psrr_freq_Hz": "n", "psrr_load_F": "n",
    "swing_gmd_drop_pct": "n", "swing_dvin_V": "n", "swing_step_V": "n",
    "tune_sweep_V": "sweep",
}


@dataclass(frozen=True)
class Row:
    key: str
    what: str
    unit: str
    sense: str
    limit: float
    required: str
    kind: str
    conditions: str
    changed: str = ""
    view: str = ""          # the one view the row applies to ("" for every view)


@dataclass(frozen=True)
class Spec:
    name: str
    conditions: dict
    rows: tuple[Row, ...]
    path: Path = field(default=DEFAULT_SPEC)
    tuning: dict | None = None
    benches: dict | None = None
    montecarlo: dict | None = None
    pex: dict | None = None

    @property
    def mc_gates(self) -> tuple[Row, ...]:
        """Each row the [montecarlo] table names, read over local mismatch: the same limit and
        sense, held against the Monte Carlo reading (its 3-sigma side in its bad direction, see
        rainv.mc), on the schematic."""
        if not self.montecarlo:
            return ()
        out = []
        for key in self.montecarlo["rows"]:
            row = next(r for r in self.rows if r.key == key)
            out.append(Row(key=key + MC_SUFFIX, what=f"{row.what}, over local mismatch",
                           unit=row.unit, sense=row.sense, limit=row.limit, required=row.required,
                           kind="binding", view="sch",
                           conditions=("[montecarlo] runs at each Monte Carlo point: "
                                       + ("mean - 3 sigma" if row.sense == "min" else
                                          "mean + 3 sigma")
                                       + (" (CMRR: mean GMD over |GCM| at its mean + 3 sigma)"
                                          if key == "cmrr_dB" else "")
                                       + "; the worst run where the distribution is far from "
                                         "normal and that run is worse")))
        return tuple(out)

    @property
    def gates(self) -> tuple[Row, ...]:
        """The rows, their Monte Carlo readings and, with a [tuning] table, its gate on GMD at
        the tuned points."""
        if not self.tuning:
            return self.rows + self.mc_gates
        t = self.tuning
        tune = Row(key=TUNE_KEY, what="GMD off its target at the tuned VDD", unit="%",
                   sense="max", limit=float(t["tol_pct"]),
                   required=(f"the tuning range covers every point (VDD {t['min_V']:g}-{t['max_V']:g} V; "
                          "a bias-tuned cell: its own current range)"),
                   kind="binding", conditions="every tuned point")
        return self.rows + self.mc_gates + (tune,)

    def require(self, *tables: str, who: str) -> None:
        """Fail before any work starts when `who` (a command or option) needs a table the spec
        does not hold."""
        if all(getattr(self, name) for name in tables):
            return
        if len(tables) == 1:
            raise UsageError(f"{who} needs a [{tables[0]}] table in {self.path}")
        names = " and ".join(f"[{name}]" for name in tables)
        raise UsageError(f"{who} needs {names} tables in {self.path}")

    def row(self, key: str) -> Row:
        for row in self.gates:
            if row.key == key:
                return row
        raise UsageError(f"spec {self.path} has no row '{key}'")


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise UsageError(f"spec file not found: {path}") from None
    except tomllib.TOMLDecodeError as exc:
        raise UsageError(f"malformed TOML in {path}: {exc}") from None


def load(path: Path | str = DEFAULT_SPEC) -> Spec:
    """Read and validate a spec; any defect is a one-line UsageError naming the file and row."""
    path = Path(path)
    data = read_toml(path)
    for key in ("name", "conditions", "row"):
        if key not in data:
            raise UsageError(f"malformed spec {path}: no '{key}'")
    if not isinstance(data["row"], list) or not data["row"]:
        raise UsageError(f"malformed spec {path}: 'row' must be a non-empty array of tables")
    rows, seen = [], set()
    for number, raw in enumerate(data["row"], 1):
        missing = [name for name in ROW_FIELDS if name not in raw]
        if missing:
            raise UsageError(f"malformed spec {path}: row {number} lacks {', '.join(missing)}")
        unknown = sorted(set(raw) - set(ROW_FIELDS) - {"changed", "view"})
        if unknown:
            raise UsageError(f"malformed spec {path}: row {number} has unknown field {unknown[0]}")
        if raw["sense"] not in SENSES:
            raise UsageError(f"malformed spec {path}: row '{raw['key']}' sense must be min or max")
        if raw["kind"] not in KINDS:
            raise UsageError(f"malformed spec {path}: row '{raw['key']}' kind must be binding or stretch")
        if "view" in raw and raw["view"] not in VIEWS:
            raise UsageError(f"malformed spec {path}: row '{raw['key']}' view must be "
                             f"{' or '.join(VIEWS)} (or left out for every view)")
        limit = raw["limit"]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
            raise UsageError(f"malformed spec {path}: row '{raw['key']}' limit must be a number")
        if raw["key"] in seen:
            raise UsageError(f"malformed spec {path}: row '{raw['key']}' appears twice")
        seen.add(raw["key"])
        rows.append(Row(**{**raw, "limit": float(limit)}))
    conditions = data["conditions"]
    for key in ("corner", "temp_C", "vdd_V", "freq_Hz", "dc_freq_Hz",
                "ac_start_Hz", "ac_stop_Hz", "ac_points_per_decade"):
        if key not in conditions:
            raise UsageError(f"malformed spec {path}: [conditions] lacks {key}")
    bad = f"malformed spec {path}: [conditions]"
    if not isinstance(conditions["corner"], str) or not _number(conditions["temp_C"]) \
            or not _number(conditions["vdd_V"]):
        raise UsageError(f"{bad} corner must be a name, temp_C and vdd_V numbers")
    _corner(conditions["corner"], f"{bad} corner")
    pdk.check_temps([conditions["temp_C"]], f"{bad} temp_C")
    pdk.check_vdds([conditions["vdd_V"]], f"{bad} vdd_V")
    tuning = _tuning(data.get("tuning"), path)
    benches = _benches(data.get("benches"), path)
    montecarlo = _montecarlo(data.get("montecarlo"), path, rows)
    pex = _pex(data.get("pex"), path)
    return Spec(name=data["name"], conditions=conditions, rows=tuple(rows), path=path,
                tuning=tuning, benches=benches, montecarlo=montecarlo, pex=pex)


RC_VARIANTS = ("nominal", "hrhc", "lrlc", "hrlc", "lrhc")


def _pex(raw: dict | None, path: Path) -> dict | None:
    """The [pex] table: device corner -> RC corner of the extraction."""
    if raw is None:
        return None
    bad = _table_fields(raw, ("rc_corners",), f"malformed spec {path}: [pex]")
    pairs = raw["rc_corners"]
    if not isinstance(pairs, dict) or not pairs or \
            not all(isinstance(v, str) and v in RC_VARIANTS for v in pairs.values()):
        raise UsageError(f"{bad} rc_corners must map corners to one of {', '.join(RC_VARIANTS)}")
    for corner in pairs:
        _corner(corner, f"{bad} rc_corners")
    return {"rc_corners": dict(pairs)}


def _montecarlo(raw: dict | None, path: Path, rows: list[Row]) -> dict | None:
    """The [montecarlo] table, checked; None where the spec has none. Its `rows` are binding rows
    read at a point (no view of their own), each once."""
    if raw is None:
        return None
    bad = _table_fields(raw, MC_FIELDS, f"malformed spec {path}: [montecarlo]")
    names = raw["rows"]
    if not isinstance(names, list) or not all(isinstance(k, str) for k in names):
        raise UsageError(f"{bad} rows must be a list of row keys")
    by_key = {r.key: r for r in rows}
    for key in names:
        row = by_key.get(key)
        if row is None or row.kind != "binding" or row.view:
            raise UsageError(f"{bad} rows names '{key}', not a binding row read at a point")
        if names.count(key) > 1:
            raise UsageError(f"{bad} rows names '{key}' twice")
    for name in ("runs", "runs_full", "runs_full_tuned", "seed"):
        v = raw[name]
        if isinstance(v, bool) or not isinstance(v, int) or v < (2 if name != "seed" else 0):
            raise UsageError(f"{bad} {name} must be a whole number")
    if not isinstance(raw["corner"], str) or not _number(raw["temp_C"]):
        raise UsageError(f"{bad} corner must be a name and temp_C a number")
    _corner(raw["corner"], f"{bad} corner")
    pdk.check_temps([raw["temp_C"]], f"{bad} temp_C")
    return {**raw, "temp_C": float(raw["temp_C"])}


def _corner(name: str, bad: str) -> None:
    """A corner the kit has, else the kit's one-line message behind `bad`."""
    try:
        pdk.corner_section(name)
    except UsageError as exc:
        raise UsageError(f"{bad}: {exc}") from None


def _table_fields(raw: dict, names, bad: str) -> str:
    """Check a table holds exactly these fields; returns the message prefix for its errors."""
    missing = [name for name in names if name not in raw]
    if missing:
        raise UsageError(f"{bad} lacks {', '.join(missing)}")
    unknown = sorted(set(raw) - set(names))
    if unknown:
        raise UsageError(f"{bad} has unknown field {unknown[0]}")
    return bad


def _benches(raw: dict | None, path: Path) -> dict | None:
    """The [benches] table, checked; None where the spec has none."""
    if raw is None:
        return None
    bad = _table_fields(raw, BENCH_FIELDS, f"malformed spec {path}: [benches]")
    out = {}
    for name, kind in BENCH_FIELDS.items():
        value = raw[name]
        if kind == "i":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise UsageError(f"{bad} {name} must be a whole number of at least 1")
        elif kind == "n":
            if not _number(value) or value <= 0:
                raise UsageError(f"{bad} {name} must be a positive number")
            value = float(value)
        else:
            size = 2 if kind == "band" else 3
            if not isinstance(value, list) or len(value) != size or \
                    not all(_number(v) and v > 0 for v in value) or not value[0] < value[1]:
                what = "[low, high]" if kind == "band" else "[start, stop, step]"
                raise UsageError(f"{bad} {name} must be {what}, positive and rising")
            value = [float(v) for v in value]
        out[name] = value
    if raw["thd_harmonics"] < 2:
        raise UsageError(f"{bad} thd_harmonics must be at least 2")
    if raw["thd_points_per_period"] < 4 * raw["thd_harmonics"]:
        raise UsageError(f"{bad} thd_points_per_period must be at least 4 x thd_harmonics")
    return out


def _number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _tuning(raw: dict | None, path: Path) -> dict | None:
    """The [tuning] table, checked; None where the spec has none."""
    if raw is None:
        return None
    bad = _table_fields(raw, TUNING_FIELDS, f"malformed spec {path}: [tuning]")
    if raw["knob"] != "vdd":
        raise UsageError(f"{bad} knob must be \"vdd\" (inverter cells are tuned by their supply)")
    if raw["target"] != "nominal":
        raise UsageError(f"{bad} target must be \"nominal\" (the cell's own GMD at [conditions])")
    for name in ("min_V", "max_V", "tol_pct"):
        if not _number(raw[name]) or raw[name] <= 0:
            raise UsageError(f"{bad} {name} must be a positive number")
    if not raw["min_V"] < raw["max_V"]:
        raise UsageError(f"{bad} min_V must lie below max_V")
    pdk.check_vdds([raw["min_V"]], f"{bad} min_V")
    pdk.check_vdds([raw["max_V"]], f"{bad} max_V")
    solves = raw["max_solves"]
    if isinstance(solves, bool) or not isinstance(solves, int) or solves < 2:
        raise UsageError(f"{bad} max_solves must be a whole number of at least 2")
    points = raw["signoff_points"]
    if not isinstance(points, list) or not all(
            isinstance(p, list) and len(p) == 2 and isinstance(p[0], str) and _number(p[1])
            for p in points):
        raise UsageError(f"{bad} signoff_points must be a list of [corner, temperature] pairs")
    for corner, temp in points:
        _corner(corner, f"{bad} signoff_points")
        pdk.check_temps([temp], f"{bad} signoff_points temperature")
    return {**raw, "min_V": float(raw["min_V"]), "max_V": float(raw["max_V"]),
            "tol_pct": float(raw["tol_pct"]),
            "signoff_points": [(c, float(temp)) for c, temp in points]}


def lut_points(spec: Spec) -> list[tuple[str, float]]:
    """The (corner, temperature) points the sizing reads: nominal and the tuned sign-off points."""
    c = spec.conditions
    points = [(c["corner"], float(c["temp_C"]))]
    for corner, temp in (spec.tuning or {}).get("signoff_points", []):
        if (corner, temp) not in points:
            points.append((corner, temp))
    return points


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
    at: str = ""         # the point that gave the worst value


def failures(verdicts: list[Verdict]) -> list[Verdict]:
    """The binding rows measured and not met: what turns a command's exit code to 1."""
    return [v for v in verdicts if v.value is not None and not v.ok and v.row.kind == "binding"]


def where(result: dict) -> str:
    """A point as a designer names it: corner, temperature, VDD and how VDD was set; a Monte
    Carlo result with its runs."""
    how = "tuned" if result.get("tuned") or result.get("vdd_tuned") else "fixed"
    text = (f"{result.get('corner', '?')} {result.get('temp_C', float('nan')):g} C "
            f"{result.get('vdd_V', float('nan')):.3f} V {how}")
    if result.get("reading") == "mc":
        text = f"MC {result.get('runs', '?')} runs, {text}"
    return text


def evaluate(spec: Spec, results: list[dict]) -> list[Verdict]:
    """One verdict per row and view: the worst value over every binding point of that view (a
    result without a `binding` key counts as binding). The tuning gate reads the tuned points,
    and applies only to a view that has some."""
    views = sorted({r["view"] for r in results}) or ["sch"]
    verdicts = []
    for view in views:
        mine = [r for r in results if r["view"] == view and r.get("binding", True)]
        for row in spec.gates:
            if row.view and row.view != view:
                continue
            have = [r for r in mine if r.get(row.key) is not None]
            if row.key == TUNE_KEY:
                have = [r for r in have if r.get("tuned")]
                if not any(r.get("tuned") for r in mine):
                    continue
            # a figure the bench could not read at the row's condition fails the row
            value = worst(row, [float("nan") if row.key in r.get("off_condition", ()) else r[row.key]
                                for r in have]) if have else None
            at = ""
            if have and value is not None and math.isfinite(value):
                at = where(next(r for r in have if r[row.key] == value))
            elif have and value is not None:
                bad = next(r for r in have if row.key in r.get("off_condition", ())
                           or not math.isfinite(r[row.key]))
                at = where(bad) + (" (not read at its condition)"
                                   if row.key in bad.get("off_condition", ()) else "")
            verdicts.append(Verdict(row, view, value, value is not None and check(row, value), at))
    return verdicts


ANY_VIEW = "*"


@dataclass(frozen=True)
class Unmet:
    key: str
    view: str
    reason: str
    worst: str = ""
    attempts: tuple[str, ...] = ()


UNMET_FIELDS = ("key", "reason", "worst")
UNMET_OPTIONAL = ("view", "attempts")
# The second part of the list: what the project names and rainv does not build yet.
UNBUILT_KINDS = ("cell", "verb", "view", "primitive", "row", "fault")
UNBUILT_FIELDS = ("kind", "name", "what", "closes")
TOP_TABLES = ("unmet", "unbuilt")


@dataclass(frozen=True)
class Unbuilt:
    kind: str       # one of UNBUILT_KINDS
    name: str       # the name it will have: a registered cell, a verb, a view writer, ...
    what: str
    closes: str     # what closes the entry (the work, the issue)


def _list_part(path: Path, part: str) -> list:
    """One part of the unmet list file (an array of tables, empty where absent); the file holds
    no table but TOP_TABLES."""
    data = read_toml(path)
    unknown = sorted(set(data) - set(TOP_TABLES))
    if unknown:
        raise UsageError(f"malformed {path}: unknown table {unknown[0]} (it holds "
                         f"{' and '.join(TOP_TABLES)})")
    if not isinstance(data.get(part, []), list):
        raise UsageError(f"malformed {path}: {part} must be an array of tables")
    return data.get(part, [])


def load_unmet(path: Path | str = DEFAULT_UNMET, spec: Spec | None = None) -> list[Unmet]:
    """The unmet list's first part: binding rows only, each with its reason, its worst value
    (the design's best figure so far, at its worst point) and the attempts made."""
    path = Path(path)
    entries = []
    for number, raw in enumerate(_list_part(path, "unmet"), 1):
        if not isinstance(raw, dict):
            raise UsageError(f"malformed {path}: entry {number} is not a table")
        missing = [name for name in UNMET_FIELDS if not raw.get(name)]
        if missing:
            raise UsageError(f"malformed {path}: entry {number} lacks {', '.join(missing)}")
        unknown = sorted(set(raw) - set(UNMET_FIELDS) - set(UNMET_OPTIONAL))
        if unknown:
            raise UsageError(f"malformed {path}: entry {number} has unknown field {unknown[0]}")
        attempts = raw.get("attempts", [])
        if not isinstance(attempts, list) or not all(isinstance(a, str) and a for a in attempts):
            raise UsageError(f"malformed {path}: entry {number} attempts must be a list of texts")
        if raw.get("view", ANY_VIEW) not in VIEWS + (ANY_VIEW,):
            raise UsageError(f"malformed {path}: entry {number} view must be {' or '.join(VIEWS)} "
                             "(or left out for every view)")
        if spec is not None and spec.row(raw["key"]).kind != "binding":
            raise UsageError(f"malformed {path}: {raw['key']} is a stretch row; the list holds "
                             "binding rows only")
        entries.append(Unmet(raw["key"], raw.get("view", ANY_VIEW), raw["reason"], raw["worst"],
                             tuple(attempts)))
    return entries


def load_unbuilt(path: Path | str = DEFAULT_UNMET) -> list[Unbuilt]:
    """The unmet list's second part: what the project names and rainv does not build yet, each
    with its kind, the name it will have and what closes it."""
    path = Path(path)
    entries, seen = [], set()
    for number, raw in enumerate(_list_part(path, "unbuilt"), 1):
        if not isinstance(raw, dict):
            raise UsageError(f"malformed {path}: unbuilt entry {number} is not a table")
        missing = [name for name in UNBUILT_FIELDS
                   if not isinstance(raw.get(name), str) or not raw.get(name)]
        if missing:
            raise UsageError(f"malformed {path}: unbuilt entry {number} lacks {', '.join(missing)}")
        unknown = sorted(set(raw) - set(UNBUILT_FIELDS))
        if unknown:
            raise UsageError(f"malformed {path}: unbuilt entry {number} has unknown field "
                             f"{unknown[0]}")
        if raw["kind"] not in UNBUILT_KINDS:
            raise UsageError(f"malformed {path}: unbuilt entry {number} kind must be one of "
                             f"{', '.join(UNBUILT_KINDS)}")
        if (raw["kind"], raw["name"]) in seen:
            raise UsageError(f"malformed {path}: {raw['kind']} {raw['name']} is listed twice")
        seen.add((raw["kind"], raw["name"]))
        entries.append(Unbuilt(raw["kind"], raw["name"], raw["what"], raw["closes"]))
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
    lines = ["| figure | view | limit | worst | at | status | required |",
             "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        op = ">=" if v.row.sense == "min" else "<="
        value = "-" if v.value is None else f"{v.value:.4g}"
        status = "not measured" if v.value is None else ("pass" if v.ok else "FAIL")
        lines.append(f"| {v.row.key} | {v.view} | {op} {v.row.limit:g} {v.row.unit} | {value} | "
                     f"{v.at or '-'} | {status} | {v.row.required} |")
    return "\n".join(lines)
