"""Linearity bench: the 31 unit and 32 sub-unit currents at DC, then DNL and INL.

The arrays are wired as in flexsteer_core, from the same assignment table, with
a 0 V probe in series with every unit and sub-unit output. Every switch is
steered to IOUTP, which is held at VDDA - 0.2 V. The currents are read at the
trim code that the tester picks for the part, and untrimmed full scale at
code 16.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dc, tester  # noqa: E402
from benches.decks import LEVEL_PARAMS, NOMINAL_TRIM, trimmed, trim_nodes, trim_pins  # noqa: E402
from flexsteer import measure  # noqa: E402
from flexsteer.assignment import SLAVE_SWITCHES, read_table, subunit_net, unit_net  # noqa: E402

FULL_SCALE_A = 2.0e-3


def arrays(master, slave):
    lines = dc.supplies() + trim_pins("", NOMINAL_TRIM)
    lines += [f"xbias {trim_nodes('')} vr1 vr2 vcas vslv vdda vddd 0 flexsteer_bias"]
    lines += ["xmaster " + " ".join(f"u{i}" for i in range(32)), "+ vr1 vr2 vcas vdda vdda 0 flexsteer_master_array"]
    lines += ["xslave " + " ".join(f"s{i}" for i in range(32)), "+ u0 vslv 0 flexsteer_slave_array"]
    for i in range(1, 32):
        lines.append(f"vpu{i} {unit_net(master[i][0])} u{i} 0")
    for i in range(32):
        lines.append(f"vps{i} {subunit_net(slave[i][0])} s{i} 0")
    for bit in range(9, 4, -1):
        for k in range(2 ** (bit - 5)):
            lines.append(f"xsw{bit}_{k} ub{bit} vdda 0 ioutp ioutn 0 flexsteer_switch")
    for bit in range(5):
        for k in range(SLAVE_SWITCHES[bit]):
            lines.append(f"xsw{bit}_{k} sb{bit} vdda 0 ioutp ioutn 0 flexsteer_slave_switch")
    lines += ["xswdump dump vdda 0 vdda vdda 0 flexsteer_slave_switch"]
    lines += ["voutp ioutp 0 '{vdd} - 0.2'", "voutn ioutn 0 {vdd}"]
    return lines


def main():
    master, slave = read_table()
    probes = [f"i(vpu{i})" for i in range(1, 32)] + [f"i(vps{i})" for i in range(32)]
    netlist = dc.preamble() + arrays(master, slave)
    netlist += LEVEL_PARAMS + [".csparam outp_level={vdd - 0.2}"]
    outputs = [("voutp", tester.TESTER_VDD - tester.OUTPUT_SWING, "outp_level"), ("voutn", tester.TESTER_VDD, "vdda_level")]

    body = trimmed("-i(voutp) * 1000", outputs, dc.ROOT)
    body += ["* untrimmed full scale"] + tester.code_alters(NOMINAL_TRIM) + ["op", "let untrimmed = -i(voutp) * 1000"]
    body += ['echo "full_scale_ma = $&untrimmed"', "", "* unit and sub-unit currents at the picked code"]
    body += tester.apply_pick() + ["op"] + dc.probe_lines(probes)
    output = dc.run_control("linearity", netlist, body)
    values = dc.probe_values(output, probes, "linearity")
    figures = dc.printed(output, ["trim_code", "trim_fit_code", "full_scale_ma"])

    units = [0.0] + values[:31]
    subunits = values[31:]
    full_scale = sum(units) + sum(subunits[1:])
    if measure.is_dead(full_scale, FULL_SCALE_A):
        print(f"bias dead: full scale {full_scale * 1e3:.4f} mA", file=sys.stderr)
        return 1
    unit_mean = sum(units[1:]) / 31
    spread = (sum((u - unit_mean) ** 2 for u in units[1:]) / 30) ** 0.5
    dnl, inl = measure.linearity(units, subunits, (master, slave))
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"trim_fit_code = {figures['trim_fit_code']:.4f}")
    print(f"full_scale_ma = {figures['full_scale_ma']:.5f}")
    print(f"full_scale_trimmed_ma = {full_scale * 1e3:.5f}")
    print(f"unit_sigma_pct = {100 * spread / unit_mean:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (dc.SimulationError, measure.MeasureError) as error:
        print(f"linearity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
