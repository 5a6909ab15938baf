"""A failed, killed or concurrent run never replaces a good result, and bad input never reaches a
traceback.

Each case runs `rainv` as a user does, against a build root that holds published results, and
asserts the exact exit code, the one line it ends with, and that nothing published changed
(checksums of the build root's results, the inputs and the output named, before and after)."""
from __future__ import annotations

import os
import signal
import stat
import subprocess
import sys
import time

import pytest

from rainv import cells, cli, faults, pdk, runs

from .support import ROOT, alive, published, rainv, recorded, recording_path

SPEC = ROOT / "spec" / "gm100u.toml"
UNMET = ROOT / "spec" / "unmet.toml"
LONG = "n" * 300


@pytest.fixture
def build(tmp_path):
    """A build root holding a cell's and the comparison's last good results."""
    root = tmp_path / "build"
    (root / "inv6").mkdir(parents=True)
    for name in ("bench-sch.json", "bench-sch.md", "signoff.json", "signoff.md", "inv6.pex.spice",
                 "mc-tt-27C.json", "inv6.gds"):
        (root / "inv6" / name).write_text(f"last good {name}\n")
    (root / "compare.md").write_text("last good comparison\n")
    return root


def spec_with(tmp_path, old: str, new: str, name: str = "spec.toml"):
    text = SPEC.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def refused(build, args, code, needle, *inputs, env=None, lines=1):
    """Run rainv; exit `code`, its last stderr line the one error line holding `needle` (and no
    other line where `lines` is 1), nothing published changed, no traceback."""
    before = published(build, *inputs)
    proc = rainv(*args, env={"RAINV_BUILD": str(build), **(env or {})})
    err = [line for line in proc.stderr.splitlines() if line.strip()]
    assert proc.returncode == code, (proc.returncode, proc.stderr)
    assert "Traceback" not in proc.stderr, proc.stderr
    assert err and (len(err) == 1 or lines != 1), proc.stderr
    assert err[-1].startswith("rainv: "), err[-1]
    assert needle in err[-1], err[-1]
    assert published(build, *inputs) == before
    return err[-1]


# --- outputs: a regular file or a new path, never an input ------------------------------------

def test_output_symlink_is_refused(tmp_path, build):
    target = tmp_path / "target.json"
    target.write_text("keep\n")
    link = tmp_path / "link.json"
    link.symlink_to(target)
    refused(build, ["bench", "inv6", "--json", str(link)], 2, "it is a symbolic link", link, target)
    refused(build, ["netlist", "inv6", "-o", str(link)], 2, "it is a symbolic link", link, target)
    assert link.is_symlink() and target.read_text() == "keep\n"


@pytest.mark.parametrize("args", [["netlist", "inv6", "-o"], ["layout", "inv6", "-o"],
                                  ["bench", "inv6", "--json"]])
def test_output_device_or_pipe_is_refused(tmp_path, build, args):
    fifo = tmp_path / "fifo"
    os.mkfifo(fifo)
    for target in ("/dev/null", str(fifo)):
        refused(build, args + [target], 2, "not a regular file (a device, pipe or socket)")
    assert stat.S_ISCHR(os.stat("/dev/null").st_mode) and stat.S_ISFIFO(os.stat(fifo).st_mode)


def test_output_folder_is_refused(tmp_path, build):
    refused(build, ["netlist", "inv6", "-o", str(tmp_path)], 2, "it is a folder")
    afile = tmp_path / "afile"
    afile.write_text("x")
    refused(build, ["size", "--topo", "inv6", "-o", str(afile)], 2, "not a folder", afile)


