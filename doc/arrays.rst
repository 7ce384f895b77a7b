Arrays and switches
===================

The master array is a plain list of 32 ``flexsteer_master_unit`` instances
(``xu0`` to ``xu31``), so that the drawn array can be compared with it
directly. Unit ``i`` drives port ``Ui`` and keeps its gate node on the
internal net ``va<i>``. Unit 0 takes its cascode gate from ``VCAS0``, which
the core ties to VDDA, so its cascode is a closed switch and the slave
sub-units act as its cascode. The slave array is 32 ``flexsteer_slave_unit``
instances sharing ``IN`` and ``VSLV``, with sub-unit ``k`` on ``Sk``. Neither
file carries wire loads.

Device sizes
------------

=============================== ============= ==========================================
Device                          W / L (um)    Reason
=============================== ============= ==========================================
slave sub-unit (nfet_01v8)      4 / 8         32 um2 gives 0.59 mV sigma(Vth), 0.6 to
                                              0.75 % of I_LSB at gm/Id 10 to 12.5 /V
                                              against a 1.5 % budget, with Vdsat 0.13
                                              to 0.21 V
master switch side              4.8 / 0.15    one per master unit, so bit 9 repeats it
(``flexsteer_switch``,                        16 times (76.8 um). With 1 mA its source
nfet_01v8_lvt)                                sits at 0.81 V at ss, 85 C, 1.62 V and
                                              code 24, 28 mV above what the cascode
                                              needs
slave switch side               2.75 / 0.15   bits 0 to 2 take one, bits 3 and 4 repeat
(``flexsteer_slave_switch``,                  it to run at bit 2's current density, so
nfet_01v8_lvt)                                every sub-unit of bits 2 to 4 keeps 21 mV
                                              over its Vdsat at ss, 85 C, 1.62 V and
                                              code 24. A wider cell raises the midscale
                                              glitch at ff
=============================== ============= ==========================================

The slave area could be four times smaller within the budget. It is kept at
32 um2 because the whole slave array is only about 1,000 um2, and the margin
keeps the slave share of the DNL small. A mismatch run of the slave array
alone at ss (a development run outside the configuration, schematic,
62.56 uA into ``IN``, outputs at 1.0 V, three seeds) gave a
sub-unit sigma of 0.69 %, 0.81 % and 0.64 % over 32 sub-units each. Both
switch widths lie inside the model bins at every corner.

Switches
--------

``flexsteer_core`` gives every master unit its own ``flexsteer_switch`` and
every slave bit one or more ``flexsteer_slave_switch`` cells, all on the bit's
own gate pair. The dump takes one slave cell, held on into VDDA. The cell
counts of the slave bits are kept in ``SLAVE_SWITCHES`` of
``flexsteer/assignment.py``, which the linearity bench reads, and a test checks
``flexsteer_core`` and the bit paths of the headroom and bias_sweep benches
against them.

===== ==================== =========== ============ ==============
Bit   Cells                Width (um)  Current (uA) Density (uA/um)
===== ==================== =========== ============ ==============
5..9  1, 2, 4, 8, 16       4.8 each    62.56 each   13.0
      ``flexsteer_switch``
4     4 slave cells        11          31.3         2.84
3     2 slave cells        5.5         15.6         2.84
2     1 slave cell         2.75        7.82         2.84
1     1 slave cell         2.75        3.91         1.42
0     1 slave cell         2.75        1.96         0.71
===== ==================== =========== ============ ==============

A slave cell per sub-unit (0.7 to 0.8 um) would give every slave bit the same
density, but the narrow devices' higher Vth took the slave node below its
sub-units' Vdsat (see the design notes). Every driver still sees the gate load
of bit 9, through the dummy pairs described in the drivers chapter.

Operating points
----------------

The headroom bench steers every bit to IOUTP at VDDA - 0.4 V with the switch
gates at VDDA, as the drivers leave them, and prints Vds - Vdsat of every
stacked device on a bit 9 path (M2, cascode and switch of unit 16) and on
unit 0's slave path (unit 0's M2, a bit 4 sub-unit and its switch). Bit 4 sits
lowest of the slave bits, with bits 2 and 3 at the same density. The figures
below come from ``signoff sim`` of the headroom bench on a copy whose trim
pins are set to the code that the tester's procedure picks at each process
corner (24 at ss, 16 at tt, 7 at ff), without mismatch (source: extraction of
the master array, the other blocks as schematics). Each cell gives the least
margin and the device that sets it, VDDD at 1.62 V / 1.98 V.

====== ====== ===== ======================== ==============
Corner Temp   VDDA  Least margin (mV)        Device
====== ====== ===== ======================== ==============
ss     -40 C  1.62  115.7 / 115.2            bit 4 sub-unit
ss     -40 C  1.98  225.0 / 225.6            unit 0 M2
ss     85 C   1.62  20.8 / 20.6              bit 4 sub-unit
ss     85 C   1.98  202.9 / 203.9            unit 0 M2
tt     -40 C  1.62  187.5 / 187.2            bit 9 cascode
tt     -40 C  1.98  196.6 / 196.8            unit 0 M2
tt     85 C   1.62  80.8 / 80.6              bit 9 cascode
tt     85 C   1.98  165.3 / 165.8            unit 0 M2
ff     -40 C  1.62  165.6 / 165.7            unit 0 M2
ff     -40 C  1.98  172.1 / 172.3            unit 0 M2
ff     85 C   1.62  101.0 / 101.2            unit 0 M2
ff     85 C   1.98  123.6 / 123.6            bit 4 switch
====== ====== ===== ======================== ==============

