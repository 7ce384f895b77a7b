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
switched to IOUTP at VDDA - 0.4 V). Margins are Vds - Vdsat from the model.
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
