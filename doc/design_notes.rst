Design notes
============

Each entry below is a failure that a bench showed while the first cut was sized, with its
cause and the fix that went in. Figures name the bench, corner and netlist that gave them.
All runs were on the schematic netlists of their day, so later entries supersede earlier
figures.

Output common mode 59 mV low at every corner
--------------------------------------------

``closed_loop`` read an output common-mode error of -59 mV at tt (schematic). The fixed
part of each stage-2 load gave 139 uA where 107 uA was meant, because the sg13_lv NMOS at
L = 1 um has an Early voltage near 2 V and the load sits at VDS = 0.6 V while the bias
mirror sits at 0.2 V. The controlled part was left with 55 uA, and the split side of
``cmfb2`` starved (2.0 uA and 2.3 uA against 16.5 uA on the reference side).

The fixed load is now sized at its own VDS, with L = 2 um, and the controlled load and the
``cmfb2`` diode share one length, so the controlled share is about 55 % of the load at
balance. The device tables (:doc:`device_tables`) read VA at 0.3 V, which is pessimistic
for long NMOS devices, so their VA column only ranks lengths.

Differential gain of 46 dB
--------------------------

``loop_dm`` gave 45.9 dB at tt (schematic) with the first sizes. The input pair sits at
VDS = 0.25 V to 0.5 V, where the sg13_lv NMOS has an intrinsic gain of only 20 to 35, and
each output is loaded by Rf (33 uS) as well as by its own devices. These attempts were made:

#. Longer channels (input pair 16u/1u, stage-2 loads at L = 2 um and 1 um): 49.3 dB at tt.
   Longer NMOS channels barely raise gm/gds at this drain voltage.
#. A cross-coupled PMOS pair on out1 (gates crossed, sources at vdd), whose negative
   differential conductance cancels part of the pair's gds. At 1 um/1 um it cancelled all
   of it and the gain read 92.9 dB at tt, close to latching, while ss_hot stayed near
   50 dB.
#. More drain voltage for the input pair at ss_hot (a pair with a larger VGS, a wider
   stage 2 for a lower VSG2, a wider ``cmfb1`` split pair to keep its tail saturated) and a
   cross-coupled pair of 1.1 um/1 um, which cancels about 80 % of the out1 conductance at
   tt, ss_cold and ff_hot. This gives 67.1 dB at tt, 66.4 dB at ss_cold, 61.5 dB at ff_hot
   and 55.5 dB at ss_hot (``loop_dm``, schematic).

The cross-coupled devices draw their current at the stage-2 density, so their gm tracks
gm2, while the pair's gds and gm follow mobility and drain voltage. At ss_hot the
cancellation falls to about 60 %, and a larger pair would latch at the other corners, so
``dc_gain`` stays open at ss_hot.

Input pair in triode at ss_hot
------------------------------

With an 8u/0.5u pair and a 40u stage 2, the pair's drain-source voltage at ss_hot was
0.095 V (``closed_loop`` op, ss_hot, schematic) and the gain fell to 32 dB. At ss_hot the
NMOS threshold is low, so the tail node rises (0.8 V - VGS1 = 0.39 V), while the low supply
and slow PMOS pull out1 (vdd - VSG2 = 0.48 V) down. To first order the pair's margin is
out1 - 0.8 V + Vth, whatever its size, so out1 has to rise at the slow corners. Stage 2 is
now 100u/0.4u with a 5u replica, which lowers VSG2, and the pair is 4u/0.5u at 27 uA. The
pair has 0.26 V of drain-source voltage at ss_hot against a saturation voltage of 0.21 V.

cmfb1 tail in triode
--------------------

The PMOS split pair of ``cmfb1`` has its gates at out1, so its tail has only
VSG2 - VSG(split) of headroom. With the tail gate on vbp (VSG 0.52 V, saturation near
0.18 V) the tail sat at 0.17 V to 0.10 V and lost up to 10 % of its current, which moved
the balance point of the loop (out1 up to 25 mV off vrep at tt, ``closed_loop`` op,
schematic). The split halves are now 30u/0.5u for a low VSG, and the tail mirrors a
weak-inversion PMOS diode (``vbpt``, a new port of ``bias`` and ``cmfb1``) whose saturation
voltage is near 0.1 V.

Out1 window
-----------

Out1 must stay above the tail node by the pair's saturation voltage and below
vdd - VSG(split) - VSD(cmfb1 tail). Widening stage 2 to 120u with 15u split halves raised out1
to 0.72 V at tt and left the ``cmfb1`` tail only 0.10 V. The split halves were doubled
before stage 2 was widened again. The window is
narrowest at ss_cold (about 0.40 V to 0.50 V). The final sizes (stage 2 at 100u with a
``cmfb1`` split pair of 30u halves) hold out1 at 0.71 V at tt and 0.51 V at ss_cold.

Fixed stage-2 load at L = 4 um
------------------------------

A fixed load of 81.6u/4u was tried for a lower gds. Its threshold moves far more over the
corners than that of the L = 1 um controlled load and its diode, so at ss_cold it carried
152 uA against 117 uA at tt, and the output common mode fell 26 mV (``closed_loop``,
ss_cold, schematic). The fixed load went back to 40.8u/2u.

Trim DAC units in triode and an LSB twice the target
----------------------------------------------------

The first DAC had 0.5 um units at L = 4 um. They sat in triode (VSD 0.22 V against a
saturation voltage of 0.23 V), the 16-unit source gave 4.8 uA where 16 x 0.38 uA was meant,
and the trim search read an LSB of 2.08 mV at tt (``trim``, tt, schematic), so half an LSB
already exceeded the 1 mV residual. The units are now 2.5u/2.5u with W/L = 1 for a low
saturation voltage, each bit is one device with 2^k fingers, and the reference diode has
32 unit fingers. The LSB is 1.07 mV to 1.23 mV over the corners (``dac``, schematic) and
the 15-to-16 step has a sigma of 0.11 LSB at ss_cold (``dac_step``, 30 samples).

Input offset of a small pair
----------------------------

A 2.5u/0.5u input pair gave an untrimmed offset sigma near 6.5 mV (``trim``, tt, 10
samples), so the 16 mV trim range covered only about 2.5 sigma. The pair is now 4u/0.5u at
27 uA, which keeps the headroom at ss_hot, and the worst untrimmed offset of the 10
samples lies 5.4 mV inside the range (``trim``, tt, schematic).


Low-voltage cascode bias at its edge
------------------------------------

With a 20 kohm gate step the NMOS cascode of the bias reference had 0.135 V across it at
tt. Rn is now 22 kohm and Rp 30 kohm, which puts both devices of each cascode near their
saturation voltage at tt. At ff_hot the NMOS pair still sits at its edge, because PSP's
saturation voltage rises with temperature while VGS falls.

Planted Rz fault not caught
---------------------------

The ``rz_short`` patch removes Rz and returns each Cc straight to the stage-2 gate. On the
first cut the loop kept 75 to 78 degrees under the fault (``loop_dm``, every corner,
schematic), because p2 lay far above the 20 MHz to 39 MHz crossover. The folded first stage
crosses higher (24 MHz to 44 MHz), and with Rz shorted the right-half-plane zero leaves
56.9 degrees at ff_cold and 60.5 to 65.2 degrees elsewhere (``loop_dm`` under the fault,
schematic), and ``pm_dm`` fails at ff_cold. The fault is caught.

Gain at ss_hot: the fourth attempt, a folded first stage
--------------------------------------------------------

The first cut gave 55.5 dB at ss_hot with the cross-coupled load, which cancelled more than
all of the out1 conductance at ff_cold (``loop_dm`` phase near 180 degrees at DC, pm_deg of
-275 degrees). The levers of the first cut were weighed one at a time on the schematic
(``loop_dm`` and ``closed_loop``, ss_hot, ss_cold and ff_cold):

