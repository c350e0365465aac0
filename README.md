# Lory-split

Lory-split is a fully differential two-stage OTA for IHP SG13G2 (sg13_lv devices, 1.2 V).
It drives the 10 MS/s monitor ADC of an optical-link transceiver in gain 2, with 1 pF on
each output. Each stage has its own common-mode loop, and each loop senses with a split
input pair instead of a resistor divider: two half-width devices take the two outputs and a
full-width device takes the reference. No divider loads the outputs, so no gain or swing is
lost to it. A 5-bit current DAC trims the input offset over about +/-19 mV.

## Block diagram

```
 inp,inn ──►┌────────┐ out1p,out1n ┌────────┐ outp,outn ──► 1 pF + gain-2 network
            │ stage1 ├────────────►│ stage2 ├──────┬──────────────
            └─▲────▲─┘             └──▲──▲──┘      │
 trim4..0 ─►┌─┴─────┐│ vload1   Cc,Rz │  │ vcmfb2  │ split-pair gates
            │trimdac││          Miller │ ┌┴───────┐ │
            └───────┘└┬───────┐        │ │ cmfb2  │◄┘◄── vref
                      │ cmfb1 │◄─ out1p,out1n     └──▲─────┘
                      └──▲────┘                      │ vbn
 ibias ──►┌──────────────┴─────────────────────────────┴───┐
          │ bias: cascoded NMOS mirror, LV-cascode PMOS bias,  │
          │ tail reference (vbt, vbtc), stage-2 replica (vrep),│
          │ DAC reference (vbdac)                              │
          └────────────────────────────────────────────────────┘
```

The first stage is a folded cascode. The NMOS input pair, on a cascoded tail, drains into
the fold nodes near vdd, where PMOS loads feed it and PMOS folding cascodes carry the signal
current up into out1, which cascoded NMOS sinks hold from below. Each PMOS load has a fixed
part from the bias and a part controlled by ``cmfb1``, which holds out1 at vrep, a replica
of the stage-2 gate voltage, so that the stage-2 current is set by the replica ratio. A
small load of four diode-connected and three cross-coupled PMOS units on each out1 lowers
its common-mode impedance. The second stage is a PMOS common-source pair with NMOS loads,
all controlled by ``cmfb2``, and RC Miller compensation; ``cmfb2`` holds the output common
mode at vref. The trim DAC steers its units into the fold nodes, and a copy of its common
part is sunk from both of them again. The drawn core holds ``stage1``, ``cmfb1`` and
``trimdac`` (see Core layout), and brings the ``cmfb1`` loop out as two pins (vcmfb1 and
vload1) that the top level joins.

``cmfb2`` senses linearly, so the output common mode holds over the whole swing. Each of its
three NMOS sensing devices (two halves on outp and outn, the full device on vref) has its own
current sink, and rppd units join their sources in a star, two in series from each half and
one from the reference device. No quiescent current flows in the resistors, so the current
that the split side takes from the reference side follows the output common mode less vref,
whatever the differential swing, as long as the lower half keeps some current. This
degeneration leaves little transconductance, so the loop gain comes after the diode loads:
cascoded PMOS copies of both sides feed an NMOS mirror whose high-impedance node drives the
stage-2 load gates (vcmfb2), and 0.9 pF Miller capacitors from the half sources to that node
set the loop's dominant pole. Their feed-forward path carries the loop past the diode and mirror
poles, so the common-mode pole pair of out1, which the stage-2 Miller capacitors place inside
this loop, stays well damped.

The amplifier holds no logic. The trim code arrives on five static pins from outside, so no
logic bench, synthesis or timing flow applies.

### Programmable-gain version

