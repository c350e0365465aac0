Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification
and the plan. They worked concrete cases through it and reported the faults that they could
show. The table keeps each fault with its severity, the fix that the design carries, the
bench or test that covers it and where it stands now. A second reading of the plan later
added two cases (R1 and R2). The first cut was then reviewed as a whole circuit, and the
revised plan read once more (cases 11 to 20, in the second table).

Status figures in the first table are from ``signoff run signoff/lory_split.toml`` on the
schematic netlists of the first cut, except where a status names a later run. Figures in
the second table are from ``signoff run signoff/lory_split.toml`` with the extracted core
inside the amplifier (bias, stage2 and cmfb2 as schematics), five corners, and from
``make crossings``, which runs the same netlists at the fifteen crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the outputs near 0 V the amplifier inputs sit near 0.61 V and the stage-1 tail
       starves at ss_cold. If the uncontrolled current into out1 wins, out1 rises to vdd,
       stage 2 stays off and the amplifier holds that dead state.
     - Blocks start-up and function at ss_cold
     - Series PMOS start-up devices in ``stage2``, gated by both outputs, pull each out1
       down while both outputs are low and are off at full swing.
     - ``startup``, three cases (plain ramp, outputs clamped to 0 V for 2 us, source
       common mode 2 us late), every corner
     - Met. Every case settles within 9.8 mV of its reference at every corner.
   * - 2
     - A voltage injection at the amplifier inputs or an L-C break at vcmfb1 or vcmfb2
       misses the pole at the break point and reads the margin 10 to 17 degrees high.
     - False pass of the margin rows
     - Tian's double injection with the DC loop closed at every break.
     - ``loop_dm``, ``loop_cm1``, ``loop_cm2``; the injection arithmetic is tested against
       loops with known margins
     - Done.
   * - 3
     - A trim unit current taken from ibias makes the LSB proportional to absolute
       temperature, so codes 0 and 31 fall short of 15 mV at -40 C.
     - Blocks the trim range
     - The unit current is the current step of a copy of the input device under a fixed
       rppd gate step, so it tracks gm1.
     - ``dac`` (``trim_span``), every corner
     - Met. The smaller range is 16.0 mV to 18.4 mV over the corners (``dac``).
   * - 4
     - The common-mode error at zero input was not budgeted: DAC current, network current,
       replica error, tail VDS and the gain of stage 2 on any stage-1 current error.
     - Blocks the function rows
     - Kirchhoff balance of out1 and of the outputs at each corner, fixed parts netted
       against the DAC and network currents, controlled parts near half, replica within
       a few percent.
     - ``closed_loop`` at every corner
     - Met. 2.5 mV to 9.3 mV over the corners (``closed_loop``).
   * - 5
     - The gain budget used 45 kohm as the load where each output sees Rf.
     - Blocks ``dc_gain``
     - Budget with Rf. A cross-coupled PMOS pair on out1 recovers stage-1 gain.
     - ``loop_dm`` at every corner
     - Met after case 11: 65.9 dB to 69.9 dB over the corners (``loop_dm``, extracted core).
   * - 6
     - The differential margin is worst at ss_cold, where gm1 rises and Cc and Rin, Rf are
       at their worst case.
     - Blocks ``pm_dm``
     - Stage-2 current near 200 uA per side, a small input pair (Cin), margin checked at
       every corner.
     - ``loop_dm`` at every corner, then on the extracted core
     - Met on the schematic, 84 to 90 degrees. Extracted core not built yet.
   * - 7
     - The UGF at ss_hot is near 50 MHz once p2 and the heavier wcs load are counted.
     - Blocks ``ugf``
     - Cc of 0.5 pF with a 55 uA stage-1 tail, UGF checked with every pole in the loop.
     - ``loop_dm`` at every corner
     - Met on the schematic, 66 MHz at ss_hot.
   * - 8
     - Dropping one Cc unit moves the margin by only about 8 degrees, so the planted fault
       may be caught nowhere.
     - Weak planted fault
     - Plant a shorted Rz instead.
     - ``[[fault]] rz_short`` on ``spec:pm_dm``
     - Caught on the folded first stage (``pm_dm`` fails at ff_cold under the fault). On the
       first cut p2 lay far above the crossover and the loop kept 75 to 78 degrees.
   * - 9
     - A stacked PMOS diode bias needs about 1.6 V at ss_cold.
     - Blocks the bias at ss_cold
     - Low-voltage cascode PMOS bias with a resistor gate step.
     - ``closed_loop`` at ss_cold
     - Done.
   * - 10
     - A weak-inversion split pair senses the outputs cosh-weighted, so the output common
       mode sags 150 to 180 mV at +/-200 mV per side.
     - Risks settling and HD3
     - Stage-2 loads without cascodes, sized to stay saturated near 0.2 V; the sag is
       printed for the datasheet.
     - ``step`` and ``hd3`` at every corner; ``closed_loop`` prints the common mode at
       +/-200 mV (``cm_m200_mv``, ``cm_p200_mv``)
     - Superseded by case 21. The first pair sagged 141 mV to 163 mV over the corners
       (first cut, schematic); the linear split pair of case 21 replaced it.
   * - R1
     - No bench runs on the extracted core, so the acceptance rows could pass on the
       schematic alone while the drawn input pair and its wiring cost about 5 degrees of
       margin at ss_cold.
     - Risks every row the specification holds on the extracted core
     - Once the core layout exists, every row that is not marked schematic runs with the
       extracted core in place of ``spice/core.spice`` inside the full amplifier, at every
       corner.
     - ``signoff/core.toml`` and the core's ``layout`` key in ``signoff/lory_split.toml``
     - Done. Every row of the amplifier runs on the extracted core; the margin at ff_cold
       fell from 77 to 68 degrees, after Rz was raised for it (case 11 notes).
   * - R2
     - Units matched to 0.2 LSB each give the 15-to-16 step a sigma of 1.1 LSB, since 15
       units are swapped for 16 others, and the best code can leave more than 1 mV.
     - Risks ``trim_residual``
     - Each unit source is sized for a sigma of 3.6 % or less, so the 15-to-16 step has a
       sigma of 0.2 LSB or less at the worst corner.
     - ``dac_step`` with mismatch samples (row ``trim_step``)
     - Met. Sigma of 0.11 LSB at ss_cold (30 samples); worst residual after trim 0.49 mV
       (``trim``, tt, 10 samples).

