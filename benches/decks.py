"""Writes the transient decks of the macro into build/benches.

Usage: python3 benches/decks.py OUTDIR
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import tester  # noqa: E402
from flexsteer import assignment  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402

LEVELS = [
    "spice/flexsteer.spice",
    "spice/flexsteer_core.spice",
    "spice/flexsteer_register.spice",
    "spice/flexsteer_bias.spice",
    "spice/flexsteer_slave_array.spice",
]
LOAD = "200"
LOAD_CAP = "2p"
NOMINAL_TRIM = 16


def includes():
    return [f".include $ROOT/{path}" for path in LEVELS]


def supplies(vdda="vdda", vddd="vddd"):
    return [
        f"vdda {vdda} 0 {{vdd}}",
        f"vddd {vddd} 0 {{vddd}}",
        "vtb vtb 0 {vddd}",
    ]


def buffered(name, source, node, supply="vtb"):
    """A pin fed through a kit buffer, as a real source would drive it."""
    return [
        f"v{name} {name}_src 0 {source}",
        f"xb{name} {name}_src 0 0 {supply} {supply} {node} sky130_fd_sc_hd__buf_2",
    ]


def trim_pins(prefix, code=NOMINAL_TRIM, supply="vtb"):
    lines = []
    for bit in range(5):
        level = "{vddd}" if (code >> bit) & 1 else "0"
        lines += buffered(f"{prefix}t{bit}", f"dc {level}", f"{prefix}trim{bit}", supply)
    return lines


def trim_nodes(prefix):
    return " ".join(f"{prefix}trim{bit}" for bit in range(5))


def loads(prefix, vdda="vdda"):
    return [
        f"rl{prefix}p {vdda} {prefix}ioutp {LOAD}",
        f"rl{prefix}n {vdda} {prefix}ioutn {LOAD}",
        f"cl{prefix}p {vdda} {prefix}ioutp {LOAD_CAP}",
        f"cl{prefix}n {vdda} {prefix}ioutn {LOAD_CAP}",
    ]


def macro(codes):
    lines = buffered("clk", st.clock_pulse(), "clk")
    lines += buffered("rst", st.reset_pwl(), "rst_n")
    for bit in range(10):
        lines += buffered(f"d{bit}", f"pwl({st.data_pwl(codes, bit)})", f"d{bit}")
    lines += trim_pins("")
    data = " ".join(f"d{bit}" for bit in range(10))
    lines += [f"xdut clk rst_n {data}", f"+ {trim_nodes('')} ioutp ioutn vdda vddd 0 flexsteer"]
    return lines + loads("")


def held_core(prefix, code, vdda="vdda", vddd="vddd", supply="vtb"):
    """A core with its Q and QN held at one code: the DC final value."""
    lines = trim_pins(prefix, supply=supply)
    for bit in range(10):
        high = (code >> bit) & 1
        lines += buffered(f"{prefix}q{bit}", "dc {vddd}" if high else "dc 0", f"{prefix}q{bit}", supply)
        lines += buffered(f"{prefix}qn{bit}", "dc 0" if high else "dc {vddd}", f"{prefix}qn{bit}", supply)
    q = " ".join(f"{prefix}q{bit}" for bit in range(10))
    qn = " ".join(f"{prefix}qn{bit}" for bit in range(10))
    lines += [
        f"x{prefix}core {trim_nodes(prefix)}",
        f"+ {q}",
        f"+ {qn}",
        f"+ {prefix}ioutp {prefix}ioutn {vdda} {vddd} 0 flexsteer_core",
    ]
    return lines + loads(prefix, vdda)


def gate_measures(name, start, stop, prefix="xdut.xcore"):
    """Instant where each pair's gates cross, which is when its current moves."""
    return [
        f"meas tran {name}{bit} when v({prefix}.gp{bit})=v({prefix}.gn{bit}) cross=1"
        f" from={start:.4e} to={stop:.4e}"
        for bit in range(10)
    ]


