Design notes
============

Each first-cut attempt that failed, with its cause and the fix taken. The
design of each block is described in its own chapter.

Master unit and bias generator
------------------------------

============================================== ============================================== ==========================================
Attempt                                        Cause                                          Fix
============================================== ============================================== ==========================================
pfet_01v8 for mirrors and OTA loads            long pfet_01v8 needs about 1.2 V of Vsg, so    pfet_01v8_lvt for every bias PMOS except
                                               the servo pair had no Vds and VR1 fell to      Mp and its VR2 diode
                                               0.05 V
Mp at 7 / 20                                   ff models stop with a negative Pclm in that    W 8
                                               bin
high-impedance replica output                  VR1 to REPOUT gain near 100, PM 34 deg with    RL and RX with a matched sink
                                               6.8 pF
5T servo OTA                                   output could not reach the follower gate at ff mirrored OTA with a rail-to-rail output
NMOS trim legs into the PMOS diode             leg Vds moved with VDDA and the PMOS feed had  cascoded diode and legs, MPD drain held
                                               0.22 V against 0.6 V on the diode, 6.4 %       at VREFS, drift 1.8 %
                                               drift of the unit current at tt
OTA mirrors at L 1 and 2                       11 mV systematic offset (0.7 % of I_M)         L 4 and 8, offset 1.3 mV
VCAS from a fixed resistor drop                M2 drain stayed near 0.5 V while Vov_eff       follower from the replica VA plus RC
                                               rose to 0.64 V at ff
M2 18 / 17, Mc 300 um2                         unit sigma 0.15 % at ss (Vov_eff 0.33 V)       M2 15.3 / 20, Mc 450 um2
slave replica as one 16 / 8 device             unit 0 M2 drain 41 mV below the others         four 4 / 8 devices and a closed cascode
                                                                                              replica, 7 mV
wide single and multi-finger trim legs         code 15 to 16 stepped 1.5 codes, small legs    one W 2, L 2 device per unit
                                               differ in width and finger effects
trim switches with one 1 um finger per unit    ss models stop on the 1 um, L 0.15 finger bin  one finger per switch
trim legs steered between diode and output,    the diode's unit current fell from 0.75 to     a code-free gate ``IBIAS`` from a second
servo and cascode mirrors on the diode's gate  0.43 uA, and with it the VR1, RL and RX sinks, reference leg into 10 units
                                               the VR2 current, the servo tail and the
                                               cascode stack; full scale read 2.419 mA at
                                               code 16 against 1.995 mA (development runs,
                                               tt, no mismatch)
============================================== ============================================== ==========================================

- The first stability bench excited the reference and servo loops in the
  same AC run. The reference injection reached the replica through I_SET, so
  the servo margin read 69 to 73 degrees. With one injection a run the servo
  margin was 57 (tt), 52 (ss) and 63 (ff) degrees. A 10 kohm resistor in
  series with the 34 pF compensation capacitor puts a zero near the
  crossover and gives 75 to 77 degrees. All of these are from the stability
  bench at tt, ss and ff on schematics.

- The reference amplifier's loads were first lengthened to 8 / 16 (W/L 0.5)
  to lower their gm against the pair. The reference then latched with ``VG``
  low at ss, so the loads went back to W/L 2, at 16 / 8.
- With the enlarged reference mirror (about 5,400 um2 on ``VG``), the start-up
  took 19.2 us at tt with a 100 ns ramp (startup bench, schematic bias,
  extracted array), against 13.6 us for the first cut. ``VG`` fell at only
  0.1 to 0.2 V/us because the 1 / 1 start-up pull-down carried a few uA, and
  the PNPs conducted after 5.5 us. A 10 / 1 pull-down brings the reference up
  in about 2.5 us (16.2 us at tt).
- The start-up with the 10 / 1 pull-down still took 19.4 us at ff with a
  100 ns ramp (startup bench). The servo amplifier's output then rose at about
  0.08 V/us for more than 10 us, limited by its 2.3 uA tail on the 34 pF
  compensation node and by the low loop gain while the replica current is
  small. A tail of 6 units (4.5 uA) gives 14.3 us at ff, with a servo phase
  margin of 67.4 to 69.7 degrees over the corners (stability bench), against
  75.5 to 76.9 degrees in the first cut. Doubling the
  tail with the pair lengthened to 4 / 16, which keeps the gm, gained only
  1.3 us at tt in a development run.

Arrays and switches
-------------------

- The bit 9 probe source was first read with the wrong sign, so every run
  reported a dead bias. ``iset_ua`` is now the current into the probe's
  positive node.
- ngspice's ``min()`` takes one vector, not a list of scalars, so the least
  margin is found with ``if`` steps.
- A failed operating point left ``iset_ua`` undefined, and the dead-bias check
  went on without stopping the run. The case was a pfet_01v8 of W = 7 um at
  ff, whose model bin stops on a negative Pclm. ``iset_ua`` is now set to 0
  before ``op``, so a failed point ends the run with exit code 1.
- Servoing VSLV on unit 0's output left its M2 drain 21 mV low, which is the
  drop across the closed cascode. VSLV must be referenced to unit 0's M2
  drain, not to its cascode drain.
- An ``.option seed=N`` placed after a corner header that already sets a seed
  did not change the mismatch draw. The seed has to be changed in the header's
  own ``.option`` line.
- A copy of a deck that ``signoff sim`` wrote, run by ngspice alone, reads
  no start-up file and so runs without the HSPICE compatibility mode. The
  headroom deck then read margins up to 1.3 mV apart from the bench's. Such a
  copy must run with ``SPICE_USERINIT_DIR`` pointing at the ``spice`` folder of
  a signoff run.

Output stack at slow, hot and low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stack was re-divided at ss, 85 C, both supplies at 1.62 V and trim code
24, where the bit 9 cascode had -35.5 mV and unit 0's slave path -68.4 mV.
Note that the cascode was crushed from above: the bit 9 switch source (0.762 V)
held M2's drain 28 mV below the target ``NC``, so lowering ``NC`` alone moved
M2's drain little until the cascode left triode. Unless named otherwise, the
figures come from development runs of the headroom deck that ``signoff sim``
wrote for that point, with the bench's own start-up file and the extracted
master array, and from the glitch bench on copies set to the picked codes
(16 at tt, 24 at ss, 7 at ff).

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Attempt
     - Result and cause
     - Fix
   * - RC shortened from 14.41 to 12, 9 and 7 um, switches at 4.125 um
     - ``NC`` fell only 12, 28 and 41 mV at ss, 85 C, 1.62 V, where the full
       stack current would give about 70 mV at 9 um. ``VCAS`` and
       ``VSLV`` sit within 0.12 V of VDDA there, so the PMOS feeds of the
       cascode generator run in triode and carry less than their current,
       while at the other corners the full lift goes. At 9 um the cascode
       kept 19.6 mV at ss, 85 C, and unit 0's M2 96.7 mV at ff, 85 C,
       1.62 V, under the Vdsat + 0.1 V of the budget.
     - Master switches at 4.8 um with RC at 10 um, 26.9 mV on the cascode
       and 102 mV on unit 0's M2 at those two points. RC at 9.8 um then
       gave the slave path its last 0.8 mV.
   * - One switch cell of 4.125 um for every bit, slave bits 4 and 3 with
       four and two cells
     - Glitch 3.18 / -3.22 pV-s at tt (0.72 before, glitch bench). The
       gate-to-drain coupling of the switches of bits 0 to 8 is no longer
       balanced by bit 9's, because the slave cells add 37 um of switch to
       bits 0 to 8 against the one master switch that bit 9 has more than
       bits 5 to 8.
     - A second leaf, ``flexsteer_slave_switch``, for the slave bits and
       the dump.
   * - Slave cell of 3.3 um, and of 3.0 um
     - Slave margin 31.6 and 25.5 mV at ss, 85 C, 1.62 V, but glitch 6.11
       and 5.54 pV-s at ff (glitch bench). The antisymmetric part of the
       glitch grows by about 0.2 pV-s at ff for each um of slave switch.
     - Slave cell of 2.75 um: 20.6 mV and 5.04 pV-s, the ff glitch still
       0.04 pV-s over the goal.
   * - One slave cell of 0.7, 0.75 or 0.8 um per sub-unit
     - Slave margin -16.7, -11.5 and -6.7 mV at ss, 85 C, 1.62 V. The narrow
       devices' Vth is higher, so the nodes sit lower than the width ratio
       suggests.
     - Not adopted.
   * - Slave sub-units and the four slave replicas at 8 / 8
     - Slave margin 41.7 mV with 2.75 um cells, but unit 0's M2 drain rose
       13 mV above the other units', because the replicas no longer match
       the sub-units' operating point.
     - Not pursued. It would need the ``VSLV`` replica reworked and a new
       slave mismatch record.
   * - Dummy pairs at 0.72 for each missing master switch and 0.47 for each
       slave cell, from the earlier 0.73
     - Bit 9 crossed 4 to 5 ps before the other bits at tt and ff, load
       skew 6.0 / 4.6 / 6.9 ps at tt / ss / ff. One dummy pair moves a bit
       by about 4 to 5 ps.
     - One pair less on every bit except 8: load skew 3.0 / 4.7 / 3.3 ps.

Master array layout
-------------------

The supply drops come from ``make supply-drops``, which extracts VSS and VR1
of the array with resistance and runs the supply_drops bench at tt with every
unit at full current (source: resistance extraction of the array, bias
generator and slave array as schematics, no mismatch). The budget is a
difference of 0.05 mV between any two units.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result and cause
     - Fix
   * - VSS leaf on the left side of each tile's tap ring
     - VSS differed by 0.280 mV (unit 1 against unit 31). M2b's source
       reached the leaf only around the met1 ring or through the ring of the
       next tile, so the columns at the array's edges, whose neighbours are
       dummies, took a different share.
     - Via arrays from every M2 source strip to a collector joined to the
       leaf.
   * - Collector on met4
     - 0.551 mV (unit 12 against unit 31). The met4 collector touched the
       tree's upper branches and, in every other column, met the tree away
       from the leaf, so the tree no longer had equal lengths.
     - Collector on met3, joined to met4 only at the leaf by a via array.
   * - Collector on met3
     - 0.028 mV (unit 1 against unit 31), within the budget.
     - Adopted.

VR1 differs by less than 1e-10 mV between units in every attempt, because its
tree on met5 is the only path and every unit draws the same Mc current.

The linearity bench on the same resistance extraction (tt, no mismatch) gives
DNL 0.055 LSB and INL 0.032 LSB, as on the capacitance extraction (0.055 and
0.031 LSB), but full scale reads 1.977 mA against 1.999 mA. The common VSS
drop from the array's centre to the units lowers every unit's gate drive,
while the bias generator's replica unit sees no such drop. The 1.1 % lies
within one trim step and is removed by the tester's trim, at the cost of part
of the trim range. On the first trim mirror that part was not spare at ss,
where the 3 sigma point of the procedure's line code was already 30.71 of 31
on the capacitance extraction (trim bench, 30 samples). The steered trim
mirror re-centres the range, and its 1.36 % step turns the drop into 0.81 of
a code. The slow corner's 3 sigma point is now 26.38 (trim bench, 30
samples, capacitance extraction), which leaves 3.8 codes with the drop added.
The trim rows are judged on the capacitance extraction and do not show the
drop, and the replica unit still does not sense VSS at the array's centre.