The same runs on the stack before the re-division (2.75 um switches on every
bit, RC of L 14.41 um) gave -68.4 mV at ss, 85 C, 1.62 V (bit 4 sub-unit,
with the bit 9 cascode at -35.5 mV) and -11.6 mV at tt, 85 C, 1.62 V (bit 4
sub-unit).

Slow, hot and low supply sets the stack. At that point (ss, 85 C, both
supplies at 1.62 V, code 24) the bench reads:

=========================== ======== ======= ================
Device                      Vds (V)  Vdsat   Vds - Vdsat (mV)
=========================== ======== ======= ================
M2, unit 16                 0.605    0.488   116.7
cascode, unit 16            0.207    0.179   27.7
bit 9 switch                0.405    0.142   262.4
M2, unit 0                  0.598    0.488   110.0
bit 4 sub-unit              0.230    0.209   20.8
bit 4 switch                0.328    0.099   229.4
=========================== ======== ======= ================

The bit 9 switch source is at 0.812 V and the bit 4 slave node at 0.891 V.
VCAS is 1.499 V, VSLV 1.513 V and the unit current 62.42 uA. M2 keeps more
than Vdsat + 0.1 V at every point of the table, 101 mV at the least (unit 0,
ff, 85 C, 1.62 V), which is why the M2 drain target could not come down
further. Unit 0's M2 drain sits 1.0 to 9.2 mV below the other units' drains
over the 24 points, the most with VDDA at 1.98 V and -40 C, against 2.0 mV
above to 8.8 mV below before the re-division.

The output resistance of one master unit with its bit 5 switch, from the
rout bench (1 Hz ``.ac`` at the operating point, output at VDDA - 0.4 V) on a
copy at code 24, is 55.7 Mohm at ss and 85 C, against a unit current of
62.4 uA (21.1 Mohm before the re-division). The linearity bench on a copy at
code 24 gives DNL 0.040 LSB and INL 0.060 LSB at ss and 85 C without mismatch
(1.467 and 0.783 LSB before), and full scale 1.9955 mA.

Layout
------

Only the master array is drawn. ``layout/flexsteer_master_array.tcl`` places
the kit's own device generators in Magic and draws the wires between them,
and ``make layout`` writes ``build/gds/flexsteer_master_array.gds`` and the
plot below.

.. image:: flexsteer_master_array.png
   :width: 100%

Every master unit is the same tile of 45.06 by 44.64 um. M2 is drawn as three
pieces of W 15.3 / L 20 around Mc (the 4-cell unit of Chin and Wu, "A 10-b
125-MHz CMOS digital-to-analog converter with threshold-voltage compensated
current sources", section II.D). M2a and M2b form the upper row, M2c sits
under M2a, and Mc (six fingers of 25 / 3) fills the lower right cell with its
drains brought up into the VA plate between the rows. The cascode (two
fingers of 5 / 0.5) lies under M2c. A p+ tap ring on li and met1 surrounds the
tile, a tap strip runs between the two device columns, and the rings of
neighbouring tiles are joined across the channel. Every substrate tap is on
VSS.

The units sit on a pitch of 53.06 by 44.64 um. The 8 um channel to the right
of each tile carries its VA track and its output track on met2, which leave
the array at the top edge as ports ``U0`` to ``U31``. Units take their places
from ``spice/assignment.csv``, the table that the core netlist and the
benches read, so the bits below are centred on the array (row 3 at the top,
S is unit 0, which feeds the slave array). The script stops with a message
when the table is missing, names a unit twice or leaves one out.

===== === === === === === === === ===
Row   0   1   2   3   4   5   6   7
===== === === === === === === === ===
3     8   9   8   9   7   9   8   9
2     9   7   9   5   9   6   9   8
1     8   9   6   9   S   9   7   9
0     9   8   9   7   9   8   9   8
===== === === === === === === === ===

A ring of 28 dummy tiles surrounds the 4 by 8 units. A dummy is the same
drawing with a met2 plate that ties every terminal to VSS, so LVS drops its
devices. The 32 Mp devices (W 8 / L 20, each in its own guard ring) form one
block of 6 by 10 devices under the array. Rows 1 to 4 of the block hold the
Mp of array rows 0 to 3 in the same columns, and the outer rows and columns
are dummies with drain and gate on VDDA. Each Mp drain runs on met2 to its
unit's VA track, and VR2 reaches the Mp gates on met1 bars.

VSS and VR1 reach every unit from the centre of the array through H-trees of
equal length, VSS on met4 (3 um) and VR1 on met5 (1.6 um). In each unit the
VSS leaf lands on a met3 collector that reaches the three M2 source strips
through via arrays, and the VR1 leaf drops onto a met2 bar across the Mc
sources. The collector is kept off met4 because it would join the tree's
branches and undo the equal lengths. The cascode gates share one met3 bus per row, and unit 0's gate has
its own bus to ``VCAS0``. Every port is labelled on metal in the top cell,
and the inner nets ``va<i>`` (met3) and ``xu<i>_d2`` (met2) carry the
schematic's flattened names, so benches probe them by name on the
extraction.

The figures below come from one ``signoff run`` of the analog configuration
of the array (capacitance extraction, bias generator as schematic).

============================================ ===================================
Check                                        Result
============================================ ===================================
DRC, Magic full rules and the kit's KLayout  no violation
deck
LVS                                          192 devices and 38 ports match
Area                                         1.839e5 um2
Extracted wiring capacitance                 9029 fF
Unit 16 current over the mean of units 1 to  sigma/mean 0.126 %, limit 0.14 %
31, 30 mismatch samples at ss
Planted fault, M2c drain via left out        caught by LVS
============================================ ===================================

The unit-current figure is from the CI run with the final bias generator.
An earlier run, made before the bias generator's last change, gave
0.096 %.
