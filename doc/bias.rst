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

Trim mirror
~~~~~~~~~~~

``flexsteer_bias_trim`` mirrors I_REF in NMOS units of W 2, L 2: a diode of 83
units, a fixed leg of 67 units and binary legs of 1, 2, 4, 8 and 16 units.
I_SET = I_REF (67 + TRIM)/83. Every unit is its own device, because wide or
multi-finger legs did not track the single units (see the attempts below).
Each leg has an nfet_01v8 switch in its source, 1 um of width per unit, gated
by its TRIM pin at VDDD level, and the diode and fixed leg have the same
switch with the gate on VDDD. An NMOS switch whose source is on VSS works for
any VDDA and VDDD in range, so no level shifter is needed. The diode and the
legs are both cascoded from the sense node ``NS`` (about 1.1 V), so that
diode and legs see the same Vds and VDDA drops out.

The summed legs feed the I_SET PMOS diode ``MPD``. Its drain is held at
``VREFS`` (VDDA - 0.22 V) by ``MPDC``, whose gate ``VPC`` comes from a PMOS of
the same current density hanging from ``VREFS``. The feed into the replica
(``MPF``) therefore sees exactly the Vsd of the diode, and the mirror is exact
despite only 0.2 V of headroom.

Servo, VR1 and VR2
~~~~~~~~~~~~~~~~~~

The replica master unit (the same cell, with its own Mp on ``VR2``) sinks
I_SET through a replica switch (nfet_01v8_lvt, 2.75 / 0.15, gate on VDDD).
A mirrored OTA (NMOS pair of W 2, L 4, lvt loads, rail-to-rail output)
compares the replica output ``REPOUT`` with ``VREFS`` and drives an NMOS
source follower (40 / 0.5) onto ``VR1``. ``VR1`` sinks 33 Ip (about 53 uA),
so a 100-unit mirror (75 uA) pulls it down and the follower keeps about
25 uA. A 3 pF MIM capacitor decouples ``VR1``.

The replica output is loaded by RL (14.7 kohm to VDDA) and a 18-unit NMOS sink
that takes back exactly the current RL carries when ``REPOUT`` equals
``VREFS``, because ``VREFS`` comes from RX (the same resistor) carrying the
same 18 units. RL lowers the impedance of ``REPOUT`` from several hundred
kohm to 15 kohm. Without it the loop gain from ``VR1`` to ``REPOUT`` was about
100 and no practical compensation capacitor gave 60 degrees. The dominant
pole is a 34 pF MOS capacitor on the OTA output.

``VR2`` is a pfet_01v8 diode of four Mp (32 / 20) carrying 8 mirror units, so
Ip is about 1.6 uA at tt and the 32 array Mp take 52 uA.

Cascode and slave gates
~~~~~~~~~~~~~~~~~~~~~~~

``flexsteer_bias_cascode`` builds the M2 drain target ``NC`` from the replica
gate ``VAREP``: an lvt follower gives ``VAREP - Vgs``, which tracks Vov_eff of
M2, and the two stack currents lift ``NC`` 0.18 V higher through RC
(7.6 kohm). ``VCAS`` is ``NC`` plus a cascode replica (2.5 / 0.5 at I_M/4,
the unit's current density). ``VSLV`` is ``NC`` plus a closed cascode replica
(gate on VDDA, 1.25 / 0.5 at I_M/8) and four slave replicas (4 / 8 each at
I_LSB), so unit 0's M2 drain lands within 7 mV of the other units' drains at
ss.

Results
-------

Every figure in this chapter comes from schematic netlists (source:
schematic), either from a bench of the models configuration named beside it
or from a development run outside the configuration, which says so.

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
inside the trim range of -19 % to +18 %. Trim codes 0, 1, 15, 16, 17 and 31
give 80.5, 81.7, 98.8, 100, 101.2 and 118.4 % of the code 16 current at tt,
monotonic with steps of 1.2 %.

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
one ``signoff sim`` at each corner. The reference loop is opened between the
OTA output and the mirror gates with a voltage and a current injection
(Middlebrook), the servo loop at the OTA input, which is a pure gate. Each
injection has an AC run of its own. The servo's dominant pole is the 34 pF
MOS capacitor on the OTA output, reached through RZ (10 kohm), whose zero
sits near the servo crossover.

====== ============== ============ ============ ============
Corner reference fu   reference PM servo fu     servo PM
====== ============== ============ ============ ============
tt     2.02 MHz       75.7 deg     185 kHz      75.5 deg
ss     2.43 MHz       74.3 deg     256 kHz      76.9 deg
ff     1.73 MHz       77.1 deg     144 kHz      76.0 deg
====== ============== ============ ============ ============

A development run of the same deck with two more measures found the servo
loop gain at least 13 dB below unity from 1 MHz to 1 GHz, and the reference
loop gain at least 6 dB below unity from 5 MHz to 1 GHz.

Start-up from the startup bench of the models configuration (a core held at
code 1023 with both supplies ramped together, against a second core on
steady supplies in the same deck), time from full supply to full-scale
current within 1 % of the steady core's. With a 1 ms ramp the current is
within 1 % before the supplies are full, which counts as zero.

============ ========== ========== ==========
Ramp         tt         ss         ff
============ ========== ========== ==========
100 ns       13.6 us    12.5 us    14.6 us
10 us        11.3 us    10.6 us    11.3 us
1 ms         0          0          0
============ ========== ========== ==========

The start-up was also run outside the configuration at -40 C with a +5 mV and
a -5 mV source in series with one input of the reference OTA (a development
copy of the reference netlist that is not kept in the project),
at tt and ss models, from an operating point, from a 10 us ramp, and with a
DC sweep of VDDA from 0 to 1.98 V and back. In every case the reference
comes up between 0.96 and 1.0 V of VDDA, with no state that depends on the
sweep direction, and the start-up gate settles at 11 to 50 mV. The offset
moves I_REF by about 6 % per 5 mV, because 5 mV is a tenth of delta-Vbe.
The trim absorbs it. The input pair (24 / 3) and loads (8 / 4) are sized for
an estimated 1 mV of offset sigma, which is about 1 % of I_REF.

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

Open points
-----------

The servo sets the start-up time (10.6 to 14.6 us against 20 us), with its
unity-gain frequency at 144 to 256 kHz. The replica current differs from
I_SET by -0.8 % at ss and +1.4 % at ff, a static error that the trim
removes. The reference has no separate mismatch run for its offset, which
adds to the corner spread that the trim range must cover (+16.3 % at ff
against +18 %).