.. list-table::
   :header-rows: 1

   * - Lever on the first cut
     - Gain at ss_hot
     - Gain at ss_cold
     - Output common mode, worst of the three
   * - None (first cut)
     - 55.5 dB
     - 66.4 dB
     - 9.3 mV (ss_hot)
   * - Controlled stage-2 loads at L = 2 um
     - 56.8 dB
     - 67.7 dB
     - -24.7 mV (ss_cold)
   * - Stage-2 driver 1.4 times wider (lower density)
     - 55.9 dB
     - 63.8 dB
     - 23.8 mV (ss_hot)
   * - Stage-2 current 20 % higher
     - 55.5 dB
     - 66.4 dB
     - 20.0 mV (ss_hot)
   * - Input pair at L = 1 um, same W/L
     - 52.8 dB
     - 68.9 dB
     - 17.4 mV (ss_hot)
   * - Cross-coupled pair cut to a fifth
     - 48.2 dB
     - 52.4 dB
     - 25.3 mV (ss_hot)

None reaches 60 dB at ss_hot, because the input pair sits 50 mV above its saturation
voltage there and its output conductance, not the loads, sets the out1 node. The first
stage is now a folded cascode: the pair's drains go to the fold nodes (trimp, trimn) near
vdd - 0.25 V, the PMOS folding cascodes carry the signal current into out1, and cascoded
NMOS sinks hold out1 from below. The pair's drain voltage no longer depends on out1, and
the cross-coupled load is gone. ``loop_dm`` reads 65.4 dB (ff_hot) to 69.8 dB (ff_cold) at
the five corners (schematic).

Folding stack at ff_hot
-----------------------

In the folded stage the PMOS load and its cascode share VSG2, about 0.40 V at ff_hot with
the 100 um driver. The cascode sat in triode there (``closed_loop`` op, ff_hot, schematic)
and the gain fell to 59 dB. The driver is now 60 um wide, which raises VSG2 to about
0.47 V at ff_hot, and the PMOS bias unit, the stage-1 loads and the cascodes run at half
the former current density, which lowers their saturation voltages.

Common-mode loop 1 read as positive feedback
--------------------------------------------

With the folded stage, ``loop_cm1`` read a DC loop phase of -180 degrees at every corner.
The first stage had become a high-impedance node in common mode, and a second loop closed
around it through the gain-2 network: out1 down, outputs up, input common mode up, more
current in the tail through its output conductance, and out1 down again. With cmfb1 open
that loop has a gain above one, so the amplifier without cmfb1 latches and the return
ratio at vcmfb1 has a right-half-plane pole. Two changes break it: a cascoded tail with a
low-density reference (vbt, vbtc from ``bias``), and a common-mode load on out1 of four
diode-connected and three cross-coupled PMOS units per side, all at VSG2. The units
lower the out1 common-mode impedance about tenfold while the differential conductance
rises by a quarter of the diode gm only, and their cancellation is three quarters of the
diodes by geometry, whatever the corner. ``loop_cm1`` now reads 52 to 67 degrees
(schematic, five corners).

Common-mode loop 1 margin against its controlled share
------------------------------------------------------

Doubling the controlled part of the stage-1 loads halves the out1 offset against vrep but
took ``loop_cm1`` to 24 degrees at ff_cold, because the larger load gates move the
vcmfb1 pole towards the crossover. The controlled part is a quarter of the load
(18 um against 59 um fixed), which keeps 52 degrees at ff_cold.

Output common mode spread over corners
--------------------------------------

The output common-mode error follows the out1 offset from vrep almost one for one, since
gm2 and the cmfb2 loop transconductance are both near 1.5 mS. Operating points over the
corners traced the spread of that offset to four causes, fixed in this order:

#. The bias reference cascode of the tail sat in triode at ff_hot, so the tail ran 7 %
   above its ratio. The reference now carries 20 uA at the tail's density.
#. The DAC injects 16 units into each fold node at code 16, and that current tracks gm1,
   so it is a third larger at -40 C than at 105 C. A copy of 16 units is now sunk again
   from both fold nodes (XMUQ, XMQd, XMQp, XMQn in ``trimdac``), which removed the
   temperature pattern of the error.
#. The fixed stage-2 load mirrored vbn at another length and drain voltage than the
   controlled part. The whole stage-2 load is now controlled, which also raises the cmfb2
   loop gain by about 6 dB.
#. Mismatch: the replica, the vbn mirrors, the cmfb1 diodes and the cmfb2 pair set the
   spread over samples. The replica is now 12 um at 40 uA, every vbn mirror is at
   L = 2 um, and the cmfb2 halves are 20 um2 each.

The fixed loads and the stage-2 load ratio were then centred, the ratio last so that the
worst mismatch sample at ss_hot stays inside the function limit. The nominal error is
-5.2 mV to 3.7 mV at the five corners and -3.8 mV to 2.2 mV at the crossings
(``closed_loop``, extracted core). Its spread over mismatch is in the last entry.

Trim LSB with the wider pair
----------------------------

The 8 um input pair raised gm1 by about a quarter, and the trim span fell to 12.8 mV at
ff_hot (``dac``, schematic), short of 15 mV. The DAC reference device (XMA, XMB) is now at
the pair's inversion level, and the gate step is 7.2 um of rppd. The LSB is 1.02 mV to
1.23 mV and the smaller range 15.3 mV to 18.4 mV over the corners (``dac``, schematic).

Miller network on the wrong side
--------------------------------

The ``cc_same_side`` patch returns each Miller network to the first-stage output on its own
side, which is in phase with the output that it drives, so the Miller capacitance gives
positive feedback. The loop phase then rises from about 1 degree at 1 kHz to about 120
degrees at the crossover. The loop benches report a phase that rises more than 5 degrees
above its 1 kHz value as no margin, with the negative of the rise as ``pm_deg``. Under the
fault ``loop_dm`` reads -122.8, -127.4, -120.8, -119.6 and -124.5 degrees at tt, ss_cold,
ss_hot, ff_hot and ff_cold, and ``step`` reads 296, 221, 259, 253 and 158 ns at the same
corners (schematic, the folded first stage with its final sizes).

Phase margin on the extracted core
----------------------------------

With the drawn core in place of its schematic, ``loop_dm`` read 60.1 degrees at ff_cold
and 64.9 degrees at tt, against 69.6 and 73.6 degrees on the schematic. The extraction
adds about 100 fF of wiring to each fold node (the DAC switches and the loads sit in
different columns of the core) and about 70 fF to each out1 node. Rz was 2.8 kohm, which
put the Miller zero far above the crossover. At 5.3 kohm the zero sits near 70 MHz and
gives back the phase: ``loop_dm`` reads 67.9 degrees at ff_cold on the extracted core.
Settling slows by a few nanoseconds, to 46 ns at ss_hot (``step``, extracted core).

Saturation margins in the folded stack
--------------------------------------

Operating points over the corners (schematic) showed the stage-1 sinks 10 mV inside triode
at ff_hot and the tail cascode only 7 mV above saturation at ss_hot. Rn is now 27 kohm,
which lifts the sinks' cascode gate, and Rt 11.5 kohm, which moves part of the tail node
from the bottom tail device to its cascode. The smallest margins above the saturation
voltage are now 22 mV (fixed PMOS load, ff_hot), 26 mV (tail cascode, ss_hot) and 28 mV
(tail, ff_hot), all short of the 50 mV aimed at. They are set by VSG2 at the fast corners
and by the 0.8 V input common mode at ss_hot, and every row is met with them.

Output common-mode spread over mismatch
---------------------------------------

The budget is a sigma of 3 mV for the output common-mode error at zero input. These
attempts were made, each measured with ``closed_loop`` over 30 samples at ss_hot:

#. The first folded stage, with a 1.2 um2 replica and L = 1 um vbn mirrors: 4.98 mV
   (schematic).
#. A replica of 4.8 um2 at 40 uA, every vbn mirror at L = 2 um, the cmfb2 halves at
   20 um2, the cmfb2 diode at twice the current and the cmfb1 diodes at 18 um2: 3.27 mV
   (schematic). The cmfb1 diodes at 32 um2 would take another few tenths of a millivolt,
   but their gate capacitance moves the s pole towards the loop and ``loop_cm1`` fell to
   42 degrees at ff_cold, so they stay at 18 um2.
#. The same circuit with the extracted core: 5.00 mV. With every multi-finger device of
   the three core leaves split into single-finger instances, as the extraction lists them,
   the schematic gives 4.36 mV. Part of the gap is therefore how the kit's mismatch model
   treats one multi-finger instance against separate fingers. The rest was not traced.