```
 sigp,sign ─►┌──────────────────────────────────┐ sump,sumn  ┌────────────┐ outp,outn
             │ pga: one rppd string per side,   ├───────────►│ lory_split ├─────┬──►
 g1,g0 ─────►│ 90 units of 0.5 kohm, taps at    │ g1b,gain1  │ amplifier, │     │
             │ 22.5, 15, 9 and 5 kohm, tap tree,├───────────►│ cc12, cc1  │     │
             │ 75 fF lead capacitors            │            └────────────┘     │
             └────────────────▲─────────────────┘                               │
                              └─────────── far end of each string ──────────────┘
```

`lory_split_pga` (`spice/lory_split_pga.spice`) is the amplifier with its gain network on the
chip, in gains 1, 2, 4 and 8 (g1 g0 = 00, 01, 10, 11). Each side has one string of 90 equal rppd
units from its source pin to the far output, so the contact resistance of every unit cancels in
the ratios, and a two-level tree of transmission gates puts the selected tap on the amplifier
input, where no DC current flows. A 75 fF capacitor from each output to its summing node leads
the feedback factor against the string's own capacitance and the tree's resistance. The stage-2
Miller capacitance follows the code: 0.80 pF at gain 1, 0.55 pF at gain 2 (the amplifier's own
setting, which `lory_split` ties), and 0.44 pF at gains 4 and 8, where settling follows the
low-frequency gain-bandwidth. The network's own gates decode the code for the two switched
parts (cc12 and cc1).

## Results

`signoff run signoff/lory_split.toml` judges every row at the five locked corners (tt;
ss_cold and ss_hot at 1.08 V with wcs passives; ff_hot and ff_cold at 1.32 V with bcs
passives; -40 C and 105 C). Every figure of that run is for the gain-2 network of the datasheet's
operating conditions (rppd units 1 um wide); wider units lower the differential
margin. The table gives each row's worst figure and where it lies, from that run, with the
extracted core inside the amplifier and bias, stage2 and cmfb2 as
schematics. signoff labels these rows "on the schematic" because three of the four blocks are
schematics. The specification holds power and input noise on the schematic. Runs of those two
benches with `signoff sim ... --schematic` give the same figures to three digits (0.821 mW at
tt, 19.8 nV/rtHz at ss_hot). Rows that are not met are on the pending list, `signoff/pending`,
with their figures. [doc/datasheet.md](doc/datasheet.md) gives every row at every corner, the
operating point and the curves.

<!-- begin generated: results -->
Generated by `tools/datasheet.py rows` from `build/signoff/lory_split/spec/table.md` and `build/signoff/lory_split/report.json` of `signoff run signoff/lory_split.toml`. Do not edit by hand.