@pytest.mark.parametrize("what,args", [
    ("spec", ["bench", "inv6", "--spec", "{f}", "--json", "{f}"]),
    ("netlist", ["bench", "inv6", "--netlist", "{f}", "--json", "{f}"]),
    ("unmet list", ["signoff", "inv6", "--unmet", "{f}", "--json", "{f}"]),
    ("spec", ["mc", "inv6", "--spec", "{f}", "--json", "{f}"]),
    ("spec", ["compare", "--spec", "{f}", "--json", "{f}"]),
])
def test_output_equal_to_an_input_is_refused(tmp_path, build, what, args):
    source = {"spec": SPEC, "netlist": ROOT / "tests" / "cases" / "inv6_no_model.spice",
              "unmet list": UNMET}[what]
    copy = tmp_path / source.name
    copy.write_bytes(source.read_bytes())
    argv = [a.format(f=copy) for a in args]
    refused(build, argv, 2, f"it is the {what} this command reads", copy)
    # the same file by another name
    argv = [a.format(f=copy) for a in args[:-1]] + [str(tmp_path / "." / copy.name)]
    refused(build, argv, 2, f"it is the {what} this command reads", copy)
    assert copy.read_bytes() == source.read_bytes()


def test_output_name_too_long_is_refused(tmp_path, build):
    refused(build, ["bench", "inv6", "--json", str(tmp_path / f"{LONG}.json")], 2,
            "File name too long")


# --- inputs: one reader, one line ---------------------------------------------------------------

def bad_files(tmp_path) -> dict:
    """Inputs a new user gives by mistake."""
    binary = tmp_path / "binary"
    binary.write_bytes(bytes(range(256)) * 4)
    latin = tmp_path / "latin1.toml"
    latin.write_bytes(SPEC.read_text().replace("Supply-tuned", "Supply-tuned \u00e9").encode("latin-1"))
    big = tmp_path / "big.toml"
    big.write_text(SPEC.read_text() + "#" * runs.INPUT_CAP["spec"] + "\n")
    return {"folder": (tmp_path, "it is a folder"), "binary": (binary, "binary, not text"),
            "latin-1": (latin, "not UTF-8 text (byte "),
            "unreadable": ("/proc/self/mem", "Input/output error"),
            "device": ("/dev/zero", "not a regular file"),
            "missing": (tmp_path / "none", "No such file or directory"),
            "long name": (tmp_path / LONG, "File name too long"),
            "too big": (big, "larger than 1 MiB, the most a spec may be")}


READERS = [("spec", ["bench", "inv6", "--spec"]), ("spec", ["unmet", "--spec"]),
           ("unmet list", ["unmet", "--unmet"]), ("unmet list", ["signoff", "inv6", "--unmet"]),
           ("netlist", ["bench", "inv6", "--netlist"])]
KINDS = ["folder", "binary", "latin-1", "unreadable", "device", "missing", "long name"]


@pytest.mark.parametrize("what,args,kind", [(what, args, kind) for what, args in READERS
                                            for kind in KINDS] +
                         [(what, args, "too big") for what, args in READERS if what != "netlist"])
def test_unreadable_input_is_one_line(tmp_path, build, what, args, kind):
    path, needle = bad_files(tmp_path)[kind]
    needle = needle.replace("a spec", f"a {what}")
    refused(build, args + [str(path)], 2, f"cannot read {what} {path}: {needle}")


def test_a_netlist_past_its_cap(tmp_path, build):
    """A netlist's cap is an extracted cell's (today's extracted inv6 is about 60 kB): 64 MiB and
    one byte is refused before it is read whole (a sparse file: nothing is written)."""
    assert runs.INPUT_CAP == {"spec": 1 << 20, "unmet list": 1 << 20, "netlist": 64 << 20}
    big = tmp_path / "big.spice"
    with open(big, "wb") as handle:
        handle.truncate(runs.INPUT_CAP["netlist"] + 1)
    refused(build, ["bench", "inv6", "--netlist", str(big)], 2,
            f"cannot read netlist {big}: larger than 64 MiB, the most a netlist may be")


def test_reader_at_its_cap(tmp_path):
    """Exactly the cap passes, one byte more fails."""
    path = tmp_path / "spec.toml"
    path.write_text("#" * (runs.INPUT_CAP["spec"] - 1) + "\n")
    assert len(runs.read_input(path, "spec")) == runs.INPUT_CAP["spec"]
    path.write_text("#" * runs.INPUT_CAP["spec"] + "\n")
    with pytest.raises(runs.UsageError, match="larger than 1 MiB"):
        runs.read_input(path, "spec")


