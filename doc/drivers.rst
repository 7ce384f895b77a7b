Switch drivers and input register
=================================

Design
------

The input register (``spice/flexsteer_register.spice``) contains ten
``sky130_fd_sc_hd__dfrbp_1`` flops and one ``sky130_fd_sc_hd__clkbuf_4`` that
drives all ten clock pins. RST_N goes straight to RESET_B, so reset is
asynchronous and loads code 0 (Q low, QN high). The netlist uses the standard
cell library, which the including deck must load.

Each bit has one ``flexsteer_driver`` (``cells/flexsteer_driver.sch``). The core
feeds INP from QN and INN from Q. GP (OUTP) is high and GN (OUTN) low when the
bit is 1. Every driver is the same cell, and each device carries the reason
for its size as a text item in the schematic.

.. list-table:: Driver stages
   :header-rows: 1
   :widths: 20 30 50

   * - Stage
     - Devices (W in um, L 0.15 um)
     - Function
   * - Input
     - inverter 0.84 / 0.42 on QN (NQN) and on Q (NQ)
     - The same small load on both flop outputs.
   * - Second
     - inverter 0.84 / 0.42 on NQN (QND) and on NQ (QD)
     - Delayed copies of QN and Q.
   * - Gating
     - CP: PMOS 2.6 in series (NQ, QND), NMOS 0.84 in parallel. CN: PMOS
       1.26 in parallel (QD, NQN), NMOS 2.2 in series
     - CP goes high and CN low only once Q is high and QN low. Either one
       going back returns them.
   * - B
     - inverter 2.5 / 3 on CP (BP) and on CN (BN)
     - Its PMOS sets when the falling gate starts, and so the crossing level.
   * - Output
     - PMOS 12 (4 fingers) over two NMOS of 5 (2 fingers) in series
     - Three-transistor inverter with a high threshold after Chin and Wu,
       "A 10-b 125-MHz CMOS digital-to-analog converter with
       threshold-voltage compensated current sources", section II.C and
       Fig. 7(a). Its output rises fast and falls slowly.

The gating stage makes both gates of a pair move on a falling flop output in
both directions. On a 0 to 1 bit edge QN falls after Q rises, and it moves CP
through QND and CN through NQN. On a 1 to 0 edge Q falls before QN rises, and
it moves CP through NQ and CN through QD. Both falling flop edges come through
NMOS pull-downs in dfrbp_1, so they track over the corners, while the rising
edges do not. The sizes of M9 and M10 (the CP stack) and of M15 and M16 (the
CN stack) set the 0 to 1 crossing against the 1 to 0 crossing.

The fast rise and slow fall of the output stages, with the falling gate
starting late, make the gates of a pair cross high, at 0.71 to 0.86 of VDDD
in the glitch bench at tt, ss and ff.

Equal loads
~~~~~~~~~~~

The driver is sized for bit 9, which drives 16 switch pairs (44 um of
nfet_01v8_lvt gate on each side) and 10 fF of wire. Every lighter driver gets
dummy switch pairs in ``flexsteer_core``, whose source and drains are on
VSS. A dummy pair takes more gate charge than a steering pair, whose source
sits near 0.74 V, so each driver gets about 0.73 dummy pair for each switch
it lacks.

.. list-table:: Switch and dummy pairs on each driver
   :header-rows: 1

   * - Bit
     - Switch pairs
     - Dummy pairs
   * - 0 to 5
     - 1
     - 11
   * - 6
     - 2
     - 10
   * - 7
     - 4
     - 9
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
delay, where it is largest) and the crossing level as a share of VDDD.

.. list-table:: Glitch bench
   :header-rows: 1

   * - Corner
     - Glitch up / down (pV-s)
     - Bit-to-bit skew (ps)
     - Load skew (ps)
     - Edge skew (ps)
     - Crossing level
   * - tt, 1.8 V, 27 C
     - -1.58 / -0.07
     - 10.2
     - 2.1
     - +10.0
     - 0.74 to 0.86
   * - ss, 1.62 V, -40 C
     - -3.40 / +2.12
     - 1.6
     - 1.2
     - +4.3
     - 0.71 to 0.79
   * - ff, 1.98 V, 85 C
     - -2.75 / -4.59
     - 15.5
     - 2.9
     - +13.3
     - 0.77 to 0.86

.. list-table:: Settling and function benches
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - Latest gate crossing after the clock edge (ns)
     - Code error (LSB)
   * - tt
     - 4.09
     - 0.74
     - 0.038
   * - ss
     - 4.46
     - 1.13
     - 0.075
   * - ff
     - 4.02
     - 0.57
     - 0.034

The supply current at tt is 2.52 mA, of which 0.13 mA is VDDD (function
bench). The latest gate crossing at ss stays inside the 1.9 ns allowance from
the clock pin to the switch gates. Note that ngspice's ss corner is faster
than the kit's ss_n40C_1v60 Liberty figures for dfrbp_1, and the Liberty path
was not checked here.

Open issues
-----------

The glitch is met at every corner, but the bit-to-bit skew exceeds the 10 ps
allowance at tt and ff. There the 0 to 1 crossing of every bit is 10 to 13 ps
later than its 1 to 0 crossing, and this edge skew sets most of the glitch
that remains at ff. The load skew is 3 ps at most.

The edge skew grows with fast transistors at low VDDD. At ff, 85 C and 1.62 V
it reaches 19 ps and the glitch is 5.76 pV-s, over the 5 pV-s goal (glitch
bench at that crossing case, on the extracted array). Settling and the other
crossing cases are listed in the design notes.
