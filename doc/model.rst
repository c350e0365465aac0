Amplifier model
===============

The Python model in ``lory_split/model.py`` describes Lory-split by the nodal equations of a
differential half circuit and of the two common-mode loops. That file holds the equations alone and
runs no simulator. Every value in those equations comes from small block simulations that the
``model`` bench (``lory_split/model_decks.py``) runs at the same corner, through signoff's own
models and cells. The bench then simulates the transistor step in the same run and prints the
two settling times side by side.

Run the bench at one corner with:

.. code-block:: console

   make netlist layout
   signoff sim signoff/lory_split.toml model --corner tt --out build/m_tt

The run folder (``build/m_tt/spec/model/tt``) keeps every deck, its log and its data, and the
model's parameters in ``model_parameters.json``. A run takes about two and a half minutes at tt
on one core, the transistor step running after the block decks. ``make records JOBS=1`` runs the
bench at every locked corner, one corner at a time, and writes :doc:`records`.

The bench prints these figures, with the model's own under plain names and the transistors' under
names that begin with ``transistor_``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - settle_err_pct
     - %
     - \|settle_ns - transistor_settle_ns\| / transistor_settle_ns, for the row model_agreement
   * - settle_ns
     - ns
     - model's 0.1 % settling of the 800 mV step, worse edge (row model_settling)
   * - gain_db, ugf_mhz, pm_deg, fc_mhz
     - dB, MHz, deg, MHz
     - model's open-loop gain at 1 kHz, its unity crossing (row model_ugf), and the margin and
       crossover of its loop gain
   * - pm_cm1_deg, fc_cm1_mhz, pm_cm2_deg, fc_cm2_mhz
     - deg, MHz
     - margin and crossover of each common-mode loop
   * - cm_err_mv, cm_200_mv
     - mV
     - output common mode less vref at zero input, and at +/-200 mV per side
   * - noise_nv, noise_GROUP_nv
     - nV/rtHz
     - input noise at 1 MHz, in total and by block
   * - trim_lsb_mv, trim_low_mv, trim_high_mv
     - mV
     - trim step per code and the offsets that codes 0 and 31 cancel
   * - transistor_settle_ns, transistor_settle_rise_ns, transistor_settle_fall_ns
     - ns
     - the transistor step, as ``benches/step.sp`` prints it
   * - transistor_noise_nv
     - nV/rtHz
     - the transistors' input noise at 1 MHz from the noise deck

Differential half circuit
-------------------------

The half circuit has three nodes and the inner node z of the Miller network. x is the amplifier
input (inp), a is the first-stage output that drives this side's output (out1n for outp), and o is
the output (outp). The gain-2 network's Rf returns from x to the other side's output, which is -vo
in the half circuit. The equations are::

    (Cin + Cnet) dvx/dt = (vs - vx) / (Rin + Rs) - (vx + vo) / Rf

    C1 dva/dt + Cgd d(va - vo)/dt = i1 - G1 va - (va - vz) / Rz

    C2 dvo/dt + Cgd d(vo - va)/dt = -gm2 va - G2 vo + (va - vz) / Rz - (vo + vx) / Rf

    Cc d(vz - vo)/dt = (va - vz) / Rz

    (1 / 2 pi f_fold) di1/dt = I1(vx) - i1

vs is half the differential source, Rs its 50 ohm. I1(vx) is the stage-1 current into a at an input
of vx, read from a DC sweep of the core, so it carries the large-signal limit of the first stage
(about 21 uA at every corner, close to the 20 uA of each out1 sink). Its slope at zero is -gm1. The
fold nodes add a pole at f_fold to the stage-1 current. C1 holds the core's out1 capacitance and
the stage-2 gate, C2 the stage-2 drain, the cmfb2 inputs and the load capacitor. The second pole
and the Rz zero follow from these equations and are not entered apart.