A sensitivity run (a 1 mV gate step on each device in turn, ss_hot, schematic) ranks the
contributors: the tail reference (XMT0, XMPe0), the cmfb1 mirror (XMNm, XMDs), the cmfb2
diode (XMNd) and the replica. The ``cm_sigma`` row stays open. Every sample still meets
the function limit: the worst of 10 samples at each corner is 13.7 mV (``cm_mismatch``,
extracted core).

Model fault and the model's unity crossing
------------------------------------------

The ``cc_decade`` patch draws each Cc ten times too large (w = 182.6 um for 18.26 um). It was
aimed at ``model_ugf``, but the model's unity crossing rises instead, from 117.3 MHz to
136.0 MHz at tt (``loop_dm`` reads 139.0 MHz with the fault, extracted core). With ten times
the Cc the Miller zero falls from 60 MHz to 6 MHz, and above it the gain rests on the
plateau that Rz sets (gm1 Rz is about 1.9), so the crossing stays above 50 MHz. The slip shows
in settling instead: the model settles in 279 ns and the transistors in 278 ns. The row
``model_settling`` (the model's own settling, at most 120 ns at tt) and the entry
``cc_decade_settling`` catch it. ``cc_decade`` stays as a listed miss in ``signoff/pending``.

Step measured on a moving plateau
---------------------------------

The step bench takes each final value as the mean of the last 50 ns of its 300 ns plateau.
Under ``cc_decade`` the output was still moving there, 13 mV short of where it ends up, so the
final value was wrong and the settling figure was read against it. The bench and the model now give an edge
the whole plateau (300 ns) when the output moves by more than the 0.8 mV band within the
window, and bench and model tests cover a first-order edge of 80 ns.

Output common mode at full swing
--------------------------------

The first ``cmfb2`` was a split pair of 20 um halves in weak inversion on one tail. Such a
pair senses a cosh-weighted mean of the outputs, so at +/-200 mV per side the output common
mode sat 163.5 mV below vref at tt and 148 mV to 174 mV below it over the five corners
(``closed_loop`` cm_m200_mv, extracted core).

Each sensing device now has its own sink, and the sources are joined only through rppd
units: two in series (2R) from each half to a star node and one (R) from the reference
device. No quiescent current flows in the units, so the source of the lower half stays at
its gate voltage less one VGS. Above that knee the split side carries
((v(outp) + v(outn))/2 - v(vref))/R more current than the reference side, whatever the
swing.
The degenerated pair has little transconductance, so the loop gain comes after the diode
loads: copies of the split and the reference side meet at a cascoded high-impedance node,
which drives the stage-2 load gates as vcmfb2. ``closed_loop`` reads -4.3 mV to 12.1 mV at
+/-200 mV per side (ff_hot and ss_cold, extracted core), and ``loop_cm2`` a loop gain of
65 dB to 71 dB.

Current mismatch behind the degeneration
----------------------------------------

The first degenerated version (20 um halves, sinks of 32 um2, diode loads of 64 um2, PMOS
copies of 16 um2 and an NMOS copy of 16 um2, R I of about 0.5 V at tt) held the swing, but the
output common mode at zero input spread with a sigma of 8.33 mV, and sample 7 read 19.6 mV
(``closed_loop``, ss_hot, 30 samples, extracted core). A current error dI in a sink, a
diode load or a copy reaches the output as dI R, which is the relative error times R I,
so each of these pairs weighs several times more than a pair of sensing devices. The
diode loads must run near threshold for headroom, which makes their gm/I and their share
larger still.

These steps were measured the same way:

#. Halves of 40 um, R I of 0.45 V, sinks at L = 8 um (128 um2 for a half), diode loads
   of 128 um2, PMOS copies of 64 um2 and an NMOS copy of 100 um2: 3.68 mV.
#. R I of 0.38 V, and the stacked NMOS diodes of the next entry with stage-2 loads of
   20 um: 3.22 mV.
#. PMOS copies at L = 4 um (128 um2) and an NMOS copy of 200 um2: 2.50 mV. This is the
   final circuit, and ``cm_sigma`` is met.

The worst of 10 samples at each corner is now 11.6 mV (``cm_mismatch``, ss_cold sample 10,
extracted core), against 13.7 mV with the weak-inversion pair.

Offset of the NMOS copy
-----------------------

With the stage-2 loads at 28.6 um and L = 2 um, vcmfb2 rose to about 0.49 V at tt, and the
output common mode at zero input moved to +12.5 mV at tt and +18.3 mV at ss_hot
(``closed_loop``, extracted core). The NMOS copy into vcmfb2 sat at a VDS of 0.09 V, below
its saturation voltage, and its cascode drain was 0.13 V above that of the diode side, so
the copy gave 0.5 % more current than the diode. A cascode gate from a separate
low-density diode did not track: at ff_hot the NMOS diode has only 0.26 V of VGS, its own
cascode went into triode, and the error was +7.2 mV there.

The cascode gate now comes from the top of two stacked diodes (MNrc over MNr), so the copy
works at exactly the VDS of the diode. That needs vcmfb2 to lie a saturation voltage above
one VGS, and the stage-2 loads are 20 um at L = 2 um, which puts vcmfb2 at 0.49 V to
0.63 V over the corners. The error at zero input is now -1.5 mV to 0.5 mV.

Miller capacitors at the outputs
--------------------------------

The cmfb2 loop is compensated by Miller capacitance onto vcmfb2, whose differential parts
cancel there. With 0.3 pF from each output to vcmfb2, each output still carried the
0.3 pF as a differential load, and ``loop_dm`` fell from 67.9 to 62.1 degrees at ff_cold
(extracted core). The capacitors now start at the sources of the split halves, which follow
the outputs in common mode, so the outputs carry only the gates of the halves. ``loop_dm``
reads 66.1 degrees at ff_cold and ``loop_cm2`` 70.2 degrees or more.

Lower sink at ss_cold
---------------------

At ss_cold and -200 mV per side the lower half's source sits at 0.105 V, against a
saturation voltage of 0.146 V for its sink, and the sink gives about 10 % less current.
The common mode moves from -1.5 mV at zero input to 12.1 mV at full swing (``closed_loop``,
ss_cold, extracted core), the largest of the five corners and inside the 30 mV limit. A
sink gate from a lower-density diode would lift the lower half out of this, at the price of
sink matching.

Planted fault on the sensing resistors
--------------------------------------

A fault that gave each half one unit (R) in place of two left the swing inside the limit:
``closed_loop`` read at most 22.3 mV (ff_hot, extracted core), and ``cm_swing`` did not
fail. The planted fault ``cmfb2_parallel_halves`` wires the two units of each half in
parallel (R/2), and ``cm_swing`` fails at every corner, with 43.4 mV to 83.7 mV
(``closed_loop``, extracted core), while the error at zero input stays within 1.1 mV.

Model bench and the Miller capacitors
-------------------------------------

The model reads ``cmfb2`` as a transconductance with one lagging pole, from a deck that
drives the outputs and holds vcmfb2. The Miller capacitors carry current from the sensing
sources straight into the held vcmfb2, which leads, and the model bench stops at tt with
"the transconductance leads instead of lagging" (model, extracted core). Without the
capacitors the deck is read, so the capacitors are the cause.

The capacitors were tried in ``stage2``, from each output to vcmfb2, where the model's
cmfb2 deck does not see them. The model then read an agreement of 1.9 %, a unity crossing
of 109.3 MHz and a settling time of 34.3 ns at tt, but ``loop_cm2``, which breaks vcmfb2
between the two leaves, read 31.2 degrees at ff_hot, and ``loop_dm`` 61.9 degrees at ff_cold
(extracted core). The capacitors stay in ``cmfb2``, and the three model rows stay open
until the model's cmfb2 block takes a capacitive feed-forward term.

cmfb2 in the model with the Miller capacitors
---------------------------------------------

The model bench stopped with "the transconductance leads instead of lagging" because its
cmfb2 block was one transconductance with one lagging pole, read from the current into the held
vcmfb2. The Miller capacitors feed that node from the sensing sources, which follow the output
common mode, so the current leads by 60 degrees at 10 MHz. They also load vcmfb2 itself, in series
with the resistance of the sources, so the vcmfb2 admittance gains a real part that grows with
frequency.

The cmfb2 block now has three parts, each fitted to the cmfb2 deck at the corner:

- The sensing transconductance gmc2 with its pole, and a feed-forward capacitance Cff from the
  outputs into vcmfb2 (0.58 pF at tt, close to the 0.6 pF of the two capacitors), fitted from 1 kHz
  to 10 MHz.
- The conductance and capacitance of vcmfb2 (90 nS and 0.34 pF at tt).
- The capacitors as seen from vcmfb2, 0.58 pF in series with 16.6 kohm at tt, fitted from 10 kHz
  to 30 MHz.

With a plain capacitance at vcmfb2, the model gave 88.4 degrees at 8.8 MHz at tt when the
capacitance was read from 1 MHz to 100 MHz, and 71.9 degrees at 6.3 MHz when it was read below
1 MHz, against 83.9 degrees at 7.3 MHz for ``loop_cm2``. The series branch brings the model to 80.8
degrees at 6.5 MHz at tt and 93.2 degrees at 8.2 MHz at ss_cold, against 93.7 degrees at 9.3 MHz
(extracted core). The rows model_agreement, model_ugf and model_settling are measured again:
3.4 %, 120.2 MHz and 34.3 ns at tt.

Common-mode spread of the linear cmfb2
--------------------------------------

With the weak-inversion ``cmfb2`` of the first cut, ``cm_sigma`` read 5.00 mV on the
extracted core and 3.26 mV on the schematic core. Mismatch in one block at a time
(``make cm-spread``, ``closed_loop``, ss_hot, 30 samples, schematic) put the largest part in
the bias, through the replica and the tail reference, whose current errors the loop gain of
23 to 28 dB left at the output:

.. list-table:: Sigma of the output common mode with mismatch in one block, first cut (mV)
   :header-rows: 1

   * - Block
     - Sigma
     - Share of the summed variance
   * - bias
     - 2.62
     - 35 %
   * - cmfb1
     - 2.19
     - 24 %
   * - cmfb2
     - 2.07
     - 22 %
   * - stage1
     - 1.69
     - 15 %
   * - stage2
     - 0.81
     - 3 %
   * - trimdac
     - 0.36
     - 1 %
   * - every device at once
     - 3.26
     -

The linear ``cmfb2`` with 65 dB or more of loop gain (``loop_cm2``) divides every current
error that reaches the outputs from the other blocks by that gain, which removed the bias,
``cmfb1`` and ``stage1`` parts together. Its own mismatch then took their place.

With the circuit of the previous entries, ``cm_sigma`` read 2.50 mV on the extracted core
but 3.48 mV on the schematic core (``closed_loop``, ss_hot, 30 samples). The two cores
differ in device count, so ``cmfb2`` draws other samples, and the row passed on one draw
only. You can attribute the spread with ``make cm-spread JOBS=2``, which leaves the
mismatch on in one block at a time, and with ``tools/cm_spread.py --jobs 2 --devices-of
cmfb2``, which does the same for each device of ``cmfb2``. Both run ``closed_loop`` at
ss_hot on the schematic with 30 samples.

.. list-table:: Sigma of the output common mode with mismatch in one block (mV)
   :header-rows: 1

   * - Block
     - Before
     - After
   * - cmfb2
     - 3.06
     - 1.73
   * - bias, stage1, cmfb1, trimdac, stage2
     - 0.03 or less each
     - 0.02 or less each
   * - every device at once
     - 3.48
     - 2.01

.. list-table:: Sigma of the output common mode with mismatch in one device of cmfb2 (mV)
   :header-rows: 1

   * - Device
     - Before
     - After
   * - XMDs, XMDr (diode loads)
     - 1.41, 1.40
     - 0.86, 0.86
   * - XMNr, XMNm (NMOS mirror)
     - 1.42, 1.43
     - 0.65, 0.65
   * - XMPs, XMPr (PMOS copies)
     - 0.99, 0.99
     - 0.61, 0.61
   * - XMIr (reference sink)
     - 1.11
     - 0.67
   * - XMIa, XMIb (half sinks)
     - 0.79, 0.79
     - 0.48, 0.48
   * - XMR (reference device)
     - 0.47
     - 0.47
   * - XMSa, XMSb (split halves)
     - 0.33, 0.33
     - 0.33, 0.33
   * - cascodes
     - below 0.1
     - below 0.08
   * - rppd units, capacitors, cascode bias
     - 0
     - 0

A current error in a sink, a diode load or a copy reaches the output as the relative error
times R I of the degeneration (about 0.4 V), so the devices carrying current outweigh the
sensing devices. The diode loads and the PMOS copies cannot run at a lower gm/Id, because
the upper half keeps only 0.1 V of VDS at ss_cold, and the NMOS mirror cannot either,
because its VGS sets the floor of vcmfb2. Each pair therefore got more area at its old
W/L. The levers were applied one after the other and measured with ``closed_loop`` (ss_hot,
30 samples, schematic), ``loop_cm2`` (every corner, extracted core) and ``closed_loop`` with
no samples (every corner, extracted core):

.. list-table::
   :header-rows: 1

   * - Step
     - cm_sigma (mV)
     - pm_cm2 at ff_hot (deg)
     - cm_swing at ss_cold (mV)
   * - First circuit
     - 3.48
     - 70.2
     - 12.1
   * - NMOS mirror 40u/20u (800 um2) in place of 20u/10u
     - 3.08
     - 84.1
     - not run
   * - Diode loads 96u/3u (288 um2) in place of 64u/2u
     - 2.71
     - 84.6
     - 12.4
   * - PMOS copies 96u/6u (576 um2) in place of 64u/4u
     - 2.39
     - 82.7
     - not run
   * - Sinks 24u/12u and 48u/12u in place of 16u/8u and 32u/8u
     - 2.30
     - 82.8
     - 17.8
   * - Sinks as before, rppd units of l = 82 um in place of 97 um
     - 2.09
     - 74.7
     - 9.6
   * - Both the sinks and the rppd units
     - 2.01
     - 74.9
     - 14.7

The NMOS mirror carries no node of the output loop, and its larger size raised
``pm_cm2``. The diode loads and the copies load the s node, whose pole is in the loop,
so they stop at 2.25 times their old area. The longer sinks need a larger saturation
voltage, so the lower half's sink sits deeper in triode at ss_cold and -200 mV per side.
A shorter rppd unit scales every current error down with R I, which is now 0.27 V to
0.47 V over the corners. It costs 8 degrees of ``pm_cm2`` at ff_hot. The swing error
falls with it, because the current that the lower sink loses in triode is read through R
as well.

The final circuit is the last step. ``cm_sigma`` reads 2.01 mV on the schematic core and
1.52 mV on the extracted core, and with ``--seed 2`` 2.04 mV and 2.02 mV on the same two
cores (``closed_loop``, ss_hot, 30 samples). At the five locked corners (extracted core)
``pm_cm2`` is 74.9 degrees or more, ``cm_swing`` at most 14.7 mV (ss_cold) and
``cm_mismatch`` at most 7.5 mV (ss_cold). The longer sinks carry 8 % more current at the
same W/L, so ``cmfb2`` draws about 51 uA in place of 47 uA at tt, and the power at tt
rises from 0.818 mW to 0.822 mW (``power``, extracted core). The planted faults
are still caught (``closed_loop``, every corner, extracted core): ``cmfb2_parallel_halves``
gives 47.1 mV to 91.8 mV of ``cm_swing``, and ``cmfb2_sign`` fails ``function_typical`` with
490 mV to 551 mV.

Input noise of the folded stage
-------------------------------

The noise row read 21.8 nV/rtHz at tt, 27.2 at ss_hot and 26.1 at ff_hot (``noise``,
schematic), above the 20 nV/rtHz stretch limit at three corners. The input-referred
contribution of each device group at 1 MHz comes from ``noise`` on the schematic with one
point per decade and a summary at every point (``noise v(outp,outn) vsig dec 1 1meg 1meg 1``,
then ``print all`` in the ``noise1`` plot). ngspice lists every noise source of every device
as output noise, and each figure below is the root of the summed squares of its group,
divided by the gain at 1 MHz:

.. list-table::
   :header-rows: 1

   * - Group (instances)
     - tt, before
     - ss_hot, before
     - tt, after
     - ss_hot, after
   * - Input pair (XM1, XM2)
     - 12.79
     - 15.73
     - 10.45
     - 13.08
   * - Fixed fold loads (XMLfp, XMLfn)
     - 12.96
     - 16.50
     - 8.47
     - 10.48
   * - cmfb1-controlled fold loads (XMLcp, XMLcn)
     - 7.50
     - 9.47
     - 5.50
     - 6.73
   * - Folding cascodes (XMCp, XMCn)
     - 1.15
     - 1.60
     - 1.56
     - 2.35
   * - Sinks (XMNp, XMNn, XMNcp, XMNcn)
     - 7.42
     - 9.18
     - 4.71
     - 5.79
   * - Out1 common-mode load (XMD, XMX units)
     - 1.74
     - 2.17
     - 1.42
     - 1.73
   * - DAC units and switches (``trimdac``)
     - 4.51
     - 5.39
     - 3.64
     - 4.29
   * - DAC common-part sinks (XMUQ, XMQd, XMQp, XMQn)
     - 2.56
     - 2.96
     - 2.03
     - 2.29
   * - ``cmfb1``, ``bias``, ``cmfb2``, tail
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - ``stage2``
     - 0.23
     - 0.35
     - 0.16
     - 0.25
   * - Total
     - 21.78
     - 27.18
     - 15.98
     - 19.79

All figures are in nV/rtHz. The tail, the bias and both common-mode loops reach the output
only in common mode. Flicker noise is the largest part of the pair's own noise at 1 MHz
(8.5 of 11.1 nV/rtHz per device at ss_hot before, 7.1 of 9.2 after), and the loads and
sinks carry the pair current plus the sink current, so their noise falls with gm1 squared.

A larger gm1 raises the loop crossover almost in proportion, because the Miller zero of Rz
and Cc sits just above it, and a larger gate lowers the input pole that Rin and Rf form with
the pair. Both cost ``pm_dm`` at ff_cold and ss_cold, and the drawn core costs another
11 to 14 degrees there. A run with 20 fF more on each input took 3.4 degrees at ff_cold,
100 fF more on each fold node 5 degrees and 60 fF more on each out1 2 degrees (``loop_dm``,
ff_cold, schematic). Each lever was therefore weighed at ss_hot for noise and at ff_cold
for margin:

.. list-table::
   :header-rows: 1

   * - Lever, from the first cut
     - Noise at ss_hot
     - ``pm_dm`` at ff_cold
   * - None (pair 8u/0.5u, sinks at 20 uA)
     - 27.2
     - 78.9 (67.9 extracted)
   * - Pair 16u/0.5u
     - 21.5
     - not run
   * - Pair 28u/0.35u
     - 17.2
     - 48.7 (43.1 at ss_cold)
   * - Pair 12u/0.5u
     - 23.6
     - 71.7
   * - Pair 8u/0.35u
     - 26.1
     - 78.6
   * - Tail 80 uA, pair 12u/0.5u, fixed loads 80u
     - 21.4
     - 62.9 (58.1 at ss_cold)
   * - Sinks at 10 uA, fixed loads 42u
     - 24.9
     - 76.0
   * - Sinks at 10 uA with the pair at 10u/0.4u
     - 22.5
     - 72.3 (58.3 extracted)
   * - As above, common-mode load units 0.25u/4u
     - 22.5
     - 77.1

Noise is in nV/rtHz and ``pm_dm`` in degrees, both on the schematic unless marked. With
the sinks at 15 uA and the common-mode load units at 0.3u/4.8u, a sweep of the pair length
at 12 um width gave (``noise`` at ss_hot, ``loop_dm`` at ff_cold, operating point at
ss_cold, schematic):

.. list-table::
   :header-rows: 1

   * - Pair length
     - Noise at ss_hot
     - ``pm_dm`` at ff_cold
     - Tail cascode above saturation at ss_cold
   * - 0.5 um
     - 22.6
     - 74.7
     - not run
   * - 0.3 um
     - 21.3
     - 74.4
     - 43 mV
   * - 0.2 um
     - 20.4
     - 75.0
     - 13 mV
   * - 0.13 um
     - 19.2
     - 78.3
     - -60 mV (triode)

A short pair reaches a higher gm/Id for its gate capacitance, but its threshold is higher,
so the tail node falls and the tail cascode leaves saturation at the slow corners below
0.25 um. The pair is now 14u/0.25u, at gm/Id 19.7 at tt and 16.5 at ss_hot against 14.4 and
11.7 before, and its lower VGS keeps the tail cascode 41 mV above saturation at ss_hot
(25 mV before) and 30 mV at ss_cold (operating point of ``noise``, schematic). The other
changes buy back the margin that the pair takes or cut the noise of the loads:

- Sinks at 12.5 uA (10u/2u with 5u/1u cascodes) and fixed loads at 47u, so the loads carry
  about 41 uA instead of 48 uA. At ff_hot the fixed load now sits 33 mV above saturation
  instead of 22 mV, and the controlled part 26 mV instead of 14 mV.
- Folding cascodes at 11u/0.3u, which put less gate on the fold node (about 3 degrees at
  ff_cold, schematic).
- Common-mode load units at 0.3u/4.8u, the same W/L with a third of the gate area on out1
  (5 degrees at ff_cold, schematic). Units 0.25 um wide fail the layout script's
  finger-pitch check, because the generator widens their diffusion around the contacts.
- The pair in 8 fingers, so each unit of the cross-quad has two fingers on one shared
  drain, which takes junction capacitance off the fold node (0.7 degrees at ff_cold,
  extracted core).

The figures with these sizes, still with the weak-inversion ``cmfb2`` of the first cut and
0.5 pF Miller capacitors, come from every bench on the extracted core, except the noise row,
which is judged on the schematic. The mismatch rows take the worst of 10 samples, and the DAC
step its sigma over 30:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Unit
   * - Noise at 1 MHz (schematic)
     - ``noise``
     - 15.98
     - 13.87
     - 19.79
     - 18.44
     - 12.94
     - nV/rtHz
   * - Power
     - ``power``
     - 0.833
     - 0.785
     - 0.747
     - 0.931
     - 0.933
     - mW
   * - DC gain
     - ``loop_dm``
     - 70.3
     - 70.3
     - 68.6
     - 67.2
     - 70.9
     - dB
   * - UGF
     - ``loop_dm``
     - 148.5
     - 177.9
     - 119.2
     - 122.1
     - 181.6
     - MHz
   * - pm_dm
     - ``loop_dm``
     - 68.6
     - 67.4
     - 75.0
     - 65.7
     - 61.4
     - deg
   * - pm_cm1
     - ``loop_cm1``
     - 61.2
     - 69.1
     - 68.0
     - 56.6
     - 52.4
     - deg
   * - Settling
     - ``step``
     - 42.9
     - 47.5
     - 40.4
     - 35.6
     - 40.1
     - ns
   * - Output error, nominal
     - ``closed_loop``
     - 2.0
     - 5.8
     - 3.6
     - 5.6
     - 4.8
     - mV
   * - Output common mode, worst of 10 samples
     - ``closed_loop``
     - 5.5
     - 12.2
     - 10.5
     - 9.1
     - 8.3
     - mV
   * - Start-up, cmfb1
     - ``startup``
     - 5.2
     - 4.9
     - 3.8
     - 10.1
     - 5.1
     - mV
   * - Start-up, cmfb2
     - ``startup``
     - 2.0
     - 5.8
     - 3.6
     - 5.6
     - 4.8
     - mV
   * - Trim range left, worst sample
     - ``trim``
     - 11.1
     - 12.6
     - 12.5
     - 11.0
     - 9.9
     - mV
   * - Trim residual, worst sample
     - ``trim``
     - 0.54
     - 0.58
     - 0.54
     - 0.54
     - 0.49
     - mV
   * - Trim span
     - ``dac``
     - 17.3
     - 19.5
     - 18.5
     - 16.7
     - 16.4
     - mV
   * - DAC step sigma
     - ``dac_step``
     - 0.087
     - 0.093
     - 0.075
     - 0.077
     - 0.099
     - LSB
   * - Cancellation, worst sample
     - ``cancel``
     - 0.632
     - 0.647
     - 0.583
     - 0.589
     - 0.661
     - ratio
   * - HD3
     - ``hd3``
     - -82.4
     - -88.6
     - -81.5
     - -79.5
     - -83.0
     - dBc

The spread of the output common mode over mismatch (``cm_sigma``) read 4.13 mV at ss_hot
(``closed_loop``, 30 samples, extracted core) against 5.00 mV before, with that ``cmfb2``.
The linear ``cmfb2`` of the entries above met it.

Trim span with the faster pair
------------------------------

The first wider pair raised gm1 by about 40 %, and the trim span fell to 10.5 mV at ff_cold
(``dac``, schematic), because the LSB is the unit current over gm1. The DAC reference
(XMA, XMB in ``bias``) is now 40u/2u, at the new pair's inversion level at 10 uA, and Rd is
6.4 um (about 27 mV of gate step), so the LSB is 1.09 mV to 1.30 mV over the corners and the
span 16.4 mV to 19.5 mV (``dac``, extracted core).

Output common mode with more stage-2 current
--------------------------------------------

A replica sink of 36 um (45 uA, so about 225 uA per stage-2 side) gave 1.2 degrees more
``pm_dm`` at ff_cold, but the output common-mode error rose to 15.9 mV at ss_hot and 13.6 mV
at ss_cold (``loop_dm`` and ``closed_loop``, extracted core), because the stage-2 loads are
set for 200 uA and ``cmfb2`` makes up the rest with its finite gain. The replica sink is
back at 32 um.

Common-mode mismatch with a shorter cmfb1 split pair
----------------------------------------------------

The ``cmfb1`` split halves and reference at L = 0.3 um gave 1.5 degrees more ``pm_dm`` at
ff_cold (``loop_dm``, extracted core), because their gates load out1 less, but the output common-mode error of mismatch
sample 4 rose to 16.8 mV at ss_cold and 15.5 mV at ss_hot (``closed_loop``, extracted core),
against 13.9 mV and 12.1 mV with the split pair at L = 0.5 um. The offset of the split pair
against its reference moves out1 off vrep, and the shorter devices have 40 % less gate area.
The split pair stays at 30u/0.5u and 60u/0.5u.

Differential margin with the faster pair and the linear cmfb2
-------------------------------------------------------------

The faster input pair and the linear ``cmfb2`` were sized apart, each with about 66 degrees
of ``pm_dm`` left at ff_cold. Together they gave 59.1 degrees at ff_cold (``loop_dm``,
extracted core), below the 60 degree limit, with the loop crossing at 67 MHz. The pair raised
gm1 and so the crossover, and the stage-2 loads of 20u/2u changed the output node that the
Miller zero is set against. The Miller capacitors are now 19.2 um square (0.55 pF) in place
of 18.26 um (0.5 pF), with Rz unchanged, so the left-half-plane zero moves down by 10 % and
the crossover by 5 %. ``pm_dm`` reads 64.8 degrees at ff_cold and 68.9 degrees at ss_cold,
and the noise row is unchanged at 19.8 nV/rtHz at ss_hot (``loop_dm`` on the extracted core,
``noise`` on the schematic).

Trim span at slow transistors with bcs passives
-----------------------------------------------

With Rd at 6.4 um, ``make crossings`` found the trim span at 14.4 mV at ss with bcs passives,
1.08 V and 105 C (``dac``, extracted core), below the 15 mV limit, while the locked corners
read 16.4 mV to 19.5 mV. The LSB is the DAC unit current over gm1, and the unit current follows
the gate step ibias times Rd, so low rppd with slow, hot transistors, whose gm1 is high for
their current, gives the smallest LSB. Rd is now 6.9 um (about 29 mV of gate step). The span is
15.5 mV at that crossing and 17.9 mV to 21.5 mV at the locked corners, with an LSB of 1.19 mV to
1.43 mV, and the worst residual after trim is 0.66 mV (``dac`` and ``trim``, extracted core).

Model of cmfb2 with the larger mirror
-------------------------------------

After the mirror devices of ``cmfb2`` grew for matching, the model bench stopped at tt: the
current into the held vcmfb2 departed from one pole and a feed-forward capacitance by 14.7 %
(rms, 1 kHz to 10 MHz), against the 10 % that the bench allows (model bench, extracted core).
The NMOS mirror of the reference side (40u/20u) puts a pole near 1 MHz in half of the sensing
current, which the split side's half does not pass through, so the current dips to about half
near 2 MHz before the feed-forward lifts it. The model's sensing path now holds both: a pole that
both sides share and the mirror pole on the reference half. The fit departs by 3.5 % to 7.6 %
over the five corners, with the mirror pole at 0.87 MHz to 1.55 MHz, and model_agreement reads
1.6 % at tt.

Common-mode loops with little damping
-------------------------------------

The loop benches read the margin only at the crossover, where ``loop_cm1`` and ``loop_cm2``
showed 67 to 94 degrees. Over the band the phase of each loop came within 31 to 59 degrees of
-180 degrees while 8 to 16 dB of loop gain remained, and a 10 uA common-mode current step into
both outputs (``cm_kick``) swung back past its final value by up to 47 % of its first
excursion, against the 20 % row. At ss with bcs passives, 1.08 V and -40 C, the crossover
margins at +/-200 mV per side fell to 38.4 degrees (``loop_cm1``) and 36.1 degrees
(``loop_cm2``), below the specification's 45 degrees. The baseline below is from ``cm_kick``,
``loop_cm1`` and ``loop_cm2`` on the extracted core (bias, stage2 and cmfb2 as schematics),
with the figures for -200 mV and +200 mV per side alike within 1 degree.

.. list-table:: Baseline, Miller capacitors of 0.3 pF and the reference mirror at 40u/20u
   :header-rows: 1

   * - Corner
     - Swing-back (%)
     - Settling to 1 mV (ns)
     - ``loop_cm1`` margin, 0 / 200 mV (deg)
     - ``loop_cm2`` margin, 0 / 200 mV (deg)
     - Least \|1 + T\|, cm1 / cm2
   * - tt
     - 36.4
     - 450
     - 79.1 / 77.2
     - 85.5 / 82.4
     - 0.891 / 0.954
   * - ss_cold
     - 25.9
     - 282
     - 83.5 / 52.5
     - 94.0 / 52.2
     - 0.870 / 0.875
   * - ss_hot
     - 36.8
     - 594
     - 78.0 / 72.9
     - 81.3 / 75.0
     - 0.902 / 0.959
   * - ff_hot
     - 47.4
     - 641
     - 74.4 / 74.4
     - 69.7 / 66.8
     - 0.904 / 0.961
   * - ff_cold
     - 36.7
     - 349
     - 79.4 / 79.0
     - 88.3 / 87.1
     - 0.872 / 0.949
   * - ss_bcs_cold
     - 42.9
     - 335
     - 77.8 / 38.4
     - 85.0 / 36.1
     - 0.656 / 0.618

The out1 common mode forms a pole pair inside the ``cmfb2`` loop, because each stage-2 Miller
capacitor returns an output to its own driver's gate for the common mode as well. The
``cmfb2`` sensing current reaches vcmfb2 through the diode nodes s and r (about 6 pF of gate
each) and, for the reference half, through the NMOS mirror, while the Miller capacitors from
the sensing sources feed the output common mode to vcmfb2 directly. The kick at ff_hot,
+/-200 mV per side and zero input, weighed each lever (``cm_kick``, extracted core):

.. list-table:: Levers on the ``cmfb2`` loop at ff_hot (worst swing-back of the three DC points)
   :header-rows: 1

   * - Change from the baseline
     - Swing-back (%)
     - Settling (ns)
   * - None
     - 47.4
     - 641
   * - 100 kohm in series with the joined Miller capacitors
     - 81.1
     - 1400
   * - 300 kohm, 600 kohm in series
     - 183, 8.2 (both loops unstable, margins below 0)
     - 1400
   * - Miller capacitors 0.15 pF each
     - 91.9
     - 1400
   * - Miller capacitors 0.6 pF each
     - 23.0
     - 473
   * - Miller capacitors 0.9 pF each
     - 14.6
     - 571
   * - Diodes and copies at half the area (48u/1.5u, 48u/3u)
     - 26.0
     - 334
   * - Diodes and copies at a quarter of the area
     - 23.3
     - 330
   * - Mirror 40u/5u
     - 63.8
     - 804
   * - Mirror 20u/40u
     - 33.3
     - 400
   * - 0.6 pF and diodes at half the area
     - 15.1
     - 461
   * - 0.6 pF and diodes at the same area, 192u/1.5u and 192u/3u
     - 17.5
     - 454
   * - 0.9 pF and mirror 20u/40u
     - 17.3
     - 788
   * - 0.9 pF and mirror 40u/10u
     - 8.5
     - 370
   * - 0.9 pF and mirror 80u/10u
     - 10.1
     - 423

A resistor in series with the Miller capacitors, the zero that the plan proposed, takes the
compensation off vcmfb2 above 1/(R Cm), where the node has only its gate and wire load left,
so both loops lost their margin (``loop_cm2`` at 7.0 degrees with 100 kohm, negative with 300
kohm). A faster ``cmfb2`` with smaller Miller capacitors made the ringing worse, not better. The
lever that works is the other way round: larger Miller capacitors carry the loop through the
band of the out1 pair on their feed-forward path, past the diode and mirror poles. With 0.9 pF
the remaining ringing at ss_hot was slow (-1.3 mV at 600 ns after a 14 mV first excursion,
settling in 633 ns against 594 ns before), and it came from the mirror doublet, which then sat
in the band. At 80u/10u the mirror keeps its 800 um2 of gate, so its threshold mismatch is
unchanged, and its pole moves up by about four times.

The table's levers were weighed at ff_hot; the chosen sizes were then run at every locked corner
and at the crossings, which hold ss with bcs passives, 1.08 V and -40 C. ``cmfb1``'s own loop
gain, the third lever of the plan, was not changed or run, because the ``cmfb2`` change alone
met the kick and modulus rows.

The Miller capacitors are now 24.5 um square (0.9 pF each) and the NMOS mirror 80u/10u. The
swing-back is 0.4 % to 10.1 % and the settling 174 ns to 423 ns at the five corners, faster at
each than before. The crossover margins at +/-200 mV per side are at least 71.7 degrees
(``loop_cm1``) and 86.6 degrees (``loop_cm2``) at ss with bcs passives, 1.08 V and -40 C, and
the least \|1 + T\| is 0.84 to 0.95 (``cm_kick``, ``loop_cm1``, ``loop_cm2``, extracted core).
``cm_sigma`` at ss_hot rose from 1.61 mV to 1.79 mV (limit 3 mV, ``closed_loop`` over 30
samples on the schematic), because the shorter mirror runs at a higher gm/Id and turns the
same threshold mismatch into more current. Diodes at half the area had given 2.61 mV, which is
why the diodes stay at 288 um2. ``cm2_loop_gain`` fell by 3.9 dB to 6.9 dB, to 62.8 dB to 68.9 dB at zero input,
because the shorter mirror has less output resistance at vcmfb2, which is still far above
the 23 dB row. With less loop gain the output common-mode error at zero input grew from 0.36 mV
to 2.15 mV at ff_hot (``function``, limit 15 mV). Power at tt (0.821 mW) and the noise stretch
row (13.0 to 19.8 nV/rtHz) are unchanged. ``pm_dm`` fell from 64.8 to 64.2 degrees at ff_cold and, at the
crossings, from 61.6 to 60.6 degrees at ss_cold_hv (``signoff run signoff/lory_split.toml`` and
``make crossings``, extracted core). The sensing sources follow the outputs differentially, and
the larger capacitors between them are the likely cause, which was not run apart.

With the model's cmfb2 fit changed as the next section tells, the model places the crossovers of
the two loops at tt at 8.9 MHz and 11.5 MHz, against 9.1 MHz and 10.9 MHz from ``loop_cm1`` and
``loop_cm2``, and reads margins of 82.5 and 96.8 degrees against 81.6 and 99.8 degrees (model
bench in ``make records``, loop benches in ``signoff run``, extracted core). Its
``model_agreement`` on settling reads 3.1 % at tt.

Model fit of cmfb2 with the larger Miller capacitors
----------------------------------------------------

With the 0.9 pF Miller capacitors the model bench stopped at ff_hot. The cmfb2
transconductance departed from its poles and a feed-forward capacitance by 11.3 % (rms) from
1 kHz to 10 MHz, above the bench's 10 % gate (``signoff sim signoff/lory_split.toml model
--corner ff_hot``, extracted core). The other four corners still fitted.

