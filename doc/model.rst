Error and noise model
=====================

The model (``flexsteer/model.py``) predicts the static and dynamic errors of
one part from the figures of one mismatch sample. Every parameter comes from
one ngspice run of the model bench (``benches/model.py``) at the same corner
and sample, and the model never reads a file written by another bench.

Static transfer
---------------

The steered sources are the 31 master units of bits 5 to 9 and the 31 slave
sub-units of bits 0 to 4. Source ``j`` carries the current ``I_j`` that its
probe read at the stated code 512, where it sat on the output node of its
side at ``V_j``. Its output conductance with its switch is
``g_j = c I_j``, where ``c`` is the conductance per ampere of the bit 9 units
at the same code. At code ``k`` a side sinks the sum over its sources of
``I_j + g_j (V - V_j)``, and its 200 ohm load sets ``V = VDDA - R I``, so

.. code-block:: text

   I = (sum(I_j - g_j V_j) + G VDDA) / (1 + G R),    G = sum(g_j)

The output is ``V(IOUTN) - V(IOUTP) = R (I_P - I_N)``. DNL and endpoint INL
over the 1024 codes use the same helpers as the linearity bench
(``flexsteer/measure.py``). Scaling the sub-units' conductance with their
current is an approximation, because a sub-unit shares unit 0's cascode node
with the others. Its share of the output is 31 LSB, and the 33-code check
below bounds what it leaves out.

Dynamic terms
-------------

A transition follows the load's single pole after a delay. The delay, counted
from the CLK edge that loads the code, and the time constant are fitted
with ``scipy.optimize.curve_fit`` to the bench's full-scale step from code 0
to 1023, between the DC levels of those two codes. The delay holds the
register's clock to output and the drivers, as in the macro. The mean of the
output over a sample period is then

.. code-block:: text

   y[n] = x[n] - (x[n] - x[n-1]) (t_d + tau (1 - exp(-(T - t_d) / tau))) / T

and a transition across midscale adds its glitch area over the period. The
glitch areas into and out of code 512 are the net areas of the bench's 511 to
512 and 512 to 511 transitions less an ideal 1 LSB single-pole step, over
one period from the CLK edge. Both transitions come once every bit has moved
both ways, as the glitch bench's repeated transitions do.

The spectrum is that of ``y[n]`` for a full-scale tone of 401 cycles in 8192
samples at 100 MS/s (4.895 MHz). The tone is coherent, so no window is
applied (``scipy.signal.periodogram`` with a rectangular window). SFDR is the
fundamental over the largest other bin. The SNR estimate divides the
fundamental by every other bin except DC and harmonics 2 to 9, plus the
larger of the two noise powers below.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise is a .noise estimate. The bench runs .noise on
``V(IOUTN) - V(IOUTP)`` at codes 1023 and 512 from 100 Hz to 100 MHz, 10
points a decade, and the model integrates the density over 0 to 50 MHz,
holding it at its 100 Hz value below 100 Hz. Noise of the bias generator is
common to every unit, so it cancels at midscale and adds fully at full scale.
Below about 400 kHz it sets the full-scale figure.

Model bench
-----------

The bench builds ``flexsteer_core_probed`` in its run folder from
``spice/flexsteer_core.spice`` and the assignment table. The array instances
get their own port nets, and a 0 V source joins each unit and sub-unit port
to the bit net that the table names. The rest of the core, drivers, switches,
dummies and wire loads included, is copied unchanged. The core must wire the
arrays as the table says, or the bench stops. ``tests/test_model_bench.py``
checks the copy against ``flexsteer_core`` net for net once the probes are
removed. There is one instance of the copy, so every figure below comes from
the same mismatch draw.

