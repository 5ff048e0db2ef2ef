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
(sizing/tests) and of the own checks (checks/tests), the structure,
capacitance and antenna checks below, and then
`signoff run signoff/pitchbank.toml`.

The other targets are listed below.

| Target | Does |
|---|---|
| `make signoff` | the sign-off alone |
| `make lef` | renews the committed LEF views in lef/ after a drawing change |
| `make check-structure` | looks for the guard ring around every MOS of both sensors and for the full dummy rings of the charge divider and of the bank's cap grid, around exactly 49 and 192 active units |
| `make check-capacitance` | holds the bank grid's extracted capacitors to their hand value within 2 % |
| `make check-antenna` | runs the kit's KLayout antenna deck on every cell in build/prim, which must hold both sensors, the bank grid, the switch block and the tile, and fails on any violation ("pitchbank antenna check") |
| `make gds-figures` | GDS size and write time of the bank grid, flat and with its units placed by reference, and the kit's cmim PCell on the same grid |
| `make sizing` | reruns the sizing study, about 10 minutes on 6 workers |
| `make trip-sweep` | tables the slow-ramp trip of both sensors against their bench trips from the last sign-off run |
| `make probes` | the device probes quoted in the design review findings, section 5, the empty-bank clamp's DC figures of "pitchbank sensor and switch sizing", section 5.7, and the set edge of sensor_fall of "pitchbank threshold sensors", section 2 |

The Python of the sizing and the checks runs in build/venv, which
`make test` makes from sizing/requirements.txt (numpy, pytest and the
klayout module).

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
| `pitchbank block sensor --edge falling --trip V --sizing PATH` | DsChSL DsChSLSet DsChSen DsChFin VDD VSS | sizing/sensor_falling.toml for --sizing |
| `pitchbank block sensor --edge rising --reset yes --trip V --sizing PATH` | ChSL ChSLRes ChSen ChFin ChSenEn VDD VSS | yes for --reset, sizing/sensor_rising.toml for --sizing |
| `pitchbank block switches --sizing PATH` | VSRC VOUT VBANK VDD VSS ChSwOn DsChSwOn SW1 SW2 DsChSen ChSenEn CapB1 CapB2 ChSL DsChSL | sizing/switches.toml for --sizing |
| `pitchbank block bank --subcaps 3 --unit-pf 20 --sizing DIR` | VSRC VOUT VBANK VDD VSS ChSwOn DsChSwOn SW1 SW2 ChSen DsChSen ChSLRes DsChSLSet ChFin DsChFin | sizing for --sizing; 3 and 20 are the only values drawn |
| `pitchbank prim capgrid --unit cap_cmim --rows R --cols C --dummies D --unit-um S --caps NAMES` | the capacitors of --caps, then VSS | CapA,CapB1,CapB2 for --caps, none for the others |

Each command writes NAME.spice, NAME.gds and NAME.lef into build/prim (or
`--out DIR`), where NAME encodes the sizes, for example
tgate_w2p0_l0p13_f4. The sensors are named sensor_fall and sensor_rise. A cap grid is named
capgrid_rR_cC_dD_sS, followed by its capacitor names when they are not the
default ones, for example capgrid_r3_c3_d1_s1p145_Cap. A size that breaks a
rule is refused with the rule's name and nothing is written:

    $ pitchbank prim tgate --w 0.1 --l 0.13 --fingers 4
    pitchbank: rule Act.a: tgate w per finger is 0.025 um, below 0.15 um

The divider is the ratioed pair of the threshold core. pRef is a stack of
single-finger PMOS from VDD to X, nRef one NMOS from X to VSS, and every
gate is on IN. A guard ring is a closed ring of contacted taps around a
clear area of width by height, in which no layer of the ring lies. A
substrate ring is P+ Activ in pSD on VSS, and a well ring is N+ Activ in
NWell on VDD.

The inverter, the transmission gate and the divider are each one gate part
on a row, drawn by the same code as the gates of the sensors. The NMOS and
the PMOS half of a part are each one chain of fingers in one Activ, between
a substrate tie on VSS below and a well tie on VDD above, and the devices of
a series stack share their half's chain. The gates of a half meet a poly bar
in the gap between the halves. A transmission gate, whose halves are on EN
and ENB, has a bar for each half, so both halves stand over each other.
Signal ports are pinned on Metal3 tracks, and VDD and VSS on the Metal1 of
the ties.