The current that the Miller capacitors feed forward into vcmfb2 comes from the sources of
the sensing pair, which follow the outputs through the output resistance of a source follower,
so it is a capacitance behind a resistance and not a pure capacitance. Its real part rises with
frequency above the sensing path's value at 1 kHz, which poles and a pure capacitance cannot
give. With 0.3 pF capacitors what this left stayed within the gate at every corner; three times
the capacitance left more than the gate at ff_hot.

The model's feed-forward branch is now s Cff / (1 + s Rff Cff), with Rff fitted with the
poles and kept only where it halves the error, as the mirror pole is (:doc:`model`, section
"Common-mode loops"). The fit now reads 1.3 % to 2.4 % rms at the five corners, with Cff 1.28 pF
to 2.12 pF behind 4.0 kohm to 6.4 kohm (model bench in ``make records``, extracted core). Tests
of the fit feed it a known branch, a doubled resistance and no resistance.

Margin of the programmable-gain version at gains 1 and 2
--------------------------------------------------------

With the gain network on the chip and no lead capacitors, ``pga_loop_dm`` read 24.0 degrees at
gain 1 and 46.5 degrees at gain 2 at ff_cold, where the amplifier's own ``loop_dm`` reads 64.2
degrees in the bench's gain-2 network (``signoff sim signoff/lory_split_pga.toml pga_loop_dm
--corner ff_cold``, extracted core, ``bias``, ``stage2``, ``cmfb2`` and ``pga`` as
schematics). Two causes share the loss at gain 2, each found by replacing one part of the
``pga`` netlist by hand for one run:

