# flexsteer

flexsteer is a 10-bit, 100 MS/s current-steering DAC hard macro on sky130 for
a microcontroller's waveform and video output. Its five most significant bits
come from a master array of 32 cascoded, threshold-voltage-compensated current
sources. In each source a diode Mc, fed by a small PMOS current Mp, sets the
gate of M2, so the unit current follows Vth(Mc) - Vth(M2) of two neighbouring
devices and not the threshold gradient across the die (Chin and Wu, "A 10-b
125-MHz CMOS digital-to-analog converter with threshold-voltage compensated
current sources", sections II.B to II.D). One master unit feeds a slave array
of 32 sub-units that splits it into the five least significant bits. NMOS
switches steer the currents into two 200 ohm loads, and three-transistor
drivers with a high crossing level keep at least one switch of a pair on. A
resistor-programmed bias generator with a 5-bit trim sets full scale.

```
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
```

## Results

In every bench the master array is its capacitance extraction from the Magic
layout, the register's kit cells are simulated from the kit's own layouts with
their capacitance extracted, and the other blocks are schematics with junction
areas and estimated wire loads (source: extraction). The error model's figures
have the model as their source. The corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high resistance and capacitance) and ff (1.98 V, 85 C, low resistance
and capacitance). Minimum, typical and maximum figures, timing, area and the
curves are in the datasheet.

<!-- begin results: written by doc/tables.py, edit the generator and not this block -->

Written by `doc/tables.py` from the CI run at commit b0bedd6.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Full scale after trim (trim bench) | 1.98 to 2.02 mA | 1.9897 to 2.0056 mA | tt, ss, ff at 1.8 V, 27 C | extraction |
| Full scale, trim code held (trim bench) | 1.92 to 2.08 mA | 1.9518 to 2.0163 mA | tt, ss, ff at 1.62 and 1.98 V, -40 and 85 C | extraction |
| DNL, worst of the mismatch run (linearity bench) | <= 0.9 LSB | 0.3152 LSB | worst at tt, sample 16 | extraction |
| Endpoint INL, worst of the mismatch run (linearity bench) | <= 1.5 LSB | 0.2015 LSB | worst at tt, sample 16 | extraction |
| Full-scale settling to 0.5 LSB (settling bench) | <= 6 ns | 4.699 / 5.37 / 4.507 ns | tt / ss / ff | extraction |
| Glitch at midscale (glitch bench) | <= 5 pV-s, stretch | 3.801 / 3.192 / 3.004 pV-s | tt / ss / ff | extraction |
| Master unit output resistance with its switch (rout bench) | >= 5 Mohm | 55.66 Mohm | worst at ss, 85 C | extraction |
| Supply current, both supplies, loads included (function bench) | <= 5.5 mA | 2.6122 mA | tt | extraction |
| Code error, whole macro at 100 MS/s, typical (function bench) | <= 1 LSB | 0.0263 LSB | tt | extraction |
| Code error, whole macro at 100 MS/s (function bench) | <= 1 LSB | 0.0263 / 0.0617 / 0.0328 LSB | tt / ss / ff | extraction |
| Worst phase margin of the bias loops (stability bench) | >= 60 deg | 67.42 / 69.35 / 69.85 deg | tt / ss / ff | extraction |
| Start-up, ramps of 100 ns, 10 us and 1 ms (startup bench) | <= 20 us | 14.53 us | worst at ss, ramp of 100 ns | extraction |
| Model INL against transistors (model bench) | <= 0.15 LSB | 0.005661 LSB | worst at tt, sample 2 | model |
| SFDR at 4.9 MHz (model bench) | >= 60 dBc, stretch | 68.06 dBc | worst at tt, sample 2 | model |
| Register bench failures (logic bench) | <= 0 errors | 0 errors | tt | RTL in Icarus |
| Register outputs unknown after reset (logic bench) | <= 0 bits | 0 bits | tt | RTL in Icarus |
| Register flow violations (flow bench) | <= 0 violations | 0 violations | tt | OpenROAD flow |
| Register worst slack (flow bench) | >= 0 ns | 0.1753 ns | tt | OpenROAD flow |
| Master array area | stretch | 1.839e5 um2 |  | layout (bounding box) |