In the transient the core's Q and QN come from the macro's register
(``spice/flexsteer_register.spice``), with the register's kit cells from
their layouts and the top level's 3 fF wire load on each output. CLK, RST_N
and D[9:0] are each fed through a ``sky130_fd_sc_hd__buf_2`` with 100 ps
edges, as on the glitch bench. RST_N is low at the start, so the register
holds code 0 at the transient's operating point. A flop has no DC state of
its own, so the DC analyses take Q and QN from ``sky130_fd_sc_hd__buf_2``
cells driven by a behavioural level set by the swept code, and the
register's supply is held at 0 V until the transient (see the design
notes, Error model bench). Each core input
joins the two drivers through a resistor, 1 mOhm on the path in use and
1 TOhm on the other, and the control script swaps them before the
transient. The outputs have their 200 ohm and 2 pF loads. The run makes, in
this order:

.. list-table::
   :header-rows: 1

   * - Analysis
     - Code
     - Gives
   * - .dc of the code source
     - 33 k, k = 0 to 31
     - the transistors' output at the check codes
   * - .op
     - 512, the stated code
     - the 64 probe currents, V(IOUTP), V(IOUTN) and VDDA
   * - .ac at 1 Hz, 1 V in series with the IOUTP load
     - 512
     - output conductance of the 16 bit 9 units with their switches
   * - .noise, twice
     - 1023 and 512
     - output noise density
   * - .tran, 20 ps step limit, register from CLK at 100 MHz
     - 0 in reset, then 1023, 0, 511, 512, 511
     - full-scale step, midscale transitions

The start-up file that signoff writes puts ngspice in its HSPICE mode, in
which a ``.dc`` solves every point from zero. The bench leaves that mode for
the sweep alone, so each check code starts from the last code's solution,
and the deck sets ``.option noopiter``, because direct Newton from zero fails
on the probed core and every operating point ends in gmin stepping anyway.
The command ``signoff sim signoff/flexsteer.toml model --corner tt
--samples 0 -j 1`` takes 315 s of CPU, of which about 35 s is signoff's
extraction and netlists.

Code 33 k has ``k`` in both halves of the code, so bits 0 to 4 take every
value at the check codes, and a slip in the slave array shows. The currents
are read at one code only. Reading them at each check code's own operating
point would make the agreement hold by construction. The check's endpoint
INL of the transistors, at the 32 swept codes and the stated code's own
operating point, is compared with the model's at the same 33 codes, and
``model.inl_error_lsb`` is the largest difference. A sample fails with a
non-zero exit when ngspice fails, a printed value or output file is missing
or garbled, or full scale at the stated code is more than 30 % off 2 mA.

The bench prints:

====================================== =======================================================
Figure                                 Meaning
====================================== =======================================================
``inl_error_lsb``                      largest model minus transistor INL at the 33 codes
``dnl_lsb``, ``inl_lsb``               model DNL and endpoint INL over 1024 codes
``sfdr_dbc``, ``snr_db``               model SFDR and SNR estimate of the 4.9 MHz tone
``noise_estimate_fullscale_uv``        .noise estimate at code 1023, rms over 0 to 50 MHz
``noise_estimate_midscale_uv``         .noise estimate at code 512
``full_scale_ma``                      sum of the 62 steered probe currents at code 512
``rout_mohm``                          bit 9 unit with its switch, at the corner's temperature
``step_delay_ns``, ``step_tau_ns``     fitted delay and time constant
``glitch_up_pvs``, ``glitch_down_pvs`` glitch areas into and out of code 512
====================================== =======================================================

It also writes ``model.npz`` in its run folder with the arrays ``code``,
``dnl_lsb``, ``inl_lsb``, ``check_code``, ``inl_transistor_lsb``,
``inl_model_lsb``, ``frequency_hz``, ``spectrum_dbc``, ``step_time_s``,
``step_simulated`` and ``step_fitted``. ``dnl_lsb[k]`` is the step from code
``k - 1`` to ``k``, so ``dnl_lsb[0]`` is NaN. ``step_time_s`` counts from the
CLK edge.

Rows
----