Drivers and input register
--------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result and cause
     - Fix
   * - Cross-coupled pair of 0.42 um devices
     - Crossing fell to 0.39 of VDDD on 0 to 1 edges at tt. QN lags Q by 35 to
       50 ps, and the weak pair let the early falling side lead.
     - Pair with a 1.68 um pull-up and a 0.42 um pull-down.
   * - Cross-coupled pair of 1.26/0.84 um, equal to the input stage
     - Crossing 0.65 to 0.73, but 1 to 0 edges 55 ps later than 0 to 1 edges,
       because the late QN edge had to overcome the pair.
     - Strong pull-up only, as above.
   * - Stacked NMOS of 6 um in two fingers
     - ngspice stopped at ff, 85 C, in the BSIM4 parameter check of the
       nfet_01v8 bin it selects (negative u0). Every L = 0.15 um nfet_01v8
       with a total width of 5.6 to 7 um and more than one finger failed the
       same way, while one finger of the same width passed.
     - 5 um in two fingers, which passes at all three corners.
   * - Output stage doubled (24 um PMOS, 12 um NMOS)
     - The gap between one and 16 gates fell from about 45 to 25 ps, but the
       crossing dropped to 0.24 to 0.56 with one gate and the current rose by
       half.
     - Kept the 12 um stage.
   * - Symmetric middle stages
     - 1 to 0 edges were 40 ps later at tt and 100 ps later at ss.
     - Skewed middle stages with an hvt PMOS, as described above.
   * - nfet_01v8_lvt for the INN-side middle NMOS
     - The ss difference fell from 33 to about 25 ps, and tt grew by 4 ps.
     - Not adopted.
   * - hvt PMOS in the cross-coupled pair
     - With equal loads the skew was 5.3 ps at tt and 37 ps at ss, no better
       than without.
     - Not adopted.

Midscale glitch on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this table comes from the glitch bench on the extracted
master array, without mismatch. The load skew is the spread over the bits of
the mean of a bit's 0 to 1 and 1 to 0 gate crossing delays. The edge skew is
the 0 to 1 delay less the 1 to 0 delay of the bit where it is largest, with
its sign. Glitch, load skew and edge skew are given as tt / ss / ff.

.. list-table::
   :header-rows: 1
   :widths: 22 22 24 32

   * - Driver
     - Glitch (pV-s)
     - Load / edge skew (ps)
     - Result and cause
   * - Both gates moved by the falling flop outputs, 0.73 dummy pair with
       its channel on VSS for each switch a bit lacks (the driver before
       this work)
     - 0.91 / 6.47 / 3.03
     - 6.8 / 19.8 / 1.8 and -10.3 / -25.2 / +6.0
     - Missed at ss. On the schematic array the same driver gave 2.32 /
       4.88 / 4.91. Bits 0 to 8 cross 25 ps earlier on 0 to 1 than on
       1 to 0 at ss, bit 9 3 ps later.
   * - Dummy channels on the bit's own current node (sb0 to sb4, ub5 to
       ub8)
     - 18.0 / 26.7 / not run
     - 12.4 / 22.0 and -11.8 / -24.8
     - The dummy channel charge comes and goes on the current node at the
       fast and the slow gate edge and is steered into the outputs in
       between. The skews hardly moved. Not adopted.
   * - Every dummy channel on ub9
     - 32.6 / 42.6 / not run
     - 11.4 / 17.0 and -10.9 / -24.3
     - The same charge now passes through the bit 9 switches. Not adopted.
   * - B-stage PMOS from 1 to 1.6 um
     - 2.58 / 8.69 / not run
     - 1.4 / 7.1 and -7.5 / -23.9
     - The gates crossed at 0.94 to 0.98 of VDDD. A copy of the ss deck that
       also saved the driver nodes showed the cause: the falling gate only
       leaves VDDD after the rising one arrives, and the bit 9 switches
       couple GN9 up to 1.68 V (GN8 1.65 V), so the bit 9 crossing waits
       for that bump.
   * - M9 and M10 from 3.5 to 2.4 um as well
     - 4.78 / 8.07 / not run
     - 1.1 / 5.1 and +13.8 / +12.4
     - The edge skew changed sign, by 17 ps at tt and 25 ps at ss.
   * - B-stage PMOS 2.5 um, M9 and M10 2.6 um
     - 2.74 / 3.64 / 5.92
     - 2.1 / 1.3 / 3.0 and +12.3 / +6.3 / +16.0
     - Crossing at 0.75 to 0.89 of VDDD, where both gates move, so bit 9
       keeps step with the others. The 0 to 1 edges are 9 to 15 ps late at
       tt and ff. Missed at ff.
   * - M15 and M16 from 1.68 to 2.2 um as well
     - 1.58 / 3.40 / 4.59
     - 2.1 / 1.2 / 2.9 and +10.0 / +4.3 / +13.3
     - Met at all three corners. Crossing at 0.74 to 0.86 (tt), 0.71 to
       0.79 (ss) and 0.77 to 0.86 (ff) of VDDD. The bit-to-bit skew is
       10.2 / 1.6 / 15.5 ps, so the 10 ps allowance is still exceeded at
       tt and ff, by an edge skew that is common to every bit. The glitch
       was 5.53 pV-s at ff, 85 C, 1.62 V (edge skew +18.6 ps).
   * - M14 from 1.26 to 0.84 um, with the gating stage onward on VDDA
       (final)
     - 0.67 / 3.56 / 3.72
     - 2.2 / 1.2 / 3.2 and +2.7 / -13.3 / +8.2
     - Met at all three corners, and 4.37 pV-s at ff, 85 C, 1.62 V (edge
       skew +13.3 ps). M14 holds CN high against M15 and M16 while NQN
       rises on a 0 to 1 edge, so a weaker M14 lets CN fall sooner. The
       edge skew fell by 5 to 7 ps at tt, ff and the hot low-supply case,
       and by 18 ps at ss, where it changed sign. Crossing at 0.76 to
       0.83 (tt), 0.75 to 0.79 (ss) and 0.79 to 0.85 (ff) of VDDA. The
       bit-to-bit skew is 2.9 / 10.6 / 10.6 ps.

Glitch at the crossing cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The glitch and settling benches were first run at each crossing case before
the array's straps were mended. ``make crossings`` on the final layout, in
the section on the crossings below, was run with M14 at 1.26 um and the
drivers on VDDD. The glitch then missed the stretch goal of 5 pV-s only at
ff, 85 C and 1.62 V.

M15 and M16 at 2.8 um instead of 2.2 um were then tried in the ff, 85 C,
1.62 V case alone. The glitch fell only to 5.37 pV-s (edge skew +16.5 ps), and
the change was neither run at tt, ss and ff nor adopted.

Most of the edge skew at that case comes from the flop. Its Q falls 9.5 ps
before its QN falls after the same clock edge there, while at ss QN falls
10.0 ps before Q (glitch bench). A development deck of one dfrbp_1, one
driver and 16 switch pairs (schematic, outside the configuration) gave the
same trend and was used to choose the next step. M11 at 0.6 and 0.5 um, M9 at
3.5 um and M14 at 0.6, 0.84 and 1.0 um all moved the edge skew at ss by
more than at the hot low-supply case. M14 at 0.84 um kept both within
reach, and was then run on the glitch bench (final row above).

Switch-gate level
~~~~~~~~~~~~~~~~~

The switch gates first rose to VDDD. With VDDA at 1.62 V and VDDD at 1.98 V
(the crossing case tt with VDDA low) they lifted the switch sources to
1.09 V, and with the outputs at VDDA - 0.4 V the bit 9 switch and unit 0's
slave switch left saturation (least headroom -57.6 mV, ``make crossings``).
The drivers, the dump switch's gate and the servo's replica switch were
moved to VDDA in steps. The figures are from the headroom and glitch benches
at the two crossing cases with the supplies apart, on the extracted master
array without mismatch, unless a development deck is named (one dfrbp_1,
one driver and 16 switch pairs, schematic, outside the configuration).

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Driver supply
     - Result and cause
     - Fix
   * - Whole driver on VDDA, Q and QN at VDDD level
     - Least headroom 32.2 mV with VDDA low, so the row is met. The glitch
       rose to 9.37 pV-s with VDDD low (4.71 before) at an edge skew of
       only -1.2 ps, and was 4.30 pV-s with VDDA low. The input stage,
       fed at VDDD level, detects a rising and a falling flop edge at
       different points of their swing. The crossing level moved with the
       difference of the supplies, to 0.67 of VDDA on the 1 to 0 edges
       with VDDD low, against 0.90 on the 0 to 1 edges. The output dipped
       by 12 to 15 mV in both directions. At a crossing that low both
       switches of a pair are nearly off, and the bit's current node must
       fall and recover.
       In the development deck the crossing fell to 0.39 of VDDA at ss,
       -40 C, with VDDD 0.36 V below VDDA.
     - Not adopted.
   * - B and output stages on VDDA (development deck)
     - Crossing at 0.21 of VDDA at ss, -40 C, with VDDA at 1.98 V and VDDD
       at 1.62 V. A single B-stage input at VDDD level moves the start of
       the falling gate and of the rising gate in opposite directions.
     - Not adopted.
   * - Output stage alone on VDDA (development deck)
     - Crossing at 0.41 of VDDA at ss, -40 C, with VDDA at 1.62 V and VDDD
       at 1.98 V. With VDDD below VDDA the 12 um PMOS also sees 0.36 V of
       Vsg when off.
     - Not adopted.
   * - Input and second stages on VDDD, gating stage onward on VDDA
     - Glitch 1.30 pV-s with VDDD low (crossing 0.86 to 0.90 of VDDA) and
       3.26 pV-s with VDDA low (0.67 to 0.78). Least headroom 32.2 mV with
       VDDA low and 225 mV with VDDD low. The two inverter stages that
       order the flop edges stay at VDDD, as before the change.
     - Adopted.

With VDDA low the least headroom now falls on unit 0's slave sub-unit
(32.2 mV) and the bit 9 cascode (59.6 mV), because the switch sources sit
at 0.80 V. ss at -40 C with the supplies 0.36 V apart is the case that
moves the crossing most. The development deck put it at 0.84 of VDDA or
more with VDDD low and at 0.52 on the 0 to 1 edges with VDDA low, so both
orders were added to the crossings configuration as ``ss_vdda_low`` and
``ss_vddd_low`` and run on the glitch bench (table below).

Current-node dip
~~~~~~~~~~~~~~~~

On a midscale edge both switches of a pair are nearly off while their gates
cross, so each bit's current node (the master cascode drains ``ub5`` to
``ub9``, the slave nodes ``sb0`` to ``sb4``) falls and recovers. The glitch
bench gives each bit's largest dip and its static Vds - Vdsat. With the driver
described in the drivers chapter, the master nodes dipped by 117 to 129 mV
against a margin of 36.7 mV at ss, 85 C, VDDA 1.62 V and VDDD 1.98 V, with
the gates crossing at 0.68 to 0.74 of VDDA (glitch bench, extracted master
array, trim code 24). The slave nodes dipped by 9 to 11 mV. The row missed at
the four points with VDDA at 1.62 V, by 16.0 to 92.5 mV.

The changes below were first tried on copies of the glitch deck that
``signoff sim`` wrote for that point, with the driver or the core replaced
and the driver nodes and switch currents saved (development runs, extracted
master array, code 24).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 12 32

   * - Change
     - Least margin less dip (mV)
     - Worst master dip (mV)
     - Glitch (pV-s)
     - Result and cause
   * - None
     - -92.5
     - 129.2
     - 2.33
     - Crossing at 0.68 to 0.74 of VDDA.
   * - Upper NMOS of each output stack (M20, M25) gated by the other
       output, so a gate falls only once its partner has risen
     - -21.3
     - 58.1
     - 10.35
     - Crossing at 0.88 of VDDA. The falling gate floats until its partner
       passes the NMOS threshold, and the rising current node couples it up
       to 1.77 V. It is then released early and falls while the rising gate
       is still 65 mV under VDDA. Bit 9's current moved 35 ps after that of
       bits 5 to 8 on its 0 to 1 edge, and the slave bits' current 200 ps
       after the master bits'. Not adopted.
   * - Lower NMOS (M21, M26) gated by the other output instead
     - -36.7
     - 73.5
     - 10.49
     - Crossing at 0.86 of VDDA. Not adopted.
   * - Upper NMOS gated, output PMOS from 12 to 20 um
     - +10.1
     - 26.7
     - 12.57
     - Crossing at 0.92 of VDDA. The dip is met, but the glitch is 2.5 times
       the 5 pV-s goal. Not adopted.
   * - Capacitor of 60, 150 or 300 fF for each master unit on its bit's
       current node, driver unchanged (ideal capacitor)
     - -28.8, -1.3, +14.2
     - 65.6, 38.0, 22.5
     - 2.75, 2.88, 2.86
     - The crossing does not move. The dip falls with the node
       capacitance, and the glitch stays near the 2.33 pV-s of the
       unchanged driver, because every master node has the same
       capacitance for each unit.

