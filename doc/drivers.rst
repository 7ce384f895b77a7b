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
     - inverter with an hvt PMOS, 0.65 / 0.42, on QN (NQN), and inverter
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
       1.26 (QD) and 0.84 (NQN) in parallel, NMOS 2.2 in series
     - CP goes high and CN low only once Q is high and QN low. Either one
       going back returns them.
   * - B
     - VDDA
     - inverter 2.5 / 3 on CP (BP) and on CN (BN)
     - Its PMOS sets when the falling gate starts, and so the crossing level.
   * - Output
     - VDDA
     - PMOS 20 (4 fingers) over two NMOS of 5 (2 fingers) in series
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
NMOS stack and an inverter. Simulated from the kit's layout, Q therefore falls
12 ps after QN at tt, 61 ps after at ss and together with it at ff, measured
from CLK (glitch bench, extracted master array). The hvt PMOS of the QN input inverter is the same kind of
device on the same supply, so the 0 to 1 edge waits for it by an amount that
grows with the flop's own delay at the slow corner, in the cold and at low
VDDD. Its width sets the 0 to 1 crossing against the 1 to 0 crossing. The
sizes of M9 and M10 (the CP stack), of M15 and M16 (the CN stack) and of
M14, which holds CN high against that stack until NQN has risen, set the
crossing level.

The fast rise and slow fall of the output stages, with the falling gate
starting late, make the gates of a pair cross high, at 0.89 to 0.94 of VDDA
at tt, 0.90 to 0.93 at ss and 0.91 to 0.94 at ff (glitch bench, extracted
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

The figures come from the glitch, settling and function benches of the models
configuration, on the extracted master array without mismatch (source:
extraction). The glitch bench steps 511 to 512 and back and prints the crossing
of every pair, the load skew (the spread over the bits of the mean of a bit's
two crossing delays), the edge skew (a bit's 0 to 1 delay less its 1 to 0
delay, where it is largest) and the crossing level as a share of VDDA. The
runs below were made on copies of the benches with the trim pins at the code
that the tester's procedure picks at each corner (16 at tt, 24 at ss, 7 at
ff). They were run with the output PMOS at 12 um and without the
current-node capacitors. The glitch bench's figures on the present drivers
are given in the design notes under Current-node dip.

.. list-table:: Glitch bench
   :header-rows: 1

   * - Corner
     - Glitch up / down (pV-s)
     - Bit-to-bit skew (ps)
     - Load skew (ps)
     - Edge skew (ps)
     - Crossing level
   * - tt, 1.8 V, 27 C, code 16
     - +0.58 / -0.53
     - 3.2
     - 3.0
     - +2.5
     - 0.74 to 0.80
   * - ss, 1.62 V, -40 C, code 24
     - +0.26 / +3.72
     - 13.3
     - 4.7
     - -13.2
     - 0.71 to 0.74
   * - ff, 1.98 V, 85 C, code 7
     - -0.13 / -5.04
     - 10.3
     - 3.3
     - +7.8
     - 0.77 to 0.81

The same runs on the switches before the output stack's re-division (2.75 um
on every bit, 11 dummy pairs on bits 0 to 5) gave -0.48 / +0.72, -1.73 / +4.06
and -1.44 / -3.54 pV-s. The wider switches move the antisymmetric part of the
glitch, which follows the gate-to-drain coupling of the switches of bits 0 to
8 less that of bit 9 (see the design notes), so it eased ss and raised ff
over the 5 pV-s goal by 0.04 pV-s. At code 16, where the committed benches
still run, the glitch bench gives 3.29 pV-s at ss and 5.20 pV-s at ff. The
heavier gates also lowered the crossing by 0.02 to 0.04 of VDDA.

The crossing cases below were run alone with the crossings configuration on
the switches before the re-division, at trim code 16, and have not been
repeated.

.. list-table:: Glitch bench at the crossing cases, before the re-division
   :header-rows: 1

   * - Corner
     - Glitch up / down (pV-s)
     - Bit-to-bit skew (ps)
     - Load skew (ps)
     - Edge skew (ps)
     - Crossing level
   * - ff, 1.62 V, 85 C
     - -4.37 / -4.06
     - 12.9
     - 1.4
     - +13.3
     - 0.81 to 0.87
   * - tt, VDDA 1.62 V, VDDD 1.98 V
     - -3.26 / -0.55
     - 12.1
     - 1.2
     - +12.8
     - 0.67 to 0.78
   * - tt, VDDA 1.98 V, VDDD 1.62 V
     - +1.24 / +1.30
     - 7.0
     - 2.0
     - -7.0
     - 0.86 to 0.90
   * - ss, VDDA 1.62 V, VDDD 1.98 V, -40 C
     - -3.80 / +2.28
     - 7.9
     - 1.2
     - +10.0
     - 0.61 to 0.73
   * - ss, VDDA 1.98 V, VDDD 1.62 V, -40 C
     - +3.27 / +4.04
     - 25.9
     - 2.0
     - -26.0
     - 0.83 to 0.91

.. list-table:: Settling and function benches
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Latest gate crossing after the clock edge (ns)
     - Code error (LSB)
   * - tt, code 16
     - 4.17
     - 0.75
     - 0.025
   * - ss, code 24
     - 4.55
     - 1.15
     - 0.047
   * - ff, code 7
     - 4.05
     - 0.59
     - 0.029

The supply current at tt is 2.552 mA at code 16, of which 2.515 mA is VDDA
and 0.037 mA VDDD (function bench), against 2.531 mA in the CI run at commit
0bba70b. The drivers' gating, B and output stages draw from VDDA, so VDDD
carries only the register, its clock buffer and the drivers' first two
stages. The register's and the drivers' share of the settling budget is
timed by ``make register-timing`` (see the input register's chapter).

Open issues
-----------

The midscale glitch meets its 5 pV-s goal at the tt, ss and ff corners
(0.76, 4.16 and 3.60 pV-s, glitch bench, extracted master array), but not
at every point of the dip row or the crossing cases. It reads 7.15 pV-s at
ss, -40 C, VDDA 1.98 V and VDDD 1.62 V, 5.77 pV-s at ss, -40 C with VDDA
low, 5.09 pV-s at ss, 85 C, 1.62 V, and 6.34 and 7.11 pV-s at tt and ff at
-40 C and 1.62 V on both supplies. With the gates crossing near VDDA the
current follows the rising gate alone, so the edge skew between a bit's two
flop edges reaches the output unsoftened. The edge skew is common to every
bit and sets the bit-to-bit skew, 14.3 ps at ss and 6.7 ps at ff against
the 10 ps allowance, and -26.0 ps at ss with VDDD 0.36 V below VDDA. Most
of it comes from the flop, whose QN and Q fall about 10 ps apart, in
opposite order at ss and ff. The gating stage takes its inputs at VDDD
level, so the crossing level and the edge skew still move with the
difference of the supplies.

The current-node dip row is met at its eight points with the output PMOS
at 20 um and a capacitor of 76 fF for each master unit on its current node,
with 20.0 mV left at ss, 85 C, VDDA 1.62 V and VDDD 1.98 V (glitch bench,
extracted master array). The settling budget's sum at ss is then 5.664 ns
against its 5.7 ns, with 36 ps to spare (see the design notes, Current-node
dip).