.. list-table:: Cases from the review of the first cut
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - Gain at hot, low supply: 55.5 dB at ss_hot, because the input pair sat 50 mV above
       its saturation voltage and the out1 node was set by its output conductance.
     - Blocks ``dc_gain``
     - Folded first stage: the pair drains into the fold nodes near vdd, PMOS folding
       cascodes carry the signal into out1, cascoded NMOS sinks hold it. Each lever of the
       first cut was weighed first and none reached 60 dB (design notes).
     - ``loop_dm`` at the five corners; crossings
     - Met. 65.9 dB (ff_hot) to 69.9 dB; 65.9 dB or more at every crossing.
   * - 12
     - The cross-coupled load cancelled more than all of the out1 conductance at ff_cold, so
       the first stage was bistable open loop and ``pm_dm`` read -275 degrees.
     - Blocks ``pm_dm`` at ff_cold
     - The gain load is gone. A common-mode load of four diode and three cross-coupled
       units at one VSG stays, whose cancellation is three quarters of the diodes by
       geometry.
     - ``cancel`` bench, row ``cancellation`` (10 samples at each corner); ``loop_dm``
     - Met. ``pm_dm`` 67.9 degrees at ff_cold; cancellation 0.55 to 0.67.
   * - 13
     - Output common-mode error with passives against transistors (20.6 mV and -17.8 mV),
       the bias NMOS cascode in triode.
     - Blocks ``function`` and ``startup_cm2`` at the crossings
     - Whole stage-2 load controlled, DAC common part cancelled at the fold nodes, tail
       reference at 20 uA, fixed loads and the load ratio centred. The PMOS bias step is
       smaller, so the vbp sink cascode is near saturation at ss_cold. The reference
       cascode of vbn still sits in triode at ff_hot, matched by the sinks' cascodes.
     - ``closed_loop`` and ``startup`` at the five corners and the crossings
     - Met. -5.2 mV to 3.7 mV at the corners (``function`` worst 5.2 mV); -3.8 mV to
       2.2 mV at the crossings.
   * - 14
     - The trim rows ran at the typical corner only.
     - False pass of ``trim_range`` and ``trim_residual``
     - Fixed in the lock: 10 samples at each corner.
     - ``trim`` at every corner
     - Met. Smallest margin inside the range 12.7 mV (ff_cold), worst residual 0.66 mV
       (ss_cold).
   * - 15
     - ``rz_short`` could not fail.
     - Weak planted fault
     - ``cc_same_side`` planted as well; ``rz_short`` kept.
     - ``[[fault]]`` entries
     - All four circuit faults caught; ``rz_short`` now fails ``pm_dm`` at ff_cold.
   * - 16
     - The leaf schematics are generated by a converter, not drawn.
     - Leaves are no schematics in the field's sense
     - Draw each leaf as a wired schematic and retire the converter.
     - The drawn schematics in ``xschem/``, which are now the leaf sources; a one-time comparison
       of their netlists with those of the converter's schematics, which is not part of CI
     - Done. Each leaf netlists to the same devices, parameters, nets and device order as
       before. LVS of the core still matches (``signoff run signoff/core.toml``), and
       ``closed_loop`` and ``loop_dm`` print the same figures at tt, mismatch rows included.
   * - 17
     - Benches reached inside the core, which fails once the core is extracted.
     - ``pm_cm1``, ``trim_span`` and the trim rows on the extracted core
     - The core brings the cmfb1 loop out as two pins; ``dac`` prints no probes; the trim
       search takes the core from signoff's netlist and never includes the schematic core
       beside it.
     - A test that no bench reads inside the core; trim search tests
     - Done. Every row runs on the extracted core.
   * - 18
     - The loop benches read a rising phase as margin (306 degrees under ``cc_same_side``).
     - False pass of the margin rows
     - A phase that rises more than 5 degrees above its 1 kHz value is reported as no
       margin.
     - Bench tests with right-half-plane, zero and lead loops; ``cc_same_side_pm``
     - Done. ``loop_dm`` reads -120 to -127 degrees under the fault.
   * - 19
     - The out1 window at cold corners: the cmfb1 tail and the input pair each need 50 mV
       above saturation.
     - ``function`` and start-up rows
     - In the folded stage the pair sits below the fold nodes, not out1. The driver's VSG2
       now also has to carry the folding stack, so the PMOS bias runs at half density.
     - ``closed_loop`` and ``loop_cm1`` at the corners and crossings
     - Met on the rows. The cmfb1 tail keeps 52 mV; the fixed PMOS load has 22 mV at
       ff_hot and the tail devices 26 to 28 mV (design notes).
   * - 20
     - The common-mode budget left nothing for mismatch.
     - The project's mismatch rows, ``function``
     - Replica of 4.8 um2, vbn mirrors at L = 2 um, cmfb2 halves of 20 um2; nominal error
       within 7 mV.
     - Rows ``cm_mismatch`` (10 samples at each corner) and ``cm_sigma`` (30 at ss_hot)
     - ``cm_mismatch`` met, worst sample 13.7 mV (ss_hot). ``cm_sigma`` missed, 5.0 mV on
       the extracted core (3.3 mV on the schematic), and pending.