The project adds rows of its own, judged in the same run.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Start-up with 3 sigma of the reference amplifier's offset, each sign (startup_offset bench) | <= 20 us | 15 us | worst at ss, ramp of 100 ns | extraction |
| SFDR of a 4.9 MHz tone at 100 MS/s on the model, every corner without mismatch (model bench) | >= 60 dBc, stretch | 80.76 / 81.26 / 77.39 dBc | tt / ss / ff | model |
| DNL of the model over all 1024 codes, without mismatch, every corner (model bench) | <= 0.9 LSB | 0.00774 / 0.009922 / 0.01104 LSB | tt / ss / ff | model |
| Least margin left on a midscale transition: each bit's static Vds - Vdsat of its cascode or slave device less its current node's largest dip, at the tester's code (glitch bench) | >= 0 mV | 26.22 mV | worst at ss, 1.62 V, VDDD 1.98 V, 85 C | extraction |
| Least Vds - Vdsat of a bit 9 path and unit 0's slave path (headroom bench) | >= 0 mV | 20.62 mV | worst at ss, 1.62 V, VDDD 1.98 V, 85 C | extraction |
| Unit current after a DC sweep of both supplies up from zero (bias_sweep bench) | 0.7 to 1.3 of I_M | 0.9978 / 0.8764 / 1.156 of I_M | tt / ss / ff | extraction |
| DNL, worst of the mismatch run (linearity bench) | <= 0.9 LSB | 0.3908 LSB | worst at ss, sample 16 | extraction |
| Endpoint INL, worst of the mismatch run (linearity bench) | <= 1.5 LSB | 0.252 LSB | worst at ss, sample 16 | extraction |
| DNL, worst of the mismatch run at 85 C (linearity bench) | <= 0.9 LSB | 0.2842 LSB | worst at ss, 85 C, sample 16 | extraction |
| Endpoint INL, worst of the mismatch run at 85 C (linearity bench) | <= 1.5 LSB | 0.2144 LSB | worst at ss, 85 C, sample 16 | extraction |
| Full scale after the tester procedure, every sample (trim bench) | 1.98 to 2.02 mA | 1.9855 to 2.0154 mA | tt, ss, ff at 1.8 V, 27 C, 30 samples | extraction |
| Unrounded trim code, mean and 3 sigma (trim bench) | 0 to 31 code | 3.872 to 26.17 code | tt, ss, ff at 1.8 V, 27 C, 30 samples | extraction |
| Untrimmed full scale at code 16, sigma over mean (linearity bench) | <= 1.5 % | 0.938 % | worst at ss | extraction |
| Lines of the register netlist that the macro simulates which differ from the flow's own netlist (flow bench) | <= 0 lines | 0 lines | tt | OpenROAD flow |
| Unit current sigma over mean, analog configuration (array_match bench) | <= 0.14 % | 0.0768 % | worst at ss | extraction |

<!-- end results -->

Both configurations end SIGNOFF PASS in the CI run named above (`.ci/run` in a
clean clone with an empty HOME, 38.1 minutes and 13,071 CPU seconds on this
8-core machine with eight simulations side by side, more than the 7,000 CPU
seconds that would fit a 2-core machine, listed in `signoff/pending`; the
design notes give the CPU time of each bench under Macro and benches). The
midscale glitch, a stretch row, is taken straight after reset and again once
every bit has moved both ways, and the table gives the worse of the two. It
meets its 5 pV-s goal at the three corners but misses it at eight points off
them, each with VDDA at 1.98 V, by up to 6.64 pV-s (tt, -40 C, glitch bench
run outside CI at commit e5470a6, source: extraction). The row is judged
without mismatch, and the model bench's five mismatch samples at tt give
glitch terms of up to 13.8 pV-s (source: extraction). Both are listed in
`signoff/pending`. On the model, whose bench drives the core through the
register as the macro does, SFDR reads 80.76 / 81.26 / 77.39 dBc at tt / ss /
ff without mismatch and 68.06 dBc at worst over the five samples (source:
model). The master array's analog configuration is DRC clean, LVS
matched (192 devices, 38 ports), and its planted fault (an open M2 piece) is
caught by LVS. In the models configuration every row is met, and its three
planted faults (swapped outputs, a dead sub-unit and swapped register outputs)
are each caught. The items still open are listed in `signoff/pending`, which
CI prints. The crossings of the specification's ranges, the mismatch records
and the supply drops on a resistance extraction are make targets whose
results, misses included, are in the design notes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply, 1.62 to 1.98 V | bias generator, arrays and the drivers' output stages; the loads return here |
| VDDD | supply, 1.62 to 1.98 V | register and the drivers' input stages |
| VSS | ground | the one ground and substrate tap |
| CLK | input | data is sampled on the rising edge, 100 MHz at most |
| RST_N | input | asynchronous, active low, loads code 0 |
| D[9:0] | input | offset binary code |
| TRIM[4:0] | input, static | full-scale trim, nominal code 16, I_SET = I_REF (134 + TRIM)/(163 - TRIM) |
| IOUTP, IOUTN | output | IOUTP sinks code x I_LSB, IOUTN sinks (1023 - code) x I_LSB, I_LSB = 1.955 uA |