| Row | Worst | Where | Limit | Unit | Bench | Row of | Sign-off |
|---|---|---|---|---|---|---|---|
| dc_gain | 70.69 | ff_hot | at least 60 | dB | loop_dm | specification | met on the schematic |
| ugf | 112.1 | ss_hot | at least 50 | MHz | loop_dm | specification | met on the schematic |
| pm_dm | 63.93 | ff_cold | at least 60 | deg | loop_dm | specification | met on the schematic |
| pm_cm1 | 77.16 | ff_cold | at least 45 | deg | loop_cm1 | specification | met on the schematic |
| pm_cm2 | 96.07 | ff_hot | at least 45 | deg | loop_cm2 | specification | met on the schematic |
| settling | 40.03 | ss_cold | at most 120 | ns | step | specification | met on the schematic |
| function_typical | 0.2854 | tt | at most 15 | mV | closed_loop | specification | met on the schematic |
| function | 2.143 | ff_hot | at most 15 | mV | closed_loop | specification | met on the schematic |
| startup_cm1 | 10.26 | ff_hot | at most 20 | mV | startup | specification | met on the schematic |
| startup_cm2 | 2.143 | ff_hot | at most 20 | mV | startup | specification | met on the schematic |
| power | 0.8209 | tt | at most 1 | mW | power | specification | met on the schematic |
| trim_range | 10.81 | ff_cold sample 10 | at least 0 | mV | trim | specification | met on the schematic |
| trim_residual | 0.5699 | ff_hot sample 3 | at most 1 | mV | trim | specification | met on the schematic |
| trim_span | 17.91 | ff_hot | at least 15 | mV | dac | specification | met on the schematic |
| model_agreement | 6.771 | tt | at most 15 | % | model | specification | met on the schematic |
| hd3 (stretch) | -73.29 | ss_hot | at most -60 | dBc | hd3 | specification | met on the schematic (stretch) |
| noise (stretch) | 19.84 | ss_hot | at most 20 | nV/rtHz | noise | specification | met on the schematic (stretch) |
| cm_swing | 14.89 | ss_cold | at most 30 | mV | closed_loop | project | met on the schematic |
| cm_mismatch | 6.263 | ss_cold sample 8 | at most 15 | mV | closed_loop | project | met on the schematic |
| cm_sigma | 1.771 | ss_hot, sigma of 30 samples | at most 3 | mV | closed_loop | project | met on the schematic |
| trim_step | 0.09020 | ss_cold, sigma of 30 samples | at most 0.2 | LSB | dac_step | project | met on the schematic |
| cm2_loop_gain | 62.85 | ff_hot | at least 23 | dB | loop_cm2 | project | met on the schematic |
| pm_cm1_swing | 76.85 | ss_cold vid=-0.2 | at least 45 | deg | loop_cm1 | project | met on the schematic |
| pm_cm2_swing | 93.00 | ss_cold vid=-0.2 | at least 45 | deg | loop_cm2 | project | met on the schematic |
| mm_cm1 | 0.8389 | ff_cold vid=0 | at least 0.5 |  | loop_cm1 | project | met on the schematic |
| mm_cm2 | 0.9248 | ss_cold vid=0 | at least 0.5 |  | loop_cm2 | project | met on the schematic |
| cm_kick | 10.31 | ff_hot | at most 20 | % | cm_kick | project | met on the schematic |
| model_ugf | 139.7 | tt | at least 50 | MHz | model | project | met on the schematic |
| model_settling | 36.37 | tt | at most 120 | ns | model | project | met on the schematic |
| cancellation | 0.6602 | ff_cold sample 6 | at most 0.75 |  | cancel | project | met on the schematic |
<!-- end generated: results -->

`doc/model.rst` compares the Python model with the transistors at every locked corner. The
planted fault `cc_decade` (each Cc ten times too large) is caught by model_settling but not by
model_ugf, and stays on the pending list as a listed miss (see `doc/model.rst`). The planted
fault `cmfb2_parallel_halves` (the two rppd units of each cmfb2 half in parallel, R/2 where 2R
is meant) is caught by cm_swing, and `cmfb2_sign` (the gates of the two PMOS copies of cmfb2
swapped) by function_typical, and `cmfb2_miller_third` (the cmfb2 Miller capacitors at a
third of their size) by cm_kick.