The built specification was then reviewed as a whole, with runs outside CI between the corners,
and the plan for the work beyond the specification was read once more (cases 21 to 26, in the
third table). Cases 24 to 26 belong to the programmable-gain version, whose statuses are from
``signoff run signoff/lory_split_pga.toml`` (extracted core, ``pga`` as a schematic).
Figures in the third table are from ``signoff run signoff/lory_split.toml`` with the extracted
core inside the amplifier (bias, stage2 and cmfb2 as schematics), unless a status names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - The output common mode followed the swing: 148 to 174 mV below vref at +/-200 mV per
       side, because the cmfb2 halves in weak inversion sensed a cosh-weighted mean.
     - Costs the swing that dropping the divider was meant to save
     - A sensing law that is linear above its knee: each sensing device with its own sink, and
       rppd units that only bridge the sources (2R per half, R for the reference).
     - Row ``cm_swing`` (``closed_loop``, every corner); ``make crossings``; ``make swing``
     - Met. ``cm_swing`` reads at most 14.8 mV (ss_cold) at the locked corners and at most
       12.9 mV at the crossings, against 148 mV to 174 mV before; the model agrees with the
       transistor sweep within 0.2 mV at 200 mV per side.
   * - 22
     - Degeneration takes most of the cmfb2 loop gain away (Gm/I from about 14 to about 2
       per volt), so every current error at the output would grow four to six times.
     - Blocks ``function`` and the mismatch rows
     - Voltage gain after the diode loads: cascoded PMOS copies into an NMOS mirror whose
       high-impedance node drives the stage-2 load gates, with Miller capacitors from the
       half sources to that node.
     - Row ``cm2_loop_gain`` (``loop_cm2``, every corner); ``closed_loop``; ``cm_sigma``;
       ``make cm-spread``
     - Met. ``cm2_loop_gain`` reads 62.8 dB to 68.9 dB and ``pm_cm2`` at least 95.8 degrees
       (ff_hot), with the ``cmfb2`` sizes of case 27. ``cm_sigma`` reads 1.79 mV (was 5.00
       mV, pending) and ``cm_mismatch`` at most 4.1 mV. Every block but ``cmfb2`` now adds
       0.03 mV or less to the spread (``make cm-spread`` with the earlier ``cmfb2``, not
       run again).
   * - 23
     - A degenerated split pair on one tail has no tail that works at ss_cold, and sources
       returned to vss through their own resistors drop vref out of the comparison.
     - Blocks the swing row at ss_cold, or ``function`` at every corner but one
     - One sink for each sensing device; the resistors carry no quiescent current, and the
       devices sit near threshold at L = 1 um, sized at ss_cold with body effect.
     - ``closed_loop`` at +/-200 mV per side at ss_cold
     - Met. At ss_cold and -200 mV per side the lower output sits at 0.416 V and its sink
       leaves saturation, which gives the largest swing error (14.8 mV); the design notes
       give the headroom.
   * - 24
     - Gain 8 of the programmable-gain version settles in about 130 ns at ss_hot, because
       settling follows the low-frequency gain-bandwidth, not the unity-gain frequency.
     - Blocks the version's settling row at gain 8
     - Settling budgeted per code from the measured gain-2 crossover; Cc switched with the
       code.
     - The version's step at gain 8, ss_hot
     - Met. The Miller capacitance is 0.44 pF at gains 4 and 8 and 0.55 pF at gain 2 (a
       switched 0.11 pF part), and ``pga_settling`` reads at most 103.6 ns (gain 8, ss_hot) in
       ``signoff run signoff/lory_split_pga.toml``, against 133.1 ns with 0.55 pF.
   * - 25
     - The version's pm_dm at gains 1 and 2 falls below 60 degrees at ff_cold once the tap
       tree sits on the inputs, and gain 1 puts the stage-1 tail cascode into triode.
     - Blocks the version's pm_dm and function at gains 1 and 2
     - An input-pole budget per code; more Cc or a lead capacitor at gains 1 and 2; the tail
       cascode sized for a 0.75 V input at ss_hot.
     - The version's loop and closed-loop benches at every code and corner
     - Met. The string's capacitance and the tap tree each cost about 11 degrees at gain 2,
       and gain 1 crossed at 82 MHz with 24 degrees. 75 fF lead capacitors from each output
       to its summing node and a 0.25 pF Miller part switched in at gain 1, straight from
       out1 through its own switch, give ``pga_pm_dm`` at least 62.2 degrees (gain 1, ff_hot), with Rz at 4.5 kohm,
       at every code and corner, and ``pga_function`` at most 2.15 mV. The tail cascode is
       case 32.
   * - 26
     - Contact resistance of one rppd instance per string section fills the gain-error
       budget (gains 0.69 to 0.96 % low before the loop gain's share).
     - Blocks the version's gain-error row
     - Strings of equal 0.5 kohm units at w of at least 2 um.
     - The version's gain-error row at every corner and over mismatch samples
     - Met. ``pga_gain_error`` reads at most 0.272 % (gain 8, ss_hot), and at most 0.426 %
       over 10 mismatch samples at ss_hot (``pga_gain_error_mismatch``). The fault
       ``pga_code_swap`` (the two tree levels take each other's pin) is caught by it.

The common mode over the swing and the noise cut were then reviewed with runs outside CI that
read the three loop benches over the whole band and kicked the output common mode, and the
revised plan was read once more (cases 27 to 32, in the fourth table). Case 32 belongs to the
programmable-gain version, and its status is from ``signoff run signoff/lory_split_pga.toml``. Figures in the fourth table are from ``signoff run
signoff/lory_split.toml`` with the extracted core inside the amplifier (bias, stage2 and cmfb2
as schematics) and from ``make crossings`` on the same netlists, unless a status names another
run. The design notes give the baseline and every lever that was tried.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 27
     - The two common-mode loops ring together, and their benches read the margin at the
       crossover only. Over the band each loop's phase came within 26 to 59 degrees of -180
       degrees with 8 to 16 dB of gain left. At +/-200 mV per side at ss with bcs passives,
       1.08 V and -40 C the crossover margins were 36 degrees (``cmfb2``) and 39 degrees
       (``cmfb1``). A common-mode current step into both outputs swung back by 30 % to 67 %
       of its first excursion.
     - Blocks pm_cm1 and pm_cm2 at full swing; a poorly damped mode that no row saw
     - The loop benches print the modulus margin and the closest approach to -180 degrees.
       A kick bench. The ``cmfb2`` Miller capacitors at 0.9 pF each and its NMOS mirror at
       80u/10u.
     - Rows ``pm_cm1_swing``, ``pm_cm2_swing``, ``mm_cm1``, ``mm_cm2`` and ``cm_kick`` at
       every corner; ``make crossings``; fault ``cmfb2_miller_third``
     - Met. At +/-200 mV per side the crossover margins read at least 77.3 degrees
       (``loop_cm1``) and 93.5 degrees (``loop_cm2``) at the locked corners, and at least 71.7
       and 86.6 degrees at the crossings (ss with bcs passives, 1.08 V and -40 C, against 38.4
       and 36.1 degrees before). The fault is caught by ``cm_kick``.
   * - 28
     - The ``cmfb2`` reference half reaches vcmfb2 through its 40u/20u NMOS mirror, a pole at
       0.9 to 1.6 MHz with a zero at twice that, inside the phase dip of ``loop_cm2``.
     - Part of the margin loss had no lever
     - The mirror at 80u/10u, with the same gate area, so its pole moves up about four times.
     - ``loop_cm2`` and ``cm_kick`` at every corner; ``cm_sigma``
     - Met. With 0.9 pF and the old mirror the kick settled in 633 ns at ss_hot; with the
       80u/10u mirror in 311 ns. ``cm_sigma`` reads 1.79 mV (1.61 mV before).
   * - 29
     - The crossover ratio does not set the damping of the out1 common-mode pair.
     - The first draft's cure would fail the kick row
     - The kick row gates the mode. The zero that the plan proposed, a resistor in series
       with the ``cmfb2`` Miller capacitors, took both loops' margins below 10 degrees at
       100 kohm (ff_hot), and a faster ``cmfb2`` with smaller capacitors rang more, so the
       capacitors grew instead.
     - Row ``cm_kick`` at every corner and at the crossings
     - Met. ``cm_kick`` reads 0.4 % to 10.1 % at the locked corners (ff_hot worst, 47.4 %
       before) and at most 10.3 % at the crossings (ff_hot_lv), and the kick settles to 1 mV in
       at most 423 ns, faster than before at every locked corner.
   * - 30
     - A passive out1 common-mode load costs about 24 dB of dc_gain, and loops three times
       faster cost cm_sigma, power, pm_dm or headroom.
     - Breaks met rows
     - Neither lever is used. The diodes keep their 288 um2 (at half the area ``cm_sigma``
       read 2.61 mV on the schematic at ss_hot).
     - The locked rows at every corner
     - Met. Power 0.821 mW at tt, ``cm_sigma`` 1.79 mV, ``pm_dm`` at least 64.2 degrees
       (ff_cold), noise at most 19.8 nV/rtHz (ss_hot), ``cm2_loop_gain`` at least 62.8 dB
       (ff_hot).
   * - 31
     - The budgets did not agree: a margin of 45 degrees still fails a 20 % swing-back, and
       the closest approach is no measure of ringing where the gain is high.
     - A gate that misreads the mode
     - The kick row is the gate of the mode. Modulus margins of at least 0.5 guard each
       loop, the crossover margins are held at full swing, and the closest approach is
       printed only.
     - The loop benches and the kick bench
     - Met. The least \|1 + T\| reads at least 0.840 (``loop_cm1``) and 0.921 (``loop_cm2``)
       at the locked corners and 0.850 and 0.916 at the crossings. The closest approach to -180
       degrees is at least 62 degrees everywhere (26 degrees before).
   * - 32
     - The programmable-gain version reopens the mode: a switched Cc moves the out1 pair,
       gain 1 feeds back half the output common mode, and the stage-1 tail cascode sits 9 mV
       (ss_hot) to 20 mV (ss_cold) into triode at the 0.75 V input of gain 1.
     - The version's common-mode loops and function at gains 1 and 8
     - The version carries the common-mode rows at every code, and the tail cascode is held
       saturated at 0.75 V.
     - The version's loop and kick benches at every code
     - Met. At every code, corner and DC point the crossover margins read at least 72.5
       degrees (``cmfb1``) and 89.6 degrees (``cmfb2``), the modulus margins at least 0.801 and
       0.927, and ``pga_cm_kick`` at most 12.9 % (gain 1, ff_hot). Rt in ``bias`` (11.5 to
       10.3 kohm) holds the tail cascode 7.6 mV above saturation at gain 1 and ss_cold
       (``pga_tail_margin``), where it was 13.4 mV into triode; the tail sink keeps 8.8 mV at
       ff_hot.
