Switch drivers and input register
=================================

Design
------

The input register (``spice/flexsteer_register.spice``) is the flow's netlist,
with one ``sky130_fd_sc_hd__dfrbp_1`` for each bit behind a two-level clock
tree of clkbuf_8 (see the input register's chapter). RST_N reaches RESET_B
through the flow's buffers, so reset is asynchronous and loads code 0 (Q
low, QN high). The netlist uses the standard cell library, which the
including deck must load.

Each bit has one ``flexsteer_driver`` (``cells/flexsteer_driver.sch``). The core
feeds INP from QN and INN from Q. GP (OUTP) is high and GN (OUTN) low when the
bit is 1. Every driver is the same cell, and each device carries the reason
for its size as a text item in the schematic.

The input and second stages run from VDDD, and the gating, B and output
stages from VDDA, so the switch gates rise to the supply that the outputs
return to and the switch's Vds follows the output level. Gates at VDDD would
lift the switch sources with VDDD, and with VDDD 0.36 V above VDDA the bit 9
switch and unit 0's slave switch left saturation at the lowest output level
(see the design notes). The dump switch's gate and the replica switch in the
bias generator's servo are tied to VDDA for the same reason.

.. list-table:: Driver stages
   :header-rows: 1
   :widths: 14 10 30 46

   * - Stage
     - Supply
     - Devices (W in um, L 0.15 um)
     - Function
   * - Input
     - VDDD
     - inverter with an hvt PMOS, 0.6 / 0.42, on QN (NQN), and inverter
       0.84 / 0.42 on Q (NQ)
     - The hvt PMOS holds back the 0 to 1 edge as the flop holds back its
       own 1 to 0 edge (see below).
   * - Second
     - VDDD
     - inverter 0.42 / 1.26 on NQN (QND), and 0.84 / 0.42 on NQ (QD)
     - Delayed copies of QN and Q. The low threshold on the QN side takes
       the slow NQN edge early, so CP rises before CN falls.
   * - Gating
     - VDDA
     - CP: PMOS 2.6 in series (NQ, QND), NMOS 0.84 in parallel. CN: PMOS
       1.26 (QD) and 0.84 (NQN) in parallel, NMOS 2.2 in series, with
       NMOS 0.42 (NQ) from their middle node AS to VSS
     - CP goes high and CN low only once Q is high and QN low. Either one
       going back returns them.
   * - B
     - VDDA
     - inverter 2.5 / 3 on CP (BP) and on CN (BN)
     - Its PMOS sets when the falling gate starts, and so the crossing level.
   * - Output
     - VDDA
     - PMOS 20 (4 fingers) over two NMOS of 5 (2 fingers) in series, with
       NMOS 0.42 from their middle node (XP, XN) to VSS, gated by CP or CN
     - Three-transistor inverter with a high threshold after Chin and Wu,
       "A 10-b 125-MHz CMOS digital-to-analog converter with
       threshold-voltage compensated current sources", section II.C and
       Fig. 7(a). Its output rises fast and falls slowly.

The level changes at the gating stage, whose inputs swing to VDDD. With VDDD
0.36 V below VDDA its PMOS devices see 0.36 V of Vsg when they should be off.
They lose the fight against the NMOS devices, and each driver then draws
about 1 uA from VDDA at rest (ff, 85 C, from a development deck of one
dfrbp_1, one driver and 16 switch pairs, schematic, outside the
configuration). Note that the change of level must not come earlier. An
input stage on VDDA fed at VDDD level detects a rising and a falling flop
edge at different points of their swing. The crossing level then moves
with the difference of the supplies, and the glitch at tt with VDDD at
1.62 V and VDDA at 1.98 V rose to 9.37 pV-s (glitch bench at that crossing
case, extracted array, with the whole driver on VDDA).

The gating stage makes both gates of a pair move on a falling flop output in
both directions. On a 0 to 1 bit edge QN falls after Q rises, and it moves CP
through QND and CN through NQN. On a 1 to 0 edge Q falls before QN rises, and
it moves CP through NQ and CN through QD. In dfrbp_1 the two falling edges do
not take the same path. Q falls behind the slave latch's 0.42 um hvt pull-up,
which charges the node that drives both outputs, while QN falls behind an
NMOS stack and an inverter. Simulated from the kit's layout, Q therefore
falls 12 ps after QN at tt, 61 ps after at ss and together with it at ff,
measured from CLK (glitch bench, extracted master array). The QN input
inverter takes an hvt PMOS of the same kind on the same supply, so the 0 to
1 edge is held back by a delay that grows, as the flop's does, at the slow
corner, in the cold and at low VDDD. Its width sets the 0 to 1 crossing
against the 1 to 0 crossing. The sizes of M9 and M10 (the CP stack), of M15
and M16 (the CN stack) and of M14, which holds CN high against that stack
until NQN has risen, set the crossing level.

The middle nodes of the CN stack and of both output stages would float
while their stack is off, and an edge that turns a stack off couples its
node below VSS, from where leakage returns it over microseconds. A driver's
edge would then depend on how long ago its last edge was. Each of the three
nodes is therefore held at VSS through a 0.42 um NMOS while its stack is
off: AS from NQ, XP from CP and XN from CN. CP and CN switch their keepers
off one B stage before the output stage turns on, so every output edge
starts from the same state, after reset and in use alike. RS, the middle
node of the CP stack, needs no keeper, because M9 returns it to VDDA when
NQ falls, well before QND turns M10 on.

