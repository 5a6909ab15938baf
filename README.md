# rainv

A command-line tool for analog designers on the open SKY130 process (sky130A). It sizes
supply-tuned transconductors (Gm cells) against one written specification
(`spec/gm100u.toml`), benches them over corners, temperature and supply, carries a cell through
layout and sign-off (KLayout and Magic DRC, Magic/Netgen LVS, parasitic extraction) and benches
the extracted netlist against the same specification.

## On a fresh machine

The machine needs ngspice, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`), and Python 3.11 or newer. Two commands:

```sh
make signoff   # sets up .venv and runs the main job: sign-off of inv6 on spec/gm100u.toml, printing the spec table
make test      # sets up .venv and runs the tests
```

CI (`.ci/run`) checks the tools and the kit, runs `make test` with every kit test required
(`RAINV_REQUIRE_KIT=1`) and prints `spec/unmet.toml`, the figures not yet met.

## Commands

```sh
rainv netlist inv6 -o inv6.spice                    # the cell's SPICE subckt
rainv bench inv6 --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 1.6:2.0:0.1 --json r.json
rainv bench inv6 --view pex                          # bench the extracted netlist of the last sign-off
rainv layout inv6 [-o FILE]                          # GDS, default build/inv6/inv6.gds (make gds)
rainv signoff inv6 [--json FILE]                     # layout, DRC, LVS, extraction, post-layout bench
rainv unmet                                          # figures not yet met
```

`make` alone lists the make targets; each is a thin call of the CLI. Every step works in its own
run folder under `build/<cell>/`; results are written as JSON beside a Markdown table.
Bad input (a malformed spec, an unknown topology, corner, fault or option, a missing tool or
kit, a failed simulation) ends in one line on stderr and a non-zero exit, with no result written.

## The cell `inv6`

The inverter-only fully differential OTA of Barthelemy et al. 2008
(`../shared/references/000_a5246f904483c4ed.txt`, Sect. 3.2, Fig. 5, Eq. 3): GMD = gm/2,
GCM = 2gd, one shared node A. The command-line name is `inv6`, as users type it, but the cell has
**eight** identical inverters, I1 to I8. Eq. 3 needs node A to sit at -(Vin+ + Vin-)/2 with
RA = 1/(2gm): two diode-connected inverters load A (I3, I7, sharing the node) and two drive it
(I1 from Vin+, I5 from Vin-); each output sums two inverters (outp: I2 from Vin-, I4 from A;
outm: I6 from Vin+, I8 from A). The paper's power figure agrees: 8 x 40 uA x 2.5 V = 800 uW.
The hand sizing (Wn/Ln = 3.4/0.40, Wp/Lp = 4.5/0.35, one finger each) and why are written in
`rainv/cells/inv6.py`.

Ports, in order: `inp inm outp outm vdd vss`.

The layout (`rainv/layout/inv6.py`, drawn with klayout.db from rainv's own shapes, rule values
with their rule ids in `rainv/pdk/rules.py`) is a row of eight columns, nfets over a p-tap/vss
rail, pfets under an n-tap/vdd rail, five met2 signal tracks between them. Every gate is
contacted at both ends (a met3 strap a column brings the far end back to its track), every
source/drain column has a met1 strap, and each input track runs beside the output its own
inverters do not drive, which offsets part of the gate-drain capacitance that sets GMD's phase.

## The bench

Current mode at the spec's conditions: both outputs held by 0 V sources at the cell's own
common-mode voltage vcm. The brief says VDD/2; on SKY130 the trip point of an
nfet_01v8/pfet_01v8 inverter is far below it (about 0.72 V at 1.8 V), so vcm is the voltage at
which inputs = outputs = v draw no DC current into the holds (found by a replica with every port
tied). Reports print VDD/2 beside vcm; the reason is written in the spec. Figures: `vcm_V`,
`idd_uA`, `gmd_uS`, `gcm_uS`, `cmrr_dB` (at 100 kHz), `a0_dB` (open loop, outputs unloaded),
`f1deg_MHz` (1-degree phase deviation of GMD) and `gmd_op_uS` ((gmN + gmP)/2 of the inverter
driving outp, from the operating point). One ngspice process a corner loads the model library
once and runs every temperature and VDD; spicelib reads the raw files.

## Specification and the unmet list

`spec/gm100u.toml` holds the brief's six binding rows and three stretch rows, each with unit,
sense (min/max), conditions and the brief's figure. `spec/unmet.toml` lists what is not yet met or
not yet measured; a listed row that passes fails CI until it is removed.

## Planted faults

Each is applied to a copy in a run folder, never to committed sources:
`rainv bench inv6 --fault pmos_half` (the CMRR row fails),
`rainv signoff inv6 --fault short_outp_vdd` (LVS fails),
`rainv signoff inv6 --fault nwell_spacing` (Magic's DRC fails on diff/tap.9; the KLayout deck
lacks that rule).

## Packages

numpy, scipy, spicelib, jinja2, klayout and pytest, all installed from PyPI into `.venv`.
