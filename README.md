# Lory-split

Lory-split is a fully differential two-stage OTA for IHP SG13G2 (sg13_lv devices, 1.2 V).
It drives the 10 MS/s monitor ADC of an optical-link transceiver in gain 2, with 1 pF on
each output. Each stage has its own common-mode loop, and each loop senses with a split
input pair instead of a resistor divider: two half-width devices take the two outputs and a
full-width device takes the reference. No divider loads the outputs, so no gain or swing is
lost to it. A 5-bit current DAC trims the input offset over about +/-17 mV.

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

## Results

`signoff run signoff/lory_split.toml` judges every row at the five locked corners (tt;
ss_cold and ss_hot at 1.08 V with wcs passives; ff_hot and ff_cold at 1.32 V with bcs
passives; -40 C and 105 C). The table gives each row's worst figure and where it lies, from
that run, with the extracted core inside the amplifier (bias, stage2 and cmfb2 as
schematics), except the rows that the specification holds on the schematic (power, noise).
The last column names the bench. Rows that are not met are on the pending list,
`signoff/pending`, with their figures. signoff labels these rows "on the schematic" because
bias, stage2 and cmfb2 are simulated as schematics; the core is its extracted layout.

| Row | Worst | Where | Limit | Unit | Bench |
|---|---|---|---|---|---|
| dc_gain | 65.90 | ff_hot | at least 60 | dB | loop_dm |
| ugf | 94.66 | ss_hot | at least 50 | MHz | loop_dm |
| pm_dm | 67.91 | ff_cold | at least 60 | deg | loop_dm |
| pm_cm1 | 55.35 | ff_cold | at least 45 | deg | loop_cm1 |
| pm_cm2 | 78.23 | ff_cold | at least 45 | deg | loop_cm2 |
| settling | 46.02 | ss_hot | at most 120 | ns | step |
| function_typical | 2.78 | tt | at most 15 | mV | closed_loop |
| function | 5.17 | ff_cold | at most 15 | mV | closed_loop |
| startup_cm1 | 8.42 | ff_hot | at most 20 | mV | startup |
| startup_cm2 | 5.17 | ff_cold | at most 20 | mV | startup |
| power | 0.837 | tt | at most 1 | mW | power |
| trim_range | 12.72 | ff_cold sample 5 of 10 | at least 0 | mV | trim |
| trim_residual | 0.660 | ss_cold sample 5 of 10 | at most 1 | mV | trim |
| trim_span | 16.84 | ff_cold | at least 15 | mV | dac |
| model_agreement | 0.28 | tt, from `signoff sim` (see below) | at most 15 | % | model |
| hd3 (stretch) | -71.4 | ff_hot | at most -60 | dBc | hd3 |
| noise (stretch, schematic) | 27.2 | ss_hot | at most 20 | nV/rtHz | noise |

The project adds rows of its own:

| Row | Worst | Where | Limit | Unit | Bench |
|---|---|---|---|---|---|
| trim_step | 0.092 | ss_cold, sigma of 30 samples | at most 0.2 | LSB | dac_step |
| cm_mismatch | 13.67 | ss_hot sample 8 of 10 | at most 15 | mV | closed_loop |
| cm_sigma | 5.00 | ss_hot, sigma of 30 samples | at most 3 | mV | closed_loop |
| cancellation | 0.665 | ff_cold sample 7 of 10 | at most 0.75 | | cancel |
| model_ugf | 117.3 | tt, from `signoff sim` | at least 50 | MHz | model |
| model_settling | 35.67 | tt, from `signoff sim` | at most 120 | ns | model |

The model rows were added after that run. Their figures are from `signoff sim
signoff/lory_split.toml model --corner tt` on the extracted core, and `doc/model.rst` compares the
model with the transistors at every locked corner. The model's settling is 35.67 ns at tt against
35.57 ns for the transistor step. The planted fault `cc_decade` (each Cc ten times too large) is
caught by model_settling but not by model_ugf, and stays on the pending list as a listed miss
(see `doc/model.rst`).

`make crossings` runs the shortest bench of each block at the fifteen crossings of the
ranges that the locked corners leave out (slow and cold at 1.32 V, fast and typical at hot,
1.08 V, passives against transistors both ways, and sf and fs at both ends of supply and
temperature). Its record, `doc/crossings.rst`, was last written on the extracted core: every
row is met at every crossing, with a gain of at least 65.9 dB, a differential margin of at
least 69.8 degrees, a cmfb1 margin of at least 60.0 degrees and an output common-mode error
of -3.8 mV to 2.2 mV.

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
that places the kit's MOS generators in rows and wires them by hand. It covers 14,703 um2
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
schematic name. After a change of a size in `xschem/src`, edit that line and run
`make netlist layout`. `tests/test_core_layout.py` checks the table against the sources.

`signoff/core.toml` runs DRC, LVS and capacitance extraction on the core, and the bench
`benches/core_trim.sp` on the extracted core alone. The bench biases the core from a 10 uA
source through the ``bias`` leaf (its schematic), closes the ``cmfb1`` loop, and nulls out1
with the differential input to find the input-referred trim span. It is run at tt, ss_cold and
ff_hot:

| Row | Figure | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| core_trim_span | core_trim.span_mv | 18.2 | 20.3 | 17.1 | at least 15 | mV |

DRC (the kit's KLayout deck) reports no error and LVS matches.

`make rules` measures LU.b and the wide-metal spacing rules on the core's GDS with
`lory_split/layout_rules.py`. The planted fault `tests/faults/no_substrate_ties.patch` removes
the substrate-tie rings, and the sign-off run checks that `make rules` then reports an LU.b
failure.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, GNU make, Python 3.11 with
the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every
figure against the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that fails is on the pending list.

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

Run the Python model's bench at every locked corner and write its records (common mode against
swing, settling against step size, the trim search over 10,000 offsets and the model against the
transistors) to `doc/records.rst` with four pictures. Each run takes two cores for part of its
two to three minutes:

```
make records JOBS=1
```

`make netlist` netlists the xschem leaves into `build/netlist/` and joins the core's netlist,
and `make signoff` runs the whole sign-off. You also need Magic for the core layout:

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
| `xschem/src/*.cir` | the six leaf cells as SPICE sources, with the reason for each size |
| `xschem/*.sch`, `*.sym` | leaf schematics, generated from the sources by `xschem/draw.py` |
| `spice/core.spice`, `spice/lory_split.spice` | the core and the top level |
| `layout/core.tcl` | the core layout script and its device table |
| `benches/` | ngspice decks of every bench, the gain-2 network and drive, and the loop breaks |
| `lory_split/trim.py` | the trim search, run by signoff as a command bench |
| `lory_split/model.py`, `lory_split/model_decks.py` | the Python model and its block decks, run by signoff as the command bench `model` |
| `lory_split/layout_rules.py` | the LU.b and wide-metal spacing measure on the core's GDS (`make rules`) |
| `signoff/` | the sign-off configurations of the amplifier and the core, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `tools/` | device tables, the typical-corner table, the crossings runs and the model records |
| `doc/` | design review, design notes, device tables, the model, the crossings and model records and the core layout picture |

The split-pair common-mode feedback and the loop-breaking method follow the course
"Analog Circuits and Systems through SPICE Simulation" (Indian Institute of Technology
Kharagpur), Lecture 14 (active common-mode feedback with a split input pair) and Lecture 27
(DC biasing for open-loop analysis of the common-mode and differential loops).
