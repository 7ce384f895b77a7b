flexsteer datasheet
===================

Description
-----------

flexsteer is a 10-bit, 100 MS/s current-steering DAC hard macro on sky130 for
a microcontroller's waveform and video output. Its linearity is untrimmed.
The five most significant bits come from a master array of 32 cascoded,
threshold-voltage-compensated current sources. In each source a diode Mc,
fed by a small PMOS current Mp, sets the gate of M2, so the unit current
follows Vth(Mc) - Vth(M2) of two neighbouring devices and not the threshold
gradient across the die (Chin and Wu, "A 10-b 125-MHz CMOS digital-to-analog
converter with threshold-voltage compensated current sources", sections II.B
to II.D). Unit 0 feeds a slave array of 32 sub-units that splits it into the
five least significant bits, and sub-unit 0 is a dump that always flows to
VDDA. NMOS switches steer the currents into two 200 ohm loads, and
three-transistor drivers with a high crossing level keep at least one switch
of a pair on. The drivers take the register's outputs at VDDD level and
drive the switch gates to VDDA. Data is latched in ten
sky130_fd_sc_hd__dfrbp_1 flops. A resistor-programmed bias generator with a
5-bit trim sets full scale, and the one production trim is made on the
tester by the procedure described below.

::

    D[9:0] ──►┌──────────┐ Q, QN ┌──────────┐ GP, GN ┌────────────────────┐ IOUTP
    CLK ─────►│ register │──────►│ drivers  │───────►│ switches           │──────►
    RST_N ───►│ 10 dfrbp │       │ 10 x 3T  │        │ 10 pairs and dump  │ IOUTN
              └──────────┘       └──────────┘        └─────▲────────▲─────┘──────►
                                            bits 9..5 (U31..1)│        │bits 4..0 (S31..1)
    TRIM[4:0] ┌────────────┐ VR1 VR2 VCAS ┌──────────────┐ U0 ┌┴────────────┐
    ─────────►│ bias       │─────────────►│ master array │───►│ slave array │
              │ generator  │ VSLV ───────────────────────────►│ 32 sub-units│
              └────────────┘              │ 32 Vth-comp. │    └─────────────┘
                                          └──────────────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - bias generator, arrays and the drivers' output stages; the loads
       return here
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - register and the drivers' input stages
   * - VSS
     - ground
     -
     - the one ground and substrate tap
   * - CLK
     - input
     - VDDD
     - data is sampled on the rising edge
   * - RST_N
     - input
     - VDDD
     - asynchronous, active low, loads code 0
   * - D[9:0]
     - input
     - VDDD
     - offset binary code
   * - TRIM[4:0]
     - input, static
     - VDDD
     - full-scale trim, nominal code 16
   * - IOUTP
     - output
     - VDDA - 0.4 V to VDDA
     - sinks code x I_LSB
   * - IOUTN
     - output
     - VDDA - 0.4 V to VDDA
     - sinks (1023 - code) x I_LSB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD (each anywhere in range, independently)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     -
     - 100
     - MHz
   * - Load on IOUTP and on IOUTN, to VDDA
     -
     - 200 ohm with 2 pF
     -
     -
   * - Output voltage on IOUTP and IOUTN
     - VDDA - 0.4
     -
     - VDDA
     - V

Full scale at code 1023 is 2.000 mA, that is 1023 I_LSB, with
I_LSB = 1.955 uA and one master unit I_M = 32 I_LSB = 62.56 uA. The trim sets
I_SET = I_REF (134 + TRIM)/(163 - TRIM), so every trim step is 1.36 to 1.37 %
of full scale and the range is -19.4 % to +22.5 % around code 16. The differential output
V(IOUTN) - V(IOUTP) is (2 code - 1023) x 0.391 mV, so 1 LSB is 0.782 mV.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistance and
capacitance) and ff (1.98 V, 85 C, low resistance and capacitance), with
VDDD equal to VDDA. In every bench the master array is its capacitance
extraction from the Magic layout, the register's kit cells are simulated
from the kit's own layouts with their capacitance extracted, and the other
blocks are schematics with junction areas and estimated wire loads (source:
extraction). The error model's figures have the model as their source. Every
figure that follows full scale is taken at the trim code that the tester's
procedure picks for the simulated part and sample, as a shipped part runs.
Without mismatch the procedure picks code 16 at tt, 24 at ss and 6 at ff
(trim bench at 1.8 V and 27 C, source: extraction).