- The string's own capacitance. At w = 2 um a 0.5 kohm unit carries about 1.1 fF, four times the
  capacitance per ohm of the bench's 1 um units, so the 45 kohm string carries about 100 fF.
  Ideal 500 ohm resistors in its place gave 54.9 degrees.
- The tap tree. Its resistance and the capacitance of its nodes sit ahead of the amplifier
  input. A 1 ohm resistor in place of the tree gave 55.0 degrees.

With both replaced the margin was 66.5 degrees, the bench network's figure. At gain 1 the ideal
network still gave only 26.8 to 29.6 degrees, because the loop then crosses at 82 to 98 MHz.

An Elmore estimate of the input pole per code gives the same picture. The tap's Thevenin
resistance is Rin parallel Rf (11.25, 10, 7.2 and 4.4 kohm at gains 1, 2, 4 and 8), and the tree
adds about 0.5 kohm per level (the model bench reads 965 ohm for both levels at tt). With the
amplifier input's 85 fF budget and about 20 fF of gate junctions on each of the summing node, the
tree's middle node and the tap (estimates, not extracted), the time constant is about 1.7, 1.5,
1.1 and 0.74 ns, so the pole sits near 94, 105, 142 and 216 MHz. Against the crossovers at ff_cold
(55, 61, 40 and 22 MHz in ``pga_loop_dm``) gains 4 and 8 keep three times their crossover or more,
and gains 1 and 2 reach only 1.7 times.