`signoff run signoff/lory_split_pga.toml` judges the programmable-gain version at the same
five corners and at every gain code, with the same extracted core and `pga` as a schematic, and
ends in SIGNOFF PASS. Its 20 rows are met: the gain error is at most 0.27 % (gain 8, ss_hot)
and 0.43 % over 10 mismatch samples, the differential margin at least 62.2 degrees (gain 1,
ff_hot), the common-mode margins at least 72.5 degrees (cmfb1) and 89.6 degrees (cmfb2) with
modulus margins of at least 0.80, the common-mode kick at most 12.9 %, 0.1 % settling of an
800 mV output step at most 104 ns (gain 8, ss_hot), the output within 0.011 % 200 ns after a
code change, and the trim code found at gain 2 leaves at most 0.73 mV at gain 8. The stretch
row `pga_noise` misses at 19 of 20 corners and codes (up to 64.9 nV/rtHz at gain 1, ss_hot)
and is on the pending list; the network's own noise and the noise gain 1 + 1/G of the
amplifier set it. The planted fault `pga_code_swap` (the two levels of the tap tree take each
other's pin) is caught by `pga_gain_error`. The datasheet gives every row of the version at
every corner and code, and its closed-loop response.

`make crossings` runs the shortest bench of each block at the fifteen crossings of the
ranges that the locked corners leave out (slow and cold at 1.32 V, fast and typical at hot,
1.08 V, passives against transistors both ways, and sf and fs at both ends of supply and
temperature). Its record, `doc/crossings.rst`, was last written on the extracted core: every
row is met at every crossing, with a gain of at least 69.5 dB, a differential margin of at
least 64.4 degrees, common-mode margins of at least 71.3 degrees (cmfb1) and 86.6 degrees
(cmfb2) at zero input and at 200 mV per side, modulus margins of at least 0.85, a common-mode
kick that swings back by at most 10.4 % of its first excursion, an output common-mode error of
-1.0 mV to 2.6 mV at zero input and at most 12.9 mV at 200 mV per side, and a trim span of at
least 15.5 mV. The first run of the final sizes found the trim span at 14.4 mV at ss with bcs
passives, 1.08 V and 105 C, which a larger DAC reference step mended, and the common-mode
margins at 36 to 38 degrees at 200 mV per side at ss with bcs passives, 1.08 V and -40 C, which
larger cmfb2 Miller capacitors and a shorter cmfb2 mirror mended (design notes).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V) |
| inp, inn | input | differential input, common mode 0.8 V in the gain-2 bench |
| outp, outn | output | differential output, common mode vref; outp - outn follows inp - inn |
| vref | input | output common-mode reference, 0.6 V |
| ibias | input | 10 uA bias current, sunk |
| trim4 to trim0 | input | offset trim, offset binary, code 16 is zero trim |

## Core layout

The core (``stage1``, ``cmfb1`` and ``trimdac``) is drawn by `layout/core.tcl`, a Magic script
that places the kit's MOS generators in rows and wires them by hand. It covers 12,846 um2
(core.area_um2 from the LVS check of `signoff run signoff/core.toml`).

![Core layout: the wide column on the left, the narrow column on the right](doc/core_layout.png)

The rows stand in two columns. Each row has a channel of horizontal Metal2 tracks below it for
sources and drains and one above it for gates. Metal1 stubs run from every finger to the track
of its net, and a vertical Metal3 spine over the rows joins the tracks of a net in different
channels of one column. A net in both columns has a spine in each, joined by a horizontal
Metal4 strap. The rows are, from the bottom:

| Column | Row | Devices | Arrangement |
|---|---|---|---|
| wide | tail | stage1 XMt, XMtc | XMt in two halves on either side of XMtc |
| wide | loads | XMLf, XMLc and XMC of both sides, cmfb1 XMt, XMPd, XMPdc, trimdac XMSF | p and n sides interdigitated unit by unit |
| wide | cm_p, cm_n | XMD and XMX units | diode and cross-coupled units alternating |
| wide | dac0 to dac4 | XMU0 to XMU4, XMUF, XMUQ | 32 units in two common-centroid rows with the 16 units of XMUQ between them, in a ring of dummy units |
| narrow | pair_a, pair_b | XM1, XM2 | cross-quad, ABBA over BAAB, with a dummy at each end |
| narrow | sinks | the stage-1 sinks, the cmfb1 NMOS, the DAC inverters, XMQp, XMQd, XMQn | by side |
| narrow | split | cmfb1 XMSa, XMSb, XMR | R A R B R A B R B R A R, in its own n-well on t1 |
| narrow | switches_a, switches_b | XMSP, XMSN, XMIP | bits 4 and 0, then bits 3 to 1 |

A substrate-tie ring encloses the NMOS rows of each column, with a bar between each two rows,
and an n-well tie strip runs below and above every PMOS row, so every device lies within 20 um
of a tie, as the kit's latch-up rules (LU.a, LU.b) require. Dummies have gate, source and drain
on their rail. The input wires (inp, inn) and the out1 wires are 0.6 um wide, and the two sides
of each pair are kept 3 um apart in the spines and straps and 1 um apart in the channels.