The open-loop gain is v(o)/v(x) with the loop broken between the network and the amplifier input,
as ``loop_dm`` breaks it, and the UGF is its unity crossing. The loop gain comes from Tian's double
injection at the same break, solved on the model's own equations and combined as ``loop_dm``
combines it, and the phase margin is read at its crossover.

The step is the source of ``benches/step.sp``: 400 mV differential, 1 ns edges at 100 ns and
400 ns. The model integrates its equations in 20 ps steps, with the linear part propagated exactly
by its matrix exponential and the stage-1 current beyond its linear part added at each step. The
settling is measured as the step bench measures it: the final value is the mean of the last 50 ns
of each plateau, and the settling time is the last crossing of 0.8 mV (0.1 % of the 800 mV output
step) after each edge, the worse edge of the two. An output that still moves at the end of a
plateau gives its last crossing there, as it does in the step bench.

Common-mode loops
-----------------

For the common mode the two sides are joined. Node a is out1, o the outputs, c1 the cmfb1 output
(vcmfb1) and c2 the cmfb2 output (vcmfb2). The equations, at a frequency, are::

    Y1cm va + 2 Ym (va - vo)                  = gL1(s) vc1
    Yocm vo + 2 Ym (vo - va) + Ynet vo        = -2 gm2 va + gL2 vc2
    (Gc1 + s Cc1 + s CL1) vc1                 = gmc1(s) va
    (Gc2 + s Cc2 + Ym2 + s CL2) vc2           = (gmc2(s) + Yff) vo

    Ym2 = s Cm2 / (1 + s Rm2 Cm2)
    Yff = s Cff / (1 + s Rff Cff)
    gmc2(s) = gmc2 (1 + 1/(1 + s/wm2)) / (2 (1 + s/wc2))

Ym is the Miller network with Cgd, Y1cm and Yocm the common-mode admittances of out1 and the
outputs, Ynet the network's Rf and Rin in series to the source, gmc1 and gmc2 the split pairs'
transconductances into their output nodes, each with its own pole, gL1 and gL2 the controlled
loads, and CL1 and CL2 their gate capacitances. Both sides of the cmfb2 split pair share the pole
wc2 of their diode loads, and the reference side's half reaches vcmfb2 through the NMOS mirror as
well, whose large gates give it the pole wm2 at a few MHz. Together they form a pole-zero doublet.