The capacitor was then run on the benches as the recorded attempt: one
``sky130_fd_pr__cap_mim_m3_1`` of 11.2 by 11.2 um for each master unit on its
bit's current node in ``flexsteer_core``, 0.26 pF nominal and 0.29 pF at the
high capacitance corner that the ss runs use. The figures are from the
glitch bench at the eight points of the row (extracted master array, code
24).

.. list-table::
   :header-rows: 1

   * - Temp (C), VDDA, VDDD (V)
     - Least margin less dip (mV)
     - Worst bit's dip / margin (mV)
     - Glitch (pV-s)
     - Crossing level
   * - -40, 1.62, 1.62
     - +106.9
     - 21.1 / 128.0
     - 3.44
     - 0.71 to 0.75
   * - -40, 1.62, 1.98
     - +101.9
     - 25.7 / 127.6
     - 3.51
     - 0.62 to 0.70
   * - -40, 1.98, 1.62
     - +437.2
     - 13.4 / 450.6
     - 5.19
     - 0.79 to 0.87
   * - -40, 1.98, 1.98
     - +432.1
     - 17.9 / 450.0
     - 3.88
     - 0.69 to 0.76
   * - 85, 1.62, 1.62
     - +19.1
     - 17.9 / 37.0
     - 4.53
     - 0.77 to 0.80
   * - 85, 1.62, 1.98
     - +13.7
     - 23.0 / 36.8
     - 2.86
     - 0.69 to 0.75
   * - 85, 1.98, 1.62
     - +280.8
     - 12.0 / 292.9
     - 1.25
     - 0.84 to 0.88
   * - 85, 1.98, 1.98
     - +273.9
     - 17.9 / 291.8
     - 1.52
     - 0.74 to 0.80

The worst bit is bit 8 at every point. The glitch at the tt, ss and ff
corners was 0.66, 3.44 and 3.75 pV-s. The settling at ss rose from 4.65 to
5.13 ns (settling bench on the same commit with and without the capacitors).
The latest gate crossing stayed at 1.25 ns after the clock edge, and the
time from it to the band grew from 3.40 to 3.88 ns. After a full-scale step
every current node returns to its static level through its own switch, with
the node capacitance over the switch's transconductance as time constant,
and the output carries that recovery current until it ends. The capacitors
were taken out again, because the reservoir must not cost settling. With
them the settling budget's sum at ss would also be 2.026 + 3.88 = 5.91 ns
against its 5.7 ns (clock to gate from ``make register-timing`` on the
unchanged driver), so the row stays open. The driver variants of the first
table were run only at the one point of that table.

