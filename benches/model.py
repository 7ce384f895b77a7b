"""Model bench: the error and noise model from one ngspice run on a probed copy of the core."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, netcopy  # noqa: E402
from benches.decks import (  # noqa: E402
    LEVEL_PARAMS,
    LOAD,
    LOAD_CAP,
    MACRO_FULL_SCALE,
    NOMINAL_TRIM,
    buffered,
    trim_nodes,
    trim_pins,
    trimmed,
)
from flexsteer import measure, model  # noqa: E402
from flexsteer import stimulus as st  # noqa: E402
from flexsteer.assignment import read_table, subunit_net, unit_net  # noqa: E402

PROBED = "flexsteer_core_probed"
STATED_CODE = 512
SWEEP_CODES = [33 * k for k in range(32)]
NOISE_CODES = (1023, 512)
NOISE_SWEEP = "dec 10 100 100meg"
FULL_SCALE_A = 2.0e-3

# transient through the register: the full-scale step from reset, back to
# code 0, then midscale up and down once every bit has moved both ways
SEQUENCE = [1023, 0, 511, 512, 511]
STEP_EDGE, STEP_END = st.edge(0), st.edge(1)
GLITCH_UP, GLITCH_DOWN = st.edge(3), st.edge(4)
GLITCH_WINDOW = st.PERIOD
STOP = st.stop_time(SEQUENCE)
MAX_STEP = 20e-12

# the core's flop inputs come from buffers at the swept code in the DC
# analyses and from the register in the transient, each through a resistor
# that the control script opens or closes. The register is powered for the
# transient alone. Powered in the .noise runs, it moved the ff estimate at
# code 1023 from 136 to 173 uV, and moving its instance in the netlist moved
# it again, though it shares only ideal supplies with the core.
CLOSED, OPEN = 1e-3, 1e12


class BenchError(RuntimeError):
    pass


def probed_core(core_text, table):
    """flexsteer_core with a 0 V probe between every array port and its bit net."""
    master, slave = table
    lines = netcopy.logical_lines(core_text)
    start, end = netcopy.subckt_span(lines, "flexsteer_core")
    arrays = {
        "xmaster": ("u", "vpu", [unit_net(master[i][0]) for i in range(32)]),
        "xslave": ("s", "vps", [subunit_net(slave[i][0]) for i in range(32)]),
    }
    copy, found = [], set()
    for line in lines[start:end + 1]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = PROBED
            line = " ".join(words)
        elif words and words[0] in arrays:
            port, probe, nets = arrays[words[0]]
            if words[1:33] != nets:
                raise netcopy.NetlistError(f"{words[0]} in flexsteer_core is not wired as the assignment table says")
            words[1:33] = [f"{port}{i}" for i in range(32)]
            line = " ".join(words)
            copy.append(line)
            copy += [f"{probe}{i} {net} {port}{i} 0" for i, net in enumerate(nets)]
            found.add(words[0])
            continue
        copy.append(line)
    if found != set(arrays):
        raise netcopy.NetlistError(f"flexsteer_core lacks {', '.join(sorted(set(arrays) - found))}")
    return "\n".join(copy) + "\n"


def bit_level(bit, high):
    """Level of one bit of the swept code, for the DC sweep."""
    code = "(v(code) + 0.5)"
    return f"{high:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def held_sources(bit, high):
    """Q and QN of one bit at the swept code, through kit buffers, for the DC analyses."""
    lines = [
        f"bq{bit} q{bit}_dc 0 v = {bit_level(bit, high)}",
        f"bqn{bit} qn{bit}_dc 0 v = {high:g} - {bit_level(bit, high)}",
    ]
    for name in (f"q{bit}", f"qn{bit}"):
        lines += [
            f"xb{name} {name}_dc 0 0 vtb vtb {name}_held sky130_fd_sc_hd__buf_2",
            f"rheld_{name} {name}_held {name} {CLOSED:g}",
            f"rflop_{name} {name}_flop {name} {OPEN:g}",
            f"cw_{name} {name} 0 3f",
        ]
    return lines


def register():
    """The macro's register on its own supply, its pins fed through kit buffers, in reset at t = 0."""
    lines = buffered("clk", st.clock_pulse(), "clk") + buffered("rst", st.reset_pwl(), "rst_n")
    for bit in range(10):
        lines += buffered(f"d{bit}", f"pwl({st.data_pwl(SEQUENCE, bit)})", f"d{bit}")
    data = " ".join(f"d{bit}" for bit in range(10))
    q = " ".join(f"q{bit}_flop" for bit in range(10))
    qn = " ".join(f"qn{bit}_flop" for bit in range(10))
    lines += [f"xregister clk rst_n {data}", f"+ {q}", f"+ {qn}", "+ vreg 0 flexsteer_register"]
    return lines + ["vreg vreg 0 dc 0"]


