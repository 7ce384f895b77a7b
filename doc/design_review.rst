Design review
=============

The plan was read against the specification before design work. Each finding
below is a fault shown with a concrete failing case, the fix taken into the
design, and the test or run that covers it. Findings 11 to 21 are numbered
as in the review of the first landing and the review of the plan for the
corners, the layout and the model. Findings 22 and
23 came from a second reading of the plan, 24 from drawing the master
array, 25 to 27 from building the input register's RTL, its flow and
the datasheet, and 28 and 29 from the crossings of the specification's ranges.
Findings 30 to 33, 37 and 38 came from the review of the drawn array, the
model, the register and the datasheet, and 34 to 36 and 39 from the review
of the plan for the repairs. Finding 49 came from glitch runs with the
register's kit cells simulated from their layouts, 50 from the model's
SFDR at ss and 52 from the glitch bench's repeated transitions.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The unit-matching budget left out the Mp current term. Since
       VA = VR1 + Vgs(Mc), a 1 % error in Ip moves VA by at least 0.36 mV,
       and with the first sizes the unit sigma becomes 0.24 %, giving a
       0.43 LSB midscale DNL sigma.
     - high
     - Mp term included, sigma(Ip)/Ip <= 0.25 % (Mp >= 140 um2), Mc in weak
       inversion, unit sigma <= 0.14 %.
     - linearity bench (dnl and inl rows, 30 samples), which also prints
       the unit sigma
   * - 2
     - At ss, -40 C and 1.62 V an nfet_01v8 switch puts its source near
       0.70 to 0.79 V, too low for M2, the cascode and unit 0's slave device
       in series.
     - high
     - nfet_01v8_lvt switches, unit 0's cascode closed through VCAS0 so the
       slave sub-units are its cascode, VSLV from a replica stack.
     - function bench at ss, and the headroom bench, which prints
       Vds - Vdsat of every stacked device of both paths (the project's
       headroom row)
   * - 3
     - A met1 strap carrying the array's current drops 0.47 mV along VSS,
       a 0.27 % bow that common-centroid order does not cancel and a
       capacitance-only extraction cannot show.
     - high
     - VSS and VR1 fed from the array centre through equal met3 and met4
       straps, <= 0.05 mV between units.
     - ``make supply-drops``, which extracts VSS and VR1 with resistance
       and reads the largest difference between units (0.028 mV at tt), and
       one linearity run on that extraction, both recorded in the design
       notes
   * - 4
     - At the kit's slow Liberty corner the flop's clock-to-output delay and
       the clock buffer make the clock-to-gate path 1.4 to 1.9 ns, which
       ngspice's ss corner does not show.
     - medium
     - 1.9 ns allowance, equal light loads on every flop output, macro
       output capacitance <= 0.1 pF.
     - the settling bench prints the latest switch-gate edge, and ``make
       register-timing`` adds the register's clock-to-output delay from the
       kit's ss_n40C_1v60 Liberty to the drivers' delay of a glitch run at
       ss (see the chapter on the input register)
   * - 5
     - Weight-scaled drivers hung directly on the flops load bit 9's flop
       with about 16 fF against 2 fF, delaying it by about 90 ps, about
       19 pV-s of glitch at midscale.
     - medium
     - one identical small input stage on every Q and QN, a cross-coupled
       pair aligning them, tapered stages of equal delay.
     - glitch bench, which prints the gate skew across bits
   * - 6
     - In dfrbp_1 one latch always holds at DC, so an operating point of the
       macro at code 1023 settles to an arbitrary state.
     - medium
     - settling finals read from the macro's own output in the transient,
       at the end of a 20 ns hold of each code (at first a core held at each
       code in the same deck), full scale read with RST_N low, as the sum of
       the currents into IOUTP and IOUTN.
     - settling and trim benches
   * - 7
     - With the outputs swapped or GP fed from the wrong flop output every
       code lies on an endpoint line of negative slope, so the error is 0.
     - medium
     - the error is taken against the nominal line when the endpoint gain has
       the wrong sign or is more than 25 % off.
     - function bench, its measurement tests, and a planted fault that
       swaps the outputs
   * - 8
     - A trim step that is a fixed share of I_REF grows to 1.64 % of full
       scale at low resistance, so the residue can reach 0.82 % of the 1 %
       window.
     - medium
     - first I_SET = I_REF (67 + TRIM)/83, a step of 1.2 % of nominal,
       replaced after finding 29 by steered legs, I_SET = I_REF (134 +
       TRIM)/(163 - TRIM), whose every step is 1.36 to 1.37 % of I_SET.
     - trim bench at every corner (fs_trimmed)
   * - 9
     - A start-up that needs a capacitive kick passes a ramp but lets an
       operating point sit at zero reference current.
     - medium
     - a DC start-up path that conducts below the release level, the startup
       row at three ramps, and DC benches that exit non-zero when the bias
       is dead.
     - startup bench, the bias sweep bench (a DC sweep of both supplies up
       from zero, the project's bias_sweep row), and the bias check in the
       trim, linearity, rout, headroom and stability benches
   * - 10
     - If the bit sums assume index order while the core wires a
       common-centroid order, the model's bit 9 differs from the
       transistors' by 0.3 LSB at code 512.
     - medium
     - one assignment table for the core netlist, the benches and the
       layout script.
     - pytest of the core netlist against the table
   * - 11
     - The midscale glitch at ss was +14.2 and +14.0 pV-s up and down, the
       same sign, so it came from two causes. One driver size served 1 to 16
       switch pairs (a load skew of up to 25 ps at tt), and at ss the flop's
       Q and QN edges made bit 9's 1 to 0 edge cross 79 ps late against 4 ps
       early on its 0 to 1 edge.
     - medium
     - every driver carries the same load, and the complementary gate
       signals cross at the same time in both edge directions.
     - glitch bench at every corner on the extracted array, which prints the
       load skew and the edge-direction skew apart (glitch row)
   * - 12
     - Mismatch was run at tt alone, where the units match best. At ss the
       unit sigma is 0.113 % against 0.086 % at tt, and the worst DNL of 30
       samples rises by about 30 %.
     - medium
     - the linearity bench's 30-sample run is also judged at ss.
     - the project's dnl_ss and inl_ss rows
   * - 13
     - The start-up with the reference amplifier's offset was shown once on
       a netlist copy that the project did not keep, so a later change to the
       reference or its start-up was not checked against it.
     - medium
     - a bench copies the reference netlist into its run folder and inserts
       a 3-sigma offset, worked out from the amplifier's device areas, in
       each sign.
     - the project's startup_offset row, at every corner and ramp
   * - 14
     - ``make typical`` printed a failed bench and still exited 0, and ran
       the benches one after another.
     - low
     - one ``signoff sim`` over all typical benches, side by side, and a
       non-zero exit when any bench fails or prints no row.
     - ``make`` in a clean clone, run by CI
   * - 15
     - The 30-sample linearity run spread untrimmed full scale by sigma
       3.4 % at tt, while the ss part already needed code 25 of 31, so a
       part about 2 sigma low could not be trimmed to 1 %.
     - high
     - the reference mirror, the amplifier pair, the I_SET mirror and the
       cascode feeds enlarged and lengthened, which brings the sigma of
       untrimmed full scale to 0.83 to 0.98 % over the three corners. The
       trim range is unchanged.
     - the project's fs_trimmed_mismatch row (the tester procedure over 30
       samples at tt, ss and ff) and fs_untrimmed_spread row (linearity
       bench)
   * - 16
     - The trim and servo schematics placed every unit device as its own
       symbol (972 and 833 symbols, no wires) and could not be read.
     - low
     - one vector instance for each group of identical units, with wires.
     - xschem netlisting in ``make``, and the device-count check named in
       the bias generator document
   * - 17
     - A trim row over 30 samples stays green while 0.4 to 1.2 % of ss
       parts cannot be trimmed, because 30 draws rarely land outside the
       window.
     - high
     - the margin itself is judged, as the 3-sigma spread of the
       procedure's unrounded code and the sigma of untrimmed full scale.
     - the project's trim_code_margin row (the line code's 3 sigma within 0
       to 31) and fs_untrimmed_spread row
   * - 18
     - flexsteer_core ties the 16 bit 9 units to one net, so the 63
       currents would come from a second, probed instance with its own
       mismatch draw, and two draws differ at code 512 by about 0.11 LSB.
       Reading each code's currents at that code's own operating point
       makes the agreement hold by construction.
     - high
     - one probed copy of the core, drivers included, with a 0 V probe on
       every unit and sub-unit port, wired from the assignment table. The
       check codes drive that copy's drivers, and the currents are read at
       code 512 only.
     - ``tests/test_model_bench.py`` (the copy against flexsteer_core net
       for net) and the model_inl row (model bench, 5 samples at tt)
   * - 19
     - The codes 0, 32 ... 992 and 1023 leave bits 0 to 4 all 0 or all 1, and
       a slip that the model follows, such as a dead bit 0 sub-unit, leaves
       model_inl unmoved.
     - medium
     - check codes 33 k for k = 0 to 31 and 512, and a row on the model's
       own 1024-code DNL at every corner without mismatch.
     - the project's model_dnl row and its planted fault, sub-unit 16's gate
       on VSS (``tests/faults/dead_subunit.patch``)
   * - 20
     - The headroom bench read Vds and Vdsat by device path, and the bias
       sweep included the array's SPICE file, so neither could run on the
       extracted array, whose devices are renumbered.
     - medium
     - voltages read by net name, which the extraction keeps, and Vdsat from
       the bias generator's replica unit, which stays schematic.
     - headroom and bias_sweep rows on the extraction
   * - 21
     - Crossings and 300-sample records taken before the layout and the
       driver repair would test circuits that are then changed.
     - medium
     - both are run last, on the extraction and the final drivers.
     - ``make crossings`` and ``make records``, with their results in the
       design notes
   * - 22
     - At 1.62 V the reference sums Vbe/R1 and delta-Vbe/R0 as currents, and
       until the PNPs conduct both amplifier inputs sit on equal resistors,
       which lasts to about 45 % of I_REF at -40 C. A start-up that releases
       on total I_REF at 30 % can then leave the bias stuck near 30 % when
       the amplifier offset has the wrong sign.
     - high
     - the start-up compares the Q1 branch node with a copy of the branch
       current in 0.75 R1, so it releases only once Q1 carries a quarter of
       the branch current, beyond the resistor-only state.
     - startup bench at ss (-40 C) for three ramps, and the startup_offset
       row, which inserts 3 sigma of the amplifier's offset in both signs
       into a copy of the reference netlist at every corner and ramp.
   * - 23
     - The startup row timed full scale to within 1 % of the last value of
       the run, so a bias stuck at 30 % of nominal through the whole ramp
       reads as a start-up time of 0.
     - high
     - the final value is the same core's operating point at full supply,
       solved in the same deck before the transient (at first a second core
       on steady supplies), and the run fails when that full scale is more
       than 30 % off nominal.
     - startup bench and its post script
   * - 24
     - A layout slip that keeps every device but breaks the matching, such
       as one piece of M2 left unconnected, is invisible to the schematic
       benches.
     - high
     - the master array is drawn once by a Magic script on the kit's device
       generators, checked for DRC and LVS, and its capacitance extraction
       replaces the schematic in every bench that uses it.
     - the master array's configuration of kind analog (DRC, LVS and the
       unit-sigma row at ss) and its planted fault, an open M2 piece
   * - 25
     - The stock flow's clock tree for ten flops is a clkbuf_8 root with two
       clkbuf_8 leaves. With the kit's ss_n40C_1v60 Liberty it takes the CLK
       pin to the last switch gate to 1.927 ns, past the 1.9 ns allowance of
       finding 4.
     - medium
     - the macro's benches keep the hand netlist with one clkbuf_4 (1.661 ns
       by the same method). The flow's netlist can be swapped in with
       ``make netlists REGISTER=flow``. The item stays in the pending list
       until the tree is built by hand or shown out of reach.
     - ``make register-timing``, and the flow bench (flow_violations and
       flow_slack rows)
   * - 26
     - The analog benches simulate the register's SPICE netlist, so a slip
       in the RTL, such as Q and QN crossed or reset loading another code,
       passes every analog row.
     - medium
     - a self-checking Icarus testbench around the RTL (directed codes,
       every bit both ways, seeded random codes, a reset in mid-stream) and
       a reset test that counts unknown outputs.
     - the logic_bench and logic_reset rows, and the planted fault
       register_outputs_swapped (Q and QN of every flop crossed in a copy of
       the RTL)
   * - 27
     - Figures typed into the datasheet drift from the runs that made them
       as soon as a circuit changes.
     - low
     - the README's results table, the datasheet's tables and its curves are
       written by committed generators from one ``signoff run``, and each
       names that run.
     - ``make datasheet``, which CI runs after ``make check`` and which fails
       on a missing figure or run folder
   * - 28
     - With VDDA at 1.62 V and VDDD at 1.98 V, switch gates driven from VDDD
       lift the switch sources to 1.09 V, and with the outputs at
       VDDA - 0.4 V the bit 9 switch and unit 0's slave switch leave
       saturation (least headroom -57.6 mV on the extracted array).
     - high
     - the drivers' gating, B and output stages, the dump switch's gate and
       the servo's replica switch run from VDDA, so the switch gates rise
       to VDDA. The drivers' first two inverters stay on VDDD.
     - headroom and glitch benches at the crossing cases tt_vdda_low,
       tt_vddd_low, ss_vdda_low and ss_vddd_low, and the glitch bench at
       ff_hot_low, recorded in the design notes
   * - 29
     - At ff transistors with high poly resistance the tester procedure
       needed code 31.10 of 31, and at ss with low resistance 4.21, with
       about 0.9 codes of mismatch sigma and one more code from the common
       VSS drop of the extracted array still to come.
     - high
     - each trim bit steers its leg from the trim diode to the output,
       I_SET = I_REF (134 + TRIM)/(163 - TRIM), range -19.4 % to +22.5 %
       around code 16. The servo and cascode mirrors take a code-free gate
       from a second reference leg, and the tester procedure fits a
       parabola through the logarithms of its three readings.
     - the trim bench at tt, ss and ff with 30 samples (fs_trimmed_mismatch
       and trim_code_margin rows) and at the crossing cases ss_rc_low and
       ff_rc_high, recorded in the design notes
   * - 30
     - At ss, 85 C and 1.62 V, without mismatch, the bit 9 cascode had
       -9 mV of Vds - Vdsat and unit 0's slave path -40.6 mV at code 16,
       and -35.5 and -68.4 mV at code 24, which the tester picks for an ss
       part. DNL was 1.47 LSB there. The servo holds the current while M2's
       Vdsat rises from 0.30 V at -40 C to 0.46 V at 85 C, so hot, not
       cold, is the headroom corner, and the slow corner is cold.
     - high
     - the output stack re-divided at ss, 85 C, 1.62 V and code 24 (see 34)
     - the headroom row at every corner over -40 and 85 C and both supplies
       at 1.62 and 1.98 V in every order, and the DNL and INL rows over 30
       samples at ss at -40 and 85 C
   * - 31
     - Every bench ran at trim code 16, while the tester raises an ss part
       to about code 24 and lowers an ff part to about code 6, so headroom,
       output resistance (41.0 against 21.1 Mohm at ss, 85 C), DNL,
       settling and glitch were judged where no shipped part runs.
     - high
     - every bench whose figure follows full scale takes the tester's three
       readings at 1.8 V and 27 C inside its own ngspice run, picks the code
       with the tester's procedure and measures there, and prints the code
     - the rows of the linearity, headroom, rout, settling, glitch,
       function, trim and model benches, each of which prints
       ``trim_code``; known-answer tests of the pick and of the chain in
       ngspice (``tests/test_tester.py``)
   * - 32
     - CI took 40.8 minutes against 30, bounded by memory: the settling
       deck carried three cores (4.5 GB a run), so five simulations ran side
       by side, and the trim bench's 105 runs took 63 CPU minutes.
     - medium
     - the settling bench reads its final values from its own output at the
       end of a 20 ns hold of each code (1.62 GB a run), the jobs are bounded
       at 2.5 GB each (eight on this machine), and the trim bench makes its
       readings in one ngspice run
     - ``.ci/run`` in a clean clone, and the CPU table of each bench in the
       design notes
   * - 33
     - ``make`` in a clean clone ran the typical benches before the layout
       existed, and every row reported that the master array's GDS was
       missing.
     - medium
     - ``make``, ``make records``, ``make crossings`` and ``make
       register-timing`` depend on the layout
     - ``make`` in a clean clone
   * - 34
     - The moves first named for finding 30 could not close the stack at
       code 24: the budget's 0.15 V for the cascode or slave device lay
       below their own Vdsat (0.185 and 0.217 V), and slave switches at the
       master's current density would have lowered bit 4's node from 0.814
       to 0.742 V.
     - high
     - master switches of 4.8 um (1.75 times the first), a second switch
       leaf for the slave bits (one 2.75 um cell for bits 0 to 2, two for
       bit 3 and four for bit 4), and RC of the cascode generator at 9.8 um,
       so the bit 9 switch source sits at 0.812 V and bit 4's slave node at
       0.891 V at ss, 85 C, 1.62 V, code 24
     - the headroom row at its 24 points, the rout row, and the DNL and INL
       rows at ss, -40 and 85 C
   * - 35
     - Moved to the picked code, the linearity bench's full scale would be
       the trimmed one, whose spread is the rounding residue, so the
       untrimmed-spread row would pass even with the first cut's 3.4 %.
     - medium
     - the linearity bench prints untrimmed full scale at code 16 as
       ``full_scale_ma`` and the trimmed one as ``full_scale_trimmed_ma``
     - the fs_untrimmed_spread row
   * - 36
     - The pick taken as the trim bench took it, about 35 s of separate
       runs, would have grown CI from 170 to about 256 CPU minutes.
     - medium
     - the three readings are taken inside each bench's own ngspice run
       (about 4 to 10 s of CPU), and the jobs are bounded at eight
     - ``.ci/run`` time, and the CPU table of each bench in the design notes
   * - 37
     - On every edge both switches of a pair are nearly off while the gates
       cross, so the bits' current nodes dip. At ss, 85 C with VDDA at
       1.62 V the master nodes dip by 117 to 129 mV against a static cascode
       margin of 36.7 mV (glitch bench, extracted array, trim code 24).
     - medium
     - the glitch bench prints each bit's largest dip and its static
       Vds - Vdsat, and the own row current_node_dip holds the least
       difference at ss, -40 and 85 C, with each supply at each end. The
       output PMOS of each driver is 20 um, which lifts the crossing to
       0.85 to 0.93 of VDDA at ss, and each master unit has a 6 by 6 um MIM
       capacitor on its bit's current node (design notes, Current-node dip)
     - glitch bench, row current_node_dip
   * - 38
     - The 1.9 ns clock-to-gate allowance was one split of the 6 ns settling
       budget, and it kept the flow's register netlist out of the macro,
       whose clock tree gives 2.026 ns with the derate.
     - medium
     - the budget is the sum of the Liberty clock-to-gate time with the 5 %
       late derate and the settling bench's time from the last gate
       crossing to the band at ss, within 5.7 ns. The macro
       simulates the flow's netlist, and the flow bench fails when the flow
       gives another
     - ``make register-timing``, the settling bench, row register_netlist
   * - 39
     - No crossing can lie above the conduction level of the lightest
       switches, which run in weak inversion, so a crossing level cannot be
       the drivers' criterion.
     - high
     - each bit's dip is judged against that bit's own static margin at ss,
       hot and cold. The slave bits' dips of 7 to 14 mV stay inside their
       margins of 29 to 170 mV at every point
     - glitch bench, row current_node_dip
   * - 49
     - The kit cells' schematics hid Q falling 61 ps after QN at ss. From
       their layouts the glitch read 11.1 / 33.8 / 5.8 pV-s at tt / ss / ff.
     - medium
     - cells from their layouts, an hvt PMOS in the QN input inverter
     - glitch bench
   * - 50
     - The model bench drove Q and QN through buf_2 cells with coincident
       edges, so its glitch terms were not the macro's: SFDR 54.2 dBc at ss.
     - medium
     - transient through the register from CLK
     - model bench, row sfdr_corners
   * - 52
     - Stacked driver nodes floated between edges, so bit 9's first 0 to 1
       edge after reset crossed 12 ps late: 7.21 pV-s at ss once repeated.
     - medium
     - 0.42 um keepers on AS, XP, XN
     - glitch bench, repeated transitions
