"""Bad input ends in one line on stderr, the exit code of its kind and no half-written result.

Exit codes: 0 met, 1 spec not met, 2 usage error (checked before any simulation), 3 failed run."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import pytest

from rainv import pdk
from rainv import spec as specmod
from rainv.cli import (MAX_JOBS, MAX_POINTS, MAX_VALUES, check_points, jobs_arg, option_values,
                       parse_floats)
from rainv.errors import RainvError, UsageError

from .support import CASES, ROOT, rainv


def one_line_error(proc, code=2):
    assert proc.returncode == code, (proc.returncode, proc.stderr)
    lines = [line for line in proc.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith("rainv: error:")
    return lines[0]


def usage_error_before_any_run(tmp_path, *args):
    """A usage error: exit 2, one line, and nothing simulated or written."""
    build = tmp_path / "build"
    out = tmp_path / "r.json"
    line = one_line_error(rainv(*args, "--json", str(out), env={"RAINV_BUILD": str(build)}))
    assert not out.exists()
    assert not (build / "inv6").exists(), "a run folder was made before the arguments were checked"
    return line


def test_parse_floats():
    assert parse_floats("1.6:2.0:0.1", "VDD") == [1.6, 1.7, 1.8, 1.9, 2.0]
    assert parse_floats("-40,27,125", "T") == [-40, 27, 125]
    assert parse_floats("27", "T") == [27]
    for bad in ("1.6:2.0", "2.0:1.6:0.1", "1.6:2.0:0", "a,b", "", "1,1", "0:inf:1", "nan"):
        with pytest.raises(UsageError):
            parse_floats(bad, "VDD")


def test_parse_floats_limit_by_count():
    """MAX_VALUES values an option: a range or a list of 101 passes, of 102 fails."""
    assert MAX_VALUES == 101
    assert len(parse_floats("0:100:1", "T")) == 101                    # just inside
    assert len(parse_floats(",".join(str(k) for k in range(101)), "T")) == 101
    with pytest.raises(UsageError, match="gives 102 values; at most 101"):
        parse_floats("0:101:1", "T")                                   # just past
    with pytest.raises(UsageError, match="gives 102 values; at most 101"):
        parse_floats(",".join(str(k) for k in range(102)), "T")


def test_jobs_limits():
    assert MAX_JOBS == 64
    assert jobs_arg("1") == 1 and jobs_arg("64") == 64                  # just inside
    for past in ("0", "65"):                                            # just past
        with pytest.raises(argparse.ArgumentTypeError, match=f"{past} is not in 1..64"):
            jobs_arg(past)


@pytest.mark.parametrize("what,inside,past", [
    ("temperature", ("-55", "150"), ("-55.001", "150.001")),
    ("VDD", ("1.0", "2.0"), ("0.999", "2.001")),
])
def test_temperature_and_vdd_limits(what, inside, past):
    """-55..150 C and 1.0..2.0 V, ends included: given as an option or as the spec's default."""
    for text in inside:
        assert option_values(text, 27.0, what) == [float(text)]
        assert option_values(None, float(text), what) == [float(text)]
    assert option_values(",".join(inside), 27.0, what) == [float(v) for v in inside]
    for text in past:
        with pytest.raises(UsageError, match=f"{what} {float(text):g} [CV] lies outside"):
            option_values(text, 27.0, what)
        with pytest.raises(UsageError, match="lies outside"):
            option_values(None, float(text), what)


def test_points_limit():
    assert MAX_POINTS == 2000
    point = ("tt", 27.0, 1.8)
    check_points([point] * 2000, [])                                    # just inside
    check_points([point] * 1999, [("tt", 27.0)])
    with pytest.raises(UsageError, match="2001 points asked for; at most 2000 a run"):
        check_points([point] * 2001, [])                                # just past
    with pytest.raises(UsageError, match="2001 points asked for"):
        check_points([point] * 2000, [("tt", 27.0)])


def test_readme_states_the_limits_the_code_applies():
    """The exit-code table's usage line names the limits as the code holds them."""
    (line,) = [ln for ln in (ROOT / "README.md").read_text().splitlines() if ln.startswith("| 2 |")]
    t, v = pdk.TEMP_RANGE_C, pdk.VDD_RANGE_V
    assert f"a temperature outside {t[0]:g}..{t[1]:g} C" in line
    assert f"a VDD outside {v[0]:.1f}..{v[1]:.1f} V" in line
    assert f"more than {MAX_VALUES} values an option or {MAX_POINTS} points a run" in line
    assert f"`--jobs` outside 1..{MAX_JOBS}" in line
    assert (t, v) == ((-55.0, 150.0), (1.0, 2.0))


def test_need_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RainvError, match="kit sky130A not found") as info:
        pdk.need_kit("ngspice")
    assert info.value.exit_code == 3