def level_measures(name, start, stop, prefix="xdut.xcore"):
    """Gate voltage where each pair's gates cross."""
    return [
        f"meas tran {name}level{bit} find v({prefix}.gp{bit}) when v({prefix}.gp{bit})=v({prefix}.gn{bit}) cross=1"
        f" from={start:.4e} to={stop:.4e}"
        for bit in range(10)
    ]


def output_measures(name, start, stop, prefix="xdut"):
    """Instants where the clock pin and each flop output pass half of VDDD."""
    lines = [
        f"meas tran {name}clk when v(clk)=$&half rise=1 from={start - st.PERIOD / 4:.4e} to={start + st.PERIOD / 4:.4e}"
    ]
    for bit in range(10):
        for output in ("q", "qn"):
            lines.append(
                f"meas tran {name}{output}{bit} when v({prefix}.{output}{bit})=$&half cross=1"
                f" from={start:.4e} to={stop:.4e}"
            )
    return lines


# KLU solves the whole macro about a third faster than ngspice's default
# solver, with the same DC and transient figures. It is kept out of .noise,
# which it breaks, and out of the rout bench's 1 Hz .ac, where it read 15 %
# apart from the default solver.
SOLVER = ".option klu"
DEFAULT_SOLVER = "* default solver"


# the run's supply levels, for setting the supplies back after the tester's readings
LEVEL_PARAMS = [".csparam vddd_level={vddd}", ".csparam vdda_level={vdd}"]
SUPPLY_LEVELS = [("vdda", "vdda_level"), ("vddd", "vddd_level"), ("vtb", "vddd_level")]


def control(body, solver=SOLVER):
    head = [solver, *LEVEL_PARAMS, ".control", "set num_threads=1"]
    head += ["option noinit"]
    head += ["let half = vddd_level / 2"]
    return head + body + [".endc", ".end"]


def trimmed(full_scale_ma, outputs=(), root="$ROOT"):
    """The tester's readings and pick, then the run's own supplies at the picked code.

    outputs holds (source, level at the tester, vector of the run's level) for
    each held output that the tester's reading passes through.
    """
    lines = tester.readings(full_scale_ma, at_tester(outputs), root) + tester.run_conditions(at_run(outputs))
    lines += tester.apply_pick() + tester.print_pick()
    return ["* trim code that the tester picks for this part"] + lines + [""]


def at_tester(outputs=()):
    lines = [f"alter {source} dc = {tester.TESTER_VDD}" for source, _ in SUPPLY_LEVELS]
    return lines + [f"alter {source} dc = {level}" for source, level, _ in outputs]


def at_run(outputs=()):
    lines = [f"alter {source} dc = $&{vector}" for source, vector in SUPPLY_LEVELS]
    return lines + [f"alter {source} dc = $&{vector}" for source, _, vector in outputs]


# full scale as the tester reads it, both outputs' currents added with RST_N
# low, so a part whose outputs are reversed still trims and then fails its test
MACRO_FULL_SCALE = "(2 * v(vdda) - v(ioutp) - v(ioutn)) / 200 * 1000"


def function_deck():
    codes = st.FUNCTION_CODES
    stop = st.stop_time(codes)
    random_from = st.edge(len(st.TOGGLES))
    body = trimmed(MACRO_FULL_SCALE) + [
        "save ioutp ioutn vdda#branch vddd#branch",
        f"tran 100p {stop:.4e} 0 250p",
        f"meas tran ia avg i(vdda) from={random_from:.4e} to={st.edge(len(codes)):.4e}",
        f"meas tran id avg i(vddd) from={random_from:.4e} to={st.edge(len(codes)):.4e}",
        "let idd_ma = -(ia + id) * 1000",
        'echo "idd_ma = $&idd_ma"',
        "let diff = v(ioutn) - v(ioutp)",
        "wrdata function.txt diff",
    ]
    return ["flexsteer function bench, 100 MS/s"] + includes() + supplies() + macro(codes) + control(body)