# --- the spec and the unmet list, validated whole before anything runs -------------------------

@pytest.mark.parametrize("old,new,needle", [
    ("[conditions]\n", "conditions = 5\n[conditions_x]\n", "conditions"),
    ("[[row]]\nkey = \"gmd_uS\"", "row = [1, 2]\n[[rowx]]\nkey = \"gmd_uS\"", "row"),
    ("ac_start_Hz = 1.0e3", "ac_start_Hz = 2.0e10", "ac_start_Hz"),
    ("freq_Hz = 100e3", "freq_Hz = -100e3", "freq_Hz"),
    ("freq_Hz = 100e3", 'freq_Hz = "100k"', "freq_Hz"),
    ("ac_points_per_decade = 40", "ac_points_per_decade = 0", "ac_points_per_decade"),
    ("thd_vpp = 0.8", "thd_vpp = 80", "thd_vpp"),
    ("vdd_V = 1.8\n", "vdd_V = 1.8\nvdd = 1.8\n", "vdd"),
    ("[pex]", "[pexx]\nx = 1\n[pex]", "pexx"),
    ('name = "gm100u"', 'name = "gm100u"\nnmae = "x"', "nmae"),
])
def test_malformed_spec_is_one_line(tmp_path, build, old, new, needle):
    path = spec_with(tmp_path, old, new)
    for args in (["bench", "inv6"], ["signoff", "inv6"], ["mc", "inv6"], ["unmet"]):
        line = refused(build, args + ["--spec", str(path)], 2, f"malformed spec {path}", path)
        assert needle in line.split(f"malformed spec {path}", 1)[1], line


def test_a_row_listed_twice_in_the_unmet_list(tmp_path, build):
    entry = '[[unmet]]\nkey = "tune_err_pct"\nworst = "w"\nreason = "r"\n\n'
    twice = tmp_path / "unmet.toml"
    twice.write_text(entry * 2)
    refused(build, ["unmet", "--unmet", str(twice)], 2, "tune_err_pct", twice)
    refused(build, ["signoff", "inv6", "--unmet", str(twice)], 2, "tune_err_pct", twice)


# --- options ------------------------------------------------------------------------------------

@pytest.mark.parametrize("args,needle", [
    (["bench", "inv6", "--corners", ""], "no corner given"),
    (["bench", "inv6", "--corners", "tt,,ss"], "an empty corner in 'tt,,ss'"),
    (["bench", "inv6", "--temp", ""], "bad temperature ''"),
    (["bench", "inv6", "--vdd", ""], "bad VDD ''"),
    (["mc", "inv6", "--corner", ""], "unknown corner ''"),
    (["mc", "inv6", "--temp", ""], "bad temperature ''"),
    (["bench", "inv6", "--temp", "27", "--temp", "40"], "--temp given twice"),
    (["bench", "inv6", "--tune", "--tune"], "--tune given twice"),
    (["bench", "inv6", "--spec", str(SPEC), "--spec", str(SPEC)], "--spec given twice"),
    (["netlist", "inv6", "-o", "a.spice", "--output", "b.spice"], "-o/--output given twice"),
    (["size", "--topo", "inv6", "--topo", "nauta"], "--topo given twice"),
    (["mc", "inv6", "--seed", "-1"], "--seed -1: give 0 to 2147483647"),
    (["mc", "inv6", "--seed", "2147483648"], "--seed 2147483648: give 0 to 2147483647"),
    (["bench", "inv7"], "unknown topology 'inv7'"),
    (["bench", "inv6", "--corners", "nokit"], "unknown corner 'nokit'"),
    (["signoff", "inv6", "--fault", "pmos_half"], "unknown fault 'pmos_half'"),
])
def test_bad_option_is_one_line(build, args, needle):
    refused(build, args, 2, needle)