def flop_drive():
    """Control lines that power the register and hand the core's flop inputs to it."""
    lines = ["alter vreg dc = $&vddd_level"]
    for bit in range(10):
        for name in (f"q{bit}", f"qn{bit}"):
            lines += [f"alter rheld_{name} = {OPEN:g}", f"alter rflop_{name} = {CLOSED:g}"]
    return lines


def netlist(probed_path, high):
    lines = dc.preamble() + [f".include {probed_path}"] + dc.supplies() + trim_pins("", NOMINAL_TRIM)
    lines += [dc.NO_DIRECT_NEWTON, *LEVEL_PARAMS]
    lines.append("vcode code 0 dc 0")
    for bit in range(10):
        lines += held_sources(bit, high)
    lines += register()
    q = " ".join(f"q{bit}" for bit in range(10))
    qn = " ".join(f"qn{bit}" for bit in range(10))
    lines += [f"xcore {trim_nodes('')}", f"+ {q}", f"+ {qn}", f"+ ioutp ioutn vdda vddd 0 {PROBED}"]

    # the P side's load hangs from a 0 V source that carries the AC drive for rout
    lines += [
        "vlp vdda loadp dc 0 ac 1",
        f"rlp loadp ioutp {LOAD}",
        f"clp loadp ioutp {LOAD_CAP}",
        f"rln vdda ioutn {LOAD}",
        f"cln vdda ioutn {LOAD_CAP}",
    ]
    return lines


def bit9_units(table):
    master, _ = table
    return [i for i, (bit, _) in sorted(master.items()) if bit == "9"]


def control(table):
    body = ["set num_threads=1", "set numdgt=12"]

    # code 0, as in reset, where the tester reads full scale
    body += trimmed(MACRO_FULL_SCALE, root=dc.ROOT)

    # the check codes 33 k in one sweep, each point starting from the last.
    # In the HSPICE mode of the start-up file ngspice solves every .dc point
    # from zero, so the mode is dropped for the sweep alone. ngspice reads it
    # again only when it reads a file, hence the empty script after each set.
    body += ['echo "*ng_script" > mode.ngs', "set behavior = $ngbehavior", "set ngbehavior = a", "source mode.ngs"]
    body += [f"dc vcode 0 {SWEEP_CODES[-1]} 33", "let out = v(ioutn) - v(ioutp)", "wrdata sweep.txt out"]
    body += ["set ngbehavior = $behavior", "source mode.ngs"]

    # the stated code: every probe current and both output levels
    body += [f"alter vcode dc = {STATED_CODE}", "op"]
    body += ["let supply = v(vdda)", "let outp = v(ioutp)", "let outn = v(ioutn)", "print supply outp outn"]
    for i in range(32):
        body += [f"let unit_{i} = i(v.xcore.vpu{i})", f"print unit_{i}"]
        body += [f"let subunit_{i} = i(v.xcore.vps{i})", f"print subunit_{i}"]

    # output conductance of the bit 9 units, on IOUTP at the stated code
    body.append("ac lin 1 1 1")
    for i in bit9_units(table):
        body += [f"let conductance_{i} = real(i(v.xcore.vpu{i})) / real(v(ioutp))", f"print conductance_{i}"]

    # noise of the differential output; the spectrum is the plot before the totals
    for code in NOISE_CODES:
        body += [
            f"alter vcode dc = {code}",
            f"noise v(ioutn,ioutp) vlp {NOISE_SWEEP}",
            "setplot previous",
            f"wrdata noise_{code}.txt onoise_spectrum",
        ]

    body += ["alter vcode dc = 0"] + flop_drive()
    body += [
        "save ioutp ioutn",
        f"tran 5p {STOP:.4e} 0 {MAX_STEP:.0e}",
        "let out = v(ioutn) - v(ioutp)",
        "wrdata transient.txt out",
    ]
    return [".control"] + body + [".endc", ".end"]


def read_results(folder, text, table):
    names = ["supply", "outp", "outn"]
    names += [f"{kind}_{i}" for kind in ("unit", "subunit") for i in range(32)]
    names += [f"conductance_{i}" for i in bit9_units(table)]
    values = dc.printed(text, names + ["trim_code", "trim_fit_code"], BenchError)
    try:
        codes, swept = measure.read_columns(folder / "sweep.txt", 1)
        noise = {code: measure.read_columns(folder / f"noise_{code}.txt", 1) for code in NOISE_CODES}
        transient = measure.read_columns(folder / "transient.txt", 1)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    if codes.shape != (len(SWEEP_CODES),) or np.any(np.abs(codes - SWEEP_CODES) > 1e-6):
        raise BenchError("the DC sweep did not return the codes 33 k, k = 0 to 31")
    return values, swept, noise, transient