The fast rise and slow fall of the output stages, with the falling gate
starting late, make the gates of a pair cross high, at 0.91 to 0.94 of VDDA
at tt, 0.89 to 0.91 at ss and 0.93 to 0.94 at ff (glitch bench, extracted
master array). Each master unit also has a MIM capacitor of 6 by 6 um on its
bit's current node in ``flexsteer_core``, which holds the node while the
gates cross (see the design notes).

Equal loads
~~~~~~~~~~~

The driver was sized for bit 9 when its 16 switch pairs had 44 um of
nfet_01v8_lvt gate on each side. With the master switches at 4.8 um (see the
arrays chapter) bit 9 drives 76.8 um on each side and 10 fF of wire, and the
stages were kept. Every lighter driver gets dummy pairs of the master switch
cell in ``flexsteer_core``, whose source and drains are on VSS. A dummy pair
takes more gate charge than a steering pair, whose source sits at 0.77 to
1.25 V, so each driver gets about 0.67 dummy pair for each master switch it
lacks, less about 0.3 for each slave switch (2.75 um) it has. The counts were
first set from the gate charge of one pair in a transient at tt, ss and ff
(development runs, source held at the bench's node voltage) and then trimmed
by one pair on the glitch bench's gate crossing times.

.. list-table:: Switch and dummy pairs on each driver
   :header-rows: 1

   * - Bit
     - Switch pairs
     - Dummy pairs
   * - 0 to 2
     - 1 slave
     - 10
   * - 3
     - 2 slave
     - 10
   * - 4
     - 4 slave
     - 9
   * - 5
     - 1
     - 10
   * - 6
     - 2
     - 9
   * - 7
     - 4
     - 8
   * - 8
     - 8
     - 6
   * - 9
     - 16
     - 0

Note that a dummy channel must never sit on a bit's current node. Its charge
arrives at the fast gate edge and leaves at the slow one, and the switches in
between steer it into the outputs (18 to 43 pV-s at midscale, see the design
notes).

Results
-------

The figures come from ``signoff sim`` runs of the glitch bench of the
models configuration, on the extracted master array without mismatch, with
the register's kit cells simulated from their layouts (source: extraction),
at the trim code that the tester's procedure picks (16 at tt, 24 at ss, 6
at ff). The glitch bench
steps 511 to 512 and back twice, first straight after reset, where bit 9
makes its first 0 to 1 edge, and again once every bit has moved both ways,
and judges the worse of the four transitions. It prints the crossing of
every pair, the bit-to-bit skew, the load skew (the spread over the bits of
the mean of a bit's two crossing delays), the edge skew (a bit's 0 to 1
delay less its 1 to 0 delay, where it is largest) and the crossing level as
a share of VDDA. Settling, code error and supply current are in the
datasheet.

.. list-table:: Glitch bench at the corners, drivers of commit e5470a6
   :header-rows: 1

   * - Corner
     - Glitch up / down after reset (pV-s)
     - Glitch up / down repeated (pV-s)
     - Bit-to-bit skew (ps)
     - Load skew (ps)
     - Edge skew (ps)
     - Crossing level
   * - tt, 1.8 V, 27 C
     - +3.75 / -0.20
     - +3.80 / -0.20
     - 5.9
     - 3.9
     - -3.0
     - 0.91 to 0.94
   * - ss, 1.62 V, -40 C
     - +0.16 / -3.19
     - +0.47 / -3.19
     - 7.2
     - 5.9
     - +4.3
     - 0.89 to 0.91
   * - ff, 1.98 V, 85 C
     - +3.00 / -2.97
     - +3.00 / -2.97
     - 3.1
     - 2.8
     - +0.5
     - 0.93 to 0.94

A transition that repeats reads within 0.4 pV-s of the first one after
reset, because every stacked node starts each edge from VSS. The up and down
transitions differ by 3.3 to 6.0 pV-s at the corners, which no setting of
the edge skew removes. The QN input inverter was sized to centre them at
ss, where the edge skew moves most with its width (see the design notes,
Stacked nodes between edges).

Each corner was also run at -40 and 85 C with each supply at 1.62 and
1.98 V (24 points, ``signoff sim`` outside CI, drivers of commit e5470a6).
The table gives the largest glitch of each corner's eight points.

.. list-table:: Glitch bench off the corners, drivers of commit e5470a6
   :header-rows: 1

   * - Corner
     - Largest glitch (pV-s)
     - At temp, VDDA, VDDD
     - Edge skew there (ps)
   * - tt
     - 6.64
     - -40 C, 1.98 V, 1.98 V
     - -10.1
   * - ss
     - 6.30
     - -40 C, 1.98 V, 1.98 V
     - -11.2
   * - ff
     - 5.53
     - -40 C, 1.98 V, 1.62 V
     - -9.6

With VDDA at 1.98 V the 0 to 1 crossing comes 5 to 15 ps earlier against
the 1 to 0 crossing than with VDDA at 1.62 V, whatever VDDD is, and eight
of the 24 points miss the 5 pV-s goal, each with VDDA at 1.98 V. The other
16 read 0.83 to 4.35 pV-s. The least current-node margin over the 24 points
is 26.2 mV, at ss, 85 C, VDDA 1.62 V, VDDD 1.98 V.

Open issues
-----------

The midscale glitch misses its 5 pV-s goal with VDDA at 1.98 V at eight
points off the corners, by up to 6.64 pV-s at tt, -40 C (glitch bench,
extracted master array). The architecture's latch in each driver, clocked
on VDDA from the CLK falling edge, is not built. Both are listed in
``signoff/pending``.