The generator's own ranges are given in the table below. They are not kit
rules. A cell at each end of the first three ranges is signed off, and so is
the divider with a 40 um nRef. The cap grid is signed off with the smallest
unit in the smallest grid that holds an active unit, and as the bank's grid.

| Size | Smallest | Largest |
|---|---|---|
| Channel length | Gat.a (0.13 um) | 10 um |
| Width of one finger | Cnt.a + 2 Cnt.c (0.30 um), and Act.a | 10 um |
| Fingers | 1 | 16 |
| Channel length of the divider's nRef | Gat.a (0.13 um) | 40 um |
| Devices in a series stack | 1 | 8 |
| Side of a guard ring's clear area | pSD.b (0.31 um) and pSD.l (0.25 um2), or NW.b (0.62 um) for a well ring | 500 um |
| Side of a cap_cmim unit | Mim.a (1.14 um) and Mim.f (1.3 um2), so 1.145 um | Mim.g (5625 um2), so 75 um |
| Rows or columns of a cap grid | 2 D + 1, which holds D dummy rings on each side and one active unit | 32 |
| Dummy rings of a cap grid | 0 | 4 |
| Capacitors of a cap grid | 1 | 8 |
| Units of the charge sensor's divider | 1 for each capacitor | 900, in a rectangle of at most 30 rows and 30 columns |

nRef has its own range because the nref_long fault lengthens it past
10 um, and that cell must still be drawn. A divider whose units fill no
rectangle of at most 30 columns, such as a prime count above 30, is
refused.

Each sensor is drawn from the sizing file of its edge, which `make sizing`
writes, or from the file given by --sizing, so that the sizing study can
draw a candidate from a file of its own. A trip other than the file's
trip_v is refused, as is a file that is missing, garbled or written for the
other edge, and so is `--reset no`, because every rising design of the study
resets ChSL. Each of these errors names `make sizing`. The devices are
exactly those of the sizing study's netlist, and a `series` entry becomes
that many devices in series. The gates stand side by side on one row between
shared tie rails, their inner nets run on Metal2 and Metal3, and the row is
placed inside a substrate guard ring on VSS.

A cap grid is R rows by C columns of square cap_cmim units of side S. Each
unit is a MIM square on one Metal5 sheet on VSS, which is the bottom plate
of every unit, with an array of Vmim cuts up to its TopMetal1 top plate.
The cuts are TV1.a square, inside the MIM by Mim.d and inside the plate by
TV1.d, and 0.84 um apart as in the kit's cmim PCell. Units stand Mim.b
apart, and the plates are inset so that plates of different nets are TM1.b
apart. Units under 3.4 um stand on a pitch of TM2.a + TM2.b (4 um), so
that TopMetal2 strips in neighbouring columns keep TM2.b, and units under
2.94 um get a plate of TV2.a + 2 TV2.c (1.9 um), which holds a TopVia2.

The outer D rings are dummies, with both plates on VSS. Their plates are
one TopMetal1 band over every ring, which runs 1.65 um past the outer MIM
edge onto a row of TopVia1 down to the sheet. The TopMetal1 of an active
unit carries no TopVia1, and this is how the structure check tells the two
apart.

The active units are shared equally among the capacitors of --caps, and a
count that does not divide is refused. They are taken up the first active
column, down the next and so on, so a share that is a multiple of the
active rows is a group of whole columns, and any other share is a
column-major run of abutting units. Each capacitor joins its plates across
the gaps on TopMetal1, and leaves the grid on a TopMetal2 strip from its top
unit in a column of its own to a pin on the top edge. A capacitor that has
no column of its own left is refused. VSS is pinned on the margin of the
sheet along the bottom edge.

The SPICE view holds one `XCn PLUS MINUS cap_cmim w=S l=S` for every unit,
numbered up each column from the lower left, with the top plate first.
Dummies are written with both plates on VSS, and signoff's LVS drops them
from both sides as shorted dummies.

The signed-off grids are listed below, with each capacitor at cap_typ
(1.5 fF/um2 of area and 0.04 fF/um of perimeter, read from the kit's
models).

| Cell | Outline (um) | Area (um2) | Capacitors |
|---|---|---|---|
| capgrid_r18_c14_d1_s14p38 | 212.42 x 272.34 | 57,850 | CapA, CapB1 and CapB2, 64 units and 19.999 pF each |
| capgrid_r3_c3_d1_s1p145_Cap | 12.445 x 12.445 | 154.9 | Cap, 1 unit and 2.150 fF |

