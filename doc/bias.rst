Master unit and bias generator
==============================

Master unit
-----------

``flexsteer_master_unit`` (ports ``OUT VA VR1 VR2 VCAS VDDA VSS``) is the
threshold-voltage-compensated source of Chin and Wu ("A 10-b 125-MHz CMOS
digital-to-analog converter with threshold-voltage compensated current
sources", section II.B). The diode Mc sits between ``VA`` and ``VR1`` and
carries the small current Ip of the PMOS Mp, so the gate of M2 is
``VR1 + Vgs(Mc)`` and the unit current follows ``Vth(Mc) - Vth(M2)``. M2 is
drawn as three equal pieces. The cascode takes its gate from ``VCAS``. NMOS
bodies are on ``VSS`` and the Mp body is on ``VDDA``.

============== ================== ============ ==========================================
Device         Type               W / L (um)   Reason
============== ================== ============ ==========================================
M2a, M2b, M2c  nfet_01v8          15.3 / 20    918 um2 in all (0.111 mV sigma(Vth)), L 20
                                               gives Vov_eff 0.39 V at ss
Mc             nfet_01v8          150 / 3      450 um2 (0.158 mV), W/L 50 keeps Ip in weak
                                               inversion (gm/Id 25 /V at tt)
Mp             pfet_01v8          8 / 20       160 um2 at 0.36 V overdrive, W 8 because
                                               the ff models stop on the W 7, L 20 bin
cascode        nfet_01v8          10 / 0.5     0.11 V Vdsat at ss, L 0.5 for output
                                               resistance
============== ================== ============ ==========================================

Vov_eff is taken as 2 Id/gm of M2 from the operating point. The matching
terms at these sizes, from the operating points of the table further down,
are given here (sigma(I)/I = (2/Vov_eff) sqrt(sVth(M2)^2 + sVth(Mc)^2 +
(n UT sigma(Ip)/Ip)^2)).

====== ======== ======== ============== =========== ================ ==========
Corner Vov_eff  n UT     sigma(Ip)/Ip   Ip term     share M2/Mc/Ip   sigma(I)/I
====== ======== ======== ============== =========== ================ ==========
tt     0.511 V  39.6 mV  0.257 %        0.102 mV    26 / 53 / 22 %   0.086 %
ss     0.387 V  32.0 mV  0.314 %        0.101 mV    26 / 53 / 21 %   0.113 %
ff     0.642 V  46.5 mV  0.218 %        0.101 mV    26 / 53 / 22 %   0.068 %
====== ======== ======== ============== =========== ================ ==========

Every corner is inside the 0.14 % unit budget. Note that sigma(Ip)/Ip itself
is 0.31 % at ss, above the 0.25 % allocation, because Mp has only 0.29 V of
overdrive there. The unit still meets its budget since Mc sits in weak
inversion and turns the Ip error into n UT times as much gate voltage.

Bias generator
--------------

``spice/flexsteer_bias.spice`` joins four leaf cells and a replica master
unit. ``flexsteer_bias`` closes both feedback loops. ``flexsteer_bias_loops``
holds the same circuit with the loop nodes brought out in pairs
(``VGA``/``VG``, ``REPOUT``/``REPIN``, ``VFA``/``VFG``), so that the stability
bench can open each loop without a second copy of the netlist.

Reference
~~~~~~~~~

``flexsteer_bias_reference`` sums a Vbe/R1 current and a delta-Vbe/R0 current
in two branches, each with R1 across its PNP (one pnp_05v5 emitter on one side
and eight on the other). A lvt NMOS pair holds the two branch nodes equal and
drives the gates of the PMOS mirror (pfet_01v8_lvt, because pfet_01v8 needs
about 1.25 V of Vsg at ss for 10 uA). R1/R0 = 14.1 cancels the +514 ppm/K of
res_high_po, so the output leg carries I_REF = 62.5 uA at tt and stays within
+-0.65 % from -40 to 85 C. The branch current is 10 uA.

The devices whose mismatch reaches full scale are sized for it. Note that
pfet_01v8_lvt has the kit's largest Vth coefficient (10.89 mV um), so the
PMOS devices dominate.

============ ============== ============= ===========================================
Device       Type           W / L (um)    Reason
============ ============== ============= ===========================================
MPA, MPB     pfet_01v8_lvt  40 / 16       branch mirror, 640 um2 (0.43 mV sigma(Vth))
MPO          pfet_01v8_lvt  250 / 16      output leg, 6.25 times the branch
MPR          pfet_01v8_lvt  30 / 16       bias leg of the servo and cascode mirrors,
                                          0.12 of MPO
MPS, MPT     pfet_01v8_lvt  10 / 4        sense and amplifier bias legs
MN1, MN2     nfet_01v8_lvt  96 / 16       input pair, 1536 um2 (0.14 mV)
MPL1, MPL2   pfet_01v8_lvt  16 / 8        mirror load at W/L 2, 128 um2 (0.96 mV)
R0A to R0D   res_high_po    0.69 / 21.35  R0 as two parallel strings of two
MNS          nfet_01v8      10 / 1        start-up pull-down
============ ============== ============= ===========================================

The amplifier load keeps W/L 2 because a weaker load latched the amplifier
with ``VG`` low at ss (see the design notes). Its offset share is held down by
the pair, which runs near weak inversion, so the loads' gm is about a third
of the pair's.

The start-up is a comparator that runs from an always-on 20 um long PMOS. It
compares a sense voltage 0.75 I R1 (a copy of the branch current into
0.75 R1) with the Q1 branch node ``NA``. While the PNPs are off, the whole
branch current flows in R1, ``NA`` is above the sense voltage and the
comparator holds the mirror gate low through a small NMOS. The sense voltage
passes ``NA`` only when R1 carries less than 0.75 of the branch current, that
is once Q1 carries at least a quarter of it, so the release always lies
beyond the end of the resistor-only state (about 45 % of I_REF when cold).
Both comparator inputs are taken from half taps of the resistors, so the PMOS
pair keeps its tail below VDDA at 1.62 V. The comparator mirror is skewed 2:1
so that the start-up pulls when its inputs are equal.

The mirror gates ``VG`` carry about 5,400 um2 of gate area. MNS is 10 um wide
so that the start-up pulls them to the conduction point in about 2 us, since
the amplifier's NMOS pair cannot pull ``VG`` while both branch nodes are
still near ground.

Trim mirror
~~~~~~~~~~~

``flexsteer_bias_trim`` mirrors I_REF in NMOS units of W 2, L 2: 132 fixed
diode units, 134 fixed output units and 31 steered units in binary legs of 1,
2, 4, 8 and 16. A set TRIM bit moves its leg from the diode to the output, so

    I_SET = I_REF (134 + TRIM)/(163 - TRIM)

and every step is 1.36 to 1.37 % of I_SET. With a fixed diode, a step is one
unit of the output leg, so the same range would need a step of about 1.65 %
at code 0 and 1.09 % at code 31. The 32 codes span 0.822 to
1.250 I_REF, and code 16 gives 1.020 I_REF, so that the typical part lands
near the middle of the range. The span covers the resistor corners, because
I_REF and the array follow the poly resistors (see the crossings in the design
notes).

============ ============= ==================
TRIM         I_SET / I_REF step to next code
============ ============= ==================
0            0.8221        1.368 %
16           1.0204        1.356 %
31           1.2500
============ ============= ==================

Every unit is its own device, because wide or multi-finger legs did not track
the single units (see the attempts below). The diode, the fixed leg and each
steered leg are vector instances (``MD[131:0]``, ``MF[133:0]``,
``MT4[15:0]`` and so on), which xschem netlists as one device per unit with
its own mismatch draw.

Every group of units has an nfet_01v8 switch in its source, 1 um of width per
unit, with its gate on VDDD, so that every unit sees the same source drop.
The 132 and 134 um switches of the diode and the fixed leg are drawn as two
fingers to stay inside the kit's 100 um bin. Each steered leg's drain goes to
the output node ``NL`` through an nfet_01v8 switch of 1 / 0.15 gated by its
TRIM pin, and to the diode node ``ND`` through a like switch gated by the
complement from an inverter on VDDD. The drain switches drop a few mV at
most, which only moves the leg's Vds. An NMOS switch whose source or drain
sits below 0.3 V works for any VDDA and VDDD in range, so no level shifter is
needed. The diode and the output are both cascoded from the sense node ``NS``
(about 1.1 V), so that diode and legs see the same Vds and VDDA drops out.

The diode's gate moves with the trim code, because I_REF is shared among 163 -
TRIM units (0.38 to 0.47 uA each). The servo's and the cascode generator's
mirror units must not follow the code, so the reference has a second output
leg ``MPR`` (30 / 16, 0.12 of ``MPO``, 7.5 uA) into a diode of 10 units
(``MB[9:0]`` with the cascode ``MCB`` of 1.2 / 2, at the current density of
``MCD``). Its gate ``IBIAS`` gives those units 0.75 uA each, as I_REF / 83
did before the steered trim.

The summed legs feed the I_SET PMOS diode ``MPD`` (700 / 7, the same as the
feed ``MPF``). Its drain is held at
``VREFS`` (VDDA - 0.22 V) by ``MPDC``, whose gate ``VPC`` comes from a PMOS of
the same current density hanging from ``VREFS``. The feed into the replica
(``MPF``) therefore sees exactly the Vsd of the diode, and the mirror is exact
despite only 0.2 V of headroom.

Servo, VR1 and VR2
~~~~~~~~~~~~~~~~~~

The replica master unit (the same cell, with its own Mp on ``VR2``) sinks
I_SET through a replica switch (nfet_01v8_lvt, 4.8 / 0.15 as one master
unit's switch, gate on VDDA, the high level of the array's switch gates).
A mirrored OTA (NMOS pair of W 4, L 8, lvt loads of 8 / 8, an output mirror
of 4 / 16, rail-to-rail output)
compares the replica output ``REPOUT`` with ``VREFS`` and drives an NMOS
source follower (40 / 0.5) onto ``VR1``. ``VR1`` sinks 33 Ip (about 53 uA),
so a 100-unit mirror (75 uA) pulls it down and the follower keeps about
25 uA. A 3 pF MIM capacitor decouples ``VR1``.

The replica output is loaded by RL (14.7 kohm to VDDA, drawn as two parallel
strings of two, as is RX) and a 18-unit NMOS sink
that takes back exactly the current RL carries when ``REPOUT`` equals
``VREFS``, because ``VREFS`` comes from RX (the same resistor) carrying the
same 18 units. RL lowers the impedance of ``REPOUT`` from several hundred
kohm to 15 kohm. Without it the loop gain from ``VR1`` to ``REPOUT`` was about
100 and no practical compensation capacitor gave 60 degrees. The dominant
pole is a 34 pF MOS capacitor on the OTA output. The OTA's tail of 6 mirror
units (4.5 uA) sets how fast that node slews at start-up.

``VR2`` is a pfet_01v8 diode of four Mp (32 / 20) carrying 8 mirror units, so
Ip is about 1.6 uA at tt and the 32 array Mp take 52 uA.

Cascode and slave gates
~~~~~~~~~~~~~~~~~~~~~~~

``flexsteer_bias_cascode`` builds the M2 drain target ``NC`` from the replica
gate ``VAREP``: an lvt follower gives ``VAREP - Vgs``, which tracks Vov_eff of
M2, and the two stack currents lift ``NC`` about 0.12 V higher through RC
(W 0.69, L 9.8, 5.1 kohm at tt and 27 C in the kit's model). The two PMOS
feeds of the stack (175 / 7 and 87.5 / 7) have the length of ``MPD``.

RC sets how far M2's drain sits above its Vdsat, and what is left for the
cascode and the slave sub-units above it. It was 14.41 um long (7.3 kohm),
which left the cascode crushed at ss, 85 C and 1.62 V. At 9.8 um the least M2
margin over the supply and temperature range is 101 mV (unit 0, ff, 85 C,
1.62 V, headroom bench at code 7), just above the Vdsat + 0.1 V that the
budget keeps for M2. Note that RC moves ``NC`` less at ss, 85 C and 1.62 V than
at the other corners, because ``VCAS`` and ``VSLV`` then sit within 0.12 V of
VDDA and the PMOS feeds run in triode with less than their share of the
current. Shortening RC from 14.41 to 9 um lowered ``NC`` by 28 mV there
(development runs of the headroom deck, extracted array). ``VCAS`` is ``NC`` plus a cascode replica (2.5 / 0.5 at I_M/4,
the unit's current density). ``VSLV`` is ``NC`` plus a closed cascode replica
(gate on VDDA, 1.25 / 0.5 at I_M/8) and four slave replicas (4 / 8 each at
I_LSB), so unit 0's M2 drain lands 1.0 to 9.2 mV below the other units'
drains over the corners, temperatures and supplies of the headroom runs in the
arrays chapter.

Unit arrays in the schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim mirror and the servo hold many identical mirror units. Each group is
one vector instance with wires to its neighbours, for example ``MD[82:0]``
for the trim diode and ``MSNK[99:0]`` for the ``VR1`` sink. xschem netlists a
vector instance as one device per index, each with its own mismatch draw, and
never as one device with a multiplier.

=========================== ======================= ============
Cell                        Vector instances        Devices
=========================== ======================= ============
``flexsteer_bias_trim``     MD 132, MF 134, MT4 16, 340
                            MT3 8, MT2 4, MT1 2,
                            MB 10
``flexsteer_bias_servo``    MSNK 100, MXL 18,       174
                            MXR 10, MNY 8, MNR2 8,
                            MTS 6
=========================== ======================= ============

When the units were first drawn as vector instances, both cells were
netlisted before and after and the device lines compared by model, nodes, W
and L with the instance names left out. The trim mirror kept its 192 devices
and the servo its 165, apart from the devices resized in the same change and
RL and RX, which became strings of four pieces (171 devices). The servo's
tail has since grown from 3 to 6 units. ``tests/test_bias_netlists.py``
netlists both cells with xschem and checks the count of every vector
instance and single device, unique names, no multiplier, and equal sizes
within each group.

Results
-------

The bias generator is simulated from its schematic in every figure of this
chapter (source: schematic). Each figure comes either from a bench of the
models configuration named beside it, which simulates the master array's
capacitance extraction, or from a development run outside the configuration,
which says so. The development runs and the operating-point tables below were
made on the first cut's bias sizes with the array's schematic and were not
repeated on the enlarged mirrors, nor on the shorter RC and the wider
switches, whose stack is tabulated in the arrays chapter.

The table below is a DC operating point, from a development run, of
``flexsteer_bias`` with 32 master
units and their lvt switches as load (outputs at VDDA - 0.5 V) and trim code
16. The stability bench prints ``VR1``, ``VR2``, ``VCAS`` and ``VSLV`` of the
same circuit. The bias supply current, replica included, stays under the
0.5 mA allocation at every corner.

============================ ========== ========== ==========
Quantity                     tt         ss         ff
============================ ========== ========== ==========
VR1                          0.446 V    0.353 V    0.542 V
VR2                          0.415 V    0.183 V    0.633 V
VCAS                         1.531 V    1.448 V    1.629 V
VSLV                         1.518 V    1.424 V    1.633 V
I_REF                        62.53 uA   55.74 uA   71.46 uA
I_SET (code 16)              62.60 uA   55.77 uA   71.66 uA
unit current                 62.49 uA   55.31 uA   72.69 uA
bias supply current          339 uA     303 uA     388 uA
32 Mp currents               51.7 uA    44.7 uA    60.3 uA
M2 drain                     0.642 V    0.538 V    0.747 V
M2 Vov_eff (2 Id/gm)         0.511 V    0.387 V    0.642 V
============================ ========== ========== ==========

The corner spread of the unit current (-11.5 % at ss, +16.3 % at ff) is
inside the trim range, which runs from -19.4 % to +22.5 % of the code 16
current by the mirror law. The trim bench at tt (no mismatch) reads 1.6970,
1.9956 and 2.3525 mA at codes 4, 16 and 28, which is 1.361 % a code on
average against the law's 1.350 %.

Headroom at ss, -40 C, both supplies at 1.62 V, outputs at VDDA - 0.4 V, from
a development run. The headroom bench, which takes the slave figure from a bit
4 sub-unit, gives margins within 6 mV of these.

=================================== ========= ==========
Device                              Vds       Vds - Vdsat
=================================== ========= ==========
M2, unit 5                          0.538 V   0.231 V
cascode, unit 5                     0.188 V   0.078 V
switch, unit 5 (source at 0.728 V)  0.489 V   0.384 V
M2, unit 0                          0.531 V   0.225 V
slave sub-unit of unit 0            0.211 V   0.080 V
=================================== ========= ==========

M2 has Vov_eff + 0.15 V at ss and Vov_eff + 0.105 V at ff, and the cascode
keeps 0.19 V.

Loop stability from the stability bench (32 units of
``flexsteer_master_array`` as load, unit 0 into ``flexsteer_slave_array``),
one ``signoff sim`` at each corner at trim code 16 (bias generator schematic,
master array extracted), run again on the 4.8 um switches and the 9.8 um RC.
The reference loop is opened between the
OTA output and the mirror gates with a voltage and a current injection
(Middlebrook), the servo loop at the OTA input, which is a pure gate. Each
injection has an AC run of its own. The servo's dominant pole is the 34 pF
MOS capacitor on the OTA output, reached through RZ (10 kohm), whose zero
sits near the servo crossover.

====== ============== ============ ============ ============
Corner reference fu   reference PM servo fu     servo PM
====== ============== ============ ============ ============
tt     182 kHz        75.8 deg     251 kHz      67.4 deg
ss     245 kHz        70.9 deg     325 kHz      69.4 deg
ff     141 kHz        79.3 deg     178 kHz      69.9 deg
====== ============== ============ ============ ============

The reference loop crossed at 1.7 to 2.4 MHz in the first cut. The enlarged
mirror puts about ten times the gate capacitance on ``VG``, which moved it
down to 140 to 250 kHz. A development run of the first cut's deck with two
more measures found the servo loop gain at least 13 dB below unity from 1 MHz
to 1 GHz, and the reference loop gain at least 6 dB below unity from 5 MHz to
1 GHz. That run was not repeated on the present sizes.

Start-up from the startup bench of the models configuration (a core held at
code 1023 with both supplies ramped together), time from full supply to
full-scale current within 1 % of the same core's operating point at full
supply, which the deck solves before the transient. With a 1 ms ramp the current is
within 1 % before the supplies are full, which counts as zero. The reference
comes up in about 3 us (a development run at tt), and the servo output then
slews onto its 34 pF node for most of the rest.

============ ========== ========== ==========
Ramp         tt         ss         ff
============ ========== ========== ==========
100 ns       12.1 us    14.3 us    14.3 us
10 us        9.1 us     12.0 us    8.3 us
1 ms         0          0          0
============ ========== ========== ==========

The ``startup_offset`` bench repeats the start-up with the reference
amplifier's input offset. It copies the cell netlist into its run folder and
puts a DC source in series with the gate of MN1 (the input on ``NB``), once
in each sign. The source is 3 sigma of the offset, worked out from the areas
of the pair and its loads and the kit's Vth coefficients, with the loads
referred to the input one to one. That gives a sigma of 1.38 mV and a source
of 4.13 mV. The one-to-one referral overstates the loads, whose gm is about a
third of the pair's, so the source is nearer 8 sigma of the offset that the
breakdown's sensitivities imply. Both cores of the deck carry the source, so
the final value is that of the offset part. The ``startup_offset`` row holds
the worse sign against the 20 us and 1 % band of the startup row, at every
corner and ramp.

From one ``signoff sim`` of the bench at each corner and ramp (bias
generator schematic, master array extracted), positive / negative source:

============ ================ ================ ================
Ramp         tt               ss               ff
============ ================ ================ ================
100 ns       12.5 / 11.7 us   14.9 / 13.7 us   15.1 / 13.5 us
10 us        9.5 / 8.8 us     12.6 / 11.4 us   8.7 / 8.0 us
1 ms         0 / 0            0 / 0            0 / 0
============ ================ ================ ================

The source moves full scale at code 1023 by -4.6 % and +4.6 % (1.8645 and
2.0440 mA at tt), and no case stays near the resistor-only state.

On the first cut, the start-up was also run outside the configuration at
-40 C with +5 mV and -5 mV in series with one amplifier input, at tt and ss
models, from an operating point, from a 10 us ramp, and with a DC sweep of
VDDA from 0 to 1.98 V and back (development runs). In every case the
reference came up between 0.96 and 1.0 V of VDDA, with no state that depends
on the sweep direction, and the start-up gate settled at 11 to 50 mV.

Unit current over temperature and supply with code 16 held (development
runs), relative to 1.8 V
and 27 C of the same process corner (VDDA at 1.62, 1.8 and 1.98 V, VDDD at
1.62 and 1.98 V, -40 to 85 C):

======== ========== ==========
Process  minimum    maximum
======== ========== ==========
tt       -1.72 %    +0.44 %
ss       -1.53 %    +0.20 %
ff       -1.99 %    +1.30 %
======== ========== ==========

The supply moves the unit current by less than 0.05 %, so nearly all of the
spread is temperature, and it stays inside the 2 % allocated to the
reference.

One fixed-seed mismatch operating point of the generator with 32 units (a
development run)
(mismatch on every device) gave a unit-to-unit spread of 0.078 % at tt (seed 7)
and 0.103 % at ss (seed 11), close to the 0.086 % and 0.113 % of the table
above.

Full scale over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The reference, the trim mirror and the servo move untrimmed full scale
together for every unit, so their mismatch must stay small against the trim
range. The ``bias_breakdown`` bench finds which devices set that spread. It
puts a 0 V source in series with the gate (or base) of every bias device and
a length parameter on every resistor, steps each in turn by 1 mV or 1 % in one
ngspice run of the linearity bench's circuit, and multiplies each sensitivity
by the kit's mismatch sigma of that device. The shares of one group add in
squares. The table gives one run at tt without mismatch samples for each
design (bias generator schematic). The first cut's run used the master
array's schematic and the present one its extraction, which does not enter
the bias generator's shares.

=============================== ========== ========== ======================================
Group                           first cut  present    largest devices at present
=============================== ========== ========== ======================================
reference amplifier             1.39 %     0.58 %     loads MPL1, MPL2 (0.38 % each), pair
                                                      MN1, MN2 (0.16 % each)
trim mirror units               0.47 %     0.47 %     83 diode units against 67 fixed and
                                                      16 switched units, W 2, L 2
reference mirror                2.96 %     0.39 %     MPB 0.36 %, MPA 0.13 %, MPO 0.09 %
servo amplifier                 0.56 %     0.30 %     loads ML1 to ML4 (0.13 % each), pair
                                                      MI1, MI2 (0.09 % each)
servo sinks and loads           0.28 %     0.26 %     VR1, RL and RX mirror units
I_SET mirror                    0.78 %     0.23 %     MPD, MPF (0.16 % each)
R0                              0.31 %     0.16 %     four pieces, 0.08 % each
R1                              0.11 %     0.11 %
replica unit                    0.08 %     0.09 %     Mc 0.06 %
PNPs                            0.06 %     0.06 %
trim cascodes and switches      0.02 %     0.01 %
start-up, cascode bias          0.00 %     0.00 %
total                           3.47 %     0.98 %
=============================== ========== ========== ======================================

The first cut's 3.47 % agrees with the 3.4 % that its 30-sample run showed.
Its spread came from the reference mirror (MPB alone 2.7 %), then the
amplifier and the I_SET mirror, all of them 8 / 2 to 400 / 2 devices of
pfet_01v8_lvt or small lvt pairs. These were enlarged to the sizes given above.

The reference amplifier and the trim mirror set most of the spread. The
amplifier's share comes through its input offset, which moves I_REF by about
1.1 % per mV because delta-Vbe is only 54 mV. The breakdown covers Vth and
resistor mismatch and not the oxide thickness that the kit also draws.

The linearity bench's 30-sample run (samples 1 to 30, mismatch on every
device, master array extracted, bias and slave array schematic) gives the
spread of untrimmed full scale at trim code 16 directly. It is the
``fs_untrimmed_spread`` row, held against the 1.5 % budget at every corner.

====== ========== ========= ============ ==================
Corner mean       sigma     sigma/mean   range
====== ========== ========= ============ ==================
tt     1.9567 mA  16.2 uA   0.83 %       1.9290 to 1.9877
ss     1.7199 mA  16.5 uA   0.96 %       1.6962 to 1.7551
ff     2.2625 mA  18.1 uA   0.80 %       2.2245 to 2.2923
====== ========== ========= ============ ==================

The linearity bench's run above was made on the first trim mirror, whose code
16 gave I_SET = I_REF. The steered mirror gives 1.020 I_REF there, and the
trim bench's readings at code 16 over the same samples give a mean of
1.9937 mA and a sigma of 0.83 % at tt, 1.7832 mA and 0.89 % at ss, and
2.2958 mA and 0.77 % at ff (trim bench, 30 samples). The linearity bench's
30-sample runs were not repeated on the steered mirror.

The trim bench runs the tester procedure at 1.8 V and 27 C on the same 30
samples at each process corner. The procedure's unrounded, unclamped code
from its fit to the readings at codes 4, 16 and 28 is the
``trim_code_margin`` row, judged as mean and 3 sigma within 0 to 31. Every sample's trimmed full scale
is the ``fs_trimmed_mismatch`` row, with the limits of fs_trimmed. One
``signoff sim`` of the trim bench with 30 samples at each corner, made while
the procedure still solved the line through the middle reading with the outer
readings' step, gives the table below.

====== ============= ============ ================= ============ =====================
Corner line code     sigma        mean - 3 sigma    picked code  trimmed full scale
       mean                       to mean + 3 sigma
====== ============= ============ ================= ============ =====================
tt     16.23         0.61         14.40 to 18.06    15 to 17     1.9852 to 2.0133 mA
ss     24.47         0.64         22.55 to 26.38    23 to 26     1.9865 to 2.0182 mA
ff     6.01          0.59         4.23 to 7.78      5 to 7       1.9880 to 2.0170 mA
====== ============= ============ ================= ============ =====================

The resistor crossings need codes 3.14 (ss transistors, low resistance) and
26.83 (ff transistors, high resistance) without mismatch, from the trim bench
at those cases. With the models corners' 3 sigma of 1.8 to 1.9 codes and the
0.81 code that the common VSS drop of the master array adds (see the master
array layout in the design notes), the parts at those crossings would need
about 1.2 to 29.5, inside the range. The crossings were not run with
mismatch.

Code 16 now gives 2.1 % more full scale than on the first trim mirror at tt
(1.9956 against 1.9545 mA, trim bench without mismatch). The function bench
at tt reads a code error of 0.0359 LSB and a supply current of 2.530 mA,
against 0.0348 LSB and 2.479 mA in the CI run at commit 3a6aa52, and
the linearity bench at tt without mismatch reads DNL 0.0553 LSB and INL
0.0316 LSB, against 0.055 and 0.031 LSB before. The added supply current is
the higher full scale and the 7.5 uA of ``MPR``.

The first trim mirror kept only 0.33 of a code above the slow corner's 3
sigma point (30.67) and needed 31.10 at the ff, high-resistance crossing. The
trimmed error is the rounding to the nearest code, up to half of the 1.36 %
step, plus the error of the line at the picked code. That line error comes
from the mismatch of the steered legs and reached 0.22 of a code in the
slow-corner sample that trimmed to 2.0182 mA (+0.91 %), where code 24 would
have given about -0.45 %.

On the flow's register the draws changed, and ff sample 30 trimmed to
2.02342 mA, over the 1 % window (CI run at commit 60a9318). It read 1.968,
2.306 and 2.730 mA at codes 4, 16 and 28. Its steps grow with the code
faster than the mirror's, so the line through the middle reading placed
code 5 too high, solved to 5.54 and picked 6. The procedure now solves the
parabola through the logarithms of the three readings, which passes through
every reading and follows that growth. The same sample solves to 5.25,
picks 5 and trims to 1.99366 mA. The trim bench with 30 samples at each
corner (1.8 V, 27 C, extracted master array) then gives the table below.

====== ============= ============ ================= ============ =====================
Corner fitted code   sigma        mean - 3 sigma    picked code  trimmed full scale
       mean                       to mean + 3 sigma
====== ============= ============ ================= ============ =====================
tt     16.18         0.62         14.33 to 18.03    15 to 18     1.9879 to 2.0139 mA
ss     24.38         0.60         22.59 to 26.17    23 to 26     1.9855 to 2.0154 mA
ff     5.80          0.64         3.87 to 7.73      5 to 7       1.9876 to 2.0148 mA
====== ============= ============ ================= ============ =====================

Open points
-----------

The servo and the reference loop together set the start-up time, which the
enlarged mirror lengthened. The replica current differed from I_SET by
-0.8 % at ss and +1.4 % at ff in the first cut, a static error that the trim
removes. A trimmed sample can land within 0.1 % of the 1 % window, when the
rounding residue is near half a step and the steered legs' mismatch moves the
line the same way (see above).