Min and Max are the least and greatest figure over every corner, condition
and mismatch sample that the row was judged at, and each is given only where
the row has a limit on that side. Typ is the figure at tt. For a row over
mismatch samples Typ is the mean of the samples at tt, and a row judged at
several conditions at tt has no Typ. A sigma/mean figure is given in
percent.

.. begin electrical: written by doc/tables.py, edit the generator and not this block

Written by ``doc/tables.py`` from the CI run at commit b0bedd6.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Bench
   * - Full scale after trim
     - tt, ss, ff at 1.8 V, 27 C
     - 1.9897
     - 1.9956
     - 2.0056
     - mA
     - extraction
     - trim
   * - Full scale, trim code held
     - tt, ss, ff at 1.62 and 1.98 V, -40 and 85 C
     - 1.9518
     -
     - 2.0163
     - mA
     - extraction
     - trim
   * - DNL
     - tt, 30 samples
     -
     - 0.1313
     - 0.3152
     - LSB
     - extraction
     - linearity
   * - Endpoint INL
     - tt, 30 samples
     -
     - 0.1173
     - 0.2015
     - LSB
     - extraction
     - linearity
   * - Full-scale settling to 0.5 LSB
     - tt, ss, ff
     -
     - 4.699
     - 5.37
     - ns
     - extraction
     - settling
   * - Glitch at midscale
     - tt, ss, ff
     -
     - 3.801
     - 3.801
     - pV-s
     - extraction
     - glitch
   * - Master unit output resistance with its switch
     - ss at 85 C
     - 55.66
     -
     -
     - Mohm
     - extraction
     - rout
   * - Supply current, both supplies, loads included
     - tt
     -
     - 2.6122
     - 2.6122
     - mA
     - extraction
     - function
   * - Code error, whole macro at 100 MS/s, typical
     - tt
     -
     - 0.0263
     - 0.0263
     - LSB
     - extraction
     - function
   * - Code error, whole macro at 100 MS/s
     - tt, ss, ff
     -
     - 0.0263
     - 0.0617
     - LSB
     - extraction
     - function
   * - Worst phase margin of the bias loops
     - tt, ss, ff
     - 67.42
     - 67.42
     -
     - deg
     - extraction
     - stability
   * - Start-up, ramps of 100 ns, 10 us and 1 ms
     - tt, ss, ff at ramps of 100 ns, 10 us and 1 ms
     -
     -
     - 14.53
     - us
     - extraction
     - startup
   * - Model INL against transistors
     - tt, 5 samples
     -
     - 0.005191
     - 0.005661
     - LSB
     - model
     - model
   * - SFDR at 4.9 MHz
     - tt, 5 samples
     - 68.06
     - 69.66
     -
     - dBc
     - model
     - model
   * - Start-up with 3 sigma of the reference amplifier's offset, each sign
     - tt, ss, ff at ramps of 100 ns, 10 us and 1 ms
     -
     -
     - 15
     - us
     - extraction
     - startup_offset
   * - SFDR of a 4.9 MHz tone at 100 MS/s on the model, every corner without mismatch
     - tt, ss, ff
     - 77.39
     - 80.76
     -
     - dBc
     - model
     - model
   * - DNL of the model over all 1024 codes, without mismatch, every corner
     - tt, ss, ff
     -
     - 0.00774
     - 0.01104
     - LSB
     - model
     - model
   * - Least margin left on a midscale transition: each bit's static Vds - Vdsat of its cascode or slave device less its current node's largest dip, at the tester's code
     - ss at 1.62 and 1.98 V, -40 and 85 C
     - 26.22
     -
     -
     - mV
     - extraction
     - glitch
   * - Least Vds - Vdsat of a bit 9 path and unit 0's slave path
     - tt, ss, ff at 1.62 and 1.98 V, -40 and 85 C
     - 20.62
     -
     -
     - mV
     - extraction
     - headroom
   * - Unit current after a DC sweep of both supplies up from zero
     - tt, ss, ff
     - 0.8764
     - 0.9978
     - 1.156
     - of I_M
     - extraction
     - bias_sweep
   * - DNL
     - ss, 30 samples
     -
     -
     - 0.3908
     - LSB
     - extraction
     - linearity
   * - Endpoint INL
     - ss, 30 samples
     -
     -
     - 0.252
     - LSB
     - extraction
     - linearity
   * - DNL
     - ss at 85 C, 30 samples
     -
     -
     - 0.2842
     - LSB
     - extraction
     - linearity
   * - Endpoint INL
     - ss at 85 C, 30 samples
     -
     -
     - 0.2144
     - LSB
     - extraction
     - linearity
   * - Full scale after the tester procedure, every sample
     - tt, ss, ff at 1.8 V, 27 C, 30 samples
     - 1.9855
     - 1.9998
     - 2.0154
     - mA
     - extraction
     - trim
   * - Unrounded trim code, mean and 3 sigma
     - tt, ss, ff at 1.8 V, 27 C, 30 samples
     - 3.872
     - 16.18
     - 26.17
     - code
     - extraction
     - trim
   * - Untrimmed full scale at code 16, sigma over mean
     - tt, ss, ff, 30 samples
     -
     - 0.8173
     - 0.938
     - %
     - extraction
     - linearity
   * - Unit current sigma over mean, analog configuration
     - ss, 30 samples
     -
     -
     - 0.0768
     - %
     - extraction
     - array_match

