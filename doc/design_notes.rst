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