def settling_deck():
    codes = st.SETTLING_CODES
    stop = st.stop_time(codes)
    (up_edge, up_end, _), (down_edge, down_end, _) = st.settling_steps()
    saves = "save ioutp ioutn " + " ".join(f"xdut.xcore.g{side}{bit}" for bit in range(10) for side in "pn")
    body = trimmed(MACRO_FULL_SCALE) + [saves, f"tran 5p {stop:.4e} 0 20p"]
    body += gate_measures("gate", up_edge, st.edge(1))
    body += gate_measures("downgate", down_edge, down_edge + st.PERIOD)

    # final values from the same output at the end of each hold, written as
    # constant columns beside the waveform
    body += [
        "let diff = v(ioutn) - v(ioutp)",
        f"meas tran high_final find diff at={up_end:.4e}",
        f"meas tran low_final find diff at={down_end:.4e}",
        "let high = diff * 0 + high_final",
        "let low = diff * 0 + low_final",
        "wrdata settling.txt diff high low",
    ]
    lines = ["flexsteer settling bench, full-scale steps"] + includes() + supplies() + macro(codes)
    return lines + control(body)


def current_nodes():
    """Each bit's current node, the source of the device below it, and that device's Vdsat.

    A master bit's node is the drain of its units' cascodes. The array may be
    an extraction, whose inner nets a nested probe cannot reach, so the
    cascode's source and Vdsat are read on the bias generator's replica unit,
    the same cell at the same current and gate voltages. A slave bit's node
    is the drain of its first sub-unit's device, whose source is master unit
    0's output.
    """
    _, slave = assignment.read_table()
    replica = "xdut.xcore.xbias.xloops.xreplica"
    nodes = {}
    for bit in range(10):
        if bit in assignment.MASTER_BITS:
            nodes[bit] = (f"xdut.xcore.ub{bit}", f"{replica}.d2", f"@m.{replica}.xmcas.msky130_fd_pr__nfet_01v8[vdsat]")
        else:
            unit = assignment.units_of_bit(slave, bit)[0]
            device = f"@m.xdut.xcore.xslave.xs{unit}.xm1.msky130_fd_pr__nfet_01v8[vdsat]"
            nodes[bit] = (f"xdut.xcore.sb{bit}", "xdut.xcore.slave_in", device)
    return nodes


def dip_measures(name, start, stop, nodes):
    """Each current node before the edge and its lowest point until the next."""
    lines = []
    for bit, (node, below, _) in nodes.items():
        lines += [
            f"meas tran {name}node{bit} find v({node}) at={start:.4e}",
            f"meas tran {name}below{bit} find v({below}) at={start:.4e}",
            f"meas tran {name}lowest{bit} min v({node}) from={start:.4e} to={stop:.4e}",
        ]
    return lines


def glitch_deck():
    codes = st.GLITCH_CODES
    stop = st.stop_time(codes)
    nodes = current_nodes()
    saves = "save ioutp ioutn clk " + " ".join(f"xdut.xcore.g{side}{bit}" for bit in range(10) for side in "pn")
    saves += " " + " ".join(f"xdut.{output}{bit}" for bit in range(10) for output in ("q", "qn"))
    saves += " " + " ".join(sorted({net for node, below, _ in nodes.values() for net in (node, below)}))
    body = trimmed(MACRO_FULL_SCALE) + [saves, f"tran 5p {stop:.4e} 0 20p"]
    for name, k in st.GLITCH_EDGES.items():
        body += gate_measures(name, st.edge(k), st.edge(k + 1))
        body += level_measures(name, st.edge(k), st.edge(k + 1))
        body += output_measures(name, st.edge(k), st.edge(k + 1))
        body += dip_measures(name, st.edge(k), st.edge(k + 1), nodes)

    # Vdsat at the last point, with code 511 held
    for bit, (_, _, vdsat) in nodes.items():
        body += [f"let vdsat{bit} = {vdsat}", f'echo "vdsat{bit} = $&vdsat{bit}"']
    body += [
        'echo "vdda_level = $&vdda_level"',
        "let diff = v(ioutn) - v(ioutp)",
        "wrdata glitch.txt diff",
    ]
    lines = ["flexsteer glitch bench, midscale"] + includes() + supplies() + macro(codes)
    return lines + control(body)


