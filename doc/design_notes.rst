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
VDS = 0.25 V, where the NMOS intrinsic gain is only about 20, and each output is loaded by
Rf (33 uS) as well as by its own devices. These attempts were made:

#. Longer channels (input pair 16u/1u, stage-2 loads at L = 2 um and 1 um): 49.3 dB at tt.
#. A cross-coupled PMOS pair on out1 (gates crossed, sources at vdd), whose negative
   differential conductance cancels part of the pair's gds. At 1 um/1 um it cancelled all
   of it and the gain read 92.9 dB, close to latching. At 0.55 um/1 um with the headroom
   changes below it gives 64.0 dB at tt, 62.7 dB at ff_hot, 61.8 dB at ss_cold and
   50.2 dB at ss_hot.
#. More drain voltage for the input pair at ss_hot (narrower pair for a larger VGS, wider
   stage 2 for a lower VSG2): 49.8 dB to 54.3 dB at ss_hot, bounded by the ``cmfb1`` tail
   headroom (next entries).

The cross-coupled devices draw their current at the stage-2 density, so their gm tracks
gm2, while the pair's gds follows its drain voltage. The cancellation is therefore
strongest at tt and weakest at ss_hot. ``dc_gain`` stays open at ss_hot.

Input pair in triode at ss_hot
------------------------------

With an 8u/0.5u pair and a 40u stage 2, the pair's drain-source voltage at ss_hot was
0.095 V (``closed_loop`` op, ss_hot, schematic) and the gain fell to 32 dB. At ss_hot the
NMOS threshold is low, so the tail node rises (0.8 V - VGS1 = 0.39 V), while the low supply
and slow PMOS pull out1 (vdd - VSG2 = 0.48 V) down. The pair is now 2.5u/0.5u, so VGS1 is
about 0.1 V larger, and stage 2 is 60u/0.4u with a 3u replica, which gives 0.25 V of
drain-source voltage at ss_hot.

cmfb1 tail in triode
--------------------

The PMOS split pair of ``cmfb1`` has its gates at out1, so its tail has only
VSG2 - VSG(split) of headroom. With the tail gate on vbp (VSG 0.52 V, saturation near
0.18 V) the tail sat at 0.17 V to 0.10 V and lost up to 10 % of its current, which moved
the balance point of the loop (out1 up to 25 mV off vrep at tt, ``closed_loop`` op,
schematic). The split halves are now 15u/0.5u for a low VSG, and the tail mirrors a
weak-inversion PMOS diode (``vbpt``, a new port of ``bias`` and ``cmfb1``) whose saturation
voltage is near 0.1 V.

Out1 window
-----------

Out1 must stay above the tail node by the pair's saturation voltage and below
vdd - VSG(split) - VSD(cmfb1 tail). Widening stage 2 to 120u raised out1 to 0.72 V at tt
and left the ``cmfb1`` tail only 0.10 V, so stage 2 went back to 60u. The window is
narrowest at ss_cold (about 0.40 V to 0.50 V).

Low-voltage cascode bias at its edge
------------------------------------

With a 20 kohm gate step the NMOS cascode of the bias reference had 0.135 V across it at
tt. Rn is now 22 kohm and Rp 30 kohm, which puts both devices of each cascode near their
saturation voltage at tt. At ff_hot the NMOS pair still sits at its edge, because PSP's
saturation voltage rises with temperature while VGS falls.

Planted Rz fault not caught
---------------------------

The ``rz_short`` patch removes Rz and returns each Cc straight to the stage-2 gate. The
loop then keeps 78 to 81 degrees (``loop_dm`` under the fault, every corner, schematic),
because p2 lies far above the 16 MHz to 28 MHz crossover and the right-half-plane zero
(gm2/Cc) is near 1 GHz. No ``pm_dm`` item can fail, so the fault stays open.