The crossing was then lifted by sizing alone, without an interlock. A wider
B-stage NMOS (M18, M23) pulls BP or BN down sooner, so the rising gate starts
earlier. A narrower B-stage PMOS (M17, M22) lifts BP or BN more slowly, so
the falling gate starts later. A wider output PMOS (M19, M24) brings the
rising gate up faster. The variants below were run on copies of the glitch
deck at ss, 85 C, VDDA 1.62 V and VDDD 1.98 V, and some of them also on
copies at the ss corner (-40 C, 1.62 V) and the ff corner, whose glitch
follows in that order (development runs, extracted master array, the
tester's code at each point). The MIM capacitors of the last two rows are
placed as in the first attempt, one for each master unit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 20 12 14

   * - Change (W in um)
     - Least margin less dip (mV)
     - Worst master dip (mV)
     - Glitch at the point, ss, ff (pV-s)
     - Crossing level
     - Result
   * - None
     - -92.5
     - 129.2
     - 2.33, 4.33, 3.74
     - 0.68 to 0.74
     - Reference.
   * - B stage NMOS 3 to 6, PMOS 2.5 to 1.5
     - -9.3
     - 46.1
     - 3.77
     - 0.91 to 0.94
     - Missed.
   * - Output PMOS 12 to 20
     - -19.5
     - 56.3
     - 3.31
     - 0.85 to 0.90
     - Missed.
   * - B stage NMOS 6, PMOS 1.5, output PMOS 20
     - +28.0
     - 8.8
     - 4.38, 4.35, 4.22
     - 0.99 to 1.00
     - Run on the benches (second attempt).
   * - The same with the output NMOS (M20, M21, M25, M26) at 4
     - +28.5
     - 7.8
     - 4.24
     - 0.99 to 1.00
     - No gain over the row above.
   * - B stage NMOS 8, PMOS 1.0, output PMOS 20
     - +28.5
     - 7.0
     - 7.04
     - 1.00
     - Glitch over the goal.
   * - B stage NMOS 5, PMOS 2, output PMOS 20
     - +20.9
     - 15.9
     - 3.15, 5.41, 4.29
     - 0.95 to 0.98
     - Glitch over the goal at ss.
   * - B stage NMOS 6, PMOS 1.5, output PMOS 16
     - +24.3
     - 12.5
     - 3.49
     - 0.97 to 0.98
     - Not run further.
   * - Output PMOS 20, MIM capacitor of 7 by 7 um
     - +23.5
     - 13.3
     - 3.92, 4.05
     - 0.85 to 0.91
     - Glitch 7.09 pV-s at -40 C, VDDA 1.98 V, VDDD 1.62 V.
   * - Output PMOS 20, MIM capacitor of 6 by 6 um
     - +20.0
     - 16.8
     - 3.79
     - 0.85 to 0.91
     - Run on the benches (third attempt).

The second attempt sizes each half of ``flexsteer_driver`` as follows, and
was run on the benches. The B-stage NMOS goes from 3 to 6 um, so BP or BN
falls fast and the rising gate starts at once. The B-stage PMOS goes from
2.5 to 1.5 um, so BP or BN rises slowly and the falling gate starts only once
the rising gate is near VDDA. The output PMOS goes from 12 to 20 um in four
fingers, so the rising gate is up before the falling gate leaves VDDA. The
output NMOS stack is kept. The figures are from the glitch bench at the
eight points of the row (extracted master array, code 24).

.. list-table::
   :header-rows: 1

   * - Temp (C), VDDA, VDDD (V)
     - Least margin less dip (mV)
     - Worst bit's dip / margin (mV)
     - Glitch (pV-s)
     - Crossing level
   * - -40, 1.62, 1.62
     - +119.5
     - 8.5 / 128.0
     - 4.35
     - 0.997 to 0.999
   * - -40, 1.62, 1.98
     - +119.5
     - 8.1 / 127.6
     - 7.19
     - 0.992 to 0.999
   * - -40, 1.98, 1.62
     - +436.0
     - 14.6 / 450.6
     - 9.55
     - 0.998 to 1.000
   * - -40, 1.98, 1.98
     - +436.0
     - 14.0 / 450.0
     - 4.11
     - 0.994 to 0.998
   * - 85, 1.62, 1.62
     - +28.1
     - 8.9 / 37.0
     - 3.79
     - 0.996 to 0.999
   * - 85, 1.62, 1.98
     - +28.0
     - 8.8 / 36.8
     - 4.38
     - 0.990 to 0.997
   * - 85, 1.98, 1.62
     - +278.2
     - 14.7 / 292.9
     - 3.93
     - 0.998 to 0.999
   * - 85, 1.98, 1.98
     - +277.3
     - 14.6 / 291.9
     - 2.66
     - 0.991 to 0.996

The row is met at every point, and the worst bit is now bit 9, whose node
dips by 8 to 15 mV. The glitch at the tt, ss and ff corners is 1.26, 4.35
and 4.22 pV-s (glitch bench at each corner's own point, extracted master
array), so the glitch row stays met. On the unchanged driver the same
points gave 4.33 pV-s at ss and 3.74 pV-s at ff, and the CI run at commit
37129c6 gave 0.61 pV-s at tt. The settling at ss is 4.81 ns against 4.65 ns
before (settling bench, -40 C, 1.62 V, extracted master array). ``make
register-timing`` gives a driver delay of 0.592 ns, a clock to gate of
2.158 ns with the late derate, and 3.425 ns from the last gate crossing to
the band, so the budget's sum is 5.583 ns against its 5.7 ns. The crossing
is now measured where the falling gate leaves VDDA, about 130 ps later than
before, which moves that part of the delay from gate to band into clock to
gate. The least headroom is unchanged at 20.62 mV (headroom bench, ss,
85 C, VDDA 1.62 V, VDDD 1.98 V), since the driver does not change the
static levels. The change was committed, and then replaced by the third
attempt below.

With the gates crossing at VDDA the current moves as the rising gate comes
up, so the order of the two flop edges sets the glitch alone. Where the
supplies are apart at -40 C, the gating stage's edge skew of 10 to 24 ps
is no longer softened by the falling gate, and the glitch rose to 7.19 pV-s
with VDDA low and 9.55 pV-s with VDDD low, against 2.21 and 6.20 pV-s on
the unchanged driver (table below). The glitch goal is judged at the
corners, where it is met.

The third attempt keeps the gating and B stages as they were and takes the
output PMOS from 12 to 20 um in four fingers, which lifts the crossing to
0.85 to 0.93 of VDDA at ss, and places one ``sky130_fd_pr__cap_mim_m3_1`` of
6 by 6 um for each master unit on its bit's current node in
``flexsteer_core`` (76 fF nominal, 87 fF at the high capacitance corner,
about a third of the first attempt's). The capacitor covers the part of the
dip that the lower crossing leaves, and it is kept this small because it
lengthens the settling. The figures are from the glitch bench at the eight
points of the row (extracted master array, code 24).

.. list-table::
   :header-rows: 1

   * - Temp (C), VDDA, VDDD (V)
     - Least margin less dip (mV)
     - Worst bit's dip / margin (mV)
     - Glitch (pV-s)
     - Crossing level
   * - -40, 1.62, 1.62
     - +118.5
     - 9.5 / 128.0
     - 4.16
     - 0.90 to 0.93
   * - -40, 1.62, 1.98
     - +109.4
     - 18.2 / 127.6
     - 5.77
     - 0.82 to 0.91
   * - -40, 1.98, 1.62
     - +444.1
     - 6.5 / 450.6
     - 7.15
     - 0.94 to 0.97
   * - -40, 1.98, 1.98
     - +437.8
     - 12.2 / 450.0
     - 2.52
     - 0.87 to 0.92
   * - 85, 1.62, 1.62
     - +28.3
     - 0.6 / 28.9 (bit 3)
     - 5.09
     - 0.91 to 0.93
   * - 85, 1.62, 1.98
     - +20.0
     - 16.8 / 36.8
     - 3.79
     - 0.85 to 0.91
   * - 85, 1.98, 1.62
     - +286.6
     - 6.2 / 292.9
     - 0.28
     - 0.95 to 0.97
   * - 85, 1.98, 1.98
     - +279.7
     - 12.2 / 291.9
     - 0.85
     - 0.89 to 0.92

The row is met at every point. The worst bit is bit 8 except at 85 C with
both supplies at 1.62 V, where the slave node of bit 3 leaves 28.3 mV and
bit 8 leaves 28.5 mV. The glitch at the tt, ss and ff corners is 0.76, 4.16
and 3.60 pV-s (glitch bench at each corner's own point, extracted master
array). The settling is 4.45, 4.89 and 4.10 ns at tt, ss and ff (settling
bench at each corner's own point, extracted master array). ``make
register-timing`` gives a driver delay of 0.471 ns, a clock to gate of
2.037 ns with the late derate, and 3.628 ns from the last gate crossing to
the band, so the budget's sum is 5.664 ns against its 5.7 ns. The time from the last gate crossing to the band grew
from 3.398 to 3.628 ns, most of it for the capacitors. The least headroom is
unchanged at 20.62 mV (headroom bench, ss, 85 C, VDDA 1.62 V, VDDD 1.98 V).

The glitch at the row's points is compared below (glitch bench, extracted
master array, code 24). The figures of the unchanged driver at the points
other than ss and ff come from development runs on copies of the same
deck.

.. list-table::
   :header-rows: 1

   * - Temp (C), VDDA, VDDD (V)
     - Unchanged driver (pV-s)
     - Second attempt (pV-s)
     - Third attempt (pV-s)
   * - -40, 1.62, 1.62 (ss corner)
     - 4.33
     - 4.35
     - 4.16
   * - -40, 1.62, 1.98
     - 2.21
     - 7.19
     - 5.77
   * - -40, 1.98, 1.62
     - 6.20
     - 9.55
     - 7.15
   * - -40, 1.98, 1.98
     - 3.88
     - 4.11
     - 2.52
   * - 85, 1.62, 1.62
     - 3.39
     - 3.79
     - 5.09
   * - 85, 1.62, 1.98
     - 2.33
     - 4.38
     - 3.79
   * - 85, 1.98, 1.62
     - 0.98
     - 3.93
     - 0.28
   * - 85, 1.98, 1.98
     - 1.93
     - 2.66
     - 0.85
   * - ff corner (85, 1.98, 1.98)
     - 3.74
     - 4.22
     - 3.60

Both attempts meet the row and keep the settling budget, the settling row
and the headroom row. The third attempt was kept in place of the second. Its
glitch at the ss and ff corners is below that of the unchanged driver, and
its largest glitch at the row's points is 7.15 pV-s against 9.55 pV-s. With
the crossing below VDDA the falling gate still takes part in the transfer
of the current, so the flop's edge order moves the glitch less than when
the rising gate alone moves it. The price is a thinner budget (36 ps left
against 117 ps), a smaller dip margin (20.0 mV against 28.0 mV) and 31
capacitors in the core. The glitch exceeds the 5 pV-s goal at three of the
row's points at ss, against one on the unchanged driver. None of them is a
corner of the glitch row, which is met.

The row's points were also run at tt and ff with the third attempt (glitch
bench, extracted master array). The dip leaves at least 78.0 mV at tt and
149.8 mV at ff. At -40 C with VDDA at 1.62 V the glitch exceeds the goal at
both corners, mostly on the 511 to 512 edge, as in the table below. The
unchanged driver's figures come from development runs on copies of the same
decks without the capacitors, except ff with both supplies at 1.62 V, which
is the glitch bench's own run on the unchanged driver.

.. list-table::
   :header-rows: 1

   * - Corner, temp (C), VDDA, VDDD (V)
     - Unchanged driver (pV-s)
     - Third attempt (pV-s)
   * - tt, -40, 1.62, 1.62
     - 2.28
     - 6.34
   * - tt, -40, 1.62, 1.98
     - 1.76
     - 5.39
   * - ff, -40, 1.62, 1.62
     - 4.35
     - 7.11
   * - ff, -40, 1.62, 1.98
     - 3.60
     - 6.82

At the other six points of each corner the third attempt's glitch is 0.90
to 3.19 pV-s at tt and 0.27 to 3.89 pV-s at ff. The second attempt was not
run at these points.

Register cells from their layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drivers' gating stage had been balanced on dfrbp_1 as the kit's SPICE
netlist gives it, without junction areas or wiring. Once the register's kit
cells were simulated from the kit's layouts with capacitance extracted, a
bit going 0 to 1 crossed its gates 25.1, 86.9 and 9.7 ps before a bit going
1 to 0 at tt, ss and ff, and the midscale glitch rose to 11.10, 33.77 and
5.81 pV-s (glitch bench, extracted master array, commit 0313301). The cause
is in the flop. Q falls behind the slave latch's 0.42 um hvt pull-up, which
has no counterpart on the path by which QN falls, so Q falls 12, 61 and 0 ps
after QN at tt, ss and ff. The repair gives the QN input inverter an hvt
PMOS on VDDD, which slows with the flop's own pull-up.

The sizes were chosen on a development deck (the register from the layouts
and ten drivers, each on 16 master switch pairs with an ideal current sink,
outside the configuration), whose edge skew reads 1 to 5 ps above the glitch
bench's. The table gives its mean edge skew over the ten bits at tt, ss and
ff, then the glitch bench's figures where it was run.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Driver
     - Result
     - Cause and fix
   * - M1 alone as an hvt PMOS of 0.84 um (0.42 um)
     - Development deck -7.1 / -35.7 / +3.4 ps (+67.5 / +110.8 / +46.6 ps).
       The 0 to 1 crossing fell to 0.70 of VDDA at ss.
     - The slow NQN edge turns M15 on long before it switches the QND
       inverter, so CN falls ahead of CP. Not adopted.
   * - Two inverters added ahead of the QN input stage, the first with an
       hvt PMOS
     - Development deck +51.5 / +55.9 / +40.1 ps with a 0.42 um hvt PMOS,
       and the 1 to 0 crossing 9 to 22 ps later.
     - M14 and M12, which help the 1 to 0 edge once QN has risen, lost
       their help. Not adopted.
   * - CN pull-down held until CP is high (one NMOS more in the CN stack)
     - Development deck +57.5 / +64.2 / +46.4 ps, crossing at 0.99 to 1.00
       of VDDA on the 0 to 1 edge.
     - GN waits for GP to reach VDDA. Not adopted.
   * - Attempt 1: M1 hvt 0.6 um, QND inverter 0.42 / 1.26 um
     - Glitch 2.54 / 11.34 / 3.69 pV-s, edge skew +4.4 / +12.8 / +4.4 ps,
       bits 0 to 8 at +2.7 ps at ss.
     - The glitch's symmetric part, the mean of its two transitions, is zero
       near -8 ps of edge skew at ss and near 0 ps at tt and ff, so the QN
       side was held back too long at ss. Not adopted.
   * - Attempt 2: M1 hvt 0.65 um, QND inverter 0.42 / 1.26 um (adopted)
     - Glitch 1.68 / 3.33 / 2.43 pV-s, edge skew -8.3 / -18.8 / -2.4 ps.
       At the 24 points of tt, ss and ff at -40 and 85 C with each supply
       at 1.62 and 1.98 V it reads 7.73 pV-s at ss, -40 C, VDDA 1.98 V,
       VDDD 1.62 V, 6.23 pV-s at tt at the same point and 5.22 pV-s at ss,
       85 C with the same supplies, and 1.18 to 4.93 pV-s elsewhere. The
       least current-node margin is 22.8 mV, at ss, 85 C, VDDA 1.62 V,
       VDDD 1.98 V (19.96 mV before).
     - With VDDA 0.36 V above VDDD the 0 to 1 crossing comes 10 to 12 ps
       earlier against the 1 to 0 crossing, so the glitch's symmetric part
       grows by 3 to 6 pV-s. In the development deck most of it is in the
       B stage, where BP follows the rise of CP through the M9 and M10 stack
       faster than BN follows the rise of CN through M13.
   * - Attempt 3: the CN pull-up as two 2.6 um PMOS in series, the upper one
       always on, so that it copies the CP stack (and with it the CP
       pull-down as a copy of the CN stack)
     - Development deck: the shift of the edge skew at ss, -40 C from VDDA
       1.62 V to 1.98 V fell from -12.1 to -9.2 ps (-9.3 ps), and the spread
       over the nine points from 31.4 to 30.7 ps.
     - Too small a share of the supplies' effect to meet the goal at the
       three points. Not run on the benches, not adopted.

The glitch row is met at the three corners, and the three points with VDDA
above VDDD stay in the pending list with the figures of attempt 2.

Stacked nodes between edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The glitch bench took the midscale transitions only straight after reset,
where bit 9 makes its first 0 to 1 edge. Once every bit had moved both ways
before them, as in a running part, the glitch read 5.87 / 7.00 / 3.62 pV-s
at tt / ss / ff against 1.68 / 3.33 / 2.43 pV-s on the first transitions
(glitch bench with the codes 511, 512, 512, 511, 0, 1023, 0, 511, 512, 511,
extracted master array, drivers of commit 295a805). The cause is in the
drivers. The middle nodes of the CN stack (AS, between M15 and M16) and of
both output stages (XP and XN) float while their stack is off. The
operating point leaves them at VSS, but an edge that turns the stack off
couples them to about -0.3 V, where they stay until leakage pulls them back
over microseconds. At ss bit 9's GN fell 12 ps sooner from XN at -0.31 V
than from XN at VSS, and CN fell 6 ps sooner from AS at -0.26 V. RS, between
M9 and M10, floats too, but M9 returns it to VDDA when NQ falls, about
200 ps at ss before QND turns M10 on, and the CP edge is the same after
reset and in use.

The repair holds each of the three nodes at VSS through a 0.42 um NMOS
while its stack is off: XN from CN, XP from CP and AS from NQ. CN and CP
turn their keepers off one B stage before the output stage turns on, so an
output edge starts with its middle node at VSS. Every attempt below was
judged on the repeated transitions, in development runs of the glitch bench
with the codes above (outside the configuration), then on the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Driver
     - Result (glitch first / repeated up, pV-s)
     - Cause and fix
   * - Keepers on XN and XP only
     - ss 5.32 / 7.41
     - AS still floats, and bit 9's 0 to 1 crossing still moves 6 ps
       between the first edge and later ones. Not adopted.
   * - Attempt 1: keepers on XN, XP and AS, M1 0.65 um
     - Every edge of bit 9 the same after reset and in use to 1 ps, but the
       glitch 8.56 / 6.50 / 4.36 pV-s at ss / tt / ff, edge skew -19.0 /
       -11.0 / -3.5 ps
     - XP no longer starts below VSS, so every 1 to 0 edge is 10 to 20 ps
       slower. Not adopted as sized.
   * - Attempt 2: as attempt 1 with M22 2.0 um or M11 1.26 um
     - M22: ss -4.94 / -6.68 (up / down). M11: 3.16 / 3.95 / 7.11 pV-s at
       ss / tt / ff, crossing down to 0.83 of VDDA at ss
     - M22 moves the 0 to 1 edge too far, and M11 moves the 1 to 0 edge
       alike at every corner, where the skew to recover grows towards ss.
       Not adopted.
   * - Attempt 3: as attempt 1 with M1 0.62 um or 0.6 um (0.6 adopted)
     - 0.62 um: 3.95 / 4.96 / 3.58 pV-s. 0.6 um: 3.27 / 3.77 / 3.00 pV-s
       at ss / tt / ff, and 5.26 pV-s at ss, -40 C, VDDA 1.98 V, VDDD
       1.62 V (12.12 before)
     - The hvt PMOS slows most at ss, where most of the skew was to be
       recovered.

The glitch bench as committed steps 511, 512, 511, 512, 511, so its second
pair of transitions follows one move of every bit each way. On it the
drivers of commit 295a805 read 6.31 / 7.21 / 3.85 pV-s at tt / ss / ff once
the transition repeats, and those of commit e5470a6 read 3.80 / 3.19 /
3.00 pV-s on the worst of the four transitions (``signoff sim``, extracted
master array).

Crossings of the specification's ranges
---------------------------------------

``make crossings`` ran every bench once, without mismatch, at six cases on
the drivers before the switch-gate level moved to VDDA and the extracted
master array (bias generator, slave array, switches and register as
schematics). The target now also holds ``ss_vdda_low`` and
``ss_vddd_low``, which have been run only on the glitch and headroom
benches, and the whole target has not been run on the drivers that followed. The cases are ss at -40 C and
1.62 V, ff at 85 C and 1.62 V, tt with VDDA at 1.62 V and VDDD at 1.98 V and
the other way round, ss transistors with low resistance and capacitance
(-40 C, 1.62 V), and ff transistors with high resistance and capacitance
(85 C, 1.98 V). The trim bench takes its own temperatures and supplies at
each case and keeps the case's process and wiring corner. Three start-up
runs (ff at 85 C and 1.62 V with the 1 ms ramp, tt with VDDA low with the
100 ns and 10 us ramps) were stopped by the kernel for want of memory while
CI ran beside them, and were run again alone with the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff, 85 C, 1.62 V
     - tt, VDDA low
     - tt, VDDD low
     - ss, RC low
     - ff, RC high
   * - Code error (LSB), function
     - 0.068
     - 0.162
     - 0.048
     - 0.119
     - 0.215
     - 0.027
   * - Supply current (mA), function
     - 2.17
     - 2.83
     - 2.49
     - 2.46
     - 2.86
     - 2.21
   * - Trim code and line code at 1.8 V, 27 C
     - 28, 27.88
     - 7, 6.96
     - 18, 17.92
     - 18, 17.92
     - 4, 4.21
     - **31, 31.10**
   * - Full scale, code held (mA), trim
     - 1.965 to 2.010
     - 1.969 to 2.011
     - 1.966 to 2.009
     - 1.966 to 2.009
     - 1.961 to 1.997
     - 1.960 to 2.017
   * - DNL / INL (LSB), linearity
     - 0.099 / 0.055
     - 0.192 / 0.116
     - 0.042 / 0.026
     - 0.166 / 0.090
     - 0.327 / 0.173
     - 0.042 / 0.026
   * - Settling (ns)
     - 4.44
     - 4.44
     - 4.31
     - 4.31
     - 4.67
     - 3.87
   * - Glitch (pV-s), load / edge skew (ps)
     - 3.42, 1.2 / 4.3
     - **5.53**, 1.3 / 18.6
     - 0.75, 2.5 / 7.3
     - 4.71, 1.3 / 14.9
     - 3.22, 1.1 / 4.3
     - 3.91, 3.0 / 13.3
   * - Output resistance at 85 C (Mohm), rout
     - 50.6
     - 39.7
     - 59.7
     - 51.0
     - 8.44
     - 672
   * - Phase margin (deg), stability
     - 69.3
     - 72.6
     - 68.5
     - 66.5
     - 71.7
     - 64.8
   * - Start-up, worst ramp (us)
     - 14.3
     - 13.4
     - 13.1
     - 14.2
     - 15.9
     - 18.7
   * - Start-up with the amplifier offset, worst (us)
     - 14.9
     - 13.8
     - 13.5
     - 15.7
     - 16.4
     - 19.7
   * - Least headroom (mV)
     - 81.9
     - 58.8
     - **-57.6**
     - 45.1
     - 35.5
     - 146
   * - Unit current after the supply sweep (of I_M)
     - 0.859
     - 1.126
     - 0.977
     - 0.977
     - 1.144
     - 0.850

Three figures missed in that run:

- At ff transistors with high resistance the tester procedure needed code
  31.10, past the top of the range, so code 31 still met the window at
  nominal (2.0006 mA) but no margin was left for mismatch. The reference and
  I_SET follow the poly resistors, and the crossing of ff transistors with
  high resistance (and ss with low, code 4.21) widens the codes the corners
  need beyond what the models configuration's three corners show. The trim
  mirror was then rebuilt with steered legs (see the bias chapter), and the
  trim bench alone was run again at both resistor crossings (extracted
  array, no mismatch). The line code is 3.14 at ss with low resistance and
  26.83 at ff with high resistance, the picked codes 3 and 27 give 1.9977
  and 2.0067 mA, and with the code held full scale stays within 1.9635 to
  2.0013 mA and 1.9653 to 2.0259 mA over each case's supplies and
  temperatures. The start-up bench at ff with high resistance, where the
  second reference leg adds gate area to ``VG``, gives 15.9 us with the
  100 ns ramp, 9.8 us with the 10 us ramp and 0 with the 1 ms ramp. The
  other benches of the table were not run again on it.
- With VDDA at 1.62 V and VDDD at 1.98 V the switch gates rose to 1.98 V and
  lifted the switches' sources to 1.09 V, so with the outputs at VDDA - 0.4 V
  the bit 9 switch (margin -43 mV) and unit 0's slave switch (-58 mV) left
  saturation. The cascodes kept 351 and 323 mV of margin and the linearity
  there was 0.042 / 0.026 LSB.
- The midscale glitch was 5.53 pV-s at ff, 85 C and 1.62 V against the 5 pV-s
  stretch goal, by an edge skew of 18.6 ps common to every bit.

The last two were mended afterwards by the drivers' supply split and the
narrower M14 (see the drivers' notes above). On that driver each of
the following was run once at its case alone, without mismatch, on the
extracted master array.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V
     - tt, VDDA low
     - tt, VDDD low
     - ss, VDDA low
     - ss, VDDD low
   * - Least headroom (mV), headroom
     - not run
     - 32.2
     - 225
     - 81.6
     - 236
   * - Settling (ns), settling
     - not run
     - 4.13
     - 4.17
     - not run
     - not run
   * - Glitch (pV-s), load / edge skew (ps), glitch
     - 4.37, 1.4 / 13.3
     - 3.26, 1.2 / 12.8
     - 1.30, 2.0 / -7.0
     - 3.80, 1.2 / 10.0
     - 4.04, 2.0 / -26.0
   * - Crossing level (share of VDDA), glitch
     - 0.81 to 0.87
     - 0.67 to 0.78
     - 0.86 to 0.90
     - 0.61 to 0.73
     - 0.83 to 0.91
   * - Phase margin (deg), stability
     - not run
     - 68.5
     - 66.5
     - not run
     - not run

The ss cases with the supplies apart are VDDA at 1.62 V with VDDD at 1.98 V
and the other way round, at -40 C with high resistance and capacitance. The
other rows of the first table were not run again on that driver. At
ff, 85 C and 1.62 V both supplies are equal, so the headroom bench sees the
same circuit as before (58.8 mV).

Before the register's cells came from their layouts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` now runs each case with its own temperature and VDDA as
``--at`` values, so that a row's own points do not multiply it, and it holds
``ss_hot_low`` (ss, 85 C, 1.62 V on both supplies) as well. VDDD stays the
case's parameter, because the bias sweep's deck has no VDDD, so the headroom
row ran at both VDDD levels and the table gives the lower. The benches
without drivers were run at all nine cases with
``CROSSING_BENCHES="linearity rout stability headroom bias_sweep"``, without
mismatch, on the extracted master array at the tester's code, on the tree of
commit a6bf173 (whose driver was then the committed one). Every row was met. The
benches with drivers were run afterwards, as described below the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss``
     - ``ss_hot_low``
     - ``ff_hot_low``
     - ``tt_vdda_low``
     - ``tt_vddd_low``
     - ``ss_vdda_low``
     - ``ss_vddd_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - Trim code
     - 24
     - 24
     - 6
     - 16
     - 16
     - 24
     - 24
     - 3
     - 27
   * - DNL / INL (LSB), linearity
     - 0.010 / 0.014
     - 0.040 / 0.060
     - 0.013 / 0.018
     - 0.010 / 0.015
     - 0.010 / 0.013
     - 0.010 / 0.014
     - 0.010 / 0.013
     - 0.009 / 0.014
     - 0.006 / 0.010
   * - Least headroom (mV), headroom
     - 115.2
     - 20.6
     - 101.6
     - 121.1
     - 180.8
     - 115.2
     - 225.0
     - 141.3
     - 123.4
   * - Output resistance (Mohm), rout
     - 377
     - 55.7
     - 102
     - 208
     - 709
     - 376
     - 1217
     - 341
     - 630
   * - Phase margin (deg), stability
     - 69.4
     - 67.7
     - 72.9
     - 68.6
     - 66.5
     - 69.3
     - 65.9
     - 73.1
     - 64.9
   * - Unit current after the sweep (of I_M), bias_sweep
     - 0.876
     - 0.895
     - 1.151
     - 0.997
     - 0.998
     - 0.876
     - 0.877
     - 1.167
     - 0.869

The function, trim, settling, glitch, startup, startup_offset and model
benches were then run at the nine cases on the tree of commit cb86cc9,
without mismatch, on the extracted master array (the other blocks as
schematics, the register as the flow's netlist), at the code that the
tester procedure picks. Each case was one ``signoff sim`` call on
``benches/crossings.toml`` with the case's temperature, VDDA and VDDD as
``--at`` values, so each bench ran once at each case and the two start-up
benches once for each ramp, 11 runs a case and 99 in all. Every run
completed. The trim bench reads the tester's three points and the trimmed
full scale at 1.8 V and 27 C with the case's process and wiring corner, and
holds the picked code at the case's own supplies and temperature. Both
start-up benches were slowest with the 100 ns ramp at every case, and with
the 1 ms ramp full scale had settled before the supplies reached full value
(0 us).

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss``
     - ``ss_hot_low``
     - ``ff_hot_low``
     - ``tt_vdda_low``
     - ``tt_vddd_low``
     - ``ss_vdda_low``
     - ``ss_vddd_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - Trim code (fitted code), trim
     - 24 (24.37)
     - 24 (24.37)
     - 6 (5.81)
     - 16 (16.16)
     - 16 (16.16)
     - 24 (24.37)
     - 24 (24.37)
     - 3 (3.08)
     - 27 (26.75)
   * - Full scale trimmed / held (mA), trim
     - 1.98969 / 1.95179
     - 1.98969 / 1.99539
     - 2.00561 / 2.00952
     - 1.99562 / 1.99456
     - 1.99562 / 1.99584
     - 1.98969 / 1.95198
     - 1.98969 / 1.95325
     - 1.99764 / 1.96348
     - 2.00674 / 2.02588
   * - Code error (LSB), function
     - 0.049
     - 0.102
     - 0.045
     - 0.041
     - 0.023
     - 0.047
     - 0.019
     - 0.037
     - 0.022
   * - Supply current (mA), function
     - 2.47
     - 2.53
     - 2.62
     - 2.56
     - 2.58
     - 2.48
     - 2.50
     - 2.56
     - 2.61
   * - Settling / last gate to band (ns), settling
     - 4.65 / 3.40
     - 4.72 / 3.49
     - 4.34 / 3.52
     - 4.19 / 3.43
     - 4.35 / 3.42
     - 4.28 / 3.38
     - 4.58 / 3.39
     - 4.65 / 3.40
     - 4.05 / 3.42
   * - Glitch (pV-s), glitch
     - 4.33
     - 3.39
     - 3.85
     - 1.45
     - 2.36
     - 2.21
     - **6.20**
     - 4.73
     - 3.75
   * - Crossing level (of VDDA), glitch
     - 0.707 to 0.738
     - 0.762 to 0.788
     - 0.784 to 0.830
     - 0.665 to 0.747
     - 0.826 to 0.864
     - 0.611 to 0.701
     - 0.791 to 0.867
     - 0.706 to 0.738
     - 0.764 to 0.817
   * - Current-node dip margin (mV), glitch
     - **-15.99**
     - **-69.13**
     - 58.29
     - **-13.43**
     - 365.00
     - **-41.25**
     - 349.56
     - 41.18
     - 249.45
   * - Start-up, worst ramp (us), startup
     - 14.5
     - 15.8
     - 13.0
     - 13.1
     - 12.7
     - 14.6
     - 10.2
     - 15.6
     - 16.0
   * - Start-up with the amplifier offset, worst (us), startup_offset
     - 15.0
     - 16.2
     - 13.4
     - 13.5
     - 14.5
     - 15.0
     - 10.5
     - 15.5
     - 17.8
   * - Model DNL / INL (LSB), model
     - 0.010 / 0.014
     - 0.040 / 0.060
     - 0.013 / 0.018
     - 0.010 / 0.015
     - 0.010 / 0.013
     - 0.010 / 0.014
     - 0.010 / 0.013
     - 0.009 / 0.014
     - 0.006 / 0.010

The trimmed full scale stays within the specification's 1.98 to 2.02 mA and
the held one within 1.92 to 2.08 mA at every case. Settling stays under the
6 ns limit, the code error under 1 LSB, the supply current under 5.5 mA,
both start-up figures under 20 us and the model's DNL under 0.9 LSB. The
``--corner`` option replaces each row's own corners, so rows held at fewer
corners in the configuration (supply current and the typical code error at
tt, the current-node dip at ss) were also judged here at every case. Five
figures missed:

- The current-node dip row (margin at least 0 mV) missed at ``ss``
  (-15.99 mV), ``ss_hot_low`` (-69.13 mV), ``ss_vdda_low`` (-41.25 mV) and
  ``tt_vdda_low`` (-13.43 mV), four of the six cases with VDDA at 1.62 V.
  The first three are points of the row's own set at ss, where the row is
  on the pending list (see Current-node dip). ``tt_vdda_low`` lies outside
  that set, because the row is held at ss alone. ``ss_rc_low`` and
  ``ff_hot_low`` met it at the same supplies.
- The midscale glitch, a stretch row with a 5 pV-s goal, was 6.20 pV-s at
  ``ss_vddd_low``, with a load skew of 2.89 ps and an edge skew of
  -26.93 ps, the largest of the nine cases. The same case gave 4.04 pV-s
  at an edge skew of -26.0 ps on the glitch bench before the master
  switches were widened, the benches moved to the tester's code and the
  macro took the flow's register netlist (table above).

The function, settling, glitch, start-up and model benches were run again
at the nine cases on the drivers of the third current-node dip attempt
(output PMOS of 20 um and a 76 fF capacitor for each master unit), on the
tree of commit ac1bd3f, without mismatch, on the extracted master array at
the tester's code, with each case's VDDD as an ``--at`` value. The trim and
start-up offset benches were not run again. The trim bench reads full scale
with the register in reset. The start-up offset bench read at most 1.8 us
above the start-up bench on the earlier drivers (17.8 us at ``ff_rc_high``
against the 20 us limit), and the start-up bench moved by 0.7 us at most
with the new drivers.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss``
     - ``ss_hot_low``
     - ``ff_hot_low``
     - ``tt_vdda_low``
     - ``tt_vddd_low``
     - ``ss_vdda_low``
     - ``ss_vddd_low``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - Code error (LSB), function
     - 0.052
     - 0.113
     - 0.048
     - 0.050
     - 0.024
     - 0.054
     - 0.022
     - 0.038
     - 0.023
   * - Supply current (mA), function
     - 2.47
     - 2.53
     - 2.63
     - 2.57
     - 2.60
     - 2.49
     - 2.51
     - 2.57
     - 2.62
   * - Settling / last gate to band (ns), settling
     - 4.89 / 3.63
     - 5.11 / 3.87
     - 4.62 / 3.80
     - 4.45 / 3.67
     - 4.56 / 3.63
     - 4.52 / 3.61
     - 4.77 / 3.58
     - 4.87 / 3.61
     - 4.36 / 3.72
   * - Glitch (pV-s), glitch
     - 4.16
     - **5.09**
     - 3.77
     - 3.93
     - 1.01
     - **5.77**
     - **7.15**
     - 4.83
     - 3.55
   * - Crossing level (of VDDA), glitch
     - 0.90 to 0.93
     - 0.91 to 0.93
     - 0.93 to 0.96
     - 0.85 to 0.92
     - 0.95 to 0.97
     - 0.82 to 0.91
     - 0.94 to 0.97
     - 0.90 to 0.93
     - 0.91 to 0.94
   * - Edge skew (ps), glitch
     - -12.4
     - 8.3
     - 10.9
     - 12.4
     - -6.8
     - 12.7
     - -26.0
     - -12.4
     - 5.9
   * - Current-node dip margin (mV), glitch
     - 118.5
     - 28.3
     - 153.5
     - 118.0
     - 446.2
     - 109.4
     - 444.1
     - 182.1
     - 349.7
   * - Start-up, worst ramp (us), startup
     - 14.5
     - 15.8
     - 13.0
     - 13.1
     - 12.7
     - 14.6
     - 10.9
     - 15.6
     - 15.9
   * - Model DNL / INL (LSB), model
     - 0.010 / 0.014
     - 0.040 / 0.060
     - 0.013 / 0.018
     - 0.010 / 0.015
     - 0.010 / 0.013
     - 0.010 / 0.014
     - 0.010 / 0.013
     - 0.009 / 0.014
     - 0.006 / 0.010

Every row was met at every case, the current-node dip included, with
28.3 mV left at ``ss_hot_low``. Settling is slowest at ``ss_hot_low``,
5.11 ns with 3.87 ns from the last gate crossing to the band, against 4.72
and 3.49 ns on the earlier drivers. The settling budget's sum is held at the
ss corner (-40 C), where it is 5.664 ns. The midscale glitch exceeds its
5 pV-s goal at three cases (bold). At ``ss_vddd_low`` it reads 7.15 pV-s
against 6.20 pV-s on the earlier drivers, at the same edge skew of
-26 ps. With the gates crossing near VDDA, the step follows the rising gate
alone, so the skew between a bit's two flop edges is no longer softened by
the falling gate. The glitch misses are on the pending list.

Mismatch records
----------------

Both records below were run at commit 6bc54e4, on the drivers with their
output stages on VDDA and the steered trim legs. The records made before
those changes are kept beside them for comparison. A sample number draws
other mismatch once a netlist changes, so the two sets are different draws.

``make records`` ran the linearity bench over 300 mismatch samples at tt and
at ss (samples 1 to 300, master array extracted, bias generator, slave array
and switches as schematics, trim code 16). Every sample converted, and the
worst DNL and INL stay inside the specification's 0.9 and 1.5 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL worst / mean / mean + 3 sigma (LSB)
     - INL worst / mean / mean + 3 sigma (LSB)
     - Untrimmed full scale, range and mean (mA)
     - sigma / mean
   * - tt
     - 0.601 / 0.169 / 0.409
     - 0.315 / 0.145 / 0.286
     - 1.9512 to 2.0329, 1.9957
     - 0.79 %
   * - ss
     - 0.790 / 0.230 / 0.531
     - 0.440 / 0.207 / 0.395
     - 1.7070 to 1.7918, 1.7528
     - 0.93 %
   * - tt, before
     - 0.443 / 0.166 / 0.406
     - 0.324 / 0.143 / 0.285
     - 1.9070 to 2.0015, 1.9537
     - 0.90 %
   * - ss, before
     - 0.584 / 0.223 / 0.530
     - 0.430 / 0.197 / 0.388
     - 1.6698 to 1.7650, 1.7164
     - 1.07 %

The means and 3 sigma points are those of the earlier record, while the
worst sample lies further out (0.790 LSB at ss against 0.584), 0.11 LSB
inside the limit. The spread of untrimmed full scale stays inside the 1.5 %
allowed for it, and at code 16 the steered mirror raises full scale by about
2.1 %.

``make model-records MODEL_SAMPLES=60 JOBS=5`` ran the model bench over 60
mismatch samples at tt and at ss, not the 300 asked for, while the linearity
record above ran beside it. The 120 runs took 10,996 s of user and 192 s of
system CPU in 38 minutes, about 92 s a run, so 300 samples at the two
corners would take about 15 CPU hours. Every sample held the model's
agreement with the transistors (worst 0.046 LSB at ss sample 41 against
0.15 LSB), and the lowest SFDR is 65.06 dBc (ss sample 41). The model
bench's sample numbers draw other mismatch than the linearity bench's,
because its netlist differs. The earlier 60-sample record took 16,011 s of
user CPU, before the model bench's sweep was made faster.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL worst / mean / mean + 3 sigma (LSB)
     - INL worst / mean / mean + 3 sigma (LSB)
     - SFDR worst / mean / mean - 3 sigma (dBc)
   * - tt
     - 0.382 / 0.172 / 0.397
     - 0.264 / 0.141 / 0.260
     - 69.23 / 73.33 / 64.92
   * - ss
     - 0.506 / 0.230 / 0.521
     - 0.356 / 0.199 / 0.358
     - 65.06 / 70.95 / 60.45
   * - tt, before
     - 0.374 / 0.176 / 0.419
     - 0.292 / 0.149 / 0.304
     - 66.21 / 71.11 / 62.67
   * - ss, before
     - 0.495 / 0.235 / 0.546
     - 0.395 / 0.206 / 0.412
     - 61.94 / 66.30 / 58.84

Before the drivers' supply split the mean less 3 sigma of SFDR at ss fell
below the 60 dBc stretch goal, set by the model's midscale glitch term
(error model, Dynamic terms). With the smaller glitch of the drivers after
the split it was 60.45 dBc.

Macro and benches
-----------------

- The first function bench asked ngspice for a 10 ps step, which also capped
  the internal step, and the tt run took 15 minutes. A 100 ps step limit gave
  the same code error within 0.01 LSB (0.052 against 0.057 LSB, function
  bench at tt on schematics) in under 2 minutes, because the
  samples are taken 0.5 ns before the next edge, long after the output has
  settled.
- The settling deck first took the latest gate edge with nested ``max()``
  calls in the control language, which takes a single vector there. The
  crossing times are now measured one by one and the post script takes the
  latest.
- The start-up deck with a 20 ns step limit ran for more than 15 minutes on
  the 1 ms ramp. The step limit is now a 2000th of the ramp, at least 20 ns.
- The first CI run with the extracted array ran eight simulations side by
  side and the kernel stopped three settling runs and four start-up runs for
  want of memory (exit code -9). A settling run of three cores took about
  4.1 GB and a start-up run of two cores 2.7 GB, against 24 GB on the
  machine. The Makefile bounds the number of simulations side by side by
  memory as well as by cores, and passes it to ``signoff run``. The bound
  was 4.5 GB a simulation until the settling bench was moved onto one core
  (see Settling bench on one core below), and is now 2.5 GB.

Benches at the tester's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench whose figure follows full scale (linearity, headroom, rout,
settling, glitch, function, trim and model) reads full scale at codes 4, 16
and 28 at 1.8 V and 27 C on its own circuit and mismatch sample, inside its
own ngspice run. ngspice then runs ``benches/tester.py`` through ``shell``,
which picks the code with the tester's procedure and writes a script that
sets the trim pins. The bench sources it, returns to its own temperature and
supplies, and prints the code as ``trim_code``.

- The first deck kept each reading in a vector. Every ``op`` opens a new plot,
  so the earlier readings were gone when the pick was written. They are now
  kept in ngspice variables (``set``), as is the trim pins' high level.
- The command benches (trim, linearity, model) wrote ``$ROOT`` into their
  decks for the path of ``benches/tester.py``. signoff replaces ``$ROOT`` only
  in the decks it runs itself, so the pick script was not found. The command
  benches now write the project's path.
- With the tester reading IOUTN alone, the planted fault that swaps the
  outputs left almost no current at the reading pin, the pick stopped the
  function bench, and signoff does not count a run that stops as a caught
  fault. The tester now adds the currents of both outputs, which is 1023
  I_LSB whatever the register holds, and the fault fails the function row at
  1021.9 LSB (function bench at tt, CI run at commit f6f4336).
- The three readings add about 4 to 10 s of CPU to a run (single runs at
  tt, less signoff's own netlist time). Each of their operating points
  starts with gmin stepping in the HSPICE mode of signoff's start-up file.
- The pick first solved the line through the middle reading with the outer
  readings' step. On the transistors the step grows with the code faster
  than the mirror's, and ff sample 30 on the flow's register picked code 6
  and trimmed to 2.02342 mA, over the window (CI run at commit 60a9318).
  The pick now solves the parabola through the three readings' logarithms,
  which gives code 5 and 1.99366 mA for that sample (see the bias
  generator's chapter).

Without mismatch and with the array extracted, the headroom bench at the
tester's code gave the figures below before the output stack was
re-divided (least Vds - Vdsat in mV, ``signoff sim`` over the headroom row's
``at`` points). The tester picks code 16 at tt, 24 at ss and 6 at ff.

============== ========= ========= ========= =========
Corner, temp   1.62 V,   1.62 V,   1.98 V,   1.98 V,
               VDDD 1.62 VDDD 1.98 VDDD 1.62 VDDD 1.98
============== ========= ========= ========= =========
tt, -40 C      90.8      90.6      245.8     246.1
tt, 85 C       -11.6     -11.8     217.5     217.5
ss, -40 C      17.0      16.7      279.6     280.1
ss, 85 C       -68.4     -68.5     160.1     159.0
ff, -40 C      179.5     179.3     212.6     212.7
ff, 85 C       59.5      59.3      149.0     149.0
============== ========= ========= ========= =========

The columns give VDDA first. At ss, 85 C and 1.62 V the bit 9 cascode kept
-35.5 mV and unit 0's slave sub-unit -68.4 mV, and the linearity bench at
the same point gave 1.467 LSB of DNL (code 24, no mismatch). The rout bench
at ss and 85 C gave 21.05 Mohm at code 24, against 41.0 Mohm at code 16.

CI time
~~~~~~~

With every bench at the tester's code, the headroom row at 24 points and the
slow corner's DNL and INL at 85 C as well, ``.ci/run`` in a clean clone with
an empty HOME took the times below (eight simulations side by side, both
configurations SIGNOFF PASS in each run).

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Models rows (s)
     - Faults (s)
     - ``.ci/run`` (min)
   * - f6f4336
     - benches at the tester's code, stack re-divided, settling on one core,
       eight jobs
     - 1,419
     - 435
     - 32.95
   * - ef2f595
     - function bench steps up to 250 ps, the slow corner's -40 C samples
       run once, the drawn array's configuration run beside the models one
     - 1,635
     - 307
     - 32.73
   * - 37129c6
     - KLU for the DC and transient benches, configurations one after the
       other again
     - 1,284
     - 267
     - 27.85
   * - 7620e52
     - the same benches, the tester's alters shared in the bench code (the
       decks are unchanged but for the order of two ``.csparam`` lines)
     - 838
     - 233
     - 19.60
   * - 4694699
     - the flow's register netlist in every macro deck, the current-node dip
       row (eight glitch runs at ss)
     - 1,550
     - 334
     - 34.07
   * - 864d502
     - the glitch deck ends at 51 instead of 61 ns, the own rows with the
       longest runs queued first, drivers with 20 um output PMOS and a
       current-node capacitor for each master unit
     - 1,297
     - 335
     - 29.67
   * - 27c9cac
     - documents only, against the row above
     - 1,678
     - 369
     - 36.73
   * - f55b1bd
     - the register's kit cells from their layouts, drivers with an hvt
       PMOS on the QN input
     - 1,034
     - 238
     - 23.37
   * - b0bedd6
     - glitch bench with repeated transitions (61 ns), model bench through
       the register (61 ns)
     - 1,477
     - 658
     - 38.07

The run at commit f55b1bd printed its CPU time, 8,898 s (8,427 s user and
471 s system, children included), against the 7,000 s that would keep CI
inside 120 minutes on a 2-core machine. The run at commit b0bedd6 printed
13,071 s (12,551 s user and 519 s system). Its model bench runs took 2,581 s
over eight run folders (first to last file) and the planted dead-sub-unit
fault's three model runs 895 s, against 1,135 s over eight at commit
4694699, and its glitch runs 1,894 s over eleven. The runs at commits 37129c6 and
7620e52 simulate the same decks, yet took 27.85 and 19.60 minutes. Short
development runs shared the machine during parts of the earlier three,
which does not account for the whole difference, so the CI time is good to
about a third.

At commit 4694699 the runs were spread as below (CPU seconds from each run
folder's first and last file, CI run at that commit): trim 2,284 over 105
runs, glitch 2,147 over 11, linearity 1,910 over 120, start-up offset 1,224
over 9, model 1,135 over 8, function 982 over 3, start-up 682 over 9,
settling 557 over 3 and headroom 288 over 24. The models rows took 1,512 s
against 1,425 s for that CPU time spread over eight cores, because the
start-up offset and the model bench's corner runs were queued last. The
glitch deck now ends one period after the step down, where the last glitch
window ends. At ss, 85 C, VDDA 1.62 V, VDDD 1.98 V it gave 2.328 pV-s and
-92.49 mV of dip margin against 2.33 pV-s and -92.48 mV with the longer
deck (drivers of that commit). A sweep of the tester's three codes in one ``.dc``
was also tried on a copy of a trim deck. Every point still ran dynamic gmin
stepping, and the run took 22.8 against 21.8 s, so it was dropped. A
function deck with steps of up to 500 ps ran in 226 against 253 s at tt
(0.0234 against 0.0232 LSB) and was not adopted.

The runs at commits 864d502 and 27c9cac simulated the same decks. In the
second, every bench took about 20 % more CPU time than at commit 4694699
(trim 2,740 against 2,284 s, linearity 2,298 against 1,910 s, start-up
offset 1,616 against 1,224 s), including the DC benches that the drivers'
change does not touch, so the machine ran slower in that run. CI time
therefore lands on either side of the 30 minutes aimed at.

Running the drawn array's configuration beside the models one gained 13 s
in all, while the models rows took 216 s longer, so it was dropped. The
function bench's transient with steps of up to 250 ps instead of 100 ps gave
a code error of 0.0237 against 0.0245 LSB and a supply current of 2.55094
against 2.55175 mA at tt, in 303 against 449 s of CPU (three decks side by
side). KLU gave the same figures as the default solver to the printed digits
on the trim, function, glitch, settling, headroom, start-up and linearity
benches at tt (one run each, extracted array), in 17.4 against 23.1 s for a trim run and 189
against 271 s for a function run. On the rout bench's 1 Hz ``.ac`` it read
271.8 against 321.7 Mohm at tt and 85 C, so that bench keeps the default
solver, and so does the model bench, whose ``.noise`` KLU breaks.

The CPU time of one ``signoff sim CONFIG BENCH --corner tt --samples 0 -j 1``
command for each bench, four commands side by side, at commit 37129c6, is
given below with the runs that ``make check`` makes of that bench (counted in
the CI run at commit ef2f595). Each command also spends about 35 to 40 s on
signoff's own netlists and extraction (the rout, bias sweep and stability
commands are little more than that), which ``make check`` spends once for
each configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in make check
     - Runs in the tt command
     - CPU of the tt command (s)
   * - trim
     - 105
     - 5
     - 128.7
   * - linearity
     - 120
     - 1
     - 37.5
   * - headroom
     - 24
     - 8
     - 102.4
   * - startup_offset
     - 9
     - 3
     - 415.9
   * - startup
     - 9
     - 3
     - 209.5
   * - model
     - 8, and 3 for a planted fault
     - 1
     - 204.2
   * - function
     - 3, and 1 for a planted fault
     - 1
     - 246.3
   * - glitch
     - 3
     - 1
     - 156.6
   * - settling
     - 3
     - 1
     - 133.1
   * - stability
     - 3
     - 1
     - 42.8
   * - bias_sweep
     - 3
     - 1
     - 40.3
   * - rout
     - 1
     - 1
     - 39.6

The account below is that of commit 0bba70b, before these changes.

CI (``.ci/run`` in a clean clone) took 58.7 minutes at commit cc95e9e and
47.5 minutes at commit 3a6aa52, against the 30 minutes aimed at, and 33
minutes before the model bench (commit eaa5e04). With the changes below it
took 41.0 minutes at commit 0bba70b (169.7 minutes of user CPU), of which
the rows of the models configuration took 2,067 s and its planted faults
273 s. At that commit ``make check`` ran
``signoff run`` on each configuration with five simulations side by side on
this machine (the Makefile's bound by memory then), so its wall time is about
its CPU time over five.

The table counts the CPU time of ``make check`` from single runs. Each
bench was run with ``signoff sim CONFIG BENCH --corner tt --samples 0 -j 1``
(``array_match`` at ss, its only corner), and a run's time is the command's
CPU time less the 28 to 40 s that signoff spends on extraction and netlists
in every command, which ``make check`` spends once for each configuration.
The runs of ``make check`` are those of the rows: every corner and ``at``
point of each row, its samples at its corners (tt where it names none), and
each planted fault's row again at its corners. A mismatch sample was timed
with ``--samples 2`` for trim and model (35 s and 76 to 96 s), and every
sample and every ss and ff run is counted at its bench's tt figure. ``signoff run``
does not run ``bias_breakdown``, which has no row (CI log at commit
0bba70b).
The figures were taken while other simulations shared the machine, so they
are good to about 20 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in make check
     - CPU of a tt run, before / after (s)
     - In make check, before / after (CPU min)
   * - trim
     - 105 (15 + 90 samples)
     - 47 / 35 to 43
     - 82 / 63
   * - startup_offset
     - 9
     - 357 / 128
     - 54 / 19
   * - startup
     - 9
     - 177 / 64
     - 27 / 9.6
   * - model
     - 11 (3 + 5 samples + 3 fault)
     - 171 / 86 to 106
     - 31 / 17
   * - function
     - 4 (3 + 1 fault)
     - 322 / 322
     - 21 / 21
   * - settling
     - 3
     - 389 / 389
     - 19 / 19
   * - glitch
     - 3
     - 151 / 151
     - 7.6 / 7.6
   * - linearity
     - 93 (3 + 90 samples)
     - 7 / 7
     - 11 / 11
   * - bias_breakdown
     - 3, if run (no row)
     - 219 / 219
     - 11 / 11
   * - bias_sweep
     - 3
     - 157 / 8
     - 7.9 / 0.4
   * - array_match
     - 31 (1 + 30 samples)
     - 4 / 4
     - 2.1 / 2.1
   * - stability
     - 3
     - 13 / 13
     - 0.7 / 0.7
   * - headroom
     - 3
     - 6 / 6
     - 0.3 / 0.3
   * - rout
     - 1
     - 5 / 5
     - 0.1 / 0.1
   * - flow
     - 1
     - 76 / 76
     - 1.3 / 1.3
   * - logic
     - 2 (1 + 1 fault)
     - 1 / 1
     - 0.0 / 0.0

The total is about 276 CPU minutes before and 183 after, or about
55 and 37 minutes on five simulations side by side. CI was not run
again. The changes, each checked at tt without mismatch
against the same command before it:

- Model bench (see Error model bench below): a run's simulations went from
  171 s to between 86 and 106 s.
- Bias sweep. In the HSPICE mode every one of the sweep's 181 points was
  solved from zero, so the deck did not carry the state up from zero supply
  as its row says. The deck now leaves that mode for the sweep, as the model
  bench does. ``sweep_ratio`` is 0.977277 at tt before and after, and 0.8587
  at ss and 1.1302 at ff after, as in the CI run at commit 3a6aa52 (0.8587
  and 1.13). A run went from 157 s to 8 s.
- Start-up. The deck carried a second core on steady supplies through the
  whole transient only to read its final current. The final level is now
  the ramped core's own operating point at full supply, solved before the
  transient, and the ramp sources are set back to zero for the transient
  (ngspice starts a transient from a source's DC value where it has one).
  ``startup_us`` at tt is 12.069, 9.1109 and 0 us for the 100 ns, 10 us
  and 1 ms ramps before and after, at 1.9545 mA, and the command went from
  566 s to 228 s. After the change ss gives 14.302, 12.0 and 0 us and ff
  14.254, 8.3427 and 0 us, as in the start-up table of the bias chapter. The ``startup_offset`` bench runs the same deck on
  its offset copies. At tt its ``startup_us`` is 12.48, 9.4972 and 0 us before
  and 12.48, 9.4971 and 0 us after, the full scale with the positive offset
  1.8645 and 1.8644 mA and with the negative one 2.044 mA, and the command
  went from 1,111 s to 425 s.
- Trim. The decks set ``.option noopiter``: one tester deck (tt, 85 C, 1.98
  V, code 16, run by hand with the run's start-up file) took 366 iterations
  and 14.4 s of CPU before and 265 iterations and 10.0 s after, with the
  same reading of 1.9545 mA. Where the held code is read at the tester's own
  conditions (the nominal run at 1.8 V and 27 C and every mismatch run) the
  tester's reading of the same deck is used again, which saves one of five
  decks. The readings at tt are unchanged (1.67090, 1.95450, 2.00197 and
  2.24100 mA at codes 4, 16, 18 and 28), a run at another ``at`` point takes
  43 s against 49 s and a mismatch run 35 s.
- Tried and not kept: the trim bench's three probe codes in one ngspice run
  with ``alter`` took 30 s against 29 s for three runs (tt, before
  ``noopiter``), so the decks stay one for each code. A deck's parsing takes
  about 5 s of the 10 s of the hand run above, so this should be timed again
  without other simulations on the machine.

The function and glitch benches were not shortened. Their step limits are
set by what they measure (for the function bench, see the first note above),
and their runs were only timed. The settling bench keeps its step limit and
was moved onto one core, as below.

Settling bench on one core
~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling deck simulated the macro beside two copies of the core held at
codes 1023 and 0, whose DC outputs were the final values. Such a run took
4.49 GB, which held ``make check`` to five simulations side by side on this
machine. The deck now simulates the macro alone. It holds each code for two
clock periods (20 ns), and the final value of each step is the macro's own
output at the end of its hold, 0.5 ns before the next clock edge. A slow
tail is still counted, because the post script fails the run when that
output moved by more than 0.05 LSB (a tenth of the band) over the last period
of the hold. It also fails when the step from 0 to 1023 is more than 30 %
off 1023 LSB, because a dead or reversed step would otherwise settle at
once onto its own final value. The printed figures keep their meaning: the
step from code 0 to 1023 and back, from the clock edge to the last exit from
a 0.5 LSB band around the final value.

Both decks were run with ``signoff sim signoff/flexsteer.toml settling
--corner tt,ss,ff --samples 0 -j 3`` (settling bench, tt, ss and ff, source:
extraction). Both decks took the same time points, their outputs differ by
less than 0.00001 LSB, and the figures agree to within 1.7 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_up_ns, before / after
     - settle_down_ns, before / after
     - gate_ns, before / after
     - Final less held core's level, up / down (LSB)
     - Change over the hold's last period, up / down (LSB)
   * - tt
     - 4.0843 / 4.0841
     - 4.0820 / 4.0817
     - 0.7338 / 0.7338
     - -0.0002 / +0.0003
     - +0.0003 / -0.0003
   * - ss
     - 4.4552 / 4.4540
     - 4.4427 / 4.4410
     - 1.1266 / 1.1266
     - -0.0013 / +0.0017
     - +0.0055 / -0.0053
   * - ff
     - 4.0120 / 4.0121
     - 4.0068 / 4.0069
     - 0.5703 / 0.5703
     - +0.0002 / -0.0001
     - -0.0013 / +0.0013

The step is 1020.8, 896.6 and 1182.6 LSB at tt, ss and ff with trim code 16.
Peak resident memory was read from ``/usr/bin/time -v`` around ``signoff sim
signoff/flexsteer.toml BENCH --corner ss --samples 0 -j 1``. The settling
run took 4.49 GB before and 1.62 GB after, and the function run, whose deck
is unchanged, 1.62 GB. In one ``signoff sim`` of the trim, model and
startup benches at ss, the peak of each ngspice process was 1.62, 1.61 and
1.46 GB. The Makefile therefore allows 2.5 GB a simulation, which gives
eight on this machine. The three settling corners took 1,395 s of user CPU
before and 366 s after, each command including signoff's own netlist work.
CI was not run again.

Input register
--------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result and cause
     - Fix
   * - Behavioural flop with QN = ~Q in the SystemVerilog
     - Yosys with the kit's typical Liberty mapped it to ten dfrtp_1 and ten
       clkinv_1, so every QN edge would come an inverter later than its Q
       edge, while the drivers were balanced on Q and Q_N of one dfrbp_1.
     - One dfrbp_1 is placed for each bit in the source, and the flow keeps
       it.
   * - Reset check 1 ns after RST_N fell
     - One failure in the self-checking testbench. The kit's functional
       flop model moves its outputs after a unit delay of exactly 1 ns, so
       the check raced the change.
     - Checks 2 ns after each reset event.
   * - The flow's ``6_final.cdl`` target alone
     - OpenSTA stopped (STA-0340) because the target depends on
       ``6_final.v`` only and read ``6_final.sdc`` before it was written.
     - ``finish`` is made first, in the same call.
   * - Input delay of 2 ns for both setup and hold
     - Hold was met by 1.17 ns without any repair, so the hold check said
       nothing about a source on the same clock.
     - 0 ns early input delay. The flow placed twelve dlygate4sd3_1 and the
       worst hold slack is 0.175 ns at the fast corner.
   * - The flow's clock tree in the macro's benches (``make netlists
       REGISTER=flow``)
     - Glitch 1.04 / 3.29 / 2.94 pV-s at tt / ss / ff, against 1.58 /
       3.42 / 4.52 with the hand netlist, and code error 0.0336 LSB at tt.
       The tree has a clkbuf_8 root and two clkbuf_8 leaves (0.51 ns at
       ss_n40C_1v60), so the CLK pin to the last switch gate is 1.932 ns
       against the 1.9 ns allowance (``make register-timing``).
     - Hand netlist kept for the benches, see below.
   * - Clock tree of clkbuf_4 only, and of clkbuf_16 only (CTS_BUF_LIST)
     - 1.983 and 1.959 ns. The tree still has a root and two leaves, and a
       weaker or larger buffer is slower at these loads.
     - Not adopted.
   * - Sink clusters of up to 20 flops in 100 um (CTS_CLUSTER_SIZE,
       CTS_CLUSTER_DIAMETER)
     - The same root and two leaves as the default tree.
     - Not adopted.
   * - Clock tree without sink clustering, clkbuf_16 as root and buffer
       (CTS_ARGS)
     - Again a root and two leaves, three clkbuf_16 in the routed netlist.
       Its timing was not run, because the tree has the shape of the
       clkbuf_16 attempt above.
     - Not adopted.

The glitch figures of the flow's netlist come from the glitch bench at each
corner on the extracted master array without mismatch, and the code error
from the function bench at tt (source: extraction). The clock-to-gate
figures come from ``make register-timing``, described in the chapter on the
input register. No setting of the stock flow's clock tree synthesis gave a
single buffer level for ten flops, so the macro's benches keep the hand
netlist until the register's clock tree is built by hand or the allowance
is revised. The item stays in the pending list.

``make register-timing`` stopped as soon as the current-node dip row was
added, because ``signoff sim`` also ends non-zero when a row of its runs
misses, and the target took that for a failed run. It now reads the one run
folder of each bench itself and fails only where a run left no figures
(sum 5.664 ns at commit ac1bd3f).

Error model bench
-----------------

- The first model bench read the 33 check codes with one ``op`` each after
  altering the data sources. Every ``op`` started again with gmin stepping
  (about 320 Newton iterations), and the codes took 55 s of the run at tt.
  One ``.dc`` sweep of a code source, each point starting from the last,
  took 27 s. Sweeping the codes in Gray order through a table of pin
  levels took as long (28 s). Quarter steps between the codes in that order
  took 20 s, which did not justify the table, so the plain sweep is kept.
  These three figures came from ngspice run without the start-up file that
  signoff writes, where a ``.dc`` point does start from the last one (see
  below).
- A behavioural source with a ``pwl(time, ...)`` term for the transient gave
  pin levels near -1e12 V in a ``.dc`` sweep (a small test deck), because
  ngspice evaluates ``time`` as the sweep value there. Each pin is now the sum
  of a behavioural DC level and a PWL source in series, and each is zero in
  the other's analysis.
- The noise spectrum was first written from the plot ``noise1``, and ngspice
  stopped the run because no plot of that name existed after the earlier
  analyses. ``setplot previous`` after each ``.noise`` now selects the
  spectrum, which is made just before the totals.
- A decade sweep to 50 MHz ends at 39.8 MHz with 10 points a decade. The
  sweep runs to 100 MHz, and the integral stops at 50 MHz with the density
  interpolated there.
- A 50 ps step limit in the transient moved the glitch area into code 512
  from -3.57 to -5.28 pV-s (tt, no mismatch, 5 ns window), so the limit
  stays at 20 ps.
- One run took about 160 s of CPU and 1.49 GB (``signoff sim
  signoff/flexsteer.toml model --corner tt --samples 0 -j 1``, no
  mismatch). The start-up file that signoff writes for every run sets
  ngspice's HSPICE mode (``set ngbehavior=hsa``), and with it the expansion
  of subcircuits and parameters takes 4.7 s and parsing 1.7 s. The 65 s of
  expansion, growing with the square of the device count, that was given
  here before came from ngspice run by hand without that file (72.7 s on the
  same deck) and does not apply to the runs that CI makes. The time went
  into the analyses: the 33-point ``.dc`` 64 s, the ``.op`` 2.3 s, the
  ``.ac`` 2.1 s, each ``.noise`` about 2.5 s and the ``.tran`` 29 s.
- The ``.dc`` took 10,838 Newton iterations, 328 a point, and the ``.op``
  355. Raising itl2 made it worse (13,788 iterations at 200, 33,193 at
  500), ``.option rshunt`` at 1e10 and 1e12 and abstol 1e-11 did not help,
  and ``.option klu`` cut the sweep to 50 s but cannot run the ``.noise``.
  The cause is the HSPICE mode, in which ngspice solves every ``.dc`` point
  as a new operating point from zero instead of starting from the last
  point. A sweep of a source joined to nothing but a resistor, with nothing
  else changing, took 355 iterations a point, as many as a fresh ``.op``.
  The drivers with their buffers alone took 18 iterations a point in that
  mode and 4.7 without it. Direct Newton from zero then fails on the probed
  core, so every point lost 100 iterations before gmin stepping. It fails
  on the bias generator alone (218 iterations, gmin stepping) and on the
  core with fixed sources in place of the bias generator (201 iterations),
  so the bias loops' start-up is not the only part that needs gmin
  stepping. Which nodes hold it back was not isolated. The iteration counts
  in this note and the next come from the bench's deck, or from decks of the
  parts named, run by hand in ngspice with the run's start-up file and
  ``rusage`` added.
- The bench now leaves the HSPICE mode for the ``.dc`` alone, so that each
  point starts from the last, and its deck sets ``.option noopiter``, so
  that every operating point goes straight to gmin stepping. The netlist
  and the kit's models are still parsed in the HSPICE mode. ngspice reads
  the mode again only when it reads a file, so the control section sources
  an empty script after each change. The sweep now takes 3,848
  iterations, and 8 of its 32 later points still fall back to gmin
  stepping. Each ``.op`` takes 255. A larger
  itl2 (300) in the new mode gave 4,726 iterations, because those points
  then converge after 100 to 300 iterations.
  At tt without mismatch, ``inl_error_lsb`` moved from 0.0043218 to
  0.0043212 LSB, the transistors' INL at the 33 codes by at most 0.00016
  LSB, and every other printed figure kept its digits (``signoff sim
  signoff/flexsteer.toml model --corner tt --samples 0 -j 1``, before and
  after the change, extracted master array). The run's simulations took
  171 s before and 106 s after, and the whole command 207 s and 141 s of
  CPU, of which about 34 s is signoff's extraction and netlists. With
  ``--samples 2`` the two mismatch samples took 76 and 96 s, and their
  ``inl_error_lsb`` of 0.0100 and 0.0045 LSB are those of the mismatch
  table in the error model chapter.
- The ``.tran`` (1,159 time points under the 20 ps limit, 3,540 iterations)
  is now the largest part of a run. It was not shortened, because its
  windows and step limit set the glitch figures (see the step limit above).
- The bench drove every Q and QN through a buf_2 with coincident edges.
  Once the drivers held a falling QN back to match the flop's late falling
  Q, every 0 to 1 bit crossed its gates late on that drive, and with the
  stacked-node keepers the model read 64.98 / 54.21 / 70.01 dBc of SFDR at
  tt / ss / ff, with glitch terms of -37.9 and -40.6 pV-s at ss (``signoff
  sim`` of the sfdr_corners row's commit, no mismatch). The transient now
  takes Q and QN from the macro's register, clocked from CLK through kit
  buffers, and gives 80.76 / 81.26 / 77.39 dBc, with glitch terms within
  0.07 pV-s of the glitch bench's repeated transitions. Its longer record
  (61 ns against 22.5 ns) and the register made a run at ss take 409 s
  against 148 s of wall time, with other runs on the machine.
- With the register powered through the ``.noise`` runs, the estimate at
  code 1023 read 172.9 against 136.3 uV rms at ff, and 176.9 uV with the
  register's instance placed after the core in the netlist (a development
  deck of the bench's netlist with the control script cut after the
  ``.noise``). tt and ss kept their figures. The register shares only ideal
  supplies with the core, so no path carries its noise to the outputs, and
  the change is taken as a numerical effect of the larger matrix. With its
  supply held at 0 V the estimate read 136.3 uV again, so the register is
  powered for the transient alone.