## Use

The project needs the sky130 PDK under `PDK_ROOT`, ngspice, xschem, Magic,
Netgen, Python 3 with the packages in `requirements.txt` (klayout draws the
layout's picture), and `signoff`, the project's sign-off tool. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (`signoff/pending`), which CI
prints.

    make               # netlists from xschem, decks, the layout, and every bench at the typical corner
    make check         # pytest, then signoff run on every configuration in signoff/
    make layout        # the master array drawn by Magic, and its picture
    make supply-drops  # VSS and VR1 of the array on a resistance extraction (about 30 min)
    make crossings     # every bench once at the crossings of the specification's ranges
    make records       # 300-sample linearity runs at tt and ss
    make datasheet     # tables of the README and datasheet, and the curves, from build/signoff
    make register      # the input register through the stock OpenROAD flow
    make register-timing  # CLK pin to the last switch gate at the slow Liberty corner

The full-scale trim is done on the tester by the procedure in
`flexsteer/trim.py`, which reads full scale (both outputs' currents added,
with RST_N low) at trim codes 4, 16 and 28, picks the code from the parabola
through the logarithms of the readings and measures that code again.

Every bench whose figure follows full scale (linearity, headroom, rout,
settling, glitch, function, trim and model) runs at the code that this
procedure picks for the part it simulates. It takes the three readings at
1.8 V and 27 C on its own circuit and mismatch sample inside its own ngspice
run, picks the code through `benches/tester.py`, measures at its own
conditions and prints the code as `trim_code`. The linearity bench also
prints untrimmed full scale at code 16 as `full_scale_ma`, which the spread
row reads, and the trimmed one as `full_scale_trimmed_ma`.

## Input register

The register's SystemVerilog places one dfrbp_1 for each bit, so Q and QN of
a bit come from one flop, as the drivers were balanced on. Its Icarus
testbenches, the stock OpenROAD flow and the slow-corner timing are described
in the input register chapter of the block descriptions. The flow needs OpenROAD-flow-scripts in `FLOW_HOME`,
Yosys, OpenROAD, OpenSTA, KLayout and Icarus Verilog.

The macro's benches simulate the flow's own netlist of the register
(`spice/flexsteer_register.spice`, written by `make register`), and the flow
bench's register_netlist row fails when a new flow run gives another netlist.
The settling budget at the slow corner is the CLK pin to the last switch gate
at the kit's ss_n40C_1v60 Liberty with the 5 % late derate, plus the settling
bench's time from the last gate crossing to the 0.5 LSB band at ss, within
5.7 ns. `make register-timing` prints the sum, 5.680 ns at commit e5470a6
(Liberty for the register, glitch and settling benches at ss on the extracted
array for the rest).

The error and noise model in `flexsteer/model.py` takes every parameter from
one ngspice run of the model bench on a probed copy of the core at the same
corner and sample, and is checked against the transistors at 33 DC codes
(error model chapter). `make model-records` runs it over 300 mismatch samples
at tt and ss and prints the worst and 3-sigma DNL, INL and SFDR with the CPU
time. At about 92 s of CPU a sample this takes about 15 CPU hours,
and the record in the design notes has 60 samples at each corner
(`MODEL_SAMPLES=60`), so the item stays in `signoff/pending`.

## Sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `layout/` | Magic script of the master array, its resistance extraction and picture |
| `spice/` | SPICE levels above the leaves, and the unit-to-bit assignment table |
| `benches/` | ngspice decks and the scripts of the command benches |
| `flexsteer/` | assignment table reader, measurements, trim procedure, stimuli |
| `tests/` | pytest cases and the planted faults |
| `doc/` | datasheet with its table and curve generators, block descriptions, design notes and the design review |
| `rtl/` | SystemVerilog of the input register |
| `flow/` | OpenROAD flow configuration and constraints of the register, its timing scripts and netlist writer |