The cmfb2 Miller capacitors (0.9 pF from each half's source node to vcmfb2) enter twice. Seen from
the outputs, the source nodes follow the output common mode, so the capacitors carry a current
Yff vo straight into vcmfb2 that leads the sensing path; it flows through the output resistance
of the sensing sources, Rff, so it is a capacitance Cff behind Rff. Seen from vcmfb2 with the
outputs held, they load the node as Cm2 in series with Rm2, the resistance of the source nodes.
Gc2 and Cc2 are what remains of the vcmfb2 node: the cascoded copies and the wiring. At tt Cff is
1.87 pF behind 5.5 kohm and Cm2 1.95 pF behind 8.4 kohm, against 0.70 pF for Cc2 and 0.66 pF for
the stage-2 load gates (CL2) (model bench, tt, extracted core). Each loop is broken at its output
pin (vcmfb1 against the stage-1 load gates, vcmfb2 against the stage-2 load gates) and solved by
Tian's double injection, as ``loop_cm1`` and ``loop_cm2`` break it.

The output common-mode error at zero input is a chain. The first loop leaves out1 at an error
Eout1 against vrep, read from the operating point of the whole amplifier. Stage 2 and the cmfb2
loop carry it to the output with a gain S, the DC value of v(o)/v(a) with a forced. The stage-2
loop adds its own error E2, the output common mode of bias, stage2, cmfb2 and the network with out1
held at vrep::

    cm_err = E2 + S Eout1,    S = -2 gm2 / (Go (1 + T2))

where Go is the output common-mode conductance and T2 the DC gain of the cmfb2 loop. At tt E2 is
-0.31 mV, Eout1 is 6.2 mV and S is -0.0086, because the cmfb2 loop has a DC gain of about
69 dB, so the chain gives -0.37 mV.

The degenerated split pair of cmfb2 senses the mean of the outputs as long as the sink of the lower
half stays in saturation, so the output common mode moves by a few mV at most over the swing. The
model reads the pair's current into the held vcmfb2 node from a DC sweep of
cmfb2 over differential swing (0 V to 0.8 V) and common mode (0.1 V to 0.8 V), and finds the common
mode at which that current equals its zero-swing value, less the current that the stage-2 loads
need at the new level. The model holds the stage-2 loads in saturation, so its curve is the
sensing alone once the lower output falls within about 0.15 V of ground.

With the vcmfb2 node free, a sensed current change dI moves vcmfb2 by dI/Gc2, and the loads move
the output by gL2 dI/(Gc2 Go). The common mode at a swing vd is therefore the level v at which::

    I(vd, v) - I(0, v0) = (Gc2 Go / gL2) (v - v0)

where I is the sensing table, v0 the common mode at zero swing and Go the output common-mode
conductance with the network. Gc2, Go and gL2 are the DC values of the cmfb2, stage-2 and network
decks, the same values that set the loop gain of ``loop_cm2`` in the model. With a diode at vcmfb2
the right side would take part of the sag. The cmfb2 of this design drives vcmfb2 from a cascoded
node (Gc2 of 90 nS at tt), so the right side nearly vanishes, and the level is where the sensed
current returns to its zero-swing value. The bench accepts a vcmfb2 conductance down to 1 pS. It
also checks that the table's slope over common mode at zero swing is within 10 % of the cmfb2
transconductance of the AC deck (17.33 uS for both at tt), because the sag and the loop gain must
come from the same current into vcmfb2.
``tests/test_model.py`` holds the law against the DC solution of the common-mode equations above
for a diode and for a high-impedance node.

``make records`` compares this curve with a transistor sweep of the closed-loop circuit on the
extracted core at 0 mV to 200 mV per side (:doc:`records`, section "Model against the transistor
sweep"). The model is read at the swing that the transistors reach, about 0.5 % below the set
swing. At 200 mV per side and tt the model and the transistors both give -1.8 mV, inside the 5 mV
that the model must hold there. The two differ by at most 0.1 mV at every corner and swing. The
largest common-mode shift is at ss_cold, 12.1 mV at 200 mV per side, where the sink of the lower
half leaves saturation.

Offset, trim and noise
----------------------

The core deck measures the out1 current difference at each of the 32 trim codes with out1 held and
zero input. The model turns each code's current into an output offset by its own DC solution of
the half circuit in the gain-2 loop, read as (v(outp) - v(outn))/3 like the trim search reads it.
``TrimModel`` gives the offset against code for ``lory_split/trim.py``'s ``search``, so the search
runs on the model as it runs on the transistors.

The noise deck is the circuit of the noise bench. It reads every noise generator's integral over a
band of 0.99 MHz to 1.01 MHz, groups them by block (core, stage2, cmfb2, bias, network and the 50
ohm source resistors) and scales the groups to the output density at 1 MHz. The core gives nearly
all of it (21.77 nV/rtHz of 21.77 at tt), and stage 2 the next most (0.24 nV/rtHz). The model
refers each group to the input through its own gain at 1 MHz, with the inputs driven and each
output loaded by Rf, Rin and the source resistance in series, as the noise bench holds the
amplifier.

Where each parameter comes from
-------------------------------

Every block deck instantiates the cells themselves (``xbias``, ``xcore``, ``xstage2``,
``xcmfb2``) wired as in ``spice/lory_split.spice``, each copy with its own bias, and holds the node
that it measures at with a source at the operating point of the whole amplifier in the gain-2 loop
(deck ``op``). With out1 held at its operating point, cmfb1 sees what it sees in the amplifier, so
the core sits at its own operating point. No deck reads a device inside the core. A current is the
current that the block returns into the held node, an admittance is that current per volt of AC
drive, and a capacitance is -Im(Y)/w fitted from 1 MHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Drive and held nodes
     - Read as
   * - Rin, Rf
     - ``network_ac``
     - sump driven, the other pins held
     - 1/Re of the current into sigp and outn at 1 kHz
   * - Cnet, load capacitance
     - ``network_ac``
     - sump driven, or outp driven
     - capacitance at the driven pin
   * - Cin, gm1, f_fold
     - ``core_ac``, copy a
     - inputs driven differentially, out1 held
     - input capacitance, the out1n less out1p current at 1 kHz, and a one-pole fit where the
       lag lies between 3 and 60 degrees
   * - I1(vx)
     - ``core_dc``
     - differential input swept over +/-0.6 V, out1 held
     - odd part of half the out1n less out1p current
   * - G1, core part of C1
     - ``core_ac``, copy b
     - out1 driven differentially
     - conductance at 1 kHz and capacitance
   * - stage-2 gate part of C1, gm2, G2, stage-2 part of C2
     - ``stage2_ac``, copies a and b
     - out1 or the outputs driven differentially, the others and vcmfb2 held
     - gate and drain capacitance with the bridge removed, and the outp current per out1n volt
       less the bridge
   * - Cc, Rz, Cgd
     - ``stage2_ac``, copy b
     - outputs driven, out1 held
     - fit of jw Cgd + jw Cc / (1 + jw Rz Cc) to the current into out1, 1 MHz to 1 GHz
   * - cmfb2 part of C2 and Yocm
     - ``cmfb2``, copies a and c
     - outputs driven in common or differential mode, vcmfb2 held
     - conductance and capacitance at the outputs
   * - Y1cm, gmc1 and its pole
     - ``core_ac``, copy c
     - out1 driven in common mode, vcmfb1 and the load gates (vload1) held apart
     - out1 admittance and the current into vcmfb1
   * - Gc1, Cc1
     - ``core_ac``, copy d
     - vcmfb1 driven
     - admittance of vcmfb1
   * - gL1 and its pole, CL1
     - ``core_ac``, copy e
     - vload1 driven
     - current into out1 and admittance of vload1
   * - gmc2, its poles, Cff, Rff
     - ``cmfb2``, copy a
     - outputs in common mode, vcmfb2 held
     - current into vcmfb2, its value at 1 kHz as gmc2, and a fit of gmc2(s) + Yff from 1 kHz
       to 10 MHz, with Cff not negative. The mirror pole, and then Rff, is kept only where the
       fit without it misses by more than 1 % (rms) and it halves the error, because a pole
       above the band can stand in for another
   * - Gc2, Cc2, Cm2, Rm2
     - ``cmfb2``, copy b
     - vcmfb2 driven, outputs held
     - conductance at 1 kHz, and a fit of jw Cc2 + jw Cm2 / (1 + jw Rm2 Cm2) to the rest of the
       admittance from 10 kHz to 30 MHz
   * - gL2, CL2
     - ``stage2_ac``, copy c
     - vcmfb2 driven, out1 and outputs held
     - current into the outputs and admittance of vcmfb2
   * - Eout1
     - ``op``
     - whole amplifier, zero input
     - (xdut.out1p + xdut.out1n)/2 - xdut.vrep
   * - E2
     - ``stage2_error``
     - bias, stage2, cmfb2 and network, out1 tied to vrep
     - output common mode less vref
   * - trim currents
     - ``core_dc``
     - 32 codes, out1 held, zero input
     - half the out1n less out1p current
   * - sensing table
     - ``cmfb2``, copy d
     - DC sweep of swing and common mode, vcmfb2 held
     - current into vcmfb2
   * - noise groups
     - ``noise``
     - the noise bench's circuit
     - generator integrals by block, scaled to the density at 1 MHz

The bench checks every value it reads: a missing, doubled or garbled line, a value that is not a
finite number, an ngspice error line or a nonzero exit stops the bench with the reason on stderr,
and so does a parameter outside a wide plausible range, a sign that contradicts the circuit (for
example a stage-1 transconductance that raises out1n with inp) or a stage-1 transfer whose slope at
zero lies more than 20 % from gm1. The cmfb2 fit stops the bench when the measured current departs
from gmc2(s) + Yff by more than 10 % (rms of the relative error) over its band. With the final
cmfb2 (0.9 pF Miller capacitors, mirror 80u/10u) the fit with Rff held at zero missed by 11.3 % at
ff_hot and stopped the bench; with Rff it fits within 1.3 % to 2.4 % rms over the five corners, and
within 5.6 % to 11.6 % at the top of the band (9.3 MHz). Four corners need one pole only, at 3.0
MHz to 5.4 MHz; ff_hot keeps the mirror pole at 1.58 MHz and no shared pole. Cff reads 1.28 pF to
2.12 pF and Rff 4.0 kohm to 6.4 kohm (model bench, ``make records``, extracted core). A departure
confined to the top decade can pass the rms gate.

Model against transistors
-------------------------

The table gives each figure as model / transistors at the five locked corners. The model's
figures come from runs of ``signoff sim signoff/lory_split.toml model --corner CORNER``, and
the transistor step is the one that each of those runs simulates, with the deck and measure of
``benches/step.sp``. The loop figures come from runs of ``signoff sim signoff/lory_split.toml
BENCH --corner CORNER`` of the benches named in the table, and the common mode from the
transistor sweep of ``make swing`` (:doc:`records`). signoff simulates the core from its
extracted layout because the configuration gives the core its ``layout`` key, and every one of
these runs closed with "Schematic of bias, stage2, cmfb2", so each figure is on the extracted core
with bias, stage2 and cmfb2 as schematics.

.. list-table:: Model / transistors, extracted core
   :header-rows: 1

   * - Figure (transistor bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 0.1 % settling, ns (model)
     - 37.27 / 36.15
     - 42.19 / 43.79
     - 49.12 / 40.92
     - 33.01 / 35.08
     - 31.25 / 36.55
   * - settle_err_pct, % (model)
     - 3.09
     - 3.65
     - 20
     - 5.9
     - 14.5
   * - DC gain, dB (loop_dm)
     - 73.79 / 73.79
     - 73.68 / 73.68
     - 71.71 / 71.71
     - 72.09 / 70.71
     - 74.43 / 74.43
   * - UGF, MHz (loop_dm)
     - 148.9 / 151.1
     - 178.7 / 179.4
     - 120.1 / 121.6
     - 122.2 / 124.8
     - 181.7 / 184.5
   * - loop crossover, MHz (loop_dm)
     - 47.1 / 46.9
     - 66.2 / 65.4
     - 33.6 / 33.5
     - 39.6 / 39.6
     - 63.8 / 63.6
   * - phase margin, deg (loop_dm)
     - 73.0 / 71.7
     - 69.0 / 68.0
     - 79.4 / 78.3
     - 70.0 / 68.9
     - 65.5 / 64.2
   * - cmfb1 margin, deg (loop_cm1)
     - 82.5 / 81.6
     - 86.8 / 86.0
     - 85.9 / 84.3
     - 81.8 / 79.5
     - 76.3 / 77.6
   * - cmfb1 crossover, MHz (loop_cm1)
     - 8.93 / 9.11
     - 10.05 / 10.18
     - 5.98 / 6.24
     - 7.35 / 7.74
     - 13.36 / 13.31
   * - cmfb2 margin, deg (loop_cm2)
     - 96.8 / 99.8
     - 103.1 / 106.7
     - 101.9 / 101.8
     - 97.3 / 95.8
     - 87.8 / 97.1
   * - cmfb2 crossover, MHz (loop_cm2)
     - 11.47 / 10.89
     - 14.63 / 13.35
     - 7.09 / 7.20
     - 8.36 / 8.60
     - 17.40 / 15.91
   * - output common mode at zero input, mV (swing sweep)
     - 0.17 / 0.2
     - -1.12 / -1.1
     - 1.05 / 1.0
     - 2.16 / 2.1
     - -0.22 / -0.2
   * - output common mode at +/-200 mV per side, mV (swing sweep)
     - -2.1 / -2.1
     - 15.1 / 14.9
     - 1.0 / 1.0
     - -4.3 / -4.2
     - -3.4 / -3.4
   * - input noise at 1 MHz, nV/rtHz (model bench, noise deck)
     - 16.01 / 16.01
     - 13.90 / 13.90
     - 19.82 / 19.83
     - 18.46 / 18.48
     - 12.98 / 12.98

The row model_agreement binds at tt, where it is met with 3.1 %. The differential small-signal
figures agree within 3 %, except the DC gain at ff_hot, which the model gives 1.4 dB high. The
model reads the cmfb1 loop within 0.8 to 2.3 degrees of ``loop_cm1``, with its crossover 0.4 % to
5.0 % apart, and the cmfb2 loop within 0.1 to 9.3 degrees of ``loop_cm2``, with its crossover 1.5 %
to 9.6 % apart; the widest gap is at ff_cold (87.8 against 97.1 degrees). The fit of the cmfb2
transconductance ends at 10 MHz and still misses there by 5.6 % to 11.6 %. The model's settling is
within 6 % of the transistors' at tt, ss_cold and ff_hot. At ss_hot it is 20 % slow and at ff_cold
15 % fast, and the cause has not been traced; with the earlier cmfb2 (0.3 pF Miller capacitors,
mirror 40u/20u) these two read 14 % and 19 %, and the transistor step at ss_hot has since become
2.1 ns faster while the model's has not moved. These figures are from one run of the model bench
(``make records``), ``loop_dm``, ``loop_cm1`` and ``loop_cm2`` (``signoff run
signoff/lory_split.toml``) and the swing sweep at each corner, on the extracted core with the sizes
before the programmable-gain version.

The programmable-gain version split the stage-2 Miller capacitance into a fixed 0.44 pF part and
switched parts, of which the amplifier ties the 0.11 pF cc12 part on through its switch, and
lowered Rz from 5.3 to 4.5 kohm. With them the model bench of ``make records`` reads the settling
agreement at 6.8 % at tt (row model_agreement, met), 3.5 % at ss_cold, and 39.6 % at ss_hot
(model slow), 19.9 % at ff_hot and 30.3 % at ff_cold (model fast) (:doc:`records`). The
transistors settle faster at ss_hot (33.0 ns against 40.9 ns) while the model's settling moved
little. The model fits one Miller branch, which does not describe a part in series with its
switch; this has not been traced further, and only tt gates.

Limits of the model
-------------------

- The half circuit is linear apart from the stage-1 transfer. Stage 2 is linear, and its
  common-mode admittances are taken equal to its differential ones, since its only cross-coupled
  devices, the start-up devices, are off.
- The common mode of the input does not reach out1 in the model. The cascoded tail rejects it.
- gL2 has no pole. Its lag is about 4 degrees at 180 MHz in the stage-2 deck.
- The cmfb2 transconductance is two poles and a feed-forward capacitance behind a resistance,
  fitted up to 10 MHz, and the vcmfb2 node one conductance, one capacitance and one series
  branch, fitted up to 30 MHz. The sensing path's own rise above 10 MHz is left out.
- The sensing curve holds the stage-2 loads in saturation (see above).
- The step is measured as the step bench measures it, so an edge whose output still moves by more
  than the band in the last 50 ns of its plateau reads as the whole plateau (300 ns).

Programmable-gain version
-------------------------

The same bench runs on ``lory_split_pga`` as ``python3 -m lory_split.model_decks pga``, which
signoff runs as the command bench ``pga_model`` of ``signoff/lory_split_pga.toml`` with the gain
code in ``SIGNOFF_GAIN``. The block decks then set the stage-2 Miller parts of that code (both
switched parts off at gain 8), and the network deck measures the ``pga`` leaf itself: the string,
the tap of the code, the tap tree's resistance and the capacitance from each output to its
summing node. The bench takes Rin and Rf from the measured tap and stops when their ratio is more
than 1 % from the code's. The transistor step is the version's 800 mV output step
(``benches/pga/step.sp``) at the same code.

At gain 8 and tt the string reads 45.03 kohm (Rin 5.003 kohm, Rf 40.02 kohm) and the tap tree
965 ohm. The lead capacitance reads 57 fF, not the 75 fF drawn: from 1 kHz up the coupling from
the output to the summing node is about 55 fF, and 76 fF at 1 GHz, most likely because the
string's own capacitance to the substrate takes part of the lead's current. The model uses the
measured value. With Rz at 5.3 kohm the model settled in 80.70 ns and the transistors in 74.71 ns, 8.0 % apart
(row ``pga_model_agreement``, at most 15 %, ``signoff sim signoff/lory_split_pga.toml pga_model
--corner tt --at gain=8``, extracted core). The model's loop crossed at 16.84 MHz with 94.9
degrees against 16.45 MHz and 94.2 degrees in ``pga_loop_dm``. With Rz at 4.5 kohm the row reads
8.4 % in ``signoff run signoff/lory_split_pga.toml``.

The other codes were run once and are judged by no row: the model and the transistors differ by
2.5 % at gain 1, 27.3 % at gain 2 and 18.9 % at gain 4. At gain 2 the loops agree (48.0 against
46.4 MHz, 78.9 against 80.2 degrees) but the transistors settle in 31.9 ns and the model in 40.6
ns. The single Miller branch that the model fits may not describe the switched 0.11 pF part in
series with its switch; this has not been traced.

Planted fault
-------------

``tests/faults/cc_decade.patch`` draws each fixed Cc at w = 171.7 um instead of 17.17 um, a
slipped decimal point. The model bench at tt on a copy of the sources with the patch applied and the
netlists rebuilt (``make netlist``) read as follows, in the faults check of ``signoff run
signoff/lory_split.toml``. Both edges still move at the end of their
plateaus, so both settling figures read the whole plateau (300 ns).

.. list-table:: Model bench at tt, extracted core
   :header-rows: 1

   * - Figure
     - Without the fault
     - With the fault
   * - settle_ns (model)
     - 36.37
     - 300
   * - transistor_settle_ns
     - 34.07
     - 300
   * - ugf_mhz (model)
     - 139.7
     - 155.9
   * - fc_mhz (model)
     - 44.0
     - 6.28
   * - pm_deg (model)
     - 71.3
     - 118.7

The row model_settling (the model's settling, at most 120 ns) catches the fault. The row model_ugf
does not. Before the Miller capacitance was split for the programmable-gain version, ``loop_dm`` on
the same kind of copy read 167.4 MHz (``signoff sim``, tt, extracted core) against the model's
165.4 MHz, so the transistors agreed with the model; that run was not repeated with the split.
Above the Miller zero, which the fault moves down by a factor of ten, Cc is a short and the gain
rests on the plateau that Rz sets, about gm1 Rz (1.6, or 4.1 dB), so the unity crossing stays near
the second pole whatever Cc is. The loop crossover, which follows Cc, falls from 44.0 MHz to
6.28 MHz. The fault entry cc_decade aimed at model_ugf stays as a listed miss in
``signoff/pending``, and cc_decade_settling aims the same patch at model_settling.
