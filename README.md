# pitchbank

pitchbank is a Rust library and command line that draws layout primitives
for the IHP SG13G2 1.2 V CMOS process, and the capacitor-bank power tile that
is built from them. Every primitive is a typed value whose sizes are checked
against the kit's rules before anything is drawn. Each cell declares its
ports, devices and nets first, and the drawing realises that declaration, so
the SPICE view is written from the declaration and sign-off LVS compares the
two.

## 1 Use on a new machine

The two commands below build the default views and run every test with the
whole sign-off.

    make
    make test

`make` writes the SPICE, GDS and LEF views of the signed-off cells into
build/prim. `make test` runs `cargo test`, the pytest suites of the sizing
(sizing/tests) and of the structure check (checks/tests), and then
`signoff run signoff/pitchbank.toml`. `make signoff` runs the sign-off alone,
`make lef` renews the committed LEF views in lef/ after a drawing change,
`make check-structure` looks for the guard ring around every MOS of
sensor_fall, `make sizing` reruns the sizing study (about 10 minutes), and
`make probes` reruns the device probes quoted in the design review
findings, section 4. The Python of the sizing and the checks runs in
build/venv, which `make test` makes from sizing/requirements.txt (numpy,
pytest and the klayout module).

## 2 Tools

The project needs the tools below. .ci/run installs the Debian packages that
it uses and stops with a message when one of the others is missing.

| Tool | Version used | Use |
|---|---|---|
| signoff | 1.6c | the project's sign-off: DRC, LVS, extraction, LEF, benches and faults |
| IHP SG13G2 kit, under $PDK_ROOT/ihp-sg13g2 | 0.3.0 | layers (sg13g2.lyp), rules (sg13g2_tech.json), models |
| Rust and cargo | 1.95 | the generator |
| KLayout | 0.30.8 | the kit's DRC deck, run by signoff |
| Magic and Netgen | 8.3.629, 1.5.321 | extraction and LVS, run by signoff |
| ngspice | 45 | benches and device probes |
| GNU Make | 4.4 | entry points |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failed only on rows of signoff/pending, which lists
every row of the specification that is not met yet and every part of the
first three releases that is not built. CI prints that list on every run.

## 3 Primitives

The primitives and blocks of this release are listed below with their
command lines. Widths are totals over all fingers, as the kit's models take
them, and every size is in micrometres on the kit's 5 nm grid.

| Command | Ports, in order | Default |
|---|---|---|
| `pitchbank prim inverter --wn W --wp W --l L --fingers N` | A Y VDD VSS | 1.0, 2.0, 0.13, 2 |
| `pitchbank prim tgate --w W --l L --fingers N` | A B EN ENB VDD VSS | 2.0, 0.13, 4 |
| `pitchbank prim divider --wp W --lp L --series N --wn W --ln L --fingers N` | IN X VDD VSS | 0.3, 0.4, 2, 1.0, 4.0, 1 |
| `pitchbank prim guardring --width W --height H --tie substrate\|well` | VSS, or VDD for a well ring | 10, 10, substrate |
| `pitchbank block sensor --edge falling --trip V` | DsChSL DsChSLSet DsChSen DsChFin VDD VSS | sizes from sizing/sensor_falling.toml |

Each command writes NAME.spice, NAME.gds and NAME.lef into build/prim (or
`--out DIR`), where NAME encodes the sizes, for example
tgate_w2p0_l0p13_f4. The sensor is named sensor_fall. A size that breaks a
rule is refused with the rule's name and nothing is written:

    $ pitchbank prim tgate --w 0.1 --l 0.13 --fingers 4
    pitchbank: rule Act.a: tgate w per finger is 0.025 um, below 0.15 um

The divider is the ratioed pair of the threshold core. pRef is a stack of
single-finger PMOS from VDD to X, nRef one NMOS from X to VSS, and every
gate is on IN. A guard ring is a closed ring of contacted taps around a
clear area of width by height, in which no layer of the ring lies. A
substrate ring is P+ Activ in pSD on VSS, and a well ring is N+ Activ in
NWell on VDD.

The generator's own ranges are given in the table below. They are not kit
rules. A cell at each end of the first three ranges is signed off, and so is
the divider with a 40 um nRef.

| Size | Smallest | Largest |
|---|---|---|
| Channel length | Gat.a (0.13 um) | 10 um |
| Width of one finger | Cnt.a + 2 Cnt.c (0.30 um), and Act.a | 10 um |
| Fingers | 1 | 16 |
| Channel length of the divider's nRef | Gat.a (0.13 um) | 40 um |
| Devices in a series stack | 1 | 8 |
| Side of a guard ring's clear area | pSD.b (0.31 um) and pSD.l (0.25 um2), or NW.b (0.62 um) for a well ring | 500 um |

nRef has its own range because the nref_long fault lengthens it past
10 um, and that cell must still be drawn.

The sensor is drawn from sizing/sensor_falling.toml, which `make sizing`
writes. A trip other than the file's trip_v is refused, as is a file that is
missing, garbled or written for the other edge. Its devices are exactly
those of the sizing study's netlist, and a `series` entry becomes that many
devices in series. The gates stand side by side on one row between shared
tie rails, their inner nets run on Metal2 and Metal3, and the row is placed
inside a substrate guard ring on VSS.

Every cell with transistors ties its own substrate (a pSD tap row under the
NMOS row, on VSS) and its own well (an N+ tap row over the PMOS row, on
VDD). Ports are labelled on Metal1, Metal2 or Metal3 in the top cell.

## 4 Crates

gds21 0.2.0 and lef21 0.2.0 are the versions that crates.io serves. lef21
0.2.0 writes the MACRO statement with a closing semicolon, which LEF does not
allow and which lef21's own reader refuses, so the LEF writer rewrites that
one line.
