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
feeds INP from QN and INN from Q, and every driver inverts, so GP is high when
the bit is 1. A driver has four stages per side:

1. An input inverter (1.26/0.84 um) is the same on INP and INN, so that every
   flop output sees the same load of about 3 fF.
2. A cross-coupled inverter pair between the two input-stage outputs has a
   strong pull-up (1.68 um) and a weak pull-down (0.42 um). It lets the early
   flop output pull the late side up and so aligns the pair.
3. A middle inverter is skewed differently on the two sides (see below).
4. A three-transistor inverter with a high logic threshold, one 12 um PMOS over
   two 5 um NMOS in series, after Chin and Wu, "A 10-b 125-MHz CMOS
   digital-to-analog converter with threshold-voltage compensated current
   sources", section II.C and Fig. 7(a), drives the switch gate. Its output
   rises fast and falls slowly, so the rising and falling gates of a pair cross
   high and the two switches are never off together.

The driver has a fixed size and is sized for the heaviest load, 16 switch gates
(44 um of nfet_01v8_lvt gate) plus wire. Every device carries its reason as a
text item in the schematic.

Middle-stage skew
~~~~~~~~~~~~~~~~~

QN of dfrbp_1 rises through an hvt pull-up and lags the other flop edges, so
with symmetric middle stages a 1 to 0 bit edge reaches the switches about 40 ps
later than a 0 to 1 edge at tt and about 100 ps later at ss. The middle stages
are therefore skewed. The INP side has a strong PMOS (5 um) and a weak NMOS
(1.5 um), the INN side a strong NMOS (2.6 um) and an hvt PMOS (3 um). The hvt
device makes the correction grow at cold ss in the same way as the flop's own
delay.

Results
-------

All figures come from schematics in a development testbench that is kept
outside the project. It contains the register, ten bit drivers and a dump
driver with static inputs, and each driver output is loaded with its number of
nfet_01v8_lvt gates (W = 2.75 um, L = 0.15 um, source at 0.7 V, drain at 1.6 V)
and an estimated wire load of 5 fF plus 2 fF per gate. Each flop output has
2 fF of wire. Bits 0 to 5 drive one gate, bits 6 to 9 drive 2, 4, 8 and 16.
CLK, RST_N and D come through ``sky130_fd_sc_hd__buf_2`` cells on their own
supply, and the clock is 100 MHz. Two code patterns were run for eight clock
edges each: 0 and 1023 alternating (every bit toggles in the same direction)
and 511 and 512 alternating (bit 9 against bits 0 to 8). Delays are taken at
50% of VDDD from the register's CLK pin. The crossing level is the gate voltage
where GP and GN meet, as a fraction of VDDD.

.. list-table:: Delay and crossing level
   :header-rows: 1

   * - Corner
     - CLK to Q or QN (ps)
     - CLK to gate, 1 load (ps)
     - CLK to gate, 16 loads (ps)
     - Driver alone, 16 loads (ps)
     - Crossing, 1 load
     - Crossing, 16 loads
   * - tt, 1.8 V, 27 C
     - 336 to 405
     - 536 to 581
     - 572 to 650
     - 211 to 314
     - 0.80 to 0.92
     - 0.71 to 0.79
   * - ss, 1.62 V, -40 C
     - 542 to 686
     - 818 to 910
     - 868 to 979
     - 285 to 437
     - 0.79 to 0.99
     - 0.65 to 0.83
   * - ff, 1.98 V, 85 C
     - 258 to 302
     - 417 to 464
     - 446 to 530
     - 177 to 271
     - 0.85 to 0.93
     - 0.74 to 0.81

The latest switch-gate edge after the CLK pin is 0.98 ns at ss, against the
1.9 ns allowance. Note that ngspice's ss corner is faster than the kit's
ss_n40C_1v60 Liberty figures for dfrbp_1, and the Liberty path was not checked
here.

Skew is the spread, over the ten bits at one clock edge, of the instants where
GP and GN cross, taken as the worst edge of the 511 and 512 pattern. The
equal-load rows load every driver with 16 gates, as a dummy load in the core
would.

.. list-table:: Bit-to-bit skew and VDDD current
   :header-rows: 1

   * - Corner
     - Skew, real loads (ps)
     - Skew, equal loads (ps)
     - Current, real loads (mA)
     - Current, equal loads (mA)
   * - tt
     - 51
     - 6.6
     - 0.19
     - 0.29
   * - ss
     - 99
     - 34
     - 0.16
     - 0.25
   * - ff
     - 55
     - 15
     - 0.24
     - 0.35

The current is the average VDDD current of the register, the clock buffer and
the eleven drivers with every bit toggling on every edge, which is the highest
activity at 100 MS/s. It is well inside the 1.0 mA allowance in both cases.

Open issues
-----------

The 10 ps skew goal is not met. With the real loads the skew is set by the
output load, because a driver with one gate switches about 50 ps earlier than one
with 16 at tt. Loading every driver output to the equivalent of 16 switch gates (for
example 15, 14, 12, 8 and 0 dummy nfet_01v8_lvt gates on bits 0 to 4, 5, 6, 7
and 8, and 15 on the dump) brings tt to 6.6 ps for 0.1 mA more current. The
remaining skew at ss (34 ps) and ff (15 ps) is the difference between 0 to 1
and 1 to 0 edges. The middle-stage skew tracks the flop only partly, because
the flop's internal delays and the driver's move by different amounts between
corners.

At ss the crossing reaches 0.99 of VDDD for a driver with one gate, so both
switches of such a pair are fully on together for a short time.