.. end electrical

The glitch row is the worse of the midscale transitions straight after reset
and once every bit has moved both ways, without mismatch. Off the corners it
misses its 5 pV-s goal at eight points, each with VDDA at 1.98 V, by up to
6.64 pV-s (tt, -40 C, glitch bench run outside CI at commit e5470a6, source:
extraction), and the model bench's five mismatch samples at tt give glitch
terms of up to 13.8 pV-s (source: extraction). The SFDR row is judged at tt over those five
samples. Without mismatch the model reads 80.76 / 81.26 / 77.39 dBc at
tt / ss / ff, with its bench driving the core through the register as the
macro does (source: model). The items not met are listed in
``signoff/pending``.

Timing
------

Data on D[9:0] is sampled on the rising edge of CLK. The full-scale step
settles to 0.5 LSB within the settling figure above, counted from the clock
edge at the pin to the last exit from the band. The budget allows 1.9 ns
from the CLK pin to the last switch gate at the kit's slow Liberty corner,
about 0.6 ns for the switches and inner nodes and 3.2 ns (7.62 time
constants) for the 200 ohm load with its 2 pF and up to 0.1 pF of macro
capacitance.

.. begin timing: written by doc/tables.py, edit the generator and not this block

Written by ``doc/tables.py`` from the CI run at commit b0bedd6.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Unit
     - Source
     - Bench
   * - Latest switch-gate crossing after the clock edge
     - 1.067
     - 1.755
     - 0.7951
     - ns
     - extraction
     - settling
   * - Bit-to-bit gate skew
     - 5.85
     - 7.19
     - 3.06
     - ps
     - extraction
     - glitch
   * - 0 to 1 less 1 to 0 crossing delay, largest bit
     - -2.96
     - 4.3
     - 0.49
     - ps
     - extraction
     - glitch
   * - Lowest gate crossing level, share of VDDA
     - 0.909
     - 0.889
     - 0.926
     -
     - extraction
     - glitch

.. end timing