Every device size is one line of the table at the top of `layout/core.tcl`, under its
schematic name. After you change a size in the stage1, cmfb1 or trimdac schematic, edit that
line and run `make netlist layout`. `tests/test_core_layout.py` checks the table against the leaf
netlists in `build/netlist/`.

`signoff/core.toml` runs DRC, LVS and capacitance extraction on the core, and the bench
`benches/core_trim.sp` on the extracted core alone. The bench biases the core from a 10 uA
source through the ``bias`` leaf (its schematic), closes the ``cmfb1`` loop, and nulls out1
with the differential input to find the input-referred trim span. It is run at tt, ss_cold and
ff_hot:

| Row | Figure | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| core_trim_span | core_trim.span_mv | 18.9 | 21.5 | 18.0 | at least 15 | mV |

DRC (the kit's KLayout deck) reports no error and LVS matches.

`make rules` measures LU.b and the wide-metal spacing rules on the core's GDS with
`lory_split/layout_rules.py`. The planted fault `tests/faults/no_substrate_ties.patch` removes
the substrate-tie rings, and the sign-off run checks that `make rules` then reports an LU.b
failure.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, GNU make, Python 3.11 with
pip, and `signoff`, the sign-off command that judges every figure against the specification.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails
is on the pending list. Every make target that runs Python installs the packages in
`requirements.txt` first (`make python-packages`, once for each change of that file), so there
is no other set-up step.

Run the typical-corner benches and print their table (`build/typical/results.md`):

```
make typical
```

Run the tests:

```
make test
```

Run the shortest bench of each block once at the crossings of the supply, temperature and
process ranges that the locked corners leave out (`tools/crossings.toml`). The target writes
the record to `doc/crossings.rst`, misses included, and exits non-zero when a run could not
be made. `JOBS` sets how many runs go at a time (at most 8):

```
make crossings JOBS=3
```

Sweep the output common mode against swing on transistors (0 to 200 mV per side in 25 mV steps,
extracted core) at every locked corner. The target runs `signoff sim tools/swing.toml swing
--at vid=...` once per corner, writes its table into `doc/records.rst` and its curve to
`doc/records_swing.png`, and exits non-zero when a corner could not be run. It takes under a
minute on three cores:

```
make swing JOBS=3
```

Attribute the spread of the output common mode over mismatch (the row cm_sigma) to the leaves.
The target runs `closed_loop` at ss_hot with 30 samples on the schematic once for each leaf, with
the mismatch of every other leaf's devices turned off (`mm_ok=0`), and prints each leaf's sigma
with its share. `python3 tools/cm_spread.py --devices-of cmfb2` does the same for each device of
one leaf. The design notes keep the tables:

```
make cm-spread JOBS=3
```

Run the Python model's bench at every locked corner and write its records (common mode against
swing, settling against step size, the trim search over 10,000 offsets and the model against the
transistors) to `doc/records.rst` with five pictures. The same target runs the transistor sweep
of common mode against swing and compares the model with it. Each model run takes one core for
two to three minutes, and `JOBS` sets how many corners run at a time:

```
make records JOBS=3
```

Rebuild the datasheet's tables and curves. `make datasheet-rows` writes the row tables of
`doc/datasheet.md` and the results table above from the last `signoff run
signoff/lory_split.toml` in `build/signoff/lory_split`. `make datasheet-balance` runs the
operating-point and current-balance deck `tools/balance.sp` on the schematic at every corner, and
`make datasheet-plots` runs copies of the loop, step and noise benches and a trim-code sweep
through `signoff sim tools/datasheet.toml` and redraws the curves. `make datasheet-noise` runs a
copy of the noise bench on the schematic at tt and ss_hot and writes the table of noise
contributors by device group. `make datasheet-cm` writes the tables of both common-mode loops and
the common-mode kick at every corner and DC point from the same run's bench logs:

```
make signoff
make datasheet-rows datasheet-cm datasheet-balance datasheet-plots datasheet-noise JOBS=3
```

Judge the programmable-gain version and rebuild its datasheet section. `make datasheet-pga`
writes the version's row tables by gain code and its gain table from the last `signoff run
signoff/lory_split_pga.toml` in `build/signoff/lory_split_pga`, and `make datasheet-pga-plot`
runs the closed-loop response deck `tools/pga_response.sp` at tt at the four codes and redraws
`doc/pga_response.png`:

```
signoff run signoff/lory_split_pga.toml
make datasheet-pga datasheet-pga-plot
```

Plot both common-mode loop gains and the common-mode kick before and after a change of the
circuit. `make cm-loops` exports the revision `CM_LOOPS_BEFORE` from git into
`build/cm_loops/before`, runs the same plot decks there and in the working tree at
`CM_LOOPS_CORNER` (ff_hot unless given), and writes `doc/cm_loops.png`:

```
make cm-loops JOBS=3
```

`make netlist` netlists the xschem leaves into `build/netlist/` and joins the core's netlist,
and `make signoff` runs the whole sign-off. The schematics are the sources of the leaves. Open
one with the kit's settings:

```
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/stage1.sch
```

The port order of each leaf's `.subckt` line comes from the `sim_pinnumber` of the pins in its
symbol. `spice/core.spice` and `spice/lory_split.spice` connect the leaves by position, so keep
that order when you edit a symbol. The order of the instance lines in a schematic file is the
device order of its netlist, and the mismatch samples of the sign-off are drawn in that order.
Moving an instance line therefore changes the figures of the mismatch rows, while adding or
editing a wire or label does not.

For the core layout you also need Magic:

```
make layout
make rules
signoff run signoff/core.toml
make picture
```

`make layout` writes `build/layout/core.gds`, and `make picture` redraws
`doc/core_layout.png` from it with `doc/core_layout.py`. `.ci/run` does all of these but the
picture from a clean tree.

## Where things are

| Path | Contents |
|---|---|
| `xschem/*.sch`, `*.sym` | the seven leaf cells as drawn xschem schematics, with the reason for each size beside its device (`pga` is the gain network of the programmable-gain version) |
| `spice/core.spice`, `spice/lory_split.spice`, `spice/lory_split_pga.spice` | the core and the top levels of the amplifier and of the programmable-gain version |
| `layout/core.tcl` | the core layout script and its device table |
| `benches/` | ngspice decks of every bench, the gain-2 network and drive, and the loop breaks; `benches/pga/` holds the benches of the programmable-gain version, which take the gain code as the parameter `gain` |
| `lory_split/trim.py` | the trim search, run by signoff as a command bench |
| `lory_split/model.py` | the Python model's equations, which run no simulator |
| `lory_split/model_decks.py` | the model's block decks and parameters, run by signoff as the command bench `model` |
| `lory_split/layout_rules.py` | the LU.b and wide-metal spacing measure on the core's GDS (`make rules`) |
| `signoff/` | the sign-off configurations of the amplifier, the core and the programmable-gain version, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `tools/` | device tables, the typical-corner table, the crossings runs, the model records, the transistor sweep of common mode against swing (`tools/swing.py` with its deck and configuration), the common-mode spread by leaf (`tools/cm_spread.py`), and the datasheet's tables and curves (`tools/datasheet.py` with its balance deck, and `tools/pga_datasheet.py` with its response deck for the programmable-gain version) |
| `doc/` | the datasheet and its curves, design review, design notes, device tables, the model, the crossings and model records and the core layout picture |

The split-pair common-mode feedback and the loop-breaking method follow the course
"Analog Circuits and Systems through SPICE Simulation" (Indian Institute of Technology
Kharagpur), Lecture 14 (active common-mode feedback with a split input pair) and Lecture 27
(DC biasing for open-loop analysis of the common-mode and differential loops).