def test_unknown_topology(tmp_path):
    out = tmp_path / "x.spice"
    line = one_line_error(rainv("netlist", "inv7", "-o", str(out)))
    assert "unknown topology 'inv7'" in line and not out.exists()


def test_unknown_option():
    assert "unrecognized arguments" in one_line_error(rainv("bench", "inv6", "--colour", "red"))


def test_unknown_command():
    one_line_error(rainv("frobnicate"))


@pytest.mark.parametrize("args,needle", [
    (("--temp", "1000"), "temperature 1000 C lies outside -55..150 C"),
    (("--temp", "-300"), "temperature -300 C lies outside"),
    (("--temp", "150.5"), "temperature 150.5 C lies outside"),          # just past the top
    (("--temp", "-55.5"), "temperature -55.5 C lies outside"),          # just past the bottom
    (("--temp", "0:100:1e-7"), "at most 101"),
    (("--vdd", "0.05"), "VDD 0.05 V lies outside 1..2 V"),
    (("--vdd", "2.01"), "VDD 2.01 V lies outside"),
    (("--vdd", "0.99"), "VDD 0.99 V lies outside"),
    (("--jobs", "-3"), "-3 is not in 1..64"),
    (("--jobs", "0"), "0 is not in 1..64"),
    (("--jobs", "two"), "'two' is not a whole number"),
    (("--corners", "tt,tt"), "corner 'tt' given twice"),
    (("--temp", "27,27"), "names a value twice"),
    (("--corners", "tt,ss", "--temp", "-40:125:2", "--vdd", "1.6:2.0:0.01"), "points asked for; at most 2000"),
])
def test_usage_errors_before_any_simulation(tmp_path, args, needle):
    assert needle in usage_error_before_any_run(tmp_path, "bench", "inv6", *args)


def test_unwritable_json_target_fails_before_simulation(tmp_path):
    """A target under a regular file, and one in a folder no file can be made in (chmod for a
    normal user; /proc, where not even root can make a file)."""
    afile = tmp_path / "afile"
    afile.write_text("x")
    build = tmp_path / "build"
    for target in (afile / "r.json", Path("/proc/rainv/r.json")):
        line = one_line_error(rainv("bench", "inv6", "--json", str(target),
                                    env={"RAINV_BUILD": str(build)}))
        assert f"cannot write {target}" in line
    if os.geteuid() != 0:
        locked = tmp_path / "locked"
        locked.mkdir()
        locked.chmod(0o555)
        line = one_line_error(rainv("bench", "inv6", "--json", str(locked / "r.json"),
                                    env={"RAINV_BUILD": str(build)}))
        assert "cannot write" in line
    assert not (build / "inv6").exists()
    line = one_line_error(rainv("netlist", "inv6", "-o", str(afile / "inv6.spice")))
    assert "cannot write" in line


def test_default_spec_from_any_folder(tmp_path):
    proc = rainv("unmet", cwd=tmp_path)
    assert proc.returncode == 0, proc.stderr
    rows = len(specmod.load_unmet(specmod.DEFAULT_UNMET))
    assert proc.stdout.startswith(f"{specmod.DEFAULT_UNMET}: {rows} binding figure(s) not yet met")
    other = tmp_path / "other.toml"
    other.write_text("")
    proc = rainv("unmet", "--unmet", str(other), cwd=tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout == (f"{other}: 0 binding figure(s) not yet met, 0 thing(s) named "
                           "not yet built\n")


def test_tune_needs_a_tuning_table(tmp_path):
    spec = tmp_path / "spec.toml"
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    start = text.index("[tuning]")
    spec.write_text(text[:start] + text[text.index("[[row]]", start):])
    assert "--tune needs a [tuning] table" in usage_error_before_any_run(
        tmp_path, "bench", "inv6", "--spec", str(spec), "--tune")


def test_mc_full_reads_the_spec_runs_full(tmp_path):
    """`rainv mc --full` (make mc-full) takes the spec's runs_full: a spec asking one run past
    mc's limit fails before anything runs, naming that count."""
    from rainv import mc

    spec = tmp_path / "spec.toml"
    text = (ROOT / "spec" / "gm100u.toml").read_text()
    assert "runs_full = 500\n" in text
    spec.write_text(text.replace("runs_full = 500\n", f"runs_full = {mc.MAX_RUNS + 1}\n"))
    line = usage_error_before_any_run(tmp_path, "mc", "inv6", "--spec", str(spec), "--full")
    assert f"[montecarlo] runs_full must be a whole number 2..{mc.MAX_RUNS}, not {mc.MAX_RUNS + 1}" in line
    assert "--runs 5001: give 2 to 5000 runs" in usage_error_before_any_run(
        tmp_path, "mc", "inv6", "--runs", str(mc.MAX_RUNS + 1))
    assert "runs_full_tuned = 200\n" in text
    spec.write_text(text.replace("runs_full_tuned = 200\n", "runs_full_tuned = 1\n"))
    line = usage_error_before_any_run(tmp_path, "mc", "inv6", "--spec", str(spec), "--full")
    assert "runs_full_tuned must be a whole number" in line
    assert "not allowed with argument --runs" in one_line_error(
        rainv("mc", "inv6", "--runs", "40", "--full"))
    assert "--full runs the spec's points; it takes no --corner" in one_line_error(
        rainv("mc", "inv6", "--full", "--corner", "ss"))
    assert "not allowed with argument --vdd" in one_line_error(
        rainv("mc", "inv6", "--vdd", "1.8", "--tune"))
    start = text.index("[montecarlo]")
    spec.write_text(text[:start] + text[text.index("[pex]", start):])
    assert "rainv mc needs a [montecarlo] table" in usage_error_before_any_run(
        tmp_path, "mc", "inv6", "--spec", str(spec), "--full")


def test_make_mc_full_takes_its_runs_from_the_spec():
    recipe = (ROOT / "Makefile").read_text().split("\nmc-full:", 1)[1].split("\n\n", 1)[0]
    assert "--full" in recipe and "--runs" not in recipe


def test_malformed_spec(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--spec", str(CASES / "spec_bad_sense.toml"),
                                "--json", str(out)))
    assert "sense" in line and not out.exists()