The settling time at the slow corner is held as a sum. The register's part
of the clock-to-gate time is taken from the kit's ss_n40C_1v60 Liberty with
OpenSTA and the 5 % late derate, and the drivers' part and the time from the
last gate crossing to the band from glitch and settling runs at ss on the
extracted master array (``make register-timing``, described in the input
register's chapter). The macro's benches simulate the flow's netlist of the
register that is timed here.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Budget
     - Value
     - Source
   * - CLK pin to the last switch gate at the slow corner, 5 % late derate
       on the register
     -
     - 2.064 ns
     - Liberty ss_n40C_1v60 (register, routed, with parasitics) and
       extraction at ss (drivers)
   * - Last gate crossing to the 0.5 LSB band at the slow corner
     -
     - 3.616 ns
     - settling bench, ss, extraction
   * - Sum
     - 5.7 ns
     - 5.680 ns
     - ``make register-timing``
   * - Worst setup slack at 100 MHz, slow / fast, 5 % derate
     -
     - 6.030 / 7.265 ns
     - flow bench, OpenROAD flow, routed
   * - Worst hold slack, slow / fast, 5 % derate
     -
     - 0.311 / 0.175 ns
     - flow bench, OpenROAD flow, routed

Note that ngspice's ss corner is faster than the kit's ss_n40C_1v60 Liberty
figures for dfrbp_1, so the latest gate crossing in the timing table above
is not the Liberty figure.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure of the macro is a .noise estimate. The
model bench takes the .noise density of the output at code 1023 and at
midscale, integrates it from 0 to 50 MHz, and gives an SNR estimate of the
4.9 MHz tone with it. Each figure below is the worst over the model bench's
run folders at that corner.

.. begin noise: written by doc/tables.py, edit the generator and not this block

Written by ``doc/tables.py`` from the CI run at commit b0bedd6.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Unit
     - Source
   * - Output noise at code 1023, 0 to 50 MHz (.noise estimate)
     - 138.2
     - 141
     - 136.3
     - uV
     - model, .noise
   * - Output noise at midscale, 0 to 50 MHz (.noise estimate)
     - 30.87
     - 28.88
     - 32.35
     - uV
     - model, .noise
   * - SNR of the 4.9 MHz tone with that noise (.noise estimate)
     - 59.97
     - 61.54
     - 61.23
     - dB
     - model, .noise

.. end noise

Area
----

Only the master array is drawn. The other blocks are estimated from their
netlists: the drawn area of their devices (gates, resistor bodies, MIM
plates and PNP emitters), times the ratio of the drawn array's bounding box
to its own device area, which covers wells, guard rings, dummies and
wiring in the same way. The register is the sum of its standard cells' areas
in the kit's Liberty.

.. begin areas: written by doc/tables.py, edit the generator and not this block

Written by ``doc/tables.py`` from the CI run at commit b0bedd6 and the netlists.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - master array
     - 1.839e5 um2
     - layout, bounding box of the drawn array
   * - bias generator
     - 1.283e5 um2
     - estimate, device area times 3.75
   * - slave array
     - 3839 um2
     - estimate, device area times 3.75
   * - switches and dummy pairs
     - 640.9 um2
     - estimate, device area times 3.75
   * - drivers
     - 510.9 um2
     - estimate, device area times 3.75
   * - input register
     - 608.1 um2
     - estimate, 68 standard cells' Liberty area (LEF size for the taps)
   * - macro
     - 3.178e5 um2
     - estimate, sum of the above, without wiring between blocks

.. end areas

Full-scale trim
---------------

The trim code on TRIM[4:0] is set once on the tester, at 1.8 V and 27 C, by
the procedure in ``flexsteer/trim.py``. Full scale is read as the sum of the
currents into IOUTP and IOUTN with RST_N low, 1023 I_LSB. The sum does not
depend on the register's state, and a part whose outputs are reversed still
trims and then fails its conversion test rather than its trim.

1. Full scale is read at trim codes 4, 16 and 28.
2. The readings must be finite, positive and rising with the code. Because
   every step is nearly the same share of full scale, the logarithm of full
   scale is a line in the code to within 0.05 % over the whole range. The
   middle reading's logarithm must lie within 15 % of the span from the line
   through the outer two, and the step per code of that line must lie
   between half and one and a half times the mirror's 1.35 % between codes 4
   and 28. Otherwise the procedure stops with an error.
3. The parabola through the logarithms of the three readings is solved for
   2.00 mA on its rising side. Its unrounded code is rounded and clamped to
   0 to 31. The parabola follows the steps' growth with the code, which on
   the transistors is larger than the mirror's, where a line through the
   middle reading would misplace the outer codes.
4. Full scale is read again at the picked code, and the part passes when it
   is within 1 % of 2.00 mA.

The code is then held over supply and temperature. The trim bench runs the
same procedure on the transistors, and the trim rows above hold its result
at every process corner and over the mismatch run.

Curves
------

Each curve is drawn by ``doc/curves.py`` (``make datasheet``, which CI runs
after ``make check``) from the run folders of one ``signoff run``, and names
the bench, corners, source and run at its foot. The tables marked as written
by ``doc/tables.py`` come from the same run.

.. image:: curves/linearity.png
   :width: 80%

DNL and endpoint INL against code of the mismatch sample with the worst DNL,
with the transistors' INL at the 33 check codes of the same sample (model
bench, tt, source: model).

