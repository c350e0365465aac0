# Lory-split

Lory-split is a fully differential two-stage OTA for IHP SG13G2 (sg13_lv devices, 1.2 V).
It drives the 10 MS/s monitor ADC of an optical-link transceiver in gain 2, with 1 pF on
each output. Each stage has its own common-mode loop, and each loop senses with a split
input pair instead of a resistor divider: two half-width devices take the two outputs and a
full-width device takes the reference. No divider loads the outputs, so no gain or swing is
lost to it. A 5-bit current DAC trims the input offset over about +/-16 mV.

## Block diagram

```
 inp,inn ──►┌────────┐ out1p,out1n ┌────────┐ outp,outn ──► 1 pF + gain-2 network
            │ stage1 ├────────────►│ stage2 ├──────┬──────────────
            └─▲────▲─┘             └──▲──▲──┘      │
 trim4..0 ─►┌─┴─────┐│ vcmfb1   Cc,Rz │  │ vcmfb2  │ split-pair gates
            │trimdac││          Miller │ ┌┴───────┐ │
            └───────┘└┬───────┐        │ │ cmfb2  │◄┘◄── vref
                      │ cmfb1 │◄─ out1p,out1n     └──▲─────┘
                      └──▲────┘                      │ vbn
 ibias ──►┌──────────────┴─────────────────────────────┴───┐
          │ bias: cascoded NMOS mirror, LV-cascode PMOS bias,  │
          │ stage-2 replica (vrep), DAC reference (vbdac)      │
          └────────────────────────────────────────────────────┘
```

The first stage is an NMOS pair with cascoded PMOS loads and a small cross-coupled PMOS pair
on out1 for gain. Each load is split into a fixed part from the bias and a part controlled by
``cmfb1``, which holds out1 at vrep, a replica of the stage-2 gate voltage, so that the
stage-2 current is set by the replica ratio. The second stage is a PMOS common-source pair
with NMOS loads and RC Miller compensation, and ``cmfb2`` holds the output common mode at
vref. The drawn core holds ``stage1``, ``cmfb1`` and ``trimdac`` (see Core layout).

## Results

Typical corner (tt, 1.2 V, 27 C) on the schematic netlists, from `make typical`. Each figure
names its bench, corner and netlist. The same rows at every corner are judged by
`signoff run signoff/lory_split.toml`, and the rows that are not met yet are listed in
`signoff/pending` with their figures. The noise row is a stretch goal and is not met.

| Row | Figure | Value | Limit | Unit | Run |
|---|---|---|---|---|---|
| function_typical | closed_loop.out_err_mv | 3.25 | at most 15 | mV | closed_loop, tt, schematic |
| function | closed_loop.out_err_mv | 3.25 | at most 15 | mV | closed_loop, tt, schematic |
| trim_span | dac.span_mv | 17.33 | at least 15 | mV | dac, tt, schematic |
| trim_step | dac_step.step_lsb | 0.09445 | at most 0.2 | LSB | dac_step, tt, sigma of 30 samples, schematic |
| dc_gain | loop_dm.gain_db | 67.08 | at least 60 | dB | loop_dm, tt, schematic |
| ugf | loop_dm.ugf_mhz | 98.27 | at least 50 | MHz | loop_dm, tt, schematic |
| pm_dm | loop_dm.pm_deg | 86.51 | at least 60 | deg | loop_dm, tt, schematic |
| pm_cm1 | loop_cm1.pm_deg | 71.54 | at least 45 | deg | loop_cm1, tt, schematic |
| pm_cm2 | loop_cm2.pm_deg | 90.68 | at least 45 | deg | loop_cm2, tt, schematic |
| settling | step.settle_ns | 39.67 | at most 120 | ns | step, tt, schematic |
| power | power.total_mw | 0.6938 | at most 1 | mW | power, tt, schematic |
| trim_range | trim.inside_mv | 5.449 | at least 0 | mV | trim, tt sample 1, worst of 10 samples, schematic |
| trim_residual | trim.residual_mv | 0.4852 | at most 1 | mV | trim, tt sample 1, worst of 10 samples, schematic |
| startup_cm1 | startup.cm1_err_mv | 3.379 | at most 20 | mV | startup, tt, schematic |
| startup_cm2 | startup.cm2_err_mv | 3.25 | at most 20 | mV | startup, tt, schematic |
| noise | noise.vin_nv | 22.09 | at most 20 | nV/rtHz | noise, tt, schematic |
| hd3 | hd3.hd3_dbc | -72.25 | at most -60 | dBc | hd3, tt, schematic |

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
that places the kit's MOS generators in rows and wires them by hand. It measures 112.3 um by
87.3 um, 9,804 um2 (core.area_um2 from the LVS check of `signoff run signoff/core.toml`).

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
| wide | dac0 to dac3 | XMU0 to XMU4, XMUF | 32 units in two common-centroid rows, in a ring of dummy units |
| narrow | pair_a, pair_b | XM1, XM2 | cross-quad, ABBA over BAAB, with a dummy at each end |
| narrow | sinks | the stage-1 sinks, the cmfb1 NMOS, the DAC inverters | by side |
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
| core_trim_span | core_trim.span_mv | 13.9 | 15.4 | 12.8 | at least 15 | mV |

The span is short of the limit at tt and ff_hot. The ``dac`` bench of the whole amplifier
gives 13.9, 15.3 and 12.8 mV at the same corners on the schematic, so the shortfall is in the
sizes and not in the layout, and the row is on the pending list. DRC (the kit's KLayout deck)
reports no error and LVS matches.

`make rules` measures LU.b and the wide-metal spacing rules on the core's GDS with
`lory_split/layout_rules.py`. The planted fault `tests/faults/no_substrate_ties.patch` removes
the substrate-tie rings, and the sign-off run checks that `make rules` then reports an LU.b
failure.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, GNU make, Python 3.11 with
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
| `benches/` | ngspice decks of every bench, and the gain-2 network and drive |
| `lory_split/trim.py` | the trim search, run by signoff as a command bench |
| `signoff/` | the sign-off configurations of the amplifier and the core, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `tools/` | device tables, the typical-corner table and the crossings runs |
| `doc/` | design review, design notes, device tables, the crossings record and the core layout picture |

The split-pair common-mode feedback and the loop-breaking method follow the course
"Analog Circuits and Systems through SPICE Simulation" (Indian Institute of Technology
Kharagpur), Lecture 14 (active common-mode feedback with a split input pair) and Lecture 27
(DC biasing for open-loop analysis of the common-mode and differential loops).