def startup_deck():
    """Core with both supplies ramped over {ramp}, against its own operating point at full supply."""
    lines = ["flexsteer start-up bench, supplies ramped over {ramp}"] + includes()
    lines += [
        "vrampa rvdda 0 dc 0 pwl(0 0 {ramp} {vdd})",
        "vrampd rvddd 0 dc 0 pwl(0 0 {ramp} {vddd})",
    ]
    lines += held_core("rp", 1023, "rvdda", "rvddd", "rvddd")
    lines += [".csparam ramp_time={ramp}"]

    # the final level is the .op at full supply. ngspice starts a transient
    # from the DC values where a source has one, so they go back to zero.
    body = [
        "save rpioutp rvdda",
        "alter vrampa dc = $&vdda_level",
        "alter vrampd dc = $&vddd_level",
        "op",
        "let final = (v(rvdda) - v(rpioutp)) / 200",
        "set final_level = $&final",
        "alter vrampa dc = 0",
        "alter vrampd dc = 0",
        "let stop = ramp_time + 40e-6",
        "let step_limit = ramp_time / 2000",
        "if step_limit < 20e-9",
        "let step_limit = 20e-9",
        "end",
        "tran 1n $&stop 0 $&step_limit",
        "let ramped = (v(rvdda) - v(rpioutp)) / 200",
        "let steady = ramped * 0 + $final_level",
        "wrdata startup.txt steady ramped",
    ]
    return lines + control(body)


def bias_supplies():
    return [
        ".include $ROOT/spice/flexsteer_bias.spice",
        ".include $ROOT/spice/flexsteer_slave_array.spice",
        "vdda VDDA 0 {vdd}",
        "vddd VDDD 0 {vddd}",
        "vtb vtb 0 {vddd}",
    ]


def bit_paths(outp):
    """Bias, arrays and every switch steered to OUTP at code 1023, bit 9 through its own probe."""
    lines = bias_supplies() + [outp] + trim_pins("")
    return lines + [".include $ROOT/benches/bit_paths.spice", ".csparam outp_level={vdd - 0.4}"]


def dead_bias_check(current_ua):
    """Stop the run when the unit current is more than 30 % off nominal."""
    return [
        f"let iset_ua = {current_ua}",
        'echo "iset_ua = $&iset_ua"',
        "if abs(iset_ua - 62.56) > 18.77",
        'echo "bias dead, unit current $&iset_ua uA"',
        "quit 1",
        "end",
    ]


def margin(name, vds, vdsat):
    return [
        f"let {name}_vds = {vds}",
        f"let {name}_vdsat = {vdsat}",
        f"let {name}_margin_mv = 1000 * ({name}_vds - {name}_vdsat)",
        f"print {name}_vds {name}_vdsat {name}_margin_mv",
    ]


