# Lory-split datasheet

Lory-split is a fully differential two-stage OTA in IHP SG13G2 (sg13_lv devices, 1.2 V). It
drives a 10 MS/s monitor ADC in gain 2, with 1 pF on each output. The first stage is a folded
cascode, the second a PMOS common-source pair with RC Miller compensation. Each stage has its
own common-mode loop, and each loop senses with a split input pair instead of a resistor
divider, so no divider loads the outputs. A 5-bit current DAC trims the input offset.

Every figure below names the run that made it: the bench, the corner, and the netlist. In
`signoff run signoff/lory_split.toml` and in `signoff sim` without `--schematic`, the core
(``stage1``, ``cmfb1`` and ``trimdac``) is its extracted layout and ``bias``, ``stage2`` and
``cmfb2`` are schematics with estimated wire loads. signoff labels such rows "on the schematic"
because three of the four blocks are schematics; this datasheet says "extracted core".

## Main figures

Worst over the five locked corners, from `signoff run signoff/lory_split.toml`, extracted core,
except where the row names the schematic. The full table by corner is under Performance.

| Parameter | Worst | Where | Limit | Bench |
|---|---|---|---|---|
| Differential DC gain, loaded | 65.9 dB | ff_hot | at least 60 dB | loop_dm |
| Unity-gain frequency | 94.7 MHz | ss_hot | at least 50 MHz | loop_dm |
| Differential phase margin, gain 2 | 67.9 deg | ff_cold | at least 60 deg | loop_dm |
| First-stage common-mode loop margin | 55.3 deg | ff_cold | at least 45 deg | loop_cm1 |
| Output common-mode loop margin | 78.2 deg | ff_cold | at least 45 deg | loop_cm2 |
| 0.1 % settling, 800 mV output step | 46.0 ns | ss_hot | at most 120 ns | step |
| Supply power at 1.2 V (schematic) | 0.837 mW | tt | at most 1.0 mW | power |
| Residual offset after trim, 10 samples a corner | 0.66 mV | ss_cold | at most 1 mV | trim |
| HD3, 800 mVpp output at 1 MHz | -71.4 dBc | ff_hot | at most -60 dBc (stretch) | hd3 |
| Input noise at 1 MHz (schematic) | 27.2 nV/rtHz | ss_hot | at most 20 nV/rtHz (stretch, missed) | noise |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V) |
| inp, inn | input | differential input; common mode 0.8 V in the gain-2 network |
| outp, outn | output | differential output, common mode at vref; outp - outn follows inp - inn |
| vref | input | output common-mode reference, 0.6 V |
| ibias | input | 10 uA bias current, sunk by the amplifier |
| trim4 to trim0 | input | offset trim, offset binary; code 16 is zero trim, logic levels vss and vdd |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -40 C to 105 C |
| Process corners | tt, ss, ff with typical, worst and best passives; sf and fs in `make crossings` |
| Load per output | 1 pF (MIM) and the gain-2 network |
| Gain-2 network | Rin 15 kohm, Rf 30 kohm per side (rppd), inverting, fully differential |
| Source | 50 ohm per side, common mode 0.9 V |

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

The NMOS input pair drains into the fold nodes, where fixed PMOS loads and a part controlled by
``cmfb1`` feed it, and PMOS folding cascodes carry the signal current into out1 over cascoded
NMOS sinks. ``cmfb1`` holds the out1 common mode at vrep, a replica of the stage-2 gate voltage,
so the stage-2 current follows the replica ratio. ``cmfb2`` holds the output common mode at
vref through the stage-2 NMOS loads. The trim DAC steers its unit currents into the fold nodes.

## Operating point and current balance

Each stage-1 output takes its current from the folding cascode and the common-mode load and
gives it to the cascoded sink. Each output takes the driver's current and gives it to the
controlled load and, through the output pin, to the gain-2 network. The tables list these
currents at every corner, and the residual of each node (currents in less currents out). The
common-mode load carries about 1 uA because its units sit at the stage-2 gate voltage. The
output pin carries the current that the network's 0.2 V between input and output common mode
drives through Rf. The residuals stay below 1.3 nA, the junction and gate leakage that the
channel currents leave out.

<!-- begin generated: balance -->
Generated by `tools/datasheet.py balance` from `signoff sim tools/datasheet.toml balance --corner CORNER --schematic` (bench `benches/balance.sp`, schematic of every block, zero input, code 16). Do not edit by hand.

#### Operating point

| Quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| out1p (V) | 0.6615 | 0.4732 | 0.5219 | 0.8638 | 0.8138 |
| out1n (V) | 0.6615 | 0.4732 | 0.5219 | 0.8638 | 0.8138 |
| vrep (V) | 0.6553 | 0.4755 | 0.5174 | 0.8554 | 0.8082 |
| outp (V) | 0.5972 | 0.6037 | 0.6030 | 0.5960 | 0.5948 |
| outn (V) | 0.5972 | 0.6037 | 0.6030 | 0.5960 | 0.5948 |
| input common mode (V) | 0.7988 | 0.8010 | 0.8008 | 0.7984 | 0.7980 |
| vcmfb1 (V) | 0.7316 | 0.5465 | 0.6040 | 0.9309 | 0.8750 |
| vcmfb2 (V) | 0.3554 | 0.4254 | 0.3732 | 0.2872 | 0.3364 |
| supply current (uA) | 697.9 | 719.0 | 697.7 | 720.1 | 710.8 |

#### out1p

| Quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| folding cascode XMC, in (uA) | 19.24 | 19.04 | 19.36 | 19.73 | 19.09 |
| common-mode load, 7 units, in (uA) | 0.9193 | 0.9961 | 0.8263 | 0.9273 | 1.101 |
| cascoded sink XMNc, out (uA) | 20.16 | 20.03 | 20.19 | 20.65 | 20.19 |
| stage-2 start-up device, out (uA) | 3.43e-07 | 3.88e-11 | 1.01e-05 | 0.01599 | 1.87e-05 |
| sum in less out (nA) | -0.07103 | -0.02880 | -0.3829 | -0.4686 | -0.1023 |

#### out1n

| Quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| folding cascode XMC, in (uA) | 19.24 | 19.04 | 19.36 | 19.73 | 19.09 |
| common-mode load, 7 units, in (uA) | 0.9193 | 0.9961 | 0.8263 | 0.9273 | 1.101 |
| cascoded sink XMNc, out (uA) | 20.16 | 20.03 | 20.19 | 20.65 | 20.19 |
| stage-2 start-up device, out (uA) | 3.43e-07 | 3.88e-11 | 1.01e-05 | 0.01599 | 1.87e-05 |
| sum in less out (nA) | -0.07103 | -0.02879 | -0.3829 | -0.4686 | -0.1023 |

#### outp

| Quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| driver XMP, in (uA) | 188.4 | 197.8 | 189.2 | 194.9 | 192.8 |
| controlled load XMC, out (uA) | 195.1 | 203.8 | 195.1 | 202.2 | 200.4 |
| output pin to network and load, out (uA) | -6.722 | -6.041 | -5.908 | -7.382 | -7.593 |
| sum in less out (nA) | 4.67e-04 | 0.002932 | -0.6917 | -1.258 | -0.01135 |

#### outn

| Quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| driver XMP, in (uA) | 188.4 | 197.8 | 189.2 | 194.9 | 192.8 |
| controlled load XMC, out (uA) | 195.1 | 203.8 | 195.1 | 202.2 | 200.4 |
| output pin to network and load, out (uA) | -6.722 | -6.041 | -5.908 | -7.382 | -7.593 |
| sum in less out (nA) | 9.70e-04 | 0.002988 | -0.6915 | -1.253 | -0.009979 |
<!-- end generated: balance -->

## Performance

<!-- begin generated: rows -->
<!-- end generated: rows -->

## Curves

Open-loop gain and phase of the loaded amplifier at tt, at ss_hot (lowest UGF) and at ff_cold
(lowest phase margin). The data comes from a copy of the loop_dm bench that writes its
waveforms, run by `signoff sim tools/datasheet.toml plot_loop` on the extracted core.

![Open-loop gain and phase](open_loop.png)

The 400 mV input step in gain 2 (800 mV at the output) at tt and ss_hot, from a copy of the
step bench, extracted core.

![Step](step.png)

Input offset against trim code at the five corners with no mismatch, extracted core, from the
plot_trim deck that `tools/datasheet.py` writes (the amplifier in the gain-2 network at zero
input, the offset being the differential output over the noise gain of 3).

![Offset against trim code](trim.png)

Input-referred noise density at tt and ss_hot, from a copy of the noise bench on the schematic,
as the specification holds noise.

![Input noise](noise.png)

## Mismatch and crossings

Mismatch runs use the kit's mismatch models with fixed seeds, in `signoff run`:

| Row | Samples | Worst | Limit | Bench |
|---|---|---|---|---|
| trim_range (untrimmed offset inside the range) | 10 at each corner | 12.7 mV margin, ff_cold | at least 0 | trim |
| trim_residual | 10 at each corner | 0.66 mV, ss_cold | at most 1 mV | trim |
| trim_step (DAC step 15 to 16) | 30 at ss_cold | sigma 0.092 LSB | at most 0.2 LSB | dac_step |
| cm_mismatch (output common mode at zero input) | 10 at each corner | 13.7 mV, ss_hot | at most 15 mV | closed_loop |
| cm_sigma | 30 at ss_hot | sigma 5.00 mV, open | at most 3 mV | closed_loop |
| cancellation (common-mode load) | 10 at each corner | 0.665, ff_cold | at most 0.75 | cancel |

`make crossings` runs the shortest bench of each block (loop_dm, closed_loop, startup, loop_cm1,
loop_cm2, dac) at fifteen crossings of the supply, temperature and process ranges that the locked
corners leave out, on the extracted core. Every row is met at every crossing, with a gain of at
least 65.9 dB, a differential margin of at least 69.8 degrees, a cmfb1 margin of at least 60.0
degrees and an output common-mode error of -3.8 mV to 2.2 mV. The record is
[crossings.rst](crossings.rst).

## Area

The drawn core covers 14,703 um2 (core.area_um2 of the LVS check in
`signoff run signoff/core.toml`).

![Core layout](core_layout.png)

``bias``, ``stage2`` and ``cmfb2`` are not drawn, so the area of the whole amplifier is not known.
Their devices cover 1,852 um2 of gate, MIM and resistor area (the sum of W times L over the
netlists in `build/netlist/`), against 1,121 um2 for the devices of the core.

## Not run

- ``bias``, ``stage2`` and ``cmfb2`` have no layout, so every figure holds their schematics with
  estimated wire loads, and no DRC, LVS or extraction covers them.
- The noise figures come from `.noise` on the schematic. ngspice has no periodic noise analysis,
  and the ADC's sampling is not part of any bench.
- The output common-mode spread over mismatch (cm_sigma, 5.00 mV at ss_hot against the project's
  own 3 mV budget) stays open in `signoff/pending`. The input noise stretch goal is missed.
- The trim search runs 10 mismatch samples at each corner in CI. Larger sets run in the model's
  records only.
