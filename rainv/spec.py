"""The written specification (spec/gm100u.toml) and the list of figures not yet met (spec/unmet.toml).

A row holds one figure: its key as the benches report it, a unit, a sense (min or max), the limit,
the written figure and the conditions. `check` holds a value against a row; `evaluate` takes the
worst value of each row over every binding point a bench ran (the nominal point and every tuned
point; fixed-VDD points away from nominal are information); `reconcile` holds an evaluation
against the unmet list: a binding row that fails must be listed, a listed row that passes is an
error. The [tuning] table adds one gate of its own, `tune_err_pct`: GMD within the tolerance of
its target at every tuned point, i.e. the tuning range covers every corner and temperature (a
point stopped at a range end is judged by its error; a search that did not converge, or wrote no
outcome, fails the gate whatever its error). [conditions] vcm_hold_max_pct adds the gate of the
level, `ihold_cm_pct`: a point whose output holds carry more common-mode DC current than that
share of the supply current is not read at the cell's own level, and none of its rows counts
there. A row a cell's circuit has no use for (the loop of a cell without one) is not applicable:
its verdict says why and neither passes nor fails; the unmet list's entries name the cell whose
reading misses them.

Both files are read through rainv.runs.read_input and validated whole before anything runs: each
table is described field by field (`Field`: its kind, its range, whether it may be left out) and
held to that description by one function (`_fields`), which refuses a value of the wrong kind or
outside its range, a missing field and an unknown one, naming it; what ties fields together (the
AC sweep's order, amplitudes within the supply, no entry twice) is checked after, by hand. Every
corner, temperature and VDD is held to what the kit and the benches accept (rainv.pdk), every
count to a cap below, so a command meets them valid. Any defect is one UsageError line,
`malformed spec <path>: [table] <field> ...` (rows: `row '<key>'`, or `row N` before a key is
known; the unmet list: `malformed unmet list <path>: entry N ...`).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import pdk
from .errors import UsageError
from .runs import read_input

# The project's spec and unmet list, found from the package, so the defaults work from any folder.
PROJECT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = PROJECT / "spec" / "gm100u.toml"
DEFAULT_UNMET = PROJECT / "spec" / "unmet.toml"
SENSES = ("min", "max")
KINDS = ("binding", "stretch")
VIEWS = ("sch", "pex")      # the schematic and the extracted netlist
TUNE_KEY = "tune_err_pct"
# The gate of the level ([conditions] vcm_hold_max_pct): a point whose output holds carry more
# common-mode DC current than this share of the supply current is not read at the cell's own
# level, and none of its figures counts.
HOLD_KEY = "ihold_cm_pct"
# A binding row read over local mismatch is the gate `<key>@mc` (rainv.mc: its 3-sigma side).
MC_SUFFIX = "@mc"
# Magic's RC corners of the extraction (sky130A tech, style ngspice).
RC_VARIANTS = ("nominal", "hrhc", "lrlc", "hrlc", "lrhc")

# Caps on what a spec may ask of a run, each well above what the project's spec asks today.
MAX_POINTS_PER_DECADE = 1000    # ac_points_per_decade, noise_points_per_decade (today 40, 20)
MAX_PERIODS = 1000              # thd_settle_periods, thd_periods (today 3, 8)
MAX_POINTS_PER_PERIOD = 4096    # thd_points_per_period (today 256)
MAX_HARMONICS = 50              # thd_harmonics (today 9)
MAX_SOLVES = 200                # [tuning] max_solves (today 24)
# [montecarlo] runs, runs_short, runs_full, runs_full_tuned (today 40, 10, 500, 200) and seed
# (today 7): what `rainv mc` takes, rainv.mc.MAX_RUNS and MAX_SEED (written here again, since
# rainv.mc imports this module; a test holds them equal).
MC_MAX_RUNS = 5000
MAX_SEED = 2**31 - 1
MAX_SWEEP_VALUES = 101          # tune_sweep_V, as an option of the command line (cli.MAX_VALUES)
# Every frequency of the spec: from 1 mHz to 100 GHz (today 1 kHz to 10 GHz); the models mean
# nothing beyond.
FREQ_RANGE_HZ = (1.0e-3, 1.0e11)
MAX_LOAD_F = 1.0e-6             # psrr_load_F, cm_loop_load_F, cm_loop_int_F (today 0.5, 0.5, 10 pF)
# cm_open_sweep_V: the open-output common mode is read at this many supplies at least (today 8)
MIN_OPEN_STEPS = 8


@dataclass(frozen=True)
class Field:
    """One field of a spec or unmet-list table, as `_fields` holds it.

    kind: "text" (a non-empty string), "name" (a string; one of `choices` where given),
    "number" (finite, int or float), "whole" (an integer), "table", "list" (its items are
    checked by hand). A number or whole number lies in lo..hi, an end excluded where `above` or
    `below` says so. `check(value, what)` runs after (the kit's corners, temperatures, VDDs),
    raising its own line behind `what`. `what` says what the field must be where the kind alone
    does not; `why` ends the message in parentheses."""
    kind: str
    lo: float | None = None
    hi: float | None = None
    above: bool = False
    below: bool = False
    choices: tuple[str, ...] = ()
    unit: str = ""
    optional: bool = False
    check: Callable[[object, str], None] | None = None
    what: str = ""
    why: str = ""

    def holds(self, value) -> bool:
        if self.kind == "text":
            return isinstance(value, str) and value != ""
        if self.kind == "name":
            return isinstance(value, str) and (not self.choices or value in self.choices)
        if self.kind == "table":
            return isinstance(value, dict)
        if self.kind == "list":
            return isinstance(value, list)
        if self.kind == "whole":
            if isinstance(value, bool) or not isinstance(value, int):
                return False
        elif not _number(value):
            return False
        return ((self.lo is None or (value > self.lo if self.above else value >= self.lo)) and
                (self.hi is None or (value < self.hi if self.below else value <= self.hi)))

    def describe(self) -> str:
        if self.what:
            return self.what
        if self.kind == "name" and self.choices:
            if len(self.choices) == 1:
                return self.choices[0]
            if len(self.choices) == 2:
                return " or ".join(self.choices)
            return "one of " + ", ".join(self.choices)
        what = {"text": "a non-empty text", "name": "a name", "table": "a table", "list": "a list",
                "whole": "a whole number", "number": "a number"}[self.kind]
        unit = f" {self.unit}" if self.unit else ""
        lo, hi = self.lo, self.hi
        if lo is not None and hi is not None and not self.above and not self.below:
            return f"{what} {_g(lo)}..{_g(hi)}{unit}"
        ends = []
        if lo is not None:
            ends.append(f"above {_g(lo)}" if self.above else f"at least {_g(lo)}")
        if hi is not None:
            ends.append(f"below {_g(hi)}" if self.below else f"at most {_g(hi)}")
        return f"{what} {' and '.join(ends)}{unit}" if ends else what


def _number(value) -> bool:
    """A finite number a float holds (TOML's integers may be longer than any float)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _g(value) -> str:
    """A number as a message shows it: an integer whole, a float in %g."""
    return str(value) if isinstance(value, int) else f"{value:g}"


def _shown(value) -> str:
    """A value as a message shows it, on one line and short."""
    if isinstance(value, bool):
        text = "true" if value else "false"
    elif isinstance(value, (int, float)):
        text = _g(value)
    elif isinstance(value, dict):
        text = "a table"
    elif isinstance(value, list):
        text = "[" + ", ".join(_shown(v) for v in value[:4]) + (", ...]" if len(value) > 4 else "]")
    else:
        text = repr(value) if isinstance(value, str) else str(value)
    return text if len(text) <= 60 else text[:57] + "..."


def _fields(raw, fields: dict[str, Field], bad: str) -> dict:
    """`raw` held to `fields`: a table, no unknown key (the first named), none missing, each value
    of its kind and range; numbers come back as float. `bad` heads every message."""
    if not isinstance(raw, dict):
        raise UsageError(f"{bad} must be a table, not {_shown(raw)}")
    unknown = [name for name in raw if name not in fields]
    if unknown:
        raise UsageError(f"{bad} {unknown[0]} is not a known key (known: {', '.join(fields)})")
    missing = [name for name, f in fields.items() if not f.optional and name not in raw]
    if missing:
        raise UsageError(f"{bad} lacks {', '.join(missing)}")
    out = {}
    for name, f in fields.items():
        if name not in raw:
            continue
        value = raw[name]
        if not f.holds(value):
            why = f" ({f.why})" if f.why else ""
            raise UsageError(f"{bad} {name} must be {f.describe()}, not {_shown(value)}{why}")
        if f.check is not None:
            f.check(value, f"{bad} {name}")
        out[name] = float(value) if f.kind == "number" else value
    return out


def _corner(name: str, bad: str) -> None:
    """A corner the kit has, else the kit's one-line message behind `bad`."""
    try:
        pdk.corner_section(name)
    except UsageError as exc:
        raise UsageError(f"{bad}: {exc}") from None


def _temp(value: float, what: str) -> None:
    pdk.check_temps([value], what)


def _vdd(value: float, what: str) -> None:
    pdk.check_vdds([value], what)


TEXT = Field("text")
CORNER = Field("name", check=_corner)
TEMP = Field("number", check=_temp)
VDD = Field("number", check=_vdd)
FREQ = Field("number", *FREQ_RANGE_HZ, unit="Hz")
PCT = Field("number", 0, 100, above=True, below=True, unit="%")
# an amplitude of the benches, held below [conditions] vdd_V by hand
AMPLITUDE = Field("number", 0, above=True, unit="V")


def _count(hi: int, lo: int = 1) -> Field:
    return Field("whole", lo, hi)


SPEC_FIELDS = {
    "name": TEXT, "title": Field("text", optional=True),
    "conditions": Field("table"), "row": Field("list", what="a non-empty array of tables, [[row]]"),
    "benches": Field("table", optional=True), "tuning": Field("table", optional=True),
    "montecarlo": Field("table", optional=True), "pex": Field("table", optional=True),
}
ROW_FIELDS = {
    "key": TEXT, "what": TEXT, "unit": TEXT, "sense": Field("name", choices=SENSES),
    "limit": Field("number"), "required": TEXT, "kind": Field("name", choices=KINDS),
    "conditions": TEXT, "changed": Field("text", optional=True),
    "view": Field("name", choices=VIEWS, optional=True, why="or left out for every view"),
}
CONDITION_FIELDS = {
    "corner": CORNER, "temp_C": TEMP, "vdd_V": VDD, "freq_Hz": FREQ, "dc_freq_Hz": FREQ,
    "ac_start_Hz": FREQ, "ac_stop_Hz": FREQ, "ac_points_per_decade": _count(MAX_POINTS_PER_DECADE),
    "vcm": Field("name", choices=("self",), optional=True,
                 why="the cell's own common-mode voltage, found on the benched instance"),
    "vcm_required": Field("text", optional=True),
    "vcm_hold_max_pct": Field("number", 0, 100, above=True, below=True, unit="%", optional=True,
                              why="the gate of the level: the holds' common-mode current over "
                                  "the supply current"),
}
# [benches]: the conditions of the benches beside the Gm bench (rainv.benches.extras).
BENCH_FIELDS = {
    "thd_freq_Hz": FREQ, "thd_vpp": AMPLITUDE, "thd_load_ohm": Field("number", 0, above=True,
                                                                     unit="Ohm"),
    "thd_settle_periods": _count(MAX_PERIODS), "thd_periods": _count(MAX_PERIODS),
    "thd_points_per_period": _count(MAX_POINTS_PER_PERIOD),
    "thd_harmonics": _count(MAX_HARMONICS, lo=2), "thd_amp_tol_pct": PCT,
    "noise_freq_Hz": FREQ, "noise_band_Hz": Field("list", what="[low, high] in Hz"),
    "noise_points_per_decade": _count(MAX_POINTS_PER_DECADE),
    "psrr_freq_Hz": FREQ, "psrr_load_F": Field("number", 0, MAX_LOAD_F, above=True, unit="F"),
    "swing_gmd_drop_pct": PCT, "swing_dvin_V": AMPLITUDE, "swing_step_V": AMPLITUDE,
    "tune_sweep_V": Field("list", what="[start, stop, step] in V"),
    # the cell as it runs in a filter (rainv.benches.filter): outputs open, start-up, its
    # common-mode loop; and THD at the filter's input level (rainv.benches.extras)
    "thd_input_vpp": AMPLITUDE,
    "cm_open_sweep_V": Field("list", what="[start, stop, step] in V"),
    "startup_ramp_s": Field("number", 0, 1.0e-3, above=True, unit="s"),
    "startup_tol_V": Field("number", 0, 0.1, above=True, unit="V"),
    "startup_stop_s": Field("number", 0, 1.0e-2, above=True, unit="s"),
    "startup_ends_stop_s": Field("number", 0, 1.0e-2, above=True, unit="s"),
    "cm_step_A": Field("number", 0, 1.0e-3, above=True, unit="A"),
    "cm_loop_load_F": Field("number", 0, MAX_LOAD_F, above=True, unit="F"),
    "cm_loop_int_F": Field("number", 0, MAX_LOAD_F, above=True, unit="F"),
}
TUNING_FIELDS = {
    "knob": Field("name", choices=("vdd",), why="inverter cells are tuned by their supply"),
    "min_V": VDD, "max_V": VDD,
    "target": Field("name", choices=("nominal",), why="the cell's own GMD at [conditions]"),
    "tol_pct": PCT, "max_solves": _count(MAX_SOLVES, lo=2),
    "signoff_points": Field("list", what="a list of [corner, temperature] pairs"),
}
MC_FIELDS = {
    "runs": _count(MC_MAX_RUNS, lo=2), "runs_short": _count(MC_MAX_RUNS, lo=2),
    "runs_full": _count(MC_MAX_RUNS, lo=2),
    "runs_full_tuned": _count(MC_MAX_RUNS, lo=2), "seed": _count(MAX_SEED, lo=0),
    "corner": CORNER, "temp_C": TEMP, "rows": Field("list", what="a list of row keys"),
}
PEX_FIELDS = {"rc_corners": Field("table", what="a table of corner = RC corner")}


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
    def hold_gate(self) -> tuple[Row, ...]:
        """The gate of the level, where [conditions] sets one (vcm_hold_max_pct)."""
        limit = self.conditions.get("vcm_hold_max_pct")
        if limit is None:
            return ()
        return (Row(key=HOLD_KEY, what=("the output holds' common-mode DC current at the level, "
                                        "over the supply current"),
                    unit="%", sense="max", limit=float(limit),
                    required=(f"every point read at the cell's own level: the holds' common-mode "
                              f"current at most {_g(limit)} % of the supply current"),
                    kind="binding", conditions="every point the benches read"),)

    @property
    def gates(self) -> tuple[Row, ...]:
        """The rows, their Monte Carlo readings, the gate of the level and, with a [tuning]
        table, its gate on GMD at the tuned points."""
        if not self.tuning:
            return self.rows + self.mc_gates + self.hold_gate
        t = self.tuning
        tune = Row(key=TUNE_KEY, what="GMD off its target at the tuned VDD", unit="%",
                   sense="max", limit=float(t["tol_pct"]),
                   required=(f"the tuning range covers every point (VDD {t['min_V']:g}-{t['max_V']:g} V; "
                          "a bias-tuned cell: its own current range)"),
                   kind="binding", conditions="every tuned point")
        return self.rows + self.mc_gates + self.hold_gate + (tune,)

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


def read_toml(path: Path | str, what: str = "spec") -> dict:
    """A TOML file the user names (`what`: "spec" or "unmet list"), read through
    rainv.runs.read_input; a file that is not TOML is one UsageError line."""
    text = read_input(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise UsageError(f"malformed {what} {path}: not TOML: "
                         f"{' '.join(str(exc).split())}") from None
    except ValueError:          # an integer of more digits than Python converts
        raise UsageError(f"malformed {what} {path}: not TOML: a number too long") from None
    except RecursionError:
        raise UsageError(f"malformed {what} {path}: not TOML: nested too deep") from None


def load(path: Path | str = DEFAULT_SPEC) -> Spec:
    """Read and validate a spec whole; any defect is a one-line UsageError naming the file, the
    table or row and the field."""
    path = Path(path)
    bad = f"malformed spec {path}:"
    data = _fields(read_toml(path, "spec"), SPEC_FIELDS, bad)
    rows = _rows(data["row"], bad)
    conditions = _conditions(data["conditions"], f"{bad} [conditions]")
    tuning = _tuning(data.get("tuning"), f"{bad} [tuning]")
    benches = _benches(data.get("benches"), f"{bad} [benches]", conditions)
    montecarlo = _montecarlo(data.get("montecarlo"), f"{bad} [montecarlo]", rows)
    pex = _pex(data.get("pex"), f"{bad} [pex]")
    if pex and tuning:
        lone = [c for c, _ in tuning["signoff_points"] if c not in pex["rc_corners"]]
        if lone:
            raise UsageError(f"{bad} [pex] rc_corners names no RC corner for the sign-off point "
                             f"corner {lone[0]} ([tuning] signoff_points)")
    return Spec(name=data["name"], conditions=conditions, rows=tuple(rows), path=path,
                tuning=tuning, benches=benches, montecarlo=montecarlo, pex=pex)


def _rows(raw: list, bad: str) -> list[Row]:
    """The [[row]] tables, each key once; no key is the name of a gate the spec adds itself."""
    if not raw:
        raise UsageError(f"{bad} row must be {SPEC_FIELDS['row'].describe()}, not []")
    rows, seen = [], set()
    for number, table in enumerate(raw, 1):
        key = table.get("key") if isinstance(table, dict) else None
        at = f"{bad} row '{key}'" if isinstance(key, str) and key else f"{bad} row {number}"
        fields = _fields(table, ROW_FIELDS, at)
        if key in (TUNE_KEY, HOLD_KEY) or key.endswith(MC_SUFFIX):
            raise UsageError(f"{at} key is the name of a gate the spec adds itself ({TUNE_KEY}, "
                             f"the [tuning] gate; {HOLD_KEY}, the gate of the level; "
                             f"<key>{MC_SUFFIX}, a row over mismatch)")
        if key in seen:
            raise UsageError(f"{at} appears twice")
        seen.add(key)
        rows.append(Row(**fields))
    return rows


def _conditions(raw: dict, bad: str) -> dict:
    """[conditions]: the nominal point and the Gm bench's frequencies. The bench's lin AC sweeps
    run from dc_freq_Hz to freq_Hz (the figures read their first and last points); f1deg is the
    phase of GMD moved from its value at ac_start_Hz in the AC sweep, which stands for GMD's
    low-frequency phase only at or below the frequency the spec treats as DC, and the sweep is
    the one reading of GMD over frequency (the noise bench refers its noise to the input by it):
    so ac_start_Hz <= dc_freq_Hz < freq_Hz <= ac_stop_Hz."""
    c = _fields(raw, CONDITION_FIELDS, bad)
    start, stop = c["ac_start_Hz"], c["ac_stop_Hz"]
    if not start < stop:
        raise UsageError(f"{bad} ac_start_Hz {_g(start)} Hz must lie below ac_stop_Hz "
                         f"{_g(stop)} Hz")
    if not c["dc_freq_Hz"] < c["freq_Hz"]:
        raise UsageError(f"{bad} dc_freq_Hz {_g(c['dc_freq_Hz'])} Hz must lie below freq_Hz "
                         f"{_g(c['freq_Hz'])} Hz (the Gm bench's lin AC sweeps run from "
                         "dc_freq_Hz to freq_Hz)")
    for name in ("dc_freq_Hz", "freq_Hz"):
        _in_ac_sweep(c, name, c[name], bad, "f1deg takes GMD's low-frequency phase at "
                     "ac_start_Hz; the sweep takes in every frequency the Gm bench reads")
    return c


def _in_ac_sweep(c: dict, name: str, value: float, bad: str, why: str) -> None:
    start, stop = c["ac_start_Hz"], c["ac_stop_Hz"]
    if not start <= value <= stop:
        raise UsageError(f"{bad} {name} {_g(value)} Hz lies outside the AC sweep [conditions] "
                         f"ac_start_Hz..ac_stop_Hz, {_g(start)}..{_g(stop)} Hz ({why})")


def _pex(raw: dict | None, bad: str) -> dict | None:
    """The [pex] table: device corner -> RC corner of the extraction."""
    if raw is None:
        return None
    pairs = _fields(raw, PEX_FIELDS, bad)["rc_corners"]
    if not pairs:
        raise UsageError(f"{bad} rc_corners must map at least one corner to its RC corner")
    for corner, rc in pairs.items():
        _corner(corner, f"{bad} rc_corners")
        if not isinstance(rc, str) or rc not in RC_VARIANTS:
            raise UsageError(f"{bad} rc_corners {corner} must be one of {', '.join(RC_VARIANTS)}, "
                             f"not {_shown(rc)}")
    return {"rc_corners": dict(pairs)}


def _montecarlo(raw: dict | None, bad: str, rows: list[Row]) -> dict | None:
    """The [montecarlo] table, checked; None where the spec has none. Its `rows` are binding rows
    read at a point (no view of their own), each once."""
    if raw is None:
        return None
    m = _fields(raw, MC_FIELDS, bad)
    names = m["rows"]
    if not all(isinstance(k, str) for k in names):
        raise UsageError(f"{bad} rows must be a list of row keys, not {_shown(names)}")
    by_key = {r.key: r for r in rows}
    for key in names:
        row = by_key.get(key)
        if row is None or row.kind != "binding" or row.view:
            raise UsageError(f"{bad} rows names '{key}', not a binding row read at a point")
        if names.count(key) > 1:
            raise UsageError(f"{bad} rows names '{key}' twice")
    return m


def _benches(raw: dict | None, bad: str, conditions: dict) -> dict | None:
    """The [benches] table, checked against itself and [conditions]; None where the spec has
    none. The THD grid must resolve its harmonics (4 points a period each at least); an amplitude
    lies below the supply (thd_vpp is the differential output peak to peak: each output swings
    half of it about vcm, inside the rails); the noise bench refers its noise to the input by GMD
    from the AC sweep, so its frequencies lie inside that sweep."""
    if raw is None:
        return None
    b = _fields(raw, BENCH_FIELDS, bad)
    if b["thd_points_per_period"] < 4 * b["thd_harmonics"]:
        raise UsageError(f"{bad} thd_points_per_period must be at least 4 x thd_harmonics "
                         f"({4 * b['thd_harmonics']}), not {b['thd_points_per_period']}")
    vdd = conditions["vdd_V"]
    for name in ("thd_vpp", "thd_input_vpp", "swing_dvin_V", "swing_step_V"):
        if not b[name] < vdd:
            raise UsageError(f"{bad} {name} {_g(b[name])} V must lie below [conditions] vdd_V "
                             f"{_g(vdd)} V")
    band = b["noise_band_Hz"]
    if len(band) != 2 or not all(FREQ.holds(f) for f in band) or not band[0] < band[1]:
        raise UsageError(f"{bad} noise_band_Hz must be [low, high], each {FREQ.describe()} and "
                         f"low below high, not {_shown(band)}")
    b["noise_band_Hz"] = [float(f) for f in band]
    why = "the noise is referred to the input by GMD from the AC sweep"
    _in_ac_sweep(conditions, "noise_freq_Hz", b["noise_freq_Hz"], bad, why)
    for end, f in zip(("low", "high"), b["noise_band_Hz"]):
        _in_ac_sweep(conditions, f"noise_band_Hz {end}", f, bad, why)
    b["tune_sweep_V"] = _sweep(b["tune_sweep_V"], f"{bad} tune_sweep_V")
    b["cm_open_sweep_V"] = _sweep(b["cm_open_sweep_V"], f"{bad} cm_open_sweep_V")
    if len(sweep_of(b["cm_open_sweep_V"])) < MIN_OPEN_STEPS:
        raise UsageError(f"{bad} cm_open_sweep_V {_shown(b['cm_open_sweep_V'])} gives fewer than "
                         f"{MIN_OPEN_STEPS} supplies (a tuning loop sweeps the whole range)")
    for name in ("startup_stop_s", "startup_ends_stop_s"):
        if not b[name] > b["startup_ramp_s"]:
            raise UsageError(f"{bad} {name} {_g(b[name])} s must lie past the supply ramp "
                             f"startup_ramp_s {_g(b['startup_ramp_s'])} s")
    return b


def _sweep(value: list, bad: str) -> list[float]:
    """[start, stop, step] in V: start and stop VDDs the benches accept, 2 to MAX_SWEEP_VALUES
    values (as sweep_of counts them)."""
    if len(value) != 3 or not all(_number(v) for v in value) or not value[0] < value[1] \
            or not value[2] > 0:
        raise UsageError(f"{bad} must be [start, stop, step] in V, start below stop and step "
                         f"above 0, not {_shown(value)}")
    start, stop, step = (float(v) for v in value)
    _vdd(start, f"{bad} start")
    _vdd(stop, f"{bad} stop")
    count = len(sweep_of([start, stop, step]))
    if not 2 <= count <= MAX_SWEEP_VALUES:
        raise UsageError(f"{bad} {_shown(value)} gives {count} value{'s' * (count > 1)}; "
                         f"give 2 to {MAX_SWEEP_VALUES}")
    return [start, stop, step]


def sweep_of(sweep: list[float]) -> list[float]:
    """The values of a [start, stop, step] sweep, the stop included (to a nanovolt)."""
    start, stop, step = sweep
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    return [round(start + k * step, 9) for k in range(count)]


def _tuning(raw: dict | None, bad: str) -> dict | None:
    """The [tuning] table, checked; None where the spec has none."""
    if raw is None:
        return None
    t = _fields(raw, TUNING_FIELDS, bad)
    if not t["min_V"] < t["max_V"]:
        raise UsageError(f"{bad} min_V must lie below max_V")
    points = t["signoff_points"]
    if not all(isinstance(p, list) and len(p) == 2 and isinstance(p[0], str) and _number(p[1])
               for p in points):
        raise UsageError(f"{bad} signoff_points must be a list of [corner, temperature] pairs, "
                         f"not {_shown(points)}")
    seen = []
    for corner, temp in points:
        _corner(corner, f"{bad} signoff_points")
        pdk.check_temps([temp], f"{bad} signoff_points temperature")
        if (corner, float(temp)) in seen:
            raise UsageError(f"{bad} signoff_points names {corner} {_g(float(temp))} C twice")
        seen.append((corner, float(temp)))
    return {**t, "signoff_points": seen}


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
    value: float | None  # None: not measured (or not applicable, `na`)
    ok: bool
    at: str = ""         # the point that gave the worst value
    na: str = ""         # why the row does not apply to the cell's circuit ("" where it does)


def failures(verdicts: list[Verdict]) -> list[Verdict]:
    """The binding rows measured and not met: what turns a command's exit code to 1."""
    return [v for v in verdicts if v.value is not None and not v.ok and v.row.kind == "binding"]


def where(result: dict) -> str:
    """A point as a designer names it: corner, temperature, VDD and how VDD was set; a Monte
    Carlo result with its runs; an extracted result (sign-off's, which carries "rc") with the RC
    corner of the extraction it was benched on."""
    how = "tuned" if result.get("tuned") or result.get("vdd_tuned") else "fixed"
    text = (f"{result.get('corner', '?')} {result.get('temp_C', float('nan')):g} C "
            f"{result.get('vdd_V', float('nan')):.3f} V {how}")
    if result.get("reading") == "mc":
        text = f"MC {result.get('runs', '?')} runs, {text}"
    if result.get("rc"):
        text = f"{text}, RC corner {result['rc']}"
    return text


#: How a tuned point's search may end and still count: on its target, or at a range end ("above":
#: the top of the range gives too little GMD, "below": the bottom too much), where the error
#: from the target then decides. A search that did not converge or wrote no outcome fails the
#: tuning gate whatever its error.
ENDED = ("ok", "above", "below")


def evaluate(spec: Spec, results: list[dict]) -> list[Verdict]:
    """One verdict per row and view: the worst value over every binding point of that view (a
    result without a `binding` key counts as binding), and where it was read. The tuning gate
    reads every tuned point, and applies only to a view that has some. A row fails at a point
    that gives it no number: a figure not read at its condition (`off_condition`), a point not
    read at the cell's own level (its holds' common-mode current past the gate of the level), a
    tuned point without its error from the target; and the tuning gate fails at a tuned point
    whose search did not end (`tune_status` not in ENDED: not converged, no outcome), whatever
    error it reads; a point stopped at a range end is judged by its error, and named with its
    status. A row the cell's circuit has no use for (no point of the view reads it, and the
    points that would name it in `na`, with the reason in `notes`) is not applicable: it neither
    passes nor fails, and says why. A
    result may carry `notes` ({row key: text}, e.g. the run a Monte Carlo reading was taken
    from), which `at` adds."""
    views = sorted({r["view"] for r in results}) or ["sch"]
    hold = next(iter(spec.hold_gate), None)
    verdicts = []
    for view in views:
        mine = [r for r in results if r["view"] == view and r.get("binding", True)]
        for row in spec.gates:
            if row.view and row.view != view:
                continue
            if row.key == TUNE_KEY:
                have = [r for r in mine if r.get("tuned")]
                if not have:
                    continue
            else:
                have = [r for r in mine if r.get(row.key) is not None]
            if not have:
                na = [r for r in mine if row.key in (r.get("na") or ())]
                if na:
                    why = (na[0].get("notes") or {}).get(row.key) or "not applicable"
                    verdicts.append(Verdict(row, view, None, True, "", na=why))
                    continue
            values = [_reading(row, r, hold) for r in have]
            value = worst(row, values) if have else None
            ok = value is not None and check(row, value)
            at = ""
            if have and value is not None:
                k = values.index(value) if math.isfinite(value) else \
                    next(n for n, v in enumerate(values) if not math.isfinite(v))
                at = where(have[k]) + _marks(row, have[k], hold)
                unended = [r for r in have if row.key == TUNE_KEY
                           and r.get("tune_status") not in ENDED]
                if ok and unended:
                    ok, k = False, have.index(unended[0])
                    at = where(have[k])
                if row.key == TUNE_KEY and not ok and have[k].get("tune_status") != "ok":
                    at += f" (tuning did not reach its target: {have[k].get('tune_status')})"
            verdicts.append(Verdict(row, view, value, ok, at))
    return verdicts


def _off_level(result: dict, hold: Row | None) -> bool:
    """Whether a point was read away from the cell's own level: its holds' common-mode current
    past the gate of the level."""
    if hold is None or result.get(HOLD_KEY) is None:
        return False
    return not check(hold, result[HOLD_KEY])


def _reading(row: Row, result: dict, hold: Row | None = None) -> float:
    """What one point gives a row: its figure, NaN where the figure was not read at the row's
    condition, the point not at the cell's own level (for every row but that gate), or the
    figure is missing."""
    value = result.get(row.key)
    if row.key in result.get("off_condition", ()) or value is None:
        return float("nan")
    if row.key != HOLD_KEY and _off_level(result, hold):
        return float("nan")
    return value


def _marks(row: Row, result: dict, hold: Row | None = None) -> str:
    """What the verdict's `at` adds to the point that decides a row: not read at its condition,
    not read at the cell's own level, and the result's own note on the row."""
    marks = []
    if row.key in result.get("off_condition", ()):
        marks.append("not read at its condition")
    if row.key != HOLD_KEY and _off_level(result, hold):
        marks.append(f"not read at the cell's own level: the holds carry "
                     f"{result.get('ihold_cm_uA', float('nan')):.4g} uA of common-mode current, "
                     f"{result[HOLD_KEY]:.4g} % of the supply current")
    note = (result.get("notes") or {}).get(row.key)
    if note:
        marks.append(note)
    return "".join(f" ({m})" for m in marks)


ANY_VIEW = "*"


ANY_CELL = "*"


@dataclass(frozen=True)
class Unmet:
    key: str
    view: str
    reason: str
    worst: str = ""
    attempts: tuple[str, ...] = ()
    cell: str = ANY_CELL    # the cell whose reading misses the row (ANY_CELL: every cell)


def _cell_name(value: str, what: str) -> None:
    from .cells import get

    try:
        get(value)
    except UsageError as exc:
        raise UsageError(f"{what}: {exc}") from None


UNMET_FIELDS = {
    "key": TEXT, "reason": TEXT, "worst": TEXT,
    "cell": Field("name", optional=True, check=_cell_name, why="or left out for every cell"),
    "view": Field("name", choices=VIEWS, optional=True, why="or left out for every view"),
    "attempts": Field("list", optional=True, what="a list of texts, none empty"),
}
UNMET_OPTIONAL = tuple(name for name, f in UNMET_FIELDS.items() if f.optional)
# The second part of the list: what the project names and rainv does not build yet.
UNBUILT_KINDS = ("cell", "verb", "view", "primitive", "row", "fault", "layout", "signoff")
UNBUILT_FIELDS = {"kind": Field("name", choices=UNBUILT_KINDS), "name": TEXT, "what": TEXT,
                  "closes": TEXT}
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
    data = read_toml(path, "unmet list")
    unknown = sorted(set(data) - set(TOP_TABLES))
    if unknown:
        raise UsageError(f"malformed unmet list {path}: unknown table {unknown[0]} (it holds "
                         f"{' and '.join(TOP_TABLES)})")
    if not isinstance(data.get(part, []), list):
        raise UsageError(f"malformed unmet list {path}: {part} must be an array of tables, "
                         f"[[{part}]]")
    return data.get(part, [])


def _for(view: str) -> str:
    return "for every view" if view == ANY_VIEW else f"for {view}"


def load_unmet(path: Path | str = DEFAULT_UNMET, spec: Spec | None = None) -> list[Unmet]:
    """The unmet list's first part: binding rows only (of `spec`, where given), each with its
    reason, its worst value (the design's best figure so far, at its worst point) and the
    attempts made. A row is listed once a view: an entry without view holds for every view, so
    it stands alone."""
    path = Path(path)
    entries: list[tuple[int, Unmet]] = []
    for number, raw in enumerate(_list_part(path, "unmet"), 1):
        bad = f"malformed unmet list {path}: entry {number}"
        e = _fields(raw, UNMET_FIELDS, bad)
        attempts = e.get("attempts", [])
        if not all(isinstance(a, str) and a for a in attempts):
            raise UsageError(f"{bad} attempts must be a list of texts, none empty, not "
                             f"{_shown(attempts)}")
        key, view, cell = e["key"], e.get("view", ANY_VIEW), e.get("cell", ANY_CELL)
        if spec is not None:
            row = next((r for r in spec.gates if r.key == key), None)
            if row is None:
                raise UsageError(f"{bad} key '{key}' is not a row of spec {spec.path}")
            if row.kind != "binding":
                raise UsageError(f"{bad} key '{key}' is a stretch row; the list holds binding "
                                 "rows only")
            if row.view and view not in (ANY_VIEW, row.view):
                raise UsageError(f"{bad} lists {key} for {view}, a row read on {row.view} only")
        for other, earlier in entries:
            if earlier.key != key or ANY_CELL not in (earlier.cell, cell) and earlier.cell != cell:
                continue
            if earlier.view == view:
                raise UsageError(f"{bad} lists {key} {_for(view)} again (entry {other})")
            if ANY_VIEW in (earlier.view, view):
                raise UsageError(f"{bad} lists {key} {_for(view)} and entry {other} "
                                 f"{_for(earlier.view)}: an entry without view holds for every "
                                 "view")
        entries.append((number, Unmet(key, view, e["reason"], e["worst"], tuple(attempts), cell)))
    return [entry for _, entry in entries]


def load_unbuilt(path: Path | str = DEFAULT_UNMET) -> list[Unbuilt]:
    """The unmet list's second part: what the project names and rainv does not build yet, each
    with its kind, the name it will have and what closes it."""
    path = Path(path)
    entries, seen = [], set()
    for number, raw in enumerate(_list_part(path, "unbuilt"), 1):
        e = _fields(raw, UNBUILT_FIELDS, f"malformed unmet list {path}: unbuilt entry {number}")
        if (e["kind"], e["name"]) in seen:
            raise UsageError(f"malformed unmet list {path}: {e['kind']} {e['name']} is listed "
                             "twice")
        seen.add((e["kind"], e["name"]))
        entries.append(Unbuilt(e["kind"], e["name"], e["what"], e["closes"]))
    return entries


def listed(unmet: list[Unmet], key: str, view: str, cell: str | None = None) -> bool:
    """Whether the unmet list holds row `key` for `view` (an entry for that view or every view)
    and for `cell` (an entry for that cell or every cell; any cell where None)."""
    return any(u.key == key and u.view in (view, ANY_VIEW)
               and (cell is None or u.cell in (ANY_CELL, cell)) for u in unmet)


def reconcile(verdicts: list[Verdict], unmet: list[Unmet], cell: str | None = None
              ) -> list[str]:
    """Problems that fail CI: a binding row that fails unlisted, a listed row that now passes
    (or does not apply to the cell). `cell` names the cell the verdicts read: the entries of
    other cells are not its."""
    problems = []
    for v in verdicts:
        is_listed = listed(unmet, v.row.key, v.view, cell)
        if v.na:
            if is_listed:
                problems.append(f"{v.row.key} ({v.view}) does not apply to this cell ({v.na}): "
                                "remove it from spec/unmet.toml")
            continue
        if v.value is None:
            if v.row.kind == "binding" and not is_listed:
                problems.append(f"{v.row.key} ({v.view}) is not measured and not in spec/unmet.toml")
            continue
        at = f" ({v.at})" if v.at else ""
        if v.ok and is_listed:
            problems.append(f"{v.row.key} ({v.view}) now passes at {v.value:.4g} {v.row.unit}"
                            f"{at}: remove it from spec/unmet.toml")
        if not v.ok and not is_listed and v.row.kind == "binding":
            problems.append(f"{v.row.key} ({v.view}) fails at {v.value:.4g} {v.row.unit}{at} "
                            f"(limit {v.row.sense} {v.row.limit:g}) and is not in spec/unmet.toml")
    return problems


def table(verdicts: list[Verdict]) -> str:
    """A Markdown table: row, view, limit, worst value, status."""
    lines = ["| figure | view | limit | worst | at | status | required |",
             "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        op = ">=" if v.row.sense == "min" else "<="
        value = "-" if v.value is None else f"{v.value:.4g}"
        status = ("n/a" if v.na else "not measured" if v.value is None else
                  "pass" if v.ok else "FAIL")
        at = v.na if v.na else (v.at or "-")
        lines.append(f"| {v.row.key} | {v.view} | {op} {v.row.limit:g} {v.row.unit} | {value} | "
                     f"{at} | {status} | {v.row.required} |")
    return "\n".join(lines)