def headroom_deck():
    """Vds - Vdsat of every stacked device of a bit 9 path and of unit 0's slave path."""
    lines = ["flexsteer headroom of the bit 9 and unit 0 stacks"] + bit_paths("vlow OUTP 0 {vdd - 0.4}")
    body = trimmed("-i(vlow) * 1000", [("vlow", tester.TESTER_VDD - tester.OUTPUT_SWING, "outp_level")])

    # the array may be an extraction, whose devices are renumbered, so its
    # nodes are read by net name and each Vdsat is taken from the bias
    # generator's replica unit, the same schematic cell at the same current
    replica = "@m.xbias.xloops.xreplica.{}.msky130_fd_pr__nfet_01v8[vdsat]"
    switch = "@m.{}.xm1.msky130_fd_pr__nfet_01v8_lvt[{}]"
    slave = "@m.xslave.xs16.xm1.msky130_fd_pr__nfet_01v8[{}]"
    body += ["op"] + dead_bias_check("i(vbit9) * 1e6 / 16")
    body += [
        "let vr1_v = v(VR1)",
        "let vcas_v = v(VCAS)",
        "let vslv_v = v(VSLV)",
        "let bit9_source_v = v(B9)",
        "let unit0_drain_v = v(U0)",
        "print vr1_v vcas_v vslv_v bit9_source_v unit0_drain_v",
        "",
        "* bit 9 stack, unit 16",
    ]
    body += margin("m2", "v(xarray.xu16.d2)", replica.format("xm2a"))
    body += margin("cas", "v(B9) - v(xarray.xu16.d2)", replica.format("xmcas"))
    body += margin("sw", switch.format("xs9_0", "vds"), switch.format("xs9_0", "vdsat"))
    body += ["", "* unit 0 stack, bit 4 sub-unit and switch"]
    body += margin("unit0_m2", "v(xarray.xu0.d2)", "m2_vdsat")
    body += margin("slave", slave.format("vds"), slave.format("vdsat"))
    body += margin("slave_sw", switch.format("xs4_0", "vds"), switch.format("xs4_0", "vdsat"))
    body += ["", "let headroom_mv = m2_margin_mv"]
    for name in ("cas", "sw", "unit0_m2", "slave", "slave_sw"):
        body += [f"if {name}_margin_mv < headroom_mv", f"let headroom_mv = {name}_margin_mv", "end"]
    body += ["print headroom_mv"]
    return lines + control(body)


def rout_deck():
    """Output resistance of unit 1 with its bit 5 switch on, at VDDA - 0.4 V."""
    lines = ["flexsteer master unit output resistance with its switch"] + bias_supplies() + trim_pins("")
    lines += [
        "xbias trim0 trim1 trim2 trim3 trim4 VR1 VR2 VCAS VSLV VDDA VDDD 0 flexsteer_bias",
        "",
        "* unit 1 is measured, units 2 to 31 sink into REST",
        "xarray U0 U1" + " REST" * 30,
        "+ VR1 VR2 VCAS VDDA VDDA 0 flexsteer_master_array",
        "vrest REST 0 {vdd - 0.4}",
        "",
        "* unit 0 with its slave array, the dump into VDDA and the rest through a probe",
        "xslave VDDA" + " SLAVE" * 31,
        "+ U0 VSLV 0 flexsteer_slave_array",
        "vslave VDDA SLAVE 0",
        "",
        "* bit 5 switch, on",
        "vgate GATE 0 {vdd}",
        "xswitch U1 GATE 0 OUTP VDDA 0 flexsteer_switch",
        "voutp OUTP 0 {vdd - 0.4} ac 1",
        ".csparam outp_level={vdd - 0.4}",
    ]
    swing = tester.TESTER_VDD - tester.OUTPUT_SWING
    body = trimmed(
        "(i(vslave) - i(vrest) - i(voutp)) * 1000",
        [("vrest", swing, "outp_level"), ("voutp", swing, "outp_level"), ("vgate", tester.TESTER_VDD, "vdda_level")],
    )
    body += ["op"] + dead_bias_check("-i(voutp) * 1e6")
    body += [
        "",
        "* a 1 Hz point so that no capacitance loads the output",
        "ac lin 1 1 1",
        "let rout_mohm = 1e-6 / abs(i(voutp))",
        'echo "rout_mohm = $&rout_mohm"',
    ]
    return lines + control(body, DEFAULT_SOLVER)


DECKS = {
    "function": function_deck,
    "settling": settling_deck,
    "glitch": glitch_deck,
    "startup": startup_deck,
    "headroom": headroom_deck,
    "rout": rout_deck,
}


def main(outdir):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for name, make in DECKS.items():
        (out / f"{name}.sp").write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/benches")
