# rainv

A command-line tool for analog designers on the open SKY130 process (sky130A). It sizes
supply-tuned transconductors (Gm cells) against one written specification
(`spec/gm100u.toml`), benches them over corners, temperature and supply, carries a cell through
layout and sign-off (KLayout and Magic DRC, Magic/Netgen LVS, parasitic extraction) and benches
the extracted netlist against the same specification.

## On a fresh machine

The machine needs ngspice, xschem, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`), and Python 3.11 or newer with its `venv` module. Two commands, run in this
folder:

```sh
make signoff   # sets up .venv and runs the main job: sign-off of inv6 on spec/gm100u.toml, printing the spec table
make test      # sets up .venv and runs the tests, side by side on every core
```

What they do. Each first makes the Python environment `.venv` (`make venv`: `python3 -m venv
.venv`, then pip installs rainv and the packages below into it; once, again only when
`pyproject.toml` changes). `make signoff` then runs `.venv/bin/rainv signoff inv6 --spec
spec/gm100u.toml`: it draws the layout, runs DRC (KLayout and Magic), LVS (Magic and Netgen),
rainv's guard-ring check and the RC extraction, benches the schematic (with its Monte Carlo) and
the extracted netlist, prints the spec table, and ends in lines that name the steps that passed
and failed, the binding rows not met (each held in `spec/unmet.toml`, or "none") and the files
it published (`build/inv6/signoff.json` and `.md`, the extracted netlist). `make test` runs
`.venv/bin/python -m pytest -q -n N --dist loadgroup`: pytest-xdist with one worker a core
this process may use (`nproc`, which follows `taskset`; `make test TEST_JOBS=1` runs them one
after another).

The command `rainv` lives in the venv, not on your PATH: after `make venv` run
`.venv/bin/rainv ...` (as below, `rainv` stands for it), or activate the venv first with
`. .venv/bin/activate`.

On Debian 13 (what CI's `.ci/run` does, as root, when something is missing): `apt-get install
ngspice xschem klayout netgen-lvs make git`. Debian's Netgen is the package `netgen-lvs`, which
installs the command `netgen-lvs` only (Debian's package `netgen` is an unrelated mesher):
rainv runs Netgen as `netgen` or, where that is absent, as `netgen-lvs`. `python3 -m venv` needs
the package `python3-venv` (`python3.13-venv`); without it `make venv` stops and says so. Magic
has no Debian 13 package: build it from source (http://opencircuitdesign.com/magic/,
`./configure && make && make install`). The kit comes from the open_pdks flow.

CI (`.ci/run`) checks the tools and the kit (installing with apt-get what Debian has, and
`python3-venv` where `python3 -m venv` cannot make a venv), runs `make test` with every kit test
required (`RAINV_REQUIRE_KIT=1`) and prints `spec/unmet.toml`: the figures not yet met and what
the project names that is not yet built. Tests that need the kit carry the pytest marker `kit`;
the tests write only into a build root of their own.

### What CI runs, and what only make runs

The tests run side by side. A result several tests share (a compare, a sign-off, a Monte Carlo,
a sizing: a fixture of module or session scope) is built once a run: the tests that use it, and
those that share another such result with them, form one group (`tests/conftest.py`,
`shared_groups`), and a group runs on one worker, into that fixture's own build root. No test
depends on another's order.

CI runs the short form of what is long:

- `rainv compare --short`: every cell at the nominal point and tuned at the spec's sign-off
  points (ss -40 C, ff 125 C), every bench, and the Monte Carlo at the spec's three points with
  its `runs_short` (10) runs each, the first 10 dies of the full form's 40. Its readings at those
  points are held figure by figure to the full form's (`reports/compare-points.csv`). Its
  Monte Carlo is a smoke reading: 10 runs estimate a 3-sigma side too loosely to judge a row by
  (vpair's f1deg over mismatch at ss -40 C reads 98.3 MHz over 10 runs, 106.9 MHz over 40), so
  the unmet list and the hand check of the pair cells' spread are held to the full form's
  report, not to it.
- `rainv size --narrow`: each cell's search at the grid's neighbours of each value of its
  committed sizing (27 of inv6's 490 shapes, 18 of nauta's, whose Wp/Wn is the grid's first,
  36 of a pair cell's 54), which must choose the committed sizing again and write it and its
  schematic to the byte.
- Every other bench as before: the sign-off of inv6 (its 40 Monte Carlo runs at each of the
  spec's three points), `rainv mc` at the spec's runs, the benches at the typical point and at
  the extreme corners and temperatures.

Only make runs the whole of them: `make compare` (all 15 tuned points, the spec's 40 runs a
Monte Carlo point; it writes `reports/compare.md`, `.csv` and `compare-points.csv`, the run the
README's table comes from), `make size CELL=...` (the whole search), `make mc-full` (500 and 200
runs). A simulation that cannot converge fails by count: ngspice's iteration counts are stated
in one place (`rainv/pdk`, `SOLVER`, written beside every deck) and its operating point by
transient is deselected, so such a run ends in seconds; a test holds a converging point
unchanged by them to the last digit. `make ci-times` times `make test` on cores 0,1 and on
every core and lists its ten slowest tests (`tools/ci_times.py`, `build/ci-times/`).

## Commands

```sh
rainv size --spec spec/gm100u.toml --topo inv6 nauta diffpair vpair   # size by hand analysis on gm/ID tables (make size)
rainv size --narrow --topo inv6                      # the search at the grid's neighbours of the committed sizing (the tests' form)
rainv compare [--json FILE]                          # every rival at all 15 points and over mismatch, one table, the winner (make compare)
rainv compare --short                                # the sign-off points and 10 Monte Carlo runs a point (the tests' form)
rainv mc inv6 [--runs N] [--seed S] [--corner C] [--temp T] [--vdd V | --tune] [--jobs J]   # local mismatch, one point (make mc)
rainv mc inv6 --signoff | --full                     # the spec's points: 40 runs each, or 500 + 200 at each tuned point (make mc-full)
rainv lut                                            # the gm/ID tables alone (make lut; cached)
rainv netlist inv6 -o inv6.spice                    # the cell's SPICE subckt, as xschem netlists it
rainv bench inv6                                     # the nominal point (tt, 27 C, 1.8 V)
rainv bench inv6 --corners tt,ss,ff,sf,fs --temp -40,27,125 --tune   # tuned and fixed (make pvt)
rainv bench inv6 --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 1.6:2.0:0.1 --json r.json
rainv bench inv6 --view pex                          # bench the extracted netlist of the last sign-off
rainv layout inv6 [-o FILE]                          # GDS, default build/inv6/inv6.gds (make gds)
rainv signoff inv6 [--json FILE] [--unmet FILE]     # layout, DRC, LVS, extraction, post-layout bench
rainv unmet [--unmet FILE]                           # figures not yet met, things not yet built
```

`make` alone lists the make targets; each is a thin call of the CLI. `rainv --version` names the
release; `rainv COMMAND --help` lists the choices (cells, corners, planted faults) from rainv's
own registries. The default spec is found from the package, so the commands work from any
folder. Every step works in a scratch folder of its own under `build/<cell>/` (`$RAINV_BUILD`, or
`BUILD=` for make; a path with spaces works); a run publishes its results only when it
completes, all of them together, as JSON beside a Markdown table: `build/<cell>/bench-<view>.json`
and `.md`, `build/<cell>/signoff.json` and `.md`, and the extracted netlist
`build/<cell>/<cell>.pex.spice`. Every command says on stderr where it published. Long work shows
progress: corners done, sign-off steps, Monte Carlo runs done (every 5 % of a point's runs, on one
worker as on eight).

What a run never does:

- **Replace a good result with a bad one.** Each file is written beside its target and all are
  renamed into place at the end, with signals held for those renames; a failed, killed or
  stopped run leaves every published file as it was.
- **Interleave with another run.** A command that publishes into a cell's folder (bench, mc,
  signoff, layout, size) holds that cell's lock under the build root (`build/.locks/<cell>.lock`)
  for its whole run; `rainv compare` holds one of its own. A second run of the same cell and build
  root **refuses at once** in one line naming the run that holds it (exit 3); run it again when
  that one ends. The lock ends with its holder, however it ends. The gm/ID tables, a cache shared
  by `lut`, `size` and `compare`, are built by one run at a time: a second **waits** (and says so),
  then finds them built.
- **Start work it cannot finish.** Before anything runs: the options (an empty list, or an option
  given twice, is a usage error), the spec and the unmet list validated whole (below), every file
  named read through one reader (a regular file, UTF-8 text, at most 1 MiB for a spec or an unmet
  list and 64 MiB for a netlist; any OS or decoding error is one line), every output a regular
  file or a new path that is none of the command's inputs (a symbolic link, a device, a pipe or a
  folder is refused), the build root usable (an empty `RAINV_BUILD` is refused), and every tool
  the command needs on PATH, named if missing (`signoff` needs ngspice, xschem, Magic, Netgen and
  KLayout).
- **Leave a tool running.** SIGTERM (what `timeout` and job schedulers send), SIGINT (Ctrl-C, or
  a `kill -INT` of rainv's own PID) and SIGHUP end every tool process at once (each runs in a
  process group of its own) and exit 143, 130 or 129, publishing nothing.

A sign-off publishes only when every step ran. A failed step is a result (a DRC count over its
limit, an LVS mismatch, an extracted netlist that fails its bench; the RC extraction follows a
clean LVS, as in any flow, so a layout that is not its schematic is not extracted); a step that
could not run (a tool that failed or crashed, a report that is missing) is not: the sign-off names
it and exits 3, and the last good sign-off stands.

Every failure ends in one line on stderr and an exit code of its kind:

| exit | meaning |
|---|---|
| 0 | every binding row the command measures is met (`rainv bench` measures the rows its points read, never the Monte Carlo rows, which are `rainv mc`'s); sign-off: every step passed, where a binding row listed in `spec/unmet.toml` may fail; `rainv unmet`: the list is consistent (no listed thing exists yet) |
| 1 | a binding row not met, or a sign-off step failed |
| 2 | usage error, found before anything runs: an unknown option, cell, corner or fault; an option given twice or an empty list; a malformed spec or unmet list (a spec's corners, temperatures and VDDs are held to the ranges below); a temperature outside -55..150 C, a VDD outside 1.0..2.0 V, a value given twice, more than 101 values an option or 2000 points a run, `--jobs` outside 1..64; a file that cannot be read; an output that cannot be written or names an input; a build root that cannot be used |
| 3 | a failed run: a missing tool or kit, a simulation that fails (ngspice's failure lines in its log: source stepping failed, singular matrix, ...) or gives a figure without physical sense (a node outside the rails, a supply current that is not positive), a sign-off step that could not run, the cell's folder in use by another run; the line names the point: corner, temperature and VDD, or the corner alone when its deck does not load |
| 130, 143, 129 | stopped by SIGINT, SIGTERM or SIGHUP: every tool process ended, nothing published |

A bug in rainv itself ends the same way, in one line that says so (`internal error`, exit 3);
`RAINV_TRACE=1` prints its traceback instead.

## The cell `inv6`

The inverter-only fully differential OTA of Barthelemy et al. 2008
(Sect. 3.2, Fig. 5, Eq. 3): GMD = gm/2,
GCM = 2gd, one shared node A. The command-line name is `inv6`, as users type it, but the cell has
**eight** identical inverters, I1 to I8. Eq. 3 needs node A to sit at -(Vin+ + Vin-)/2 with
RA = 1/(2gm): two diode-connected inverters load A (I3, I7, sharing the node) and two drive it
(I1 from Vin+, I5 from Vin-); each output sums two inverters (outp: I2 from Vin-, I4 from A;
outm: I6 from Vin+, I8 from A). The power figure of Barthelemy et al. 2008 (Sect. 3.5, Table 2)
agrees: 8 x 40 uA x 2.5 V = 800 uW.
The sizing (today Wn/Ln = 3.995/0.45, Wp/Lp = 2.995/0.35 um, one finger each) is data,
`rainv/cells/inv6.sizing.toml`, chosen by `rainv size` (below).

Ports, in order: `inp inm outp outm vdd vss`.

The layout (`rainv/layout/inv6.py`, drawn with klayout.db from rainv's own shapes, rule values
with their rule ids in `rainv/pdk/rules.py`) is a row of eight columns and a dummy at each end,
nfets in a p+ guard ring on vss, pfets in an n+ guard ring on vdd, five met2 signal tracks in
the channel between them. Each gate is contacted at its far end and joined to its column's
other gate and input track by a met3 strap, every source/drain column has a met1 strap, and each
input track runs beside the output its own inverters do not drive, which offsets part of the
gate-drain capacitance that sets GMD's phase. Details in "Layout rules of rainv's own" below.

## Sizing: gm/ID tables, `rainv size`, the schematic

`rainv lut` characterises sky130_fd_pr__nfet_01v8 and pfet_01v8 with ngspice (`rainv/lut.py`): W
1 to 8 um, L 0.15 to 2 um (the kit's bin edges and points between), |VGS| and |VDS| 0 to 1.95 V, at
the nominal point and the spec's tuned sign-off points (tt 27 C, ss -40 C, ff 125 C): ID, gm,
gds, Cgg, Cgd (|cdg| + cgdo), Cdd and Vth per unit width. One ngspice process a device and point,
side by side; cached under the build root by the kit and the sweep. Lookups interpolate in log W,
log L, VDS and VGS (ID, gm and gds in log).

`rainv size --topo inv6` (`rainv/size.py`) writes the hand analysis as code: the trip point vcm
where IDn = IDp, GMD = gm/2, CMRR = A0 = gm/(4 gd) (Barthelemy et al. 2008, Sect. 3.2, Eq. 3
and Sect. 3.5, Eq. 6), f1deg = tan(1 deg) gm / (2 pi Cgd) of the inverter driving the output, IDD = 8 ID, each at the nominal
point and, with VDD tuned to hold GMD, at the sign-off points. It searches Ln, Lp and Wp/Wn with W
set for GMD 110 uS at the point of least GMD, read at its 3-sigma side over local mismatch: the
mean there is 110 uS / (1 - 3 sigma), sigma inv6's hand Pelgrom spread at that point (3.5 % at
ss -40 C by hand, 3.9 % simulated over 200 runs), so GMD holds over mismatch at the cold end too
(the widths grew 12 % for it). It keeps the sizings that meet every binding row with a margin (10 % on GMD,
IDD and f1deg, 0.5 dB on CMRR and A0) and takes the least supply current. It
prints the reasoning (predicted figure, limit, margin), writes `rainv/cells/inv6.sizing.toml` and
the schematic `rainv/cells/inv6.sch` (a Jinja2 template with the kit's xschem symbols), benches the
new schematic and prints predicted beside simulated (within 2 % today). The netlist every bench,
LVS and sign-off use is xschem's (`xschem -n -s -q -x --rcfile <kit xschemrc>`) of that schematic;
the layout reads the sizing file. `--topo nauta diffpair vpair` sizes the rivals the same way,
each by its own hand equations (below). The pair cells' search (`rainv/cells/pairs.py`) reads
every corner and temperature, not only the spec's points, because their headroom binds away
from them (the hot end of the tuning, where the supply is lowest); it varies the pair's W and
L, the tail ratio and the ratio of the mirror that feeds the reference, keeps the headroom and
THD rules (the tail, the feedback's tails, its reference device and the loads each 50 mV past
VDSAT; the pair's current swing x = 20 uA / I0 gives a third harmonic of x^2 / 12) and takes
the least current, then the best worst margin. Its hand figures (with the nmos body effect
fitted to the kit) land within 3 % of the bench on GMD, IDD and f1deg, within 1.5 dB on CMRR and
within 5 mV on the tuned supply.

## The rivals and the comparison

The cells live in a registry (`rainv/cells/__init__.py`); each module holds everything its cell
knows: ports, knob, the devices the benches read at the operating point, its hand equations,
sizing file, schematic template. The bench, the tuned reading, `rainv size`, `rainv compare` and
the tests ask the cell; a further cell is its own files and one registry line.

- `inv6` (Barthelemy et al. 2008, Sect. 3.2, Fig. 5): eight inverters, GMD = gm/2, GCM = 2gd,
  tuned by VDD.
- `nauta` (Barthelemy et al. 2008, Sect. 3.4, Fig. 7, Eq. 5; Arya 2013, Sect. 3.2, Fig. 3.1): six
  inverters; I1/I2 carry the signal, I5/I6 are diodes and I3/I4 cross-coupled at the outputs. With the outputs held nothing cancels the common-mode current:
  GCM -> gm = 2 GMD, CMRR -6 dB whatever the sizing. Tuned by VDD.
- `diffpair`: the conventional wide-swing fully differential OTA a designer draws for 1.8 V
  (`rainv/cells/pairs.py`): one nmos pair on a long tail, pmos current-source loads whose gates a
  common-mode feedback sets (each output on a sense pair of its own, degenerated by a poly
  resistor, compensated by a MIM capacitor from each output to the loads' gate node), the outputs
  at the pair's drains. Its knob is the bias current: the bench pushes a reference current into
  the diode at its `ibias` port. GMD = gm/2 of the nfet; with the outputs held the tail node
  follows a common-mode input, so GCM = gds_B/2 (the tail's output conductance), and mismatch of
  the pair moves it only by gds (e1 - e2)/2: its CMRR rests on the tail, not on matching. The
  traditional OTA of Barthelemy et al. 2008 (Sect. 3.3, Fig. 6: nmos and pmos pairs stacked
  between two tails) was this cell before; it does not fit 1.8 V (GMD 85 uS and CMRR 4.9 dB at
  ss -40 C) and is not kept.
- `vpair`: rainv's own fourth cell, diffpair's circuit with its bias drawn from its own supply (a
  pmos diode over an nmos diode, mirrored into the tails), so VDD tunes it like the inverter cells:
  the form the VDD-tuned filters take. The hand analysis in `rainv/cells/vpair.py` says why a pair:
  in an inverter cell the common-mode current cancels only by the match of I2 and I4 (13 dB at 3
  sigma whatever the area of node A's inverters), and tails under inverters do not fit 1.95 V; a
  pair with the pfets out of the signal path does both. It also holds the redesign for the filters'
  use: every device saturated at every tuned point with its outputs held at the feedback's
  reference, which lies in a window 0.13 to 0.17 V wide at 125 C (the pair's VGS and its tail's
  VDSAT below it, the reference device's threshold over the loads' gate node above); loads of L 1
  um raise that node; the reference is an nmos diode fed by a mirror of the bias (a current that
  rises with temperature) and a pull-up whose current follows the supply (the tuned supply is
  highest at the cold end), so it sits at 0.98 to 1.10 V at all 15 points; each output's sense pair
  is degenerated so that the open outputs hold over mismatch; a 100 fF MIM capacitor from each
  output to the loads' gate node puts a zero under the loop's crossing (margin 87 degrees at least,
  42 with the least MIM in its place). Its tuning is steep: GMD 4.5 % per 10 mV at 1.8 V, 80.8 to
  544.8 uS over 1.6 to 2.0 V.

`rainv compare` benches each schematic at the nominal point and tuned by its own knob at all 15
corner and temperature points (tt, ss, ff, sf, fs at -40, 27 and 125 C), with every bench of the
spec, the cell as it runs in a filter too, and over local mismatch alike for every cell (the
spec's 40 runs at tt 27 C and at the tuned ss -40 C and ff 125 C, `rainv mc`'s reading of each
binding row: its 3-sigma side, or its worst run where the runs are far from normal), and prints
the spec's rows against the cells (nominal value, worst tuned value, worst Monte Carlo reading,
pass, FAIL, or n/a where the cell's circuit has no use for the row), the supply current, the knob
range used, whether the cell may win, the device area, the binding rows met and the worst margin
(in units of 6 dB or of a factor of 2). The winner is decided for the use it will have: the gm-C
filters built from it are tuned by their supply, so only a cell tuned by its supply, every bias
drawn from its own supply pins, may win (a cell whose GMD follows a current the bench feeds is
printed with that reason); among those, the most binding rows met, ties broken by the worst
margin. `build/compare.md`, `.csv` and `.json` hold it, and `compare-points.csv` every point's
figures; `make compare` copies the table, the CSV and the points into `reports/`, which the
tests hold the unmet list and this README to. Today's table (schematics; nominal / worst of the
15 tuned points / Monte Carlo, the worst of its three points):

| row | limit | inv6 | nauta | diffpair | vpair |
|---|---|---|---|---|---|
| GMD | >= 100 uS | 127.3 / 123.5 / 107.8 | 113.6 / 111.8 / 101.6 | 311.7 / 311.7 / 299.6 | 288.5 / 288.5 / 278.4 |
| IDD | <= 400 uA | 79.9 / 104.3 / 104.5 | 50.1 / 64.9 / 65.0 | 148.5 / 197.5 / 196.3 | 128.4 / 166.3 / 164.1 |
| CMRR | >= 25 dB | 27.5 / 25.8 / 11.2 FAIL | -6.0 / -6.0 / -6.8 FAIL | 31.9 / 30.3 / 29.7 | 32.3 / 28.5 / 26.6 |
| A0 (Eq. 6) | >= 25 dB | 27.3 / 25.5 / 25.02 | 24.8 / 23.2 / -10.2 FAIL | 32.6 / 30.2 / 29.3 | 32.9 / 30.0 / 29.2 |
| THD at 0.8 Vpp | <= 1 % | 0.12 / 0.39 / 0.63 | 1.8 / 2.4 / not read FAIL | 0.28 / 0.42 / 0.52 | 0.33 / 0.51 / 0.59 |
| f1deg | >= 100 MHz | 119 / 113 / 71 FAIL | 82 / 79 / 73 FAIL | 158 / 154 / 111.5 | 147 / 144 / 106.9 |
| headroom (device) | >= 50 mV | 604 / 504 / 511 (XMN1) | 587 / 487 / 495 | 133 / 101 / 92 (XMB) | 136 (XMB) / 92 (XMF1) / 84 (XMB) |
| open outputs off their level | <= 50 mV | < 0.001 / < 0.001 / 639 FAIL | < 0.001 / < 0.001 / 103 FAIL | < 0.001 / < 0.001 / 37 | < 0.001 / < 0.001 / 135 FAIL |
| start-up | <= 20 us | 1.00 / 1.00 / 1.03 | 1.00 / 1.00 / 40 FAIL | 1.01 / 1.05 / 1.06 | 1.06 / 1.11 / 1.27 |
| start-up at 1.60 and 1.95 V | <= 200 us | 1.00 / 1.00 / 2.42 | 1.00 / 1.00 / 353 FAIL | 1.04 / 1.07 / 1.11 | 1.42 / 4.70 / 11.4 |
| common-mode loop margin | >= 45 deg | n/a | n/a | 90.7 / 89.1 / 78.8 | 88.6 / 86.9 / 78.6 |
| the margin with 10 pF a side (information) | | n/a | n/a | 90.1 / 89.7 | 89.9 / 89.5 |
| GMD spread (MC) | <= 4 % | 3.3 % | 2.5 % | 0.89 % | 0.83 % |
| output CM offset (MC) | <= 80 mV | 78 mV | 0.7 mV | 0.3 mV | 0.2 mV |
| tuning range | <= 0.5 % off | 3.1 % FAIL (ss -40 C) | 1.6 % FAIL | 0.009 % | 0.009 % |
| the holds' common-mode current | <= 0.1 % of IDD | < 1e-6 % | < 2e-6 % | < 1e-6 % | < 1e-6 % |
| noise (stretch) | <= 85 nV/rtHz | 83 / 88 | 77 / 83 | 69 / 81 | 66 / 74 |
| PSRR with 0.5 pF (stretch) | >= 37 dB | 35.9 / 34.2 | 36.9 / 35.2 | 48.1 / 45.3 | 38.3 / 34.5 |
| THD at 0.4 Vpp in (stretch) | <= 1 % | 1.2 / 2.4 | 2.7 / 4.2 | 8.4 / 13.2 | 9.2 / 14.0 |
| supply, knob | | VDD 1.600-1.950 V | VDD 1.603-1.950 V | Iref 3.95-6.76 uA | VDD 1.624-1.936 V |
| eligible to win | | yes | yes | no: tuned by a reference current at its ibias pin | yes |
| device area (gates, MIM plates, resistors) | | 22.8 um2 | 22.8 um2 | 734 um2 | 722 um2 |
| binding rows met | | 11 of 15 | 7 of 15 | 15 of 15 | 14 of 15 |
| worst margin | | -11.8 (open outputs, MC) | not a number (THD, MC) | +0.12 (f1deg, MC) | -1.69 (open outputs, MC) |

The run: `rainv compare` (seed 7, 40 runs a Monte Carlo point) on the code of commit 6c3026b
(`reports/compare.md`).
Beside the table the report names the devices each cell does not hold to the headroom row:
inv6's four dummies, the pair cells' MU (ref's pull-up, a MOS resistor), none in
nauta. **vpair wins**: it is tuned by its supply and meets 14 of 15 binding rows, every row at the
nominal point and at all 15 tuned points; its one miss is its open outputs over mismatch at ss
-40 C, read at 1.60 V, the bottom of the tuning sweep, where the cell is starved (6.7 uA, GMD
10.5 uS: `spec/unmet.toml` gives the analysis and the attempts). diffpair, the same circuit with
a bench current for its knob, meets all 15 but is not eligible: its GMD follows the current the
bench feeds, not the supply a VDD-tuned filter moves (at its nominal reference current its GMD
moves by a ratio of 2.4 over VDD 1.6 to 2.0 V, vpair's by 6.7). inv6 (11) misses CMRR and f1deg over
mismatch, the tuning range and its open outputs over mismatch (nothing in the cell senses its
outputs); nauta (7) misses CMRR, A0, THD, f1deg, the tuning range, its open outputs over
mismatch and start-ups that latch in some dies.

What the redesign of vpair changed (`rainv/cells/vpair.py` has the analysis): before it, read on
the code of commit acae2dd with the same seed, vpair met 11 of 15 (CMRR 14.5 dB at sf 125 C, MF 6
to 31 mV past VDSAT and the feedback's tail MT up to 70 mV into triode, its open outputs 299 mV
off over mismatch, its loop's margin 15 degrees). Its cost: the supply current at the nominal
point 123.6 -> 128.4 uA (+3.9 %), 165.4 -> 166.3 uA at the worst tuned point; the device area
818 -> 722 um2 (the loads' gates halved by their shorter L; 594 um2 of gates, 96 um2 of MIM
plates, 32 um2 of poly resistors). Its tuning is steep (GMD 4.5 % per 10 mV at 1.8 V, 80.8 to
544.8 uS over 1.6 to 2.0 V at tt 27 C, `rainv bench vpair --vdd 1.6,1.7,1.79,1.8,1.81,1.9,2.0`),
and the input's linearity at 0.4 Vpp (the stretch row) stays where the headroom puts it: 9.2 %
at tt 27 C (the analysis says what 1 % would cost). One thing it does not do: at ff 125 C above
1.72 V, far past its tuned 1.624 V (the supply current grows 3.7 times by 1.95 V), its reference rises
faster than the loads' gate node and MF1/MF2 leave saturation (`rainv bench vpair --corners ff
--temp 125 --vdd 1.6:1.95:0.05` on the same commit: headroom 102, 101, 72, 40, 5, -31, -68 and
-106 mV at 1.60 to 1.95 V); the open outputs still sit at their level at every supply of the
sweep (the row), and no binding row reads the fixed supplies, but the feedback's reference
devices are not held saturated over the whole range at ff 125 C, as a designer would want.

## The bench

Current mode at the spec's conditions: both outputs held by 0 V sources at the cell's own
level vcm. The written specification says VDD/2; on SKY130 the trip point of an
nfet_01v8/pfet_01v8 inverter is far below it (about 0.72 V at 1.8 V), and a pair cell's outputs
settle where its common-mode feedback puts them, so every cell, pair cells too, is read at its
own level, found on the benched instance itself: the voltage of inputs = outputs at which the
output holds' common-mode DC current (the mean of the two hold currents) vanishes. A coarse DC
sweep finds the crossing, an Illinois search refines it to 10 nV. inv6 takes the input level at
which its node A sits at the inputs' level, the same point in the schematic and better
conditioned (the holds' own common-mode slope is only 2 gd). Both hold currents are reported
beside the figures: their mean (`ihold_cm_uA`) is gated, `ihold_cm_pct` at most 0.1 % of the
supply current ([conditions] `vcm_hold_max_pct`), and a point past it does not count (every row
fails there, "not read at the cell's own level"); their difference (`ihold_off_uA`) is the
cell's offset. Where no input voltage between 0 and VDD zeroes the current, the point is read at
the least current on the grid and the gate fails it (a planted cell, `tests/cases/
vpair_level_unreached.spice`, shows it). A pair cell read at its feedback's reference `ref`
instead, as rainv did before, is read off its level: vpair at ff 125 C and its tuned 1.629 V
then has its holds feed each output 2.5 uA the cell cannot supply (6.6 uA before its feedback's
redesign). A planted asymmetry (`--fault
pmos_half`, I2's pfet halved) leaves vcm where node A puts it, and there outp's hold carries
I2's imbalance, 2.7 % of the supply current as common mode: it fails CMRR and the gate of the
level, and its point does not count. Reports print VDD/2
beside vcm; the reason is written in the spec.

Figures: `vcm_V`, `ihold_cm_uA` and `ihold_off_uA` (the holds' DC currents at the level: their
mean and their difference), `ihold_cm_pct` (the mean over the supply current, the gate's figure),
`idd_uA`, `gmd_uS` and `gcm_uS` (at 100 kHz), `cmrr_dB`, `a0_dB` (the open-loop
gain as Barthelemy et al. 2008 define it in Sect. 3.5, Eq. 6: GMD R0 at 1 kHz with R0 the output
resistance at OUT+;
the differential gain with both outputs open, -Y^-1 g from the transconductances g and the 2x2
output admittance Y of the same instance, is printed beside it as `adiff_dB`), `f1deg_MHz` (1-degree phase deviation of GMD) and
`gmd_op_uS` ((gmN + gmP)/2 of the inverter driving outp, from the operating point). Tests hold
each against other analyses in an independent deck (a DC sweep for vcm, device currents and gm,
gds and capacitances from the operating point, a DC transfer slope for A0).

One level a point. Every bench of a binding point reads the cell at that level: THD, noise,
PSRR, the swing and THD at the input run on in the Gm deck with the inputs where its search
left them, and the filter benches take it over (above). Each reports the level it ran at (the
cm source's value as it began, printed to 12 digits; the open outputs' operating point, the
start-up's inputs at its end, the level source as the loop began), gathered in the point's JSON
as `levels_V`; a test holds them to one value at the nominal point and at vpair's tuned ff 125 C,
and that value to a sweep of the holds' current in a deck of its own.

Headroom (`headroom_mV`, binding, at least 50 mV): at the Gm bench's operating point, the least
VDS - VDSAT over the cell's devices meant to be saturated (|VDS| - |VDSAT| for a pfet: ngspice's
BSIM4 gives a pfet's as magnitudes), ngspice's own vds and vdsat of each device
(`rainv/benches/headroom.py`); `headroom_dev` names the device, and the verdict prints it beside
the figure. By default every MOS device of the cell is held to it; a device whose job holds out
of saturation (a switch, a MOS resistor, a dummy, a device matched to a replica in the same
state) is declared in the cell's file (`UNSATURATED`: instance, gate, drain and source nets,
and why) and named, with why, beside the row in every table. inv6 declares its four tied-off
dummies (gate, drain and source on their rail: no VDS at all); the pair cells declare MU, ref's
pull-up, a MOS resistor in triode at the hot end by design; nauta none. A
declared device is found by name, or by its nets in a netlist that names its devices otherwise
(an extracted one). Read at every binding point, on the extracted netlist, and over mismatch
(`headroom_mV@mc`, the device of the worst run named). A test reads vpair's devices at ff 125 C
in a deck of its own (`print` of every vds and vdsat): the same least margin and device over the
devices it holds, MU the one in triode; inv6 with a stack planted between its supplies
(`tests/cases/inv6_triode_just_past.spice`, `..._just_inside.spice`, its lower device 49.95 or
50.05 mV past VDSAT) fails the row alone, naming the device, or passes.

One ngspice process a corner loads the model library once and runs every point of that corner;
spicelib reads one raw file a point. The library is that corner's own section cut from the kit's
combined `sky130.lib.spice` (its `.param` lines and its `.include`s made absolute, cached under
the build root by the kit library's path, size and time): asked for one section of the combined
library ngspice still reads the files of all 19, which took most of a corner's time. A test
compares the figures of the two libraries bit for bit. Corners run side by side, one process each,
up to the cores (`--jobs`).

Every deck runs in the kit's own simulator mode: the settings of the kit's ngspice start-up
file (`libs.tech/ngspice/spinit`: `set ngbehavior=hsa`, `set ng_nomodcheck`), which its xschem
and CACE set-ups copy beside their decks, written by one function (`pdk.ngspice`) as the
`.spiceinit` of every run folder, the Gm, filter, Monte Carlo and gm/ID decks and the tests' own
alike (a `.spiceinit` there also keeps one in HOME from reaching a deck). On a model bin edge
(L 0.5, 2, 8 um; W 7 um: vpair and diffpair sit on them) the two modes pick different bins, a
Monte Carlo seed draws other dies in each, and multi-finger devices (nf > 1) simulate only in
this mode. Tests hold the settings to the kit's file, find no ngspice started another way, and
run vpair's Gm deck at ss -40 C 1.933 V again with a copy of the kit's own spinit beside it
(every figure to the last digit) and with none (GCM 0.1 % or more apart).

### The supply-tuned reading

An inverter cell has no tail current: at a fixed 1.8 V inv6's GMD spans about 50 to 275 uS from
ss -40 C to ff 125 C. It is used, like Nauta's filters, with a tuning loop that sets its supply
so that GMD stays at its design value. `--tune` does what that loop does: at every corner and
temperature an Illinois search inside the corner's ngspice process sets VDD, within the spec's
`[tuning]` range 1.60 to 1.95 V, so that GMD equals the target, the cell's own GMD at the nominal
point (tt, 27 C, 1.8 V, measured first in the nominal corner's process). A tuned point reports
`vdd_V` as tuned, `tuned: true`, the search's outcome (`ok`, or `above`/`below` when the target
lies outside the range and the search stopped at its end) and its number of solves. The binding
rows hold at the nominal point and at every tuned point, plus one gate of the tuning itself,
`tune_err_pct`: GMD within 0.5 % of its target at every tuned point, i.e. the range covers every
point. The fixed-VDD points away from nominal are printed beside them as information.
`make pvt` runs the 15 corner/temperature points, tuned and at 1.8 V; sign-off holds the
nominal point and the tuned ss -40 C and ff 125 C points on the schematic, and the nominal point
on the extracted netlist.

### THD, noise, PSRR, output swing and GMD across VDD

At every binding point (the nominal point and every tuned point) the corner's deck goes on, on the
same solved common-mode point, with the benches of `rainv/benches/extras.py`; their conditions are
the spec's `[benches]` table:

- THD (`thd_pct`, binding): a transient at 1 MHz with 20 kOhm from each output to its hold source
  at vcm (the holds sit behind a 1 mOhm resistor that becomes the load), the input amplitude set
  from the small-signal gain so that the differential output is 0.8 Vpp; the fundamental must land
  within 2 % or the amplitude is corrected once. Three periods settle, eight are kept on a uniform
  grid of 256 points a period (ngspice's `linearize`), harmonics 2 to 9 from a numpy FFT without
  window. ngspice's own `fourier` of the same waveform is reported beside it (`thd_fourier_pct`).
- Noise (`noise_nV`, stretch): `.noise` of the outp hold current in current mode, divided by GMD
  at each frequency; the density at 1 MHz and the noise integrated over 1 kHz to 100 MHz.
- PSRR (`psrr_dB`, stretch): the differential gain over the gain from VDD to Vout+ at 1 kHz with
  0.5 pF from each output to ground, from the same instance's transconductances, output admittance
  and VDD drive (outputs open but for the load: v = -(Y + jwC)^-1 g).
- Output swing (reported, not a row): the outp hold voltages between which GMD, from DC sweeps of
  the hold at Vin+ - Vin- = +-1 mV, stays within 10 % of its value at vcm, and the output current
  at those ends.
- GMD across VDD (`gmd_tune_ratio`, stretch): at the nominal corner and temperature over the
  specified sweep 1.6:2.0:0.1 V, the ratio top over bottom; the curve as CSV and PNG.
- THD at the filter's input (`thd_in_pct`, stretch): the outputs held, a 0.4 Vpp differential
  input sine about the level, THD of the differential hold current (below); its fundamental is
  held against 2 GMD vin, its THD against ngspice's `fourier` and a run at half the drive.

Each point's noise spectrum, THD harmonics and GMD-versus-hold-voltage curve are drawn into a PNG
beside the results (`bench-sch.<corner>_<T>C_<reading>.png`, `bench-sch.gmd_vs_knob.png` and
`.csv`; sign-off writes `signoff.sch.*` and `signoff.pex.*`). Tests hold each figure against an
independent simulation or hand formula: THD against `fourier` and against a run at half the
amplitude; noise against one inverter's noise simulated alone, summed over the inverters that
feed outp (I2 and I4 whole, a quarter of each of I1, I3, I5 and I7 through node A) over GMD, and
its thermal floor against 4kT gamma gm; PSRR against DC finite differences of the open outputs;
the swing ends against GMD by AC at those hold voltages; the tune ratio against two single-VDD
bench runs.

### As the cell runs in a filter

In a gm-C filter a cell's outputs drive capacitors and the next cell's inputs, not a hold. At
every binding point, after its Gm bench, each corner runs one more ngspice process
(`rainv/benches/filter.py`): instance X1's outputs open, each loaded by an input of a copy X2 of
the cell (X2's outputs held at the level), X1's inputs at the cell's own level, the one its Gm
bench read it at (below). A cell in a filter sits there: the next cell's inputs are its outputs
and a capacitor takes no DC current. At the point's own VDD the Gm bench hands its level over;
at the other supplies of the open-output sweep and at the tuning range's ends the filter deck
solves it again by the same search (`rainv/benches/templates/level.j2`, X1's outputs held behind
1 mOhm for it and open after). A supply where no input voltage between 0 and VDD zeroes the
holds' common-mode current is read at the search's least current, and each figure read there is
marked not read at its condition, with a note naming the supply: the row fails there. Before,
a pair cell's filter benches held its inputs at its feedback's reference `ref` (`CM_REF`): at the
hot corners tens of mV from its own level (vpair, before its feedback's redesign, 49 to 104 mV
below it at 125 C), a second level
at one point; the distance is printed beside the figures as `cm_ref_off_mV`. Four binding rows
and their figures (conditions in the spec's `[benches]`):

- `cm_open_mV` (at most 50 mV): the open outputs' common mode off the level, at the point's VDD
  and at each of the 8 supplies 1.60 to 1.95 V (a tuning loop sweeps the supply while it
  settles); the worst, its supply beside it. Without mismatch the outputs opened at the level
  sit at it (the holds carried no common-mode current there), within microvolts: the row reads
  a supply where the cell has no level at all, and over mismatch a die's outputs against the
  level of the design without mismatch, where the previous cell of a filter holds its inputs.
- `startup_us` (at most 20 us) and `startup_ends_us` (at most 200 us, at 1.60 and 1.95 V):
  supplies, bias and levels ramped from 0 in 1 us, every node from 0 V (`uic`), until every node
  of the cell stays within 1 mV of its operating point (the `op` of the same circuit at the final
  values). A start that has not settled by the window's end reads the window's end (the row
  fails): a latch or an oscillation. Every start-up is simulated over 10 us first; only a cell
  not settled by its middle runs the row's window (40 us), and at the range's ends the 250 us
  window behind it (the figure is the same: the transient to 10 us does not depend on the
  window's end; a circuit at rest within 1 mV of a stable operating point for half a window
  stays there, and the loop's stability is read by `cm_pm_deg`).
- `cm_pm_deg` (at least 45 degrees): the phase margin of the common-mode feedback loop with
  `cm_loop_load_F` from each output to ground (0.5 pF: the least load a filter gives an output,
  the next cell's input and the wiring; a field of its own, no longer the PSRR bench's load),
  the loop broken at its own node without moving its
  operating point by Middlebrook's double injection (a copy of the cell in the run folder with the
  loads' gates moved to a net of their own, a 0 V source and a current source there; T = (Tv Ti -
  1) / (Tv + Ti + 2)), checked by the ringing of a 2 uA common-mode step into both outputs (the
  logarithmic decrement gives the closed loop's damping and the second-order margin; a loop
  damped past ringing reads "no ringing"). A cell without such a loop
  (inv6: its outputs drive no node of the cell; nauta: diode-connected inverters hold each
  output) says so: the row is "n/a" in every table, neither met nor failed. The margin is also
  printed, as information, with the gyrator's integrating capacitor on each output
  (`cm_loop_int_F`, 10 pF a side: `cm_pm_int_deg`).

Beside them the stretch row `thd_in_pct` (at most 1 %): THD of the held outputs' differential
current for a 0.4 Vpp differential input sine at 1 MHz about the level, the cell as a biquad's
input stage (the THD row asks only about 70 mV at the input of a 293 uS cell). Tests hold each
figure against decks of their own and hand formulas (`tests/test_filter.py`): the level at every
supply of vpair's sweep at ff 125 C against a sweep of its own holds' current, and its open
outputs there, and an inverter cell's trip point solved by feedback; start-up against a run at half the step and an RC cell's ln(dV/tol) RC; planted cells
that latch and that oscillate read the window's end; the double injection against a loop of known
margin (within 1 degree), where a voltage injection alone misses by over 20 degrees; the margin
at the integrating capacitor against a run with that capacitor as the loop's load, and the
loop's own load apart from the PSRR bench's. Each point's
curves are drawn beside its results (`bench-sch.<corner>_<T>C_<reading>.filter.png`: the open
outputs across the supply, the start-up's worst node, the loop's gain and phase), and its JSON
carries the open outputs across the supply (`cm_open_curve`: VDD, level, common mode). The Monte
Carlo reads the four rows on every die, its inputs at the level of the design without mismatch.

### Monte Carlo

`rainv mc CELL` runs the kit's local-mismatch section (`tt_mm`, ...) on the schematic: run k of
seed S draws after `setseed` of a number made of (S, k) alone and a `reset`, so a seed gives the
same runs bit for bit on one worker or eight (a test checks both), and the same dies at every
corner, temperature and VDD; the model library loads once a worker (the report counts the ngspice
processes started and the libraries their decks load). Each run is the Gm bench on its own cell
and its own common-mode point (for inv6 the input level at which node A sits at the same level:
the hold currents' own zero is ill-conditioned, their common-mode slope being only 2 gd), then
the THD bench into 20 kOhm at 0.8 Vpp, then the cell as it runs in a filter (one more ngspice
process a worker, the same seeds; the inputs at the level of the design without mismatch, the
Gm bench's level solved once a point on the cell without mismatch, where the previous cell of a
filter holds them, so that a die's own offset shows: at its own level a die's open outputs would
sit where its held ones do). Per run: GMD, GCM, CMRR, IDD, A0 (Eq. 6), f1deg, the headroom and its
device, THD (every binding row the bench reads at a point), the DC current into each output
hold, the input-referred offset, the output common-mode shift with the outputs open and with
20 kOhm to vcm each, the thresholds of I2's devices, and the open outputs' common mode off the
level, the start-up times and the common-mode loop's margin (where the cell has a loop). Runs
done are said every 5 % of a point's runs, for their Gm benches and then for their filter
benches. A test
reads three of CI's runs again, one at a time, in an independent
deck on the same die (the same seed and instance: I2's thresholds agree to 1 uV): A0 from two DC
transfer slopes within 0.1 dB, f1deg from a finer AC sweep within 2 %.

Each binding row the spec's `[montecarlo] rows` names is held over mismatch as row `<key>@mc`,
with the row's own limit: its 3-sigma side in the row's bad direction (mean - 3 sigma for a min
row, mean + 3 sigma for a max row); for CMRR, whose dB value is far from normal (a run whose GCM
nears zero reads 50 dB), the mean GMD over |GCM| at its mean + 3 sigma. The worst run is printed
beside each, and a row whose distribution (for CMRR |GCM|'s) the Shapiro-Wilk test finds far from
normal (p < 0.01) says so and takes its worst run where that is worse. The two matching rows of
the spec, GMD spread and the loaded output common mode at 3 sigma, are read at the
`[montecarlo]` condition. Points: `rainv mc` one point (the spec's condition, or `--corner`,
`--temp`, `--vdd`; `--tune` takes the VDD the tuning loop of the cell without mismatch sets there,
as a loop holds the mean cell); sign-off and `rainv mc --signoff` the spec's `runs` (40) at tt
27 C and at each tuned sign-off point; `rainv mc --full` (`make mc-full`) `runs_full` (500) at tt
27 C and `runs_full_tuned` (200) at ss -40 C and ff 125 C. Summary with mean, sigma, min, max and
mean -+ 3 sigma; histograms (PNG), JSON per run and CSV.

Today (seed 7; the reading as held, with the worst run where it matters; the 40 runs of each
point as `rainv compare` and sign-off read them, the long runs of `rainv mc inv6 --full`, both
on the code of commit acae2dd, in the kit's simulator mode):

| row | limit | tt 27 C, 40 / 500 runs | ss -40 C 1.95 V, 40 / 200 | ff 125 C 1.60 V, 40 / 200 |
|---|---|---|---|---|
| GMD (uS) | >= 100 | 114.4 / 114.9 (worst run 113.5) | 107.8 / 109.5 (113.4) | 117.1 / 118.3 (120.9) |
| IDD (uA) | <= 400 | 83.9 / 83.9 | 67.4 / 67.5 | 104.5 / 104.5 |
| CMRR (dB) | >= 25 | 12.5 / 9.5 FAIL (worst run) | 11.2 / 10.4 FAIL (worst run) | 13.5 / 13.1 FAIL |
| A0 (dB) | >= 25 | 26.6 / 26.6 | 27.6 / 27.6 | 25.02 / 25.01 (25.04) |
| THD (%) | <= 1 | 0.29 / 0.45 (worst run) | 0.63 / 0.63 | 0.19 / 0.25 (worst run) |
| f1deg (MHz) | >= 100 | 85.0 / 81.7 FAIL (94.7) | 70.7 / 67.9 FAIL (85.5) | 95.0 / 92.0 FAIL (100.9) |
| headroom (mV) | >= 50 | 597.9 / 598.0 | 668.8 / 668.9 | 510.7 / 510.9 |
| GMD spread (%) | <= 4 | 3.32 / 3.21 | | |
| output CM offset (mV) | <= 80 | 78.3 / 71.8 | | |
| open outputs off their level (mV) | <= 50 | 559 FAIL / 593 FAIL (worst run) | 639 FAIL / 628 FAIL (worst run) | 435 FAIL / 435 FAIL (worst run) |
| start-up (us) | <= 20 | 1.02 / 1.02 | 1.03 / 1.03 | 1.01 / 1.01 |
| start-up at 1.60 and 1.95 V (us) | <= 200 | 1.12 / 1.12 | 2.42 / 2.32 | 1.01 / 1.01 |
| common-mode loop margin | >= 45 deg | n/a | n/a | n/a |

In ngspice's own mode, before every deck ran in the kit's, the same seed drew other dies (this
table before, seed 7): CMRR 11.3 / 11.2, 9.8 / 9.8 and 12.4 / 12.5 dB, A0 24.99 / 24.99 dB at
ff 125 C (the row's only miss there, by 0.01 dB; now 25.02 / 25.01 dB), f1deg 80.4 / 78.6, 65.8 /
63.8 and 91.3 / 90.0 MHz, the output common-mode offset 71.1 / 71.2 mV, the open outputs 660, 754
and 495 mV: the readings move by up to 1.7 dB (CMRR, read at its worst run) and 5 MHz (f1deg)
from one set of dies to another; the misses stand.

The hand figures beside them (`rainv/cells/inv6.py`, `pelgrom` and `mismatch_bounds`, checked
by the tests): sigma(Vth) of I2's devices against the kit's Pelgrom figure; CMRR at 3 sigma
10.2 dB (GCM = 2 gd plus the gm errors of I2, I4 and node A's four inverters, sigma sqrt(3) gm e:
matching, not gd, sets an inverter cell's CMRR); f1deg's spread 11.1 % by hand against 10.9 %
simulated (500 runs). f1deg spreads because node A is quiet under a differential drive only while I1 and I5
match: their gm difference leaks into A and reaches OUT+ through I4 behind node A's pole
(1.14 GHz), a phase of its own beside the 1 degree of I2's gate-drain zero. Scaling W and L of
every device by s raises the linear CMRR at 3 sigma as s^0.94 but lowers f1deg as s^-1.97 (I2's
Cgd grows with W L): 25 dB at 3 sigma takes 37 times today's gate area and leaves 3.5 MHz. Those
rows stand in `spec/unmet.toml` with their analyses and attempts.

## Specification and the unmet list

`spec/gm100u.toml` holds thirteen binding rows (the six written, two Monte Carlo rows of
matching, `gmd_sigma_pct` and `vocm_3s_mV`, schematic only, the devices' headroom `headroom_mV`,
and four of the cell as it runs in a filter: `cm_open_mV`, `startup_us`, `startup_ends_us`,
`cm_pm_deg`) and four stretch rows, each
with unit, sense (min/max), conditions and the figure as written or why it was set; the gate of
the level (`ihold_cm_pct`, [conditions] `vcm_hold_max_pct`); the `[tuning]` table, which adds one
binding gate of its own (`tune_err_pct`); the `[montecarlo]` table, whose `rows` adds a binding
gate `<key>@mc` for each of the eleven point rows over mismatch (same limit, schematic); and the
`[benches]` and `[pex]` tables. A limit never changes: the written figures stand, and a
test holds every written row's limit and its Monte Carlo gate at the written figure. Every corner,
temperature, VDD and view the spec names is checked when it loads, and the spec and the unmet list
are validated whole before anything runs (`rainv/spec.py`): each table's fields with their types,
an unknown key or table refused by name (a misspelt `vdd` in `[conditions]` too), a row or an
unmet entry given twice refused, frequencies positive and ordered (`ac_start_Hz <= dc_freq_Hz <
freq_Hz <= ac_stop_Hz`, the noise band inside the AC sweep), counts whole numbers within caps (40
points a decade today, at most 1000; 256 points a THD period, at most 4096; Monte Carlo runs at
most 5000), amplitudes (`thd_vpp`, the swing steps) above 0 and below `vdd_V`, percentages below
100, the VDD sweep inside the range the benches accept.

`spec/unmet.toml` is the one list of what is not yet met, in two parts. `[[unmet]]`: every binding
row that fails (or is not measured), with its reason, its best figure so far (`worst`: where and
how it was measured) and the attempts made, in order; an entry without `view` holds for sch and
pex alike, and each names the cell whose reading misses it (`cell`: inv6, the cell signed off
today, vpair, the winner of `rainv compare`, or diffpair, its bias-tuned form; an entry without
it holds for every cell; a test benches vpair and diffpair at CI's three points, another holds
their entries to the rows they miss in the full form of `rainv compare` (`reports/compare.csv`:
all 15 points, 40 runs at each Monte Carlo point), and a third to the short form's readings at
the nominal and sign-off points). A row a cell's circuit has no use for is not listed for it.
`[[unbuilt]]`: every cell, block, verb, view, primitive, row, fault, layout and sign-off the
project names that rainv does not build yet, with the name it will have and what closes it.
`rainv unmet` and CI print both. A listed row that passes, or a listed thing that exists (a
registered cell, a verb, a view writer of `rainv views`, a layout primitive of
`rainv/layout/devices.py`, a spec row, a planted fault, a cell's layout (`HAS_LAYOUT`) or its
sign-off (`SIGNED_OFF`): `rainv/unbuilt.py`), fails CI until it is removed; a test carries the
specified names and holds each built or listed, never both. **No release while the list holds an
entry.** A row may stand at a release only when a written analysis and three recorded attempts
show it out of reach; from the first release on, a miss fails CI.

Today it holds five rows: four of inv6 (the tuning range at ss -40 C; CMRR, f1deg and its open
outputs over mismatch) and one of vpair (its open outputs over mismatch at ss -40 C, read at
1.60 V where the cell is starved), each with the attempts made; and fifteen things not built
(the gyrator, the biquad, both sample-and-hold cells, `rainv views` and its four views, the
cap_mim_m3_1 and res_high_po layout primitives, the sample-and-hold's tracking-error and
pedestal rows, vpair's layout and its sign-off). vpair's and diffpair's entries for CMRR at the
hot corners, their devices' headroom and their loop's margin left the list with the redesign:
both now meet those rows at every point and over mismatch (the table above).

## Planted faults

Each is applied to a copy in a run folder, never to committed sources, and names the step that
must catch it (each step's report names the place):
`rainv bench inv6 --fault pmos_half` (the CMRR row and the gate of the level fail),
`rainv signoff inv6 --fault short_outp_vdd` (LVS: pins),
`--fault nwell_spacing` (Magic's DRC fails on diff/tap.9; the KLayout deck lacks that rule),
`--fault open_outm` (the outm track cut between its pin and its drivers: LVS, the outm pin),
`--fault wide_nfet` (I2's nfet drawn 0.05 um wider: DRC clean, LVS names MN2 and both widths),
`--fault no_guard_ring` (the p+ guard ring round the nfets left out: rainv's guard rule check).
The tests of the faults take the clean sign-off's schematic bench and Monte Carlo, which no layout
changes (`flow.signoff(reuse=...)`), and run every layout step again.

## Layout rules of rainv's own, RC corners, the picture

`rainv/signoff/lrc.py` checks the guard ring of every device group: present, one closed piece,
spanning every device of the group, and tied through licon, li1, mcon and met1 to the supply's
pin; sign-off gates on its count (limit 0). The layout (`rainv/layout/inv6.py`) puts each device
row in a closed ring of its own well type (p+ round the nfets on vss, n+ round the pfets on
vdd); the inverters' gates are split between the rows and joined through their met3 straps, so
no poly crosses a ring. The columns form a one-dimensional common centroid,
`PLACEMENT = (1, 3, 4, 2, 6, 8, 7, 5)`: I2/I6 (the output drivers) innermost, then I4/I8, I3/I7
and I1/I5 mirrored about the centre, with a tied-off dummy column at each end (carried in the
schematic too, for LVS; a dummy is drawn like the active columns, so that they see the same
neighbours). The device primitives (`rainv/layout/devices.py`): a multi-finger MOS with shared
contact columns, a closed guard ring (`ring`, `guard_ring`; inv6's two rings are drawn by it,
strapped in met1 on their rail sides only, since the drain lines cross their channel sides; a
ring closer than difftap.3 and both implants to the diffusion it guards is refused) and a
tied-off dummy; they pass both DRC decks across sizes in a test. inv6's columns are one-finger
devices (its sizing has nf = 1; the generator refuses another nf).

Sign-off extracts the nominal RC for the nominal point and, for each tuned sign-off point, the RC
corner the spec pairs with its device corner (`[pex] rc_corners`: tt nominal, ss high R high C,
ff low R low C, sf and fs nominal), and benches it tuned to the nominal extraction's GMD. A
picture of the layout (`signoff.layout.png`) is written beside the report.

## Packages

numpy, scipy, spicelib, jinja2, klayout, matplotlib (the PNG plots), pytest and pytest-xdist (the
tests side by side), all installed from PyPI into `.venv`.
