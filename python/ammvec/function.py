"""2.4 GHz transient through the decoder: eight codes 45 degrees apart, each held 3 ns."""

import os
import sys
from pathlib import Path

import numpy as np

from ammvec import measure, ngspice, procedure, trim

ROOT = ngspice.ROOT
FREQUENCY = 2.4e9
PERIOD = 3e-9
FIRST_EDGE = 1.55e-9
CODES = (0, 4, 8, 12, 16, 20, 24, 28)
# the first code is captured at edge 8, 18 ns after the trims load, to leave the bias nodes time to settle
# from the operating point at time zero
FIRST_CODE = 8
FIT = 1.25e-9
SOURCE_PEAK = 0.05
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def edge(number):
    """Mid-rise time of clock edge number."""
    return FIRST_EDGE + number * PERIOD


def bit_source(name, node, levels, vdd):
    """PWL source whose level changes half a clock before each capture edge."""
    points = [f"0 {vdd * levels[0]:g}"]
    for change, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            at = edge(FIRST_CODE + change) - PERIOD / 2
            points += [f"{at:.4g} {vdd * before:g}", f"{at + 100e-12:.4g} {vdd * after:g}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def deck(header, netlist, codes, vdd, model):
    qtrim, gtrim_i, gtrim_q = codes
    stop = edge(FIRST_CODE + len(CODES)) + 0.1e-9
    cosim = (ROOT / "benches" / "include" / "ctrl_cosim.spice").read_text().replace(
        "$ROOT/build/rtl/ammvec_ctrl_cosim.vvp", model)
    lines = [f"* function: codes {' '.join(map(str, CODES))} through the decoder", header.rstrip(),
             f'.include "{netlist}"', f'.include "{os.environ["PDK_ROOT"]}/{STANDARD_CELLS}"',
             f'.include "{ROOT / "spice" / "ammvec.spice"}"', cosim,
             "vsup vdd 0 {vdd}", "iref vdd iref 100u",
             f"vclk clk 0 pulse(0 {vdd:g} 1.5n 100p 100p 1.4n 3n)",
             f"vrst rst_n 0 pwl(0 0 4.05n 0 4.15n {vdd:g})",
             f"vload trim_load 0 pwl(0 0 5n 0 5.1n {vdd:g} 8n {vdd:g} 8.1n 0)"]
    for name, value in (("qtrim_in", qtrim), ("gtrim_i_in", gtrim_i), ("gtrim_q_in", gtrim_q)):
        lines += [f"v{name}{bit} {name}{bit} 0 dc {vdd * (value >> bit & 1):g}" for bit in range(3)]
    for bit in range(5):
        lines.append(bit_source(f"vphase{bit}", f"phase{bit}", [code >> bit & 1 for code in CODES], vdd))
    lines += [
        "xctrl clk rst_n trim_load phase0 phase1 phase2 phase3 phase4 qtrim_in0 qtrim_in1 qtrim_in2",
        "+ gtrim_i_in0 gtrim_i_in1 gtrim_i_in2 gtrim_q_in0 gtrim_q_in1 gtrim_q_in2",
        "+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3",
        "+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3",
        "+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd 0 ctrl_cosim vsupply={vdd}",
        "xdut in_p in_n out_p out_n sum_p sum_n iref",
        "+ en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3 en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3",
        "+ en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0 en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3",
        "+ qtrim0 qtrim1 qtrim2 gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd 0 ammvec",
        f"vrf rf_p 0 sin(0 {SOURCE_PEAK} {FREQUENCY:g})",
        "erf rf_n 0 rf_p 0 -1",
        "rs_p rf_p in_p 50", "rs_n rf_n in_n 50",
        # the next stage is 100 ohm differential with no common-mode path, so code steps, which move
        # the output common mode, draw no current from the followers
        "rl out_p out_n 100",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 5p {stop:.4g} 0 10p",
        "wrdata function.txt v(out_p) v(out_n) v(xdut.vg)", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, header, netlist, vdd, temp):
    folder = Path(folder)
    solved = procedure.solve(folder, header, netlist)
    codes = (solved.qtrim, solved.gtrim_i, solved.gtrim_q)

    # ngspice lowers the case of sim_args, so the model is reached through a plain local name
    model = folder / "ctrl.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(ROOT / "build" / "rtl" / "ammvec_ctrl_cosim.vvp")
    if not model.exists():
        raise ngspice.SimulationError("build/rtl/ammvec_ctrl_cosim.vvp is missing: run make rtl")
    ngspice.simulate(folder, "function", deck(header, netlist, codes, vdd, "./ctrl.vvp").splitlines())

    data = np.loadtxt(folder / "function.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise measure.DataError("function.txt does not hold time, v(out_p), v(out_n) and v(xdut.vg)")
    time, out_p, out_n, gate_bias = data.T
    phases, amplitudes = [], []
    for number in range(len(CODES)):
        stop = edge(FIRST_CODE + number) + PERIOD
        amplitude, phase = measure.window_phase(time, out_p - out_n, FREQUENCY, stop - FIT, stop)
        phases.append(phase)
        amplitudes.append(amplitude)
    errors, worst = measure.transient_errors_deg(phases, CODES)

    settled = (time >= edge(FIRST_CODE - 1)) & (time < edge(FIRST_CODE))
    stepping = time >= edge(FIRST_CODE)
    droop = 1e3 * (np.mean(gate_bias[settled]) - np.min(gate_bias[stepping]))
    figures = {"qtrim": codes[0], "gtrim_i": codes[1], "gtrim_q": codes[2],
               "phase_error_max_deg": worst, "bias_droop_mv": droop,
               "amplitude_min_mv": 1e3 * min(amplitudes), "amplitude_max_mv": 1e3 * max(amplitudes)}
    figures |= {f"error_code{code}_deg": error for code, error in zip(CODES, errors)}
    return figures


def main(argv=None):
    return ngspice.command(run, __doc__, argv, errors=(trim.TrimError, measure.DataError))


if __name__ == "__main__":
    sys.exit(main())