def test_build_root_empty_unwritable_or_impossible(tmp_path, build):
    afile = tmp_path / "afile"
    afile.write_text("x")
    refused(build, ["bench", "inv6"], 2, "RAINV_BUILD is set but empty", env={"RAINV_BUILD": " "})
    refused(build, ["bench", "inv6"], 2, "RAINV_BUILD is set but empty", env={"RAINV_BUILD": ""})
    refused(build, ["bench", "inv6"], 2, f"cannot use build root {afile / 'b'}: Not a directory",
            env={"RAINV_BUILD": str(afile / "b")})
    refused(build, ["netlist", "inv6", "-o", str(tmp_path / "x.spice")], 2,
            "cannot use build root /proc/rainv-build", env={"RAINV_BUILD": "/proc/rainv-build"})
    if os.geteuid() != 0:
        locked = tmp_path / "locked"
        locked.mkdir()
        locked.chmod(0o555)
        refused(build, ["bench", "inv6"], 2, "Permission denied",
                env={"RAINV_BUILD": str(locked / "b")})
    assert not (tmp_path / "x.spice").exists()


# --- help -----------------------------------------------------------------------------------------

def test_help_lists_the_choices_from_the_registries():
    out = " ".join(rainv("bench", "--help").stdout.split())
    assert ", ".join(cells.TOPOLOGIES) in out and ", ".join(pdk.CORNERS) in out
    text = " ".join(rainv("signoff", "--help").stdout.split())
    for name, (command, _) in faults.FAULTS.items():
        assert (name in text) == (command == "signoff"), name
    assert "pmos_half" in " ".join(rainv("bench", "--help").stdout.split())
    proc = rainv("--version")
    assert proc.returncode == 0 and proc.stdout.strip() == "rainv 0.1.0"


def test_each_command_names_the_tools_it_needs():
    assert cli.TOOLS["signoff"] == ("ngspice", "xschem", "magic", "netgen", "klayout")
    assert set(cli.TOOLS) == set(cli.COMMANDS)


# --- tools: every one a command needs, checked by name before it starts -------------------------

COMMAND_ARGS = {"netlist": ["netlist", "inv6", "-o", "{tmp}/x.spice"], "bench": ["bench", "inv6"],
                "signoff": ["signoff", "inv6"], "size": ["size", "--topo", "inv6", "-o", "{tmp}"],
                "mc": ["mc", "inv6"], "compare": ["compare"], "lut": ["lut"]}


@pytest.mark.kit
@pytest.mark.parametrize("command,tool", [(c, t) for c in COMMAND_ARGS for t in cli.TOOLS[c]])
def test_a_missing_tool_is_named_before_anything_runs(tmp_path, build, command, tool):
    others = [t for t in ("ngspice", "xschem", "magic", "netgen", "klayout") if t != tool]
    env, pids = recording_path(tmp_path, others, system=False)
    args = [a.format(tmp=tmp_path) for a in COMMAND_ARGS[command]]
    line = refused(build, args, 3, f"{tool} not found on PATH", env=env)
    assert f"this command needs {', '.join(cli.TOOLS[command])}" in line
    assert recorded(pids) == {}, "a tool ran before the check"


# --- one run a cell and build root ------------------------------------------------------------

@pytest.mark.kit
@pytest.mark.parametrize("args", [["bench", "inv6", "--tune"], ["signoff", "inv6"], ["mc", "inv6"],
                                  ["layout", "inv6"], ["size", "--topo", "nauta", "inv6"]])
def test_a_second_run_refuses_while_the_cell_is_in_use(build, monkeypatch, args):
    monkeypatch.setenv("RAINV_BUILD", str(build))
    with runs.lock("inv6", command="a test holding the lock"):
        refused(build, args, 3, f"{build / 'inv6'} is in use by `a test holding the lock` (pid "
                f"{os.getpid()}): this run refuses rather than interleave with it")


