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

=========================== ============= ==========================================
Device                      W / L (um)    Reason
=========================== ============= ==========================================
slave sub-unit (nfet_01v8)  4 / 8         32 um2 gives 0.59 mV sigma(Vth), 0.6 to
                                          0.75 % of I_LSB at gm/Id 10 to 12.5 /V
                                          against a 1.5 % budget, with Vdsat 0.13
                                          to 0.21 V
switch side (nfet_01v8_lvt) 2.75 / 0.15   sized for one master unit, so bit 9
                                          repeats it 16 times (44 um) and puts its
                                          source at 0.73 V at ss for 1 mA
=========================== ============= ==========================================

The slave area could be four times smaller within the budget. It is kept at
32 um2 because the whole slave array is only about 1,000 um2, and the margin
keeps the slave share of the DNL small. A mismatch run of the slave array
alone at ss (a development run outside the configuration, schematic,
62.56 uA into ``IN``, outputs at 1.0 V, three seeds) gave a
sub-unit sigma of 0.69 %, 0.81 % and 0.64 % over 32 sub-units each. The lvt
switch at L = 0.15 um and W = 2.75 um lies inside the model bins at every
corner.

Operating points
----------------

The table comes from the headroom bench of the models configuration (one
``signoff run`` at each corner, schematic netlists, trim code 16, every bit
switched to IOUTP at VDDA - 0.4 V, switch gates at VDDA as the drivers
leave them). Margins are Vds - Vdsat from the model.
The slave figures are those of a bit 4 sub-unit, whose switch carries 16
I_LSB and so sits lowest of the five slave bits.

======================= ======= ======= =======
Quantity                tt      ss      ff
======================= ======= ======= =======
unit current (uA)       62.49   55.31   72.70
VR1 (V)                 0.446   0.353   0.542
VCAS (V)                1.531   1.447   1.630
VSLV (V)                1.518   1.424   1.633
bit 9 switch source (V) 0.968   0.726   1.213
M2 Vds (V)              0.641   0.537   0.747
M2 margin (mV)          230     231     224
cascode margin (mV)     181     77      286
bit 9 switch margin     277     380     164
unit 0 M2 Vds (V)       0.635   0.532   0.743
unit 0 M2 margin (mV)   224     225     220
slave Vds (V)           0.345   0.205   0.483
slave margin (mV)       171     74      265
bit 4 switch margin     263     365     151
headroom (mV)           171     74      151
======================= ======= ======= =======

Unit 0's M2 drain sits within 6 mV of the other units' drains at every
corner, so the slave array sees the same M2 operating point as the rest.

The output resistance of one master unit with its bit 5 switch, from the
rout bench (1 Hz ``.ac`` at the operating point, output at VDDA - 0.4 V), is
41.0 Mohm at ss and 85 C, against a unit current of 56.2 uA.

The supply and temperature crossings (VDDA and VDDD apart, slow and hot,
fast and cold) have not been run on this bias generator yet.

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