def simulate(folder, table, high):
    probed = folder / f"{PROBED}.spice"
    probed.write_text(probed_core((ROOT / "spice" / "flexsteer_core.spice").read_text(), table))
    deck = folder / "model.sp"
    text = ["flexsteer model bench, probed core"] + netlist(probed, high) + control(table)
    deck.write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / "model.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", output, re.M):
        raise BenchError(f"ngspice failed on {deck}, see model.log")
    return read_results(folder, result.stdout, table)


def glitch(times, out, edge, delay, tau):
    before = float(np.interp(edge - 0.1e-9, times, out))
    after = float(np.interp(edge + GLITCH_WINDOW - 0.1e-9, times, out))
    return measure.glitch_area(times, out, edge, edge + delay, before, after, tau, GLITCH_WINDOW)


def evaluate(values, swept, noise, transient, table):
    units = np.array([values[f"unit_{i}"] for i in range(32)])
    subunits = np.array([values[f"subunit_{i}"] for i in range(32)])
    full_scale = units[1:].sum() + subunits[1:].sum()
    if measure.is_dead(full_scale, FULL_SCALE_A):
        raise BenchError(f"bias dead: full scale {full_scale * 1e3:.4f} mA at the stated code")

    # output conductance per ampere of a master unit with its switch
    bit9 = bit9_units(table)
    conductances = np.array([values[f"conductance_{i}"] for i in bit9])
    if np.any(conductances <= 0):
        raise BenchError("a bit 9 unit shows no positive output conductance")
    per_amp = float(np.mean(conductances / units[bit9]))

    array = model.sources(units, subunits, STATED_CODE, (values["outp"], values["outn"]), per_amp, table)
    supply = values["supply"]
    curve, dnl, inl = model.static_linearity(array, supply)

    # transistors at the check codes: the sweep, then the stated code's own point
    check_codes = SWEEP_CODES + [STATED_CODE]
    simulated = np.append(swept, values["outn"] - values["outp"])
    inl_transistor = measure.endpoint_inl(check_codes, simulated)
    inl_model = inl[check_codes]

    times, out = transient
    window = (times >= STEP_EDGE) & (times < STEP_END)
    step_time = times[window] - STEP_EDGE
    delay, tau = model.fit_step(step_time, out[window], curve[0], curve[-1])
    glitch_up = glitch(times, out, GLITCH_UP, delay, tau)
    glitch_down = glitch(times, out, GLITCH_DOWN, delay, tau)

    noise_rms = {code: model.integrated_noise(*noise[code]) for code in NOISE_CODES}

    codes = model.tone_codes()
    samples = model.period_means(curve[codes], codes, delay, tau, glitch_up, glitch_down)
    frequencies, power = model.spectrum(samples)

    figures = {
        "inl_error_lsb": float(np.max(np.abs(inl_model - inl_transistor))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "sfdr_dbc": model.sfdr_dbc(power),
        "snr_db": model.snr_db(power, noise_rms=max(noise_rms.values())),
        "noise_estimate_fullscale_uv": noise_rms[1023] * 1e6,
        "noise_estimate_midscale_uv": noise_rms[512] * 1e6,
        "full_scale_ma": full_scale * 1e3,
        "rout_mohm": 1e-6 / float(np.mean(conductances)),
        "step_delay_ns": delay * 1e9,
        "step_tau_ns": tau * 1e9,
        "glitch_up_pvs": glitch_up * 1e12,
        "glitch_down_pvs": glitch_down * 1e12,
    }
    curves = {
        "code": np.arange(measure.CODES),
        "dnl_lsb": np.concatenate(([np.nan], dnl)),
        "inl_lsb": inl,
        "check_code": np.array(check_codes),
        "inl_transistor_lsb": inl_transistor,
        "inl_model_lsb": inl_model,
        "frequency_hz": frequencies,
        "spectrum_dbc": model.spectrum_dbc(power),
        "step_time_s": step_time,
        "step_simulated": out[window],
        "step_fitted": model.step_response(step_time, delay, tau, curve[0], curve[-1]),
    }
    return figures, curves


def main():
    folder = Path(dc.environment("DIR"))
    high = float(os.environ.get("SIGNOFF_VDDD", dc.environment("VDD")))
    table = read_table()
    values, swept, noise, transient = simulate(folder, table, high)
    figures, curves = evaluate(values, swept, noise, transient, table)
    np.savez(folder / "model.npz", **curves)
    print(f"trim_code = {values['trim_code']:.0f}")
    print(f"trim_fit_code = {values['trim_fit_code']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dc.SimulationError, netcopy.NetlistError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