def test_the_lock_ends_with_its_holder(tmp_path, monkeypatch):
    """A lock held by a process that was killed is free again: no stale lock to clear by hand."""
    monkeypatch.setenv("RAINV_BUILD", str(tmp_path))
    holder = subprocess.Popen([sys.executable, "-c", "from rainv import runs; import time\n"
                               "with runs.lock('inv6', command='holder'):\n"
                               "    print('held', flush=True); time.sleep(600)"],
                              cwd=ROOT, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    with pytest.raises(runs.Busy, match=rf"in use by `holder` \(pid {holder.pid}\)"):
        with runs.lock("inv6", command="second"):
            pass
    holder.kill()
    holder.wait()
    with runs.lock("inv6", command="second"):
        pass


@pytest.mark.kit
def test_two_benches_at_once_one_publishes_the_other_refuses(tmp_path, build):
    """A real second run while the first works: it refuses in one line; the first publishes."""
    env = {**os.environ, "RAINV_BUILD": str(build)}
    first = subprocess.Popen([sys.executable, "-m", "rainv", "bench", "inv6", "--tune"], env=env,
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    lock_file = build / ".locks" / "inv6.lock"
    for _ in range(600):                      # until the first run holds the lock
        if lock_file.is_file() and f"(pid {first.pid})" in lock_file.read_text():
            break
        time.sleep(0.05)
    before = published(build)
    second = rainv("bench", "inv6", env={"RAINV_BUILD": str(build)})
    assert second.returncode == 3, second.stderr
    assert second.stderr.strip().splitlines() == [
        f"rainv: error: {build / 'inv6'} is in use by `rainv bench inv6` (pid {first.pid}): this "
        "run refuses rather than interleave with it; run it again when that one has ended"]
    assert published(build) == before or first.poll() is not None
    out, err = first.communicate()
    assert first.returncode == 0, err
    assert "rainv: published in" in err and (build / "inv6" / "bench-sch.json").read_text() != \
        "last good bench-sch.json\n"


# --- signals: every child ends at once, nothing published ----------------------------------------

def signalled(tmp_path, build, args, sig, wait_for):
    """Start rainv, wait until every tool of `wait_for` has started, send `sig` to rainv's own
    PID; returns (exit code, stderr, the PIDs the tools recorded)."""
    env, pids = recording_path(tmp_path)
    before = published(build)
    proc = subprocess.Popen([sys.executable, "-m", "rainv", *args], cwd=ROOT,
                            env={**os.environ, **env, "RAINV_BUILD": str(build)},
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    for _ in range(2400):                     # by count: 2 minutes at most on a slow machine
        got = recorded(pids)
        if all(got.get(tool) for tool in wait_for) or proc.poll() is not None:
            break
        time.sleep(0.05)
    assert proc.poll() is None, "the run ended before the tools it waits for started"
    proc.send_signal(sig)
    _, err = proc.communicate()
    children = [pid for found in recorded(pids).values() for pid in found]
    for _ in range(100):                      # reaped by init once rainv has gone
        if not any(alive(pid) for pid in children):
            break
        time.sleep(0.05)
    assert [pid for pid in children if alive(pid)] == [], "a tool outlived rainv"
    assert published(build) == before
    return proc.returncode, err, recorded(pids)


@pytest.mark.kit
@pytest.mark.parametrize("sig,code", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_a_signal_ends_a_bench_and_every_ngspice(tmp_path, build, sig, code):
    rc, err, pids = signalled(tmp_path, build, ["bench", "inv6", "--corners", "tt,ss,ff,sf,fs",
                                                "--temp", "-40,27,125", "--tune", "--jobs", "2"],
                              sig, ("ngspice",))
    assert rc == code, err
    assert err.strip().splitlines()[-1] == (
        f"rainv: stopped by {signal.Signals(sig).name}: every tool process ended, nothing "
        "published (the last good result stands)")
    assert "Traceback" not in err and "corner fs done" not in err


@pytest.mark.kit
@pytest.mark.parametrize("sig,code", [(signal.SIGTERM, 143), (signal.SIGINT, 130)])
def test_a_signal_ends_a_signoff_and_every_tool(tmp_path, build, sig, code):
    """Sign-off with ngspice and Magic both running: each ends with rainv."""
    rc, err, pids = signalled(tmp_path, build, ["signoff", "inv6", "--jobs", "6"], sig,
                              ("ngspice", "magic"))
    assert rc == code, err
    assert err.strip().splitlines()[-1].startswith(f"rainv: stopped by {signal.Signals(sig).name}")
    assert "Traceback" not in err and pids["ngspice"] and pids["magic"]


# --- where a command published, and progress ------------------------------------------------

@pytest.mark.kit
def test_every_command_says_where_it_published(tmp_path, build):
    out = tmp_path / "sub" / "inv6.spice"
    proc = rainv("netlist", "inv6", "-o", str(out), env={"RAINV_BUILD": str(build)})
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr.splitlines()[-1] == f"rainv: published in {out.parent}: inv6.spice"
    assert ".subckt inv6" in out.read_text()
    proc = rainv("layout", "inv6", env={"RAINV_BUILD": str(build)})
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr.splitlines()[-1] == f"rainv: published in {build / 'inv6'}: inv6.gds"
    assert (build / "inv6" / "inv6.gds").read_bytes()[:2] == b"\x00\x06"   # a GDS header


def test_monte_carlo_progress_counts_runs_done(tmp_path, capsys):
    """Runs done, read from the workers' logs: a run is done when the next starts or the deck
    ends; said at every 5 % of the runs and at the end, never twice for one count."""
    from rainv import mc

    workers = [tmp_path / "w0" / "tt", tmp_path / "w1" / "tt"]
    for folder in workers:
        folder.mkdir(parents=True)
    progress = mc.Progress("mc inv6 tt 27 C 1.800 V", 40, workers)
    assert progress.step == 2 and progress.done() == 0
    (workers[0] / "ngspice.log").write_text("".join(f"rainv: point {k} tt 27 C\nx\n"
                                                    for k in range(5)))
    assert progress.done() == 4                      # the fifth is running
    (workers[1] / "ngspice.log").write_text("rainv: point 0 tt 27 C\nrainv: done\n")
    assert progress.done() == 5
    for count in (1, 2, 3, 5, 5, 40):
        progress.say(count)
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"rainv: mc inv6 tt 27 C 1.800 V: {n}/40 runs" for n in (2, 5, 40)]
    # then the runs' filter benches, one deck a worker beside its Gm deck
    for folder in workers:
        (folder.parent / "filter").mkdir()
    assert progress.filter_done() == 0
    (workers[0].parent / "filter" / "ngspice.log").write_text(
        "".join(f"rainv: temp 27 seed {k}\nx\n" for k in range(3)))
    (workers[1].parent / "filter" / "ngspice.log").write_text("rainv: temp 27 seed 9\nrainv: done\n")
    assert progress.filter_done() == 3                       # the third of w0 is running
    for count in (1, 2, 3, 40):
        progress.say_filter(count)
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"rainv: mc inv6 tt 27 C 1.800 V: filter benches {n}/40 runs"
                     for n in (2, 40)]


@pytest.mark.kit
def test_monte_carlo_on_one_worker_shows_its_runs(tmp_path, build):
    proc = rainv("mc", "inv6", "--runs", "3", "--jobs", "1", env={"RAINV_BUILD": str(build)})
    assert proc.returncode in (0, 1), proc.stderr
    assert "rainv: mc inv6 tt 27 C 1.800 V: 3/3 runs" in proc.stderr.splitlines()


def test_monte_carlo_runs_and_seed_at_both_edges():
    """`rainv mc`'s own gates (the spec's caps): 2 to 5000 runs a point, seeds 0 to 2**31 - 1."""
    from rainv import mc

    def point(runs_):
        return [mc.McPoint("tt", 27.0, 1.8, runs_)]

    for runs_, seed in ((2, 0), (mc.MAX_RUNS, mc.MAX_SEED)):                  # just inside
        mc.check(point(runs_), seed)
    for runs_, seed, message in ((1, 0, "--runs 1: give 2 to 5000 runs"),
                                 (mc.MAX_RUNS + 1, 0, "--runs 5001: give 2 to 5000 runs"),
                                 (2, -1, "--seed -1: give 0 to 2147483647"),
                                 (2, mc.MAX_SEED + 1, "--seed 2147483648: give 0 to 2147483647")):
        with pytest.raises(runs.UsageError, match=f"^{message}$"):
            mc.check(point(runs_), seed)