A capacitor from each output to its summing node puts a lead into the feedback factor that
cancels both lags. At gain 1 and gain 2 it gave 47.9 and 68.1 degrees with 50 fF, 53.2 and 74.5
degrees with 75 fF, and 54.1 and 76.4 degrees with 100 fF, where the crossover rises again. The
network carries 75 fF.

Gain 1 then needs a lower crossover. More Miller capacitance behind Rz does not lower it: a
fixed 1.31 times the gain-2 value gave 65.5 degrees, but the same capacitance split into parts
behind Rz and NMOS switches gave 57.1 to 62.0 degrees with the crossover still at 88 to 92 MHz.
At a feedback factor of 1/2, gm1 Rz beta is close to 1, so the loop crosses on the plateau that
Rz sets and not on the Miller slope. A part taken from out1 through its own switch, whose
resistance is that part's zero, lowers the plateau too. With 0.25 pF and a 4 um switch the margin
at gain 1 read 68.0 degrees at 55 MHz. With 0.17 pF it read 63.2 degrees (4 um switch), 66.7
degrees (2 um) and 58.4 degrees (8 um). The 0.25 pF part and the 4 um switch are built (cc1
in ``stage2``).

Settling of the programmable-gain version at gain 8
---------------------------------------------------

``pga_step`` read 133.1 ns at gain 8 and ss_hot with the amplifier's 0.55 pF Miller capacitors
and the 75 fF lead capacitors (``signoff sim signoff/lory_split_pga.toml pga_step --corner
ss_hot``, extracted core), against a limit of 120 ns, as case 24 of the design review
(:doc:`design_review`) estimated. Settling at gain 8 follows the low-frequency gain-bandwidth times 1/9. The Miller
capacitance is now a fixed 0.44 pF part and a 0.11 pF part switched in at gains 1 and 2 only
(cc12 in ``stage2``), and gain 8 settles in 106.0 ns at ss_hot.