The bank's grid has 16 by 12 active units of 14.38 um, the side on the grid
that brings each capacitor closest to 20 pF, and 39,703 um2 of active MIM.

The charge sensor sensor_rise divides ChSL onto its inner node, the tap,
with the cap_cmim units of sizing/sensor_rising.toml, 24 units from the
tap to ChSL and 25 from the tap to VSS, all 5 by 5 um and with every top
plate on the tap. Its core reads the tap and drives ChFin through three inverters.
ChSenEn, the enable of the tile's ChSen gate, is NOR(NOT ChSen, ChSLRes),
and its complement resets ChSL and clamps the tap through two NMOS in
series. The units are one grid, drawn by the cap grid's code inside one
ring of dummy units, and the gate row stands above it with its left edge on
the grid's left edge. Both lie inside one substrate guard ring on VSS, in an
outline of 61.16 by 66.535 um (4,069 um2).

The units are placed in common centroid. They fill R rows by C columns, R
being the largest divisor of the unit count that is not above its square
root. Whole columns go to one capacitor or the other, and the one column
that must hold both stands in the middle, with its ChSL units in the middle
of it and its VSS units at both ends. Of the whole columns, those are taken
that bring the centroids closest to the grid centre, and of these the ones
that alternate most often. The committed file gives the 7 by 7 arrangement
below, with columns counted from the left and rows from the bottom, in
which both centroids fall on the grid centre.

| Column | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Bottom plates | ChSL | VSS | VSS | VSS in rows 1, 2, 6 and 7, ChSL in rows 3 to 5 | ChSL | ChSL | VSS |

The bottom plates are split on Metal5. Each active unit has a pad of Mim.c
around its MIM, joined to the pad above where both are on one net, and the
VSS pads of the outer active rows are joined to the sheet of the dummy
ring. Pads of different nets stand Mn.e (0.24 um) apart, which sets the
pitch at 6.44 um, and pads of neighbouring columns are never joined, so no
Metal5 is wide enough for Mn.f. The ChSL pads reach a Metal4 bus through
Via4 cuts in the lower margin of their units in row 3, and the bus rises
under the dummy column on the left to the ChSL track of the row. The dummies are
drawn as in the cap grid but are left out of the SPICE view, so that it
holds exactly the devices of the sizing study's netlist, and LVS drops the
drawn ones as shorted dummies.

The trip moves with every femtofarad on the tap, so its wiring is kept
small. The plates are 1.9 um squares, the least that lands a TopVia2,
because extraction puts the fringe of a plate edge over the Mim.c margin on
the tap. They are joined by TopMetal1 strips of TM1.a up each column and along
the middle row, and the tap leaves the grid on one TopMetal2 strip to a via
stack on its Metal3 track. The reset of ChSL stands at the far end of the
row from the core, so ChSL and the tap share no long parallel run. A VSS
stack joins the row's tie rail to the dummy ring's sheet. The figures below
are from `signoff run signoff/pitchbank.toml --only drc,lvs,lef,pex`, with
each unit at cap_typ (38.3 fF).

| Figure | Value |
|---|---|
| Divider at cap_typ | 0.919 pF from the tap to ChSL, 0.958 pF from the tap to VSS |
| Active MIM | 1,225 um2, 2,025 um2 with the dummy ring |
| Extracted wiring on the tap | 32.0 fF, 8.7 fF of it to ChSL and 21.4 fF to VSS |
| Extracted wiring of the cell | 109.4 fF |

Every cell with transistors ties its own substrate (a pSD tap row under the
NMOS row, on VSS) and its own well (an N+ tap row over the PMOS row, on
VDD). Ports are labelled on Metal1, Metal2 or Metal3 in the top cell, and
those of a cap grid on TopMetal2 and Metal5. Each label is written twice at
the centre of its pin shape, once on the metal's pin purpose (8/2 for
Metal1), which Magic reads, and once on its text purpose (8/25), because
the kit's KLayout LVS and klayout-pex take net names from that purpose
alone. Both purpose numbers are read from the kit's layer file.

## 4 Crates

gds21 0.2.0 and lef21 0.2.0 are the versions that crates.io serves. lef21
0.2.0 writes the MACRO statement with a closing semicolon, which LEF does not
allow and which lef21's own reader refuses, so the LEF writer rewrites that
one line.