.. image:: curves/settling.png
   :width: 100%

The full-scale step from code 0 to 1023, and the error from the final value
on both edges with the 0.5 LSB band (settling bench, tt, ss and ff, source:
extraction).

.. image:: curves/glitch.png
   :width: 100%

The differential output at the midscale transitions 511 to 512 and back,
taken once every bit has moved both ways (glitch bench, tt, ss and ff,
source: extraction).

.. image:: curves/spectrum.png
   :width: 80%

The spectrum of the 4.9 MHz tone at 100 MS/s of the mismatch sample with the
least SFDR (model bench, tt, source: model).

.. image:: curves/trim.png
   :width: 80%

Full scale against trim code at the three process corners, with the
procedure's readings, its line (a straight line in the logarithm of full
scale) and the picked code (trim bench at 1.8 V and 27 C, source:
extraction).

.. image:: flexsteer_master_array.png
   :width: 100%

The master array's layout, drawn by ``make layout`` from the Magic script.

Specification rows
------------------

Every row of the specification and of the project, with the worst figure of
the run and its status. A stretch row is printed and gates nothing. The rows
still open, with their reasons, are listed in ``signoff/pending``.

.. begin rows: written by doc/tables.py, edit the generator and not this block

Written by ``doc/tables.py`` from the CI run at commit b0bedd6.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
     - Source
   * - ``fs_trimmed``
     - 1.98 to 2.02 mA
     - 1.9897 to 2.0056 mA
     - tt, ss, ff at 1.8 V, 27 C
     - met
     - extraction
   * - ``fs_held``
     - 1.92 to 2.08 mA
     - 1.9518 to 2.0163 mA
     - tt, ss, ff at 1.62 and 1.98 V, -40 and 85 C
     - met
     - extraction
   * - ``dnl``
     - <= 0.9 LSB
     - 0.3152 LSB
     - tt, sample 16
     - met
     - extraction
   * - ``inl``
     - <= 1.5 LSB
     - 0.2015 LSB
     - tt, sample 16
     - met
     - extraction
   * - ``settling``
     - <= 6 ns
     - 5.37 ns
     - ss
     - met
     - extraction
   * - ``glitch``
     - <= 5 pV-s
     - 3.801 pV-s
     - tt
     - met (stretch)
     - extraction
   * - ``rout``
     - >= 5 Mohm
     - 55.66 Mohm
     - ss, 85 C
     - met
     - extraction
   * - ``supply_current``
     - <= 5.5 mA
     - 2.6122 mA
     - tt
     - met
     - extraction
   * - ``function_typical``
     - <= 1 LSB
     - 0.0263 LSB
     - tt
     - met
     - extraction
   * - ``function``
     - <= 1 LSB
     - 0.0617 LSB
     - ss
     - met
     - extraction
   * - ``stability``
     - >= 60 deg
     - 67.42 deg
     - tt
     - met
     - extraction
   * - ``startup``
     - <= 20 us
     - 14.53 us
     - ss, ramp of 100 ns
     - met
     - extraction
   * - ``model_inl``
     - <= 0.15 LSB
     - 0.005661 LSB
     - tt, sample 2
     - met
     - model
   * - ``sfdr``
     - >= 60 dBc
     - 68.06 dBc
     - tt, sample 2
     - met (stretch)
     - model
   * - ``logic_bench``
     - <= 0 errors
     - 0 errors
     - tt
     - met
     - RTL in Icarus
   * - ``logic_reset``
     - <= 0 bits
     - 0 bits
     - tt
     - met
     - RTL in Icarus
   * - ``flow_violations``
     - <= 0 violations
     - 0 violations
     - tt
     - met
     - OpenROAD flow
   * - ``flow_slack``
     - >= 0 ns
     - 0.1753 ns
     - tt
     - met
     - OpenROAD flow
   * - ``master_area``
     -
     - 1.839e5 um2
     -
     - measured (stretch)
     - layout (bounding box)
   * - ``startup_offset``
     - <= 20 us
     - 15 us
     - ss, ramp of 100 ns
     - met
     - extraction
   * - ``sfdr_corners``
     - >= 60 dBc
     - 77.39 dBc
     - ff
     - met (stretch)
     - model
   * - ``model_dnl``
     - <= 0.9 LSB
     - 0.01104 LSB
     - ff
     - met
     - model
   * - ``current_node_dip``
     - >= 0 mV
     - 26.22 mV
     - ss, 1.62 V, VDDD 1.98 V, 85 C
     - met
     - extraction
   * - ``headroom``
     - >= 0 mV
     - 20.62 mV
     - ss, 1.62 V, VDDD 1.98 V, 85 C
     - met
     - extraction
   * - ``bias_sweep``
     - 0.7 to 1.3 of I_M
     - 0.9978 / 0.8764 / 1.156 of I_M
     - tt / ss / ff
     - met
     - extraction
   * - ``dnl_ss``
     - <= 0.9 LSB
     - 0.3908 LSB
     - ss, sample 16
     - met
     - extraction
   * - ``inl_ss``
     - <= 1.5 LSB
     - 0.252 LSB
     - ss, sample 16
     - met
     - extraction
   * - ``dnl_ss_hot``
     - <= 0.9 LSB
     - 0.2842 LSB
     - ss, 85 C, sample 16
     - met
     - extraction
   * - ``inl_ss_hot``
     - <= 1.5 LSB
     - 0.2144 LSB
     - ss, 85 C, sample 16
     - met
     - extraction
   * - ``fs_trimmed_mismatch``
     - 1.98 to 2.02 mA
     - 1.9855 to 2.0154 mA
     - tt, ss, ff at 1.8 V, 27 C, 30 samples
     - met
     - extraction
   * - ``trim_code_margin``
     - 0 to 31 code
     - 3.872 to 26.17 code
     - tt, ss, ff at 1.8 V, 27 C, 30 samples
     - met
     - extraction
   * - ``fs_untrimmed_spread``
     - <= 1.5 %
     - 0.938 %
     - ss, sigma/mean of 30 samples
     - met
     - extraction
   * - ``register_netlist``
     - <= 0 lines
     - 0 lines
     - tt
     - met
     - OpenROAD flow
   * - ``unit_match``
     - <= 0.14 %
     - 0.0768 %
     - ss, sigma/mean of 30 samples
     - met
     - extraction

.. end rows

The master array's analog configuration also requires zero DRC errors and an
LVS match, and its planted fault (an open M2 piece) must be caught by LVS.