Keepers of the switched Miller parts
------------------------------------

While a switched Miller part is off, a PMOS holds its plate at vdd. With a 0.5u/0.13u keeper,
the amplifier's own ``loop_dm`` fell from 64.2 to 60.3 degrees at ff_cold (``signoff sim
signoff/lory_split.toml loop_dm --corner ff_cold``, extracted core): the plate of the 0.25 pF
cc1 part, tied to vdd, loaded each output. Without the cc1 part at all the margin read 63.2
degrees, and with the cc12 switch also replaced by a wire 64.3 degrees. Always-on NMOS bleeders
(0.15u/20u) from out1 to the plates, in place of the keepers, gave 58.9 degrees, because their
gate capacitance of about 46 fF hangs on out1. A 0.15u/2u keeper gives 63.5 degrees and holds the
plates at DC, and it is built.

Tail cascode at the input common mode of gain 1
-----------------------------------------------

At gain 1 the network puts the amplifier inputs at 0.75 V, 50 mV below the gain-2 bench. The
stage-1 tail cascode then read 13.4 mV inside triode at ss_cold and 0.4 mV above saturation at
ss_hot (``pga_tail``, extracted core). The bench reads the tail nets of the extracted core and
takes VDSAT from copies of the cascode and the sink biased at those voltages; a ``--schematic``
read of the device itself agreed to 0.001 mV. The drawn core was left as it is, and Rt in
``bias``, which splits the tail node between the two tail devices, was shortened:

.. list-table::
   :header-rows: 1

   * - Rt
     - Cascode at ss_cold, gain 1
     - Sink at ff_hot, gain 1
   * - 22.1 um (11.5 kohm, before)
     - -13.4 mV
     - 26.8 mV
   * - 20.2 um
     - 3.9 mV
     - 11.9 mV
   * - 19.8 um (10.3 kohm, built)
     - 7.6 mV
     - 8.8 mV

The headroom moves from the sink to the cascode. The sink keeps 10.9 mV at ff_hot at gain 2, the
amplifier's own operating point, where it had 29.0 mV, and the tail current moves by 0.15 % or
less. The amplifier's rows moved by less than 0.1 % of their value (``signoff sim
signoff/lory_split.toml`` at each row's tightest corner). More margin on both devices needs a
wider cascode in the drawn core (121u/0.5u, 22 fingers, for a lower VDSAT), which is not drawn.

Input noise of the programmable-gain version
--------------------------------------------

``pga_noise`` reads 64.9 nV/rtHz at gain 1 and ss_hot, input-referred with the network's own
noise, against the stretch goal of 20 nV/rtHz, and misses at 19 of the 20 corners and codes
(``signoff sim signoff/lory_split_pga.toml pga_noise``, extracted core). One 0.5 kohm unit in
the feedback part gives 2.878 nV/rtHz at the output, the sqrt(4kTR) of 2.88, so the string's
units do make noise in ``.noise``. At tt the output noise at gain 1 is 53.6 nV/rtHz, of which
38.6 come from the string, 19.5 from the tap tree's switches and 31.5 from the amplifier. The
switches carry no DC current and cost no gain error, but their resistance sits in series with
the amplifier inputs and its noise is multiplied by the noise gain. The amplifier's own noise is
multiplied by 1 + 1/G, twice its input density at gain 1.

Three attempts were run on edited copies of the ``pga`` netlist, at tt (input-referred):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain 1
     - Gain 8
   * - As built
     - 53.8 nV/rtHz
     - 24.4 nV/rtHz
   * - Tap-tree switches twice as wide
     - 52.0 nV/rtHz
     - 23.6 nV/rtHz
   * - String at half its resistance (units at w = 4 um)
     - 46.4 nV/rtHz
     - 22.5 nV/rtHz
   * - Both
     - 44.3 nV/rtHz
     - 21.6 nV/rtHz

With a noiseless network the amplifier alone would leave 31.5 nV/rtHz at gain 1, so gains 1 and
2 can only meet the goal by cutting the amplifier's own noise. None of the attempts is built,
and the row is on the pending list.

Output common mode after a gain-code change
-------------------------------------------

The differential output settles within 0.011 % 200 ns after a code change (``pga_code_step``,
ss_hot, gain 8), but the output common mode takes a kick when a change switches the gain-1
Miller part in: 55 mV to 191 mV, worst at ss_hot from gain 8 to gain 1, and at tt -170 mV at
7.6 ns, back within 1 mV after 511 ns. While the part is off its plates are held at vdd, and
out1 sits 0.4 V to 0.7 V lower, so the charge lands on out1 as a common-mode step. Going to a
higher code the kick is 7 mV to 32 mV. No row holds the common mode after a code change.
Holding the plates near the out1 common mode (vrep) while off would shrink the kick; it needs
the complements of the switch controls in ``stage2`` and has not been tried.

Operating point of the programmable-gain version
------------------------------------------------

Every operating point of the version fails both kinds of gmin stepping in ngspice, and at ss_cold
source stepping fails too, so ngspice falls back to a transient operating point in every run of
the trim search (30 of 30 samples). The version's configuration therefore starts every
simulation with source stepping (``gminsteps=0`` in its ``[spice]`` options), and the trim search
of the version sets the same option in its own decks. The outputs move by less than 0.2 uV, and
``pga_loop_cm1`` at tt and gain 1 prints the same margins to five digits in 7.7 s instead of
22.1 s. The amplifier's own benches converge by gmin stepping and keep the default. The cause
in the version's circuit has not been traced.

Differential margin at the cold slow crossings
----------------------------------------------

With the switched Miller parts in ``stage2`` (cc12 on, cc1 off, the amplifier's own setting)
``make crossings`` read pm_dm at 55.98 degrees at ss_cold_hv (ss, 1.32 V, -40 C), 58.35 degrees
at ff_wcs_cold and 58.13 degrees at sf_hv_cold, where the single 0.55 pF Miller capacitor had
given 60.55 degrees at ss_cold_hv (``loop_dm``, extracted core). The crossover rose from 74.5 to
78.8 MHz, and there the loop phase falls by about 1.2 degrees per MHz, because the gain-2 loop
crosses on the plateau that Rz sets above the Miller zero. Each attempt below was one run of
``signoff sim tools/crossings.toml loop_dm --corner ss_cold_hv`` on an edited ``stage2``
netlist:

.. list-table::
   :header-rows: 1

   * - Attempt
     - pm_dm at ss_cold_hv
   * - As built, 10 um NMOS switch in the cc12 part
     - 55.98 degrees
   * - Switch replaced by a 1 ohm resistor
     - 61.42 degrees
   * - cc1 part removed
     - 54.92 degrees
   * - A 20 um PMOS beside the switch (a transmission gate)
     - 51.13 degrees
   * - Switch at 40 um, or at 1 um and 3 um
     - 46.79, 47.87 and 51.45 degrees
   * - cc12 part behind its own Rz, scaled to its share (26.5 kohm, main Rz 6.6 kohm), with the
       NMOS switch, or with a PMOS beside it whose well is tied to its source
     - 55.80, and 55.18 to 55.95 degrees
   * - cc12 part at 0.16 pF and 0.20 pF
     - 57.66 and 58.24 degrees
   * - Rz at 4.5 kohm (17 um) in place of 5.3 kohm
     - 67.36 degrees
   * - Rz at 3.6 kohm (14 um)
     - 69.01 degrees, but 62.14 degrees at ff_cold

No switch of any size or kind gives the single capacitor's figure back, since each adds its own
capacitance and resistance to the part that it switches. Lowering the plateau does: Rz is now
4.5 kohm, which gives 68.24 degrees at ff_wcs_cold and 64.43 degrees at sf_hv_cold, 63.93
degrees at ff_cold (the amplifier's row pm_dm), 62.19 degrees at gain 1 and ff_hot for the
version, and 103.6 ns at gain 8 and ss_hot (``pga_step``).