def test_unknown_corner(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--corners", "tt,xx", "--json", str(out)))
    assert "unknown corner 'xx'" in line and not out.exists()


def test_bad_temperature_and_vdd():
    assert "bad temperature" in one_line_error(rainv("bench", "inv6", "--temp", "hot"))
    assert "VDD 3.3 V lies outside" in one_line_error(rainv("bench", "inv6", "--vdd", "3.3"))


def test_unknown_fault():
    assert "unknown fault" in one_line_error(rainv("bench", "inv6", "--fault", "short_outp_vdd"))
    assert "unknown fault" in one_line_error(rainv("signoff", "inv6", "--fault", "pmos_half"))


def test_missing_kit(tmp_path):
    """A kit that is not there (the made-up name `nokit`) is a failed run, exit 3."""
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--json", str(out),
                                env={"PDK_ROOT": str(tmp_path / "nokit"),
                                     "RAINV_BUILD": str(tmp_path / "build")}), code=3)
    assert "sky130A not found" in line and not out.exists()


@pytest.mark.kit
def test_missing_tool(tmp_path):
    out = tmp_path / "r.json"
    line = one_line_error(rainv("bench", "inv6", "--json", str(out),
                                env={"PATH": os.path.dirname(sys.executable),
                                     "RAINV_BUILD": str(tmp_path / "build")}), code=3)
    assert "ngspice, xschem not found on PATH" in line and not out.exists()


@pytest.mark.kit
@pytest.mark.parametrize("case,needle", [
    ("inv6_no_model.spice", "simulation failed at tt (the deck did not load): Error: unknown subckt"),
    ("inv6_no_converge.spice", "simulation failed at tt, 27 C, VDD 1.8 V: Warning: source stepping failed"),
    ("inv6_off_rails.spice", "simulation failed at tt, 27 C, VDD 1.8 V: node v(x1.x) at 1e+06 V lies outside the rails"),
])
def test_failed_simulation_writes_nothing_and_keeps_the_last_good_result(tmp_path, case, needle):
    """A failed point ends the run with one line naming corner, temperature and VDD (exit 3); no
    result is written and the last good result of that bench survives."""
    build = tmp_path / "build"
    env = {"RAINV_BUILD": str(build)}
    good = rainv("bench", "inv6", env=env)
    assert good.returncode == 0, good.stderr
    published = build / "inv6" / "bench-sch.json"
    before = published.read_text()
    out = tmp_path / "r.json"
    proc = rainv("bench", "inv6", "--netlist", str(CASES / case), "--json", str(out), env=env)
    lines = [line for line in proc.stderr.splitlines() if line.startswith("rainv: error:")]
    assert proc.returncode == 3 and len(lines) == 1, proc.stderr
    assert needle in lines[0]
    assert not out.exists()
    assert published.read_text() == before


def test_missing_netlist(tmp_path):
    line = usage_error_before_any_run(tmp_path, "bench", "inv6", "--netlist",
                                      str(tmp_path / "none.spice"))
    assert f"cannot read netlist {tmp_path / 'none.spice'}: No such file or directory" in line


@pytest.mark.kit
def test_netlist_command(tmp_path):
    out = tmp_path / "inv6.spice"
    proc = rainv("netlist", "inv6", "-o", str(out))
    assert proc.returncode == 0, proc.stderr
    text = out.read_text().replace("\n+", " ")
    assert ".subckt inv6 inp inm outp outm vdd vss" in text
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 16 + 4                     # 8 inverters and the layout's 4 dummies
    for line in devices:
        for key in ("ad=", "as=", "pd=", "ps=", "nf=1"):
            assert key in line, line
