Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification
and the plan. They worked concrete cases through it and reported the faults that they could
show. The table keeps each fault with its severity, the fix that the design carries, the
bench or test that covers it and where it stands on the current schematic. A second reading
of the plan later added two cases (R1 and R2).

Status figures are from ``signoff run signoff/lory_split.toml`` on the schematic netlists.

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
     - Open at ss_hot, 55.5 dB (61.5 dB to 67.1 dB elsewhere); in the pending list.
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
     - Not caught. With p2 far above the crossover the loop keeps 75 to 78 degrees without
       Rz. Listed as pending.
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
     - Sag of 141 mV to 163 mV over the corners; settling and HD3 met.
   * - R1
     - No bench runs on the extracted core, so the acceptance rows could pass on the
       schematic alone while the drawn input pair and its wiring cost about 5 degrees of
       margin at ss_cold.
     - Risks every row the specification holds on the extracted core
     - Once the core layout exists, every row that is not marked schematic runs with the
       extracted core in place of ``spice/core.spice`` inside the full amplifier, at every
       corner.
     - The core layout and its configuration, not built yet
     - Pending (``core_layout``).
   * - R2
     - Units matched to 0.2 LSB each give the 15-to-16 step a sigma of 1.1 LSB, since 15
       units are swapped for 16 others, and the best code can leave more than 1 mV.
     - Risks ``trim_residual``
     - Each unit source is sized for a sigma of 3.6 % or less, so the 15-to-16 step has a
       sigma of 0.2 LSB or less at the worst corner.
     - ``dac_step`` with mismatch samples (row ``trim_step``)
     - Met. Sigma of 0.11 LSB at ss_cold (30 samples); worst residual after trim 0.49 mV
       (``trim``, tt, 10 samples).
