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
alone at ss (62.56 uA into ``IN``, outputs at 1.0 V, three seeds) gave a
sub-unit sigma of 0.69 %, 0.81 % and 0.64 % over 32 sub-units each. The lvt
switch at L = 0.15 um and W = 2.75 um lies inside the model bins at every
corner.

Operating points
----------------

The table comes from ``benches/headroom.sp`` run with ``signoff sim`` at each
corner, schematic netlists, the bias generator at trim code 16, and every bit
switched to IOUTP at VDDA - 0.4 V. Margins are Vds - Vdsat from the model.
The slave figures are those of a bit 4 sub-unit, whose switch carries 16
I_LSB and so sits lowest of the five slave bits.

===================== ======= ======= =======
Quantity              tt      ss      ff
===================== ======= ======= =======
unit current (uA)     62.28   55.00   72.41
VR1 (V)               0.370   0.294   0.448
VCAS (V)              1.397   1.394   1.408
VSLV (V)              1.333   1.322   1.354
bit 9 switch source   0.969   0.727   1.213
M2 Vds (V)            0.529   0.494   0.560
M2 margin (mV)        180     234     116
cascode margin (mV)   296     122     477
switch margin (mV)    277     380     164
unit 0 M2 margin (mV) 140     194     78
slave Vds (V)         0.500   0.290   0.717
slave margin (mV)     329     161     502
bit 4 switch (mV)     263     365     151
headroom (mV)         140     122     78
===================== ======= ======= =======

Output resistance of one master unit with its bit 5 switch, from
``benches/rout.sp`` (1 Hz ``.ac`` at the operating point, output at VDDA -
0.4 V):

=============== ========== ============
Corner          rout       unit current
=============== ========== ============
tt              421 Mohm   62.3 uA
ss, -40 C       405 Mohm   55.0 uA
ss, 85 C        127 Mohm   55.9 uA
ff              187 Mohm   72.4 uA
=============== ========== ============

A ``.dc`` of the output source over +-50 mV at ss, 85 C gives 126.7 Mohm,
in agreement with the small-signal figure.

Supply crossings
----------------

The same decks were run with VDDA and VDDD apart.

=================================== ============ ==============================
Case                                least margin device
=================================== ============ ==============================
ss, -40 C, VDDA 1.62 V, VDDD 1.98 V 44 mV        bit 4 switch
ff, 85 C, VDDA 1.62 V, VDDD 1.62 V  36 mV        unit 0 M2
ff, 85 C, VDDA 1.98 V, VDDD 1.62 V  76 mV        unit 0 M2
ff, 85 C, VDDA 1.62 V, VDDD 1.98 V  -151 mV      bit 9 and bit 4 switches, in
                                                 triode at the untrimmed 72 uA
                                                 a unit
=================================== ============ ==============================

The last case is expected, because a high VDDD lifts the switch source above
the output low level less Vdsat. Only the switch's share of output resistance
is lost, and the devices below it keep their margins. At ss, 85 C with VDDA
at 1.62 V and VDDD at 1.98 V the output resistance is still 88.5 Mohm.

Open points
-----------

Unit 0's M2 drain sits 36 to 40 mV below that of the other units at every
corner, so VSLV is low by about that much. Through M2's output conductance
unit 0 then carries 0.17 % (tt), 0.14 % (ss) and 0.30 % (ff) less than unit
16, which shifts the 32-LSB steps by up to 0.1 LSB. Raising VSLV by about
40 mV removes it.

Problems met
------------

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