================ ==================================== ===================== =========================
Row              Limit                                Runs                  Purpose
================ ==================================== ===================== =========================
``model_inl``    ``inl_error_lsb`` <= 0.15 LSB        5 samples, tt         the model against the
                                                                            transistors
``sfdr``         ``sfdr_dbc`` >= 60 dBc (stretch)     5 samples, tt         the specification's SFDR
``sfdr_corners`` ``sfdr_dbc`` >= 60 dBc (stretch)     tt, ss, ff, no        the same goal at every
                                                      mismatch              corner
``model_dnl``    ``dnl_lsb`` <= 0.9 LSB               tt, ss, ff, no        catches a circuit slip
                                                      mismatch              that the model follows
================ ==================================== ===================== =========================

``model_inl`` cannot catch a slip in a netlist that the probed copy shares,
because the model reads the same probes. The planted fault
``tests/faults/dead_subunit.patch`` puts sub-unit 16's gate on VSS in the
slave array. Run at tt on a patched copy (``signoff sim ... model --corner
tt --samples 0``), it gave a model DNL of 1.072 LSB, failing ``model_dnl``,
while ``inl_error_lsb`` stayed at 0.0044 LSB.

Results
-------

Model bench in the CI run at commit b0bedd6, one run at each corner with no
mismatch, master array and the register's kit cells extracted and the other
blocks schematic (source: model for DNL, INL, SFDR and SNR, extraction for
the rest). Noise figures are .noise estimates.

============================== ========== ========== ==========
Figure                         tt         ss         ff
============================== ========== ========== ==========
model INL error (LSB)          0.0037     0.0064     0.0038
DNL (LSB)                      0.0077     0.0099     0.0110
INL (LSB)                      0.0117     0.0138     0.0142
SFDR (dBc)                     80.8       81.3       77.4
SNR estimate (dB)              61.3       61.5       61.2
noise at 1023 (uV rms)         137.4      141.0      136.3
noise at 512 (uV rms)          30.8       28.9       32.3
full scale (mA)                1.9956     1.9518     2.0163
bit 9 unit rout (Mohm)         567        437        401
step delay (ns)                1.101      1.798      0.824
time constant (ns)             0.437      0.438      0.437
glitch into 512 (pV-s)         +3.82      +0.41      +3.04
glitch out of 512 (pV-s)       -0.24      -3.26      -3.02
============================== ========== ========== ==========

The glitch terms agree with the glitch bench's repeated transitions at the
same corner to within 0.07 pV-s (drivers chapter), and the step delay
holds the register's clock to output.

Over the mismatch run of the model_inl and sfdr rows (the same CI run,
samples 1 to 5 at tt), every sample agrees with its transistors to within
0.006 LSB:

====== =============== ========= ========= ========== ======== ====================
Sample INL error (LSB) DNL (LSB) INL (LSB) SFDR (dBc) SNR (dB) Glitch in / out (pV-s)
====== =============== ========= ========= ========== ======== ====================
1      0.0052          0.265     0.214     68.2       60.3     +6.65 / -10.54
2      0.0057          0.090     0.114     68.1       60.0     +13.76 / -3.55
3      0.0050          0.144     0.125     68.5       60.5     +7.60 / -9.01
4      0.0052          0.095     0.122     71.8       60.7     +9.49 / -0.70
5      0.0049          0.194     0.165     71.6       60.8     -6.94 / +2.78
====== =============== ========= ========= ========== ======== ====================

With mismatch the glitch terms spread from -10.5 to +13.8 pV-s, against
+3.8 and -0.2 pV-s without it. The samples carry mismatch in every device
of the core, the drivers included, and which devices set the spread was not
run down. The glitch row is judged without mismatch, and these are the only
glitch figures with it (listed in ``signoff/pending``). SFDR stays above
68 dBc.

The model bench's netlist differs from the linearity bench's, so its sample
``N`` is a different draw from the linearity bench's sample ``N``.
