"""2.4 GHz transient through the decoder: eight codes 45 degrees apart, each held 3 ns, then two odd 6-bit indices."""

import os
import sys
from pathlib import Path

import numpy as np

from ammvec import measure, ngspice, procedure, table, trim

ROOT = ngspice.ROOT
FREQUENCY = 2.4e9
PERIOD = 3e-9
FIRST_EDGE = 1.55e-9
CODES = (0, 4, 8, 12, 16, 20, 24, 28)
# The last four codes go in as their 6-bit indices with mode high, and two odd 6-bit indices
# follow them, so that the mode, phase[5] and the odd entries pass through the co-simulated decoder.
SIX_BIT_FROM = 4
ODD = (table.Fine(9), table.Fine(57))
# The operating point is solved with the enables in the first code and the solved trims held, and
# reset and the trim load come before edge 0, so the bias nodes start settled. The enables take the
# first code at edge 4, which leaves the trim load of edge 0 three clocks to settle.
FIRST_CODE = 4
RESET_RELEASE = 0.8e-9
TRIM_LOAD = (0.3e-9, 3.05e-9)
# edges from the decoder's inputs to its enables
STAGES = 2
FIT = 1.25e-9
SOURCE_PEAK = 0.05
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def edge(number):
    """Mid-rise time of clock edge number."""
    return FIRST_EDGE + number * PERIOD


def input_edge(enable_edge):
    """Edge at which the decoder must take a code for its enables to show it at enable_edge."""
    return enable_edge - (STAGES - 1)


def bit_source(name, node, levels, vdd, first=input_edge(FIRST_CODE)):
    """PWL source holding levels[n] at edge first + n; each change comes half a clock before its edge."""
    points = [f"0 {vdd * levels[0]:g}"]
    for change, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            at = edge(first + change) - PERIOD / 2
            points += [f"{at:.4g} {vdd * before:g}", f"{at + 100e-12:.4g} {vdd * after:g}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def stimulus(codes, mutes, vdd, first):
    """Phase, mode and mute sources for one code and one mute level per edge from edge first.

    A 5-bit code goes in with mode low, and a table.Fine index with mode high.
    """
    values = [code.index if isinstance(code, table.Fine) else code for code in codes]
    modes = [int(isinstance(code, table.Fine)) for code in codes]
    lines = [bit_source(f"vphase{bit}", f"phase{bit}", [value >> bit & 1 for value in values], vdd, first)
             for bit in range(5)]
    lines.append(bit_source("vphase5", "phase5", [value >> 5 & 1 for value in values], vdd, first)
                 if any(value >> 5 & 1 for value in values) else "vphase5 phase5 0 dc 0")
    lines.append(bit_source("vmode", "mode", modes, vdd, first) if any(modes) else "vmode mode 0 dc 0")
    lines.append(bit_source("vmute", "mute", list(mutes), vdd, first))
    return lines


def deck(header, netlist, trims, vdd, model, title, inputs, stop, data, reset_release=4.1e-9,
         trim_load=(5.05e-9, 8.05e-9), initial=None):
    """Transient deck through the decoder: inputs are the phase and mute sources, data the file written.

    reset_release and the trim_load pulse are mid-edge times. initial maps nodes to the voltages
    that the operating point holds them at.
    """
    qtrim, gtrim_i, gtrim_q = trims
    edge_ns = [time * 1e9 + offset for time in (reset_release, *trim_load) for offset in (-0.05, 0.05)]
    cosim = (ROOT / "benches" / "include" / "ctrl_cosim.spice").read_text().replace(
        "$ROOT/build/rtl/ammvec_ctrl_cosim.vvp", model)
    lines = [f"* {title}", header.rstrip(),
             f'.include "{netlist}"', f'.include "{os.environ["PDK_ROOT"]}/{STANDARD_CELLS}"',
             f'.include "{ROOT / "spice" / "ammvec.spice"}"', cosim,
             "vsup vdd 0 {vdd}", "iref vdd iref 100u",
             f"vclk clk 0 pulse(0 {vdd:g} 1.5n 100p 100p 1.4n 3n)",
             f"vrst rst_n 0 pwl(0 0 {edge_ns[0]:.4g}n 0 {edge_ns[1]:.4g}n {vdd:g})",
             f"vload trim_load 0 pwl(0 0 {edge_ns[2]:.4g}n 0 {edge_ns[3]:.4g}n {vdd:g} {edge_ns[4]:.4g}n {vdd:g} "
             f"{edge_ns[5]:.4g}n 0)"]
    for name, value in (("qtrim_in", qtrim), ("gtrim_i_in", gtrim_i), ("gtrim_q_in", gtrim_q)):
        lines += [f"v{name}{bit} {name}{bit} 0 dc {vdd * (value >> bit & 1):g}" for bit in range(3)]
    lines += inputs
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={volts:g}" for node, volts in initial.items()))
    lines += [
        "xctrl clk rst_n trim_load mode mute phase0 phase1 phase2 phase3 phase4 phase5",
        "+ qtrim_in0 qtrim_in1 qtrim_in2 gtrim_i_in0 gtrim_i_in1 gtrim_i_in2 gtrim_q_in0 gtrim_q_in1 gtrim_q_in2",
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
        f"wrdata {data} v(out_p) v(out_n) v(xdut.vg)", ".endc", ".end", ""]
    return "\n".join(lines)


def held_levels(code, trims, vdd):
    """Voltages of the enables in code and of the trim lines, for the operating point."""
    levels = {name: vdd * on for name, on in table.enables(code).items()}
    for name, value in zip(("qtrim", "gtrim_i", "gtrim_q"), trims):
        levels |= {f"{name}{bit}": vdd * (value >> bit & 1) for bit in range(3)}
    return levels


def solve(folder, header, netlist):
    """Trim codes (qtrim, gtrim_i, gtrim_q) solved as the trim bench solves them."""
    solved = procedure.solve(Path(folder), header, netlist)
    return solved.qtrim, solved.gtrim_i, solved.gtrim_q


def transient(folder, header, netlist, vdd, trims, name, title, inputs, stop, **timing):
    """The transient of deck, with timing passed on to it; (time, out_p, out_n, vg)."""
    folder = Path(folder)

    # ngspice lowers the case of sim_args, so the model is reached through a plain local name
    model = folder / "ctrl.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(ROOT / "build" / "rtl" / "ammvec_ctrl_cosim.vvp")
    if not model.exists():
        raise ngspice.SimulationError("build/rtl/ammvec_ctrl_cosim.vvp is missing: run make rtl")
    data = f"{name}.txt"
    ngspice.simulate(folder, name, deck(header, netlist, trims, vdd, "./ctrl.vvp", title, inputs, stop, data,
                                        **timing).splitlines())
    return read_data(folder / data)


def read_data(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise measure.DataError(f"{path.name} is unreadable: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise measure.DataError(f"{path.name} does not hold time, v(out_p), v(out_n) and v(xdut.vg)")
    return data.T


# Common mode

def window_mean(time, values, start, stop):
    """Time average of values from start to stop, interpolated between the samples."""
    time = np.asarray(time, dtype=float)
    if not stop > start or len(time) < 2 or time[0] > start or time[-1] < stop:
        raise measure.DataError(f"the samples do not cover {start:.4g} to {stop:.4g} s")
    if np.count_nonzero((time >= start) & (time <= stop)) < measure.SAMPLES_PER_PERIOD * (stop - start) * FREQUENCY:
        raise measure.DataError(f"too few samples from {start:.4g} to {stop:.4g} s")
    grid = start + (np.arange(1024) + 0.5) * (stop - start) / 1024
    return float(np.mean(np.interp(grid, time, values)))


def common_mode_step(time, common_mode, at):
    """Change of the common mode across the enables' change at clock edge time at.

    Each side is the mean over the last FIT of its clock period, three whole RF periods, which is
    where the phase is fitted. The RF ripple drops out, and so does the switching transient that
    follows the edge for about a nanosecond.
    """
    before = window_mean(time, common_mode, at - FIT, at)
    after = window_mean(time, common_mode, at + PERIOD - FIT, at + PERIOD)
    return after - before


def largest_step(steps):
    """The step of largest magnitude, with its sign."""
    if not len(steps):
        raise measure.DataError("no common-mode step to compare")
    return max(steps, key=abs)


# Eight-code transient

def sequence():
    """What the decoder takes at each input edge: the eight codes, then the odd 6-bit indices."""
    return [*CODES[:SIX_BIT_FROM], *(table.Fine(2 * code) for code in CODES[SIX_BIT_FROM:]), *ODD]


def steps_of(code):
    """A state's place in 5-bit steps of 11.25 degrees, half steps for the odd 6-bit indices."""
    return code.index / 2 if isinstance(code, table.Fine) else code


def run(folder, header, netlist, vdd, temp):
    states = sequence()
    stop = edge(FIRST_CODE + len(states)) + 0.1e-9
    trims = solve(folder, header, netlist)
    inputs = stimulus(states, [0] * len(states), vdd, input_edge(FIRST_CODE))
    time, out_p, out_n, gate_bias = transient(
        folder, header, netlist, vdd, trims, "function",
        f"function: codes {' '.join(map(str, CODES))}, then 6-bit indices {' '.join(str(code.index) for code in ODD)}",
        inputs, stop, reset_release=RESET_RELEASE, trim_load=TRIM_LOAD, initial=held_levels(CODES[0], trims, vdd))

    phases, amplitudes = [], []
    for number in range(len(states)):
        stop = edge(FIRST_CODE + number) + PERIOD
        amplitude, phase = measure.window_phase(time, out_p - out_n, FREQUENCY, stop - FIT, stop)
        phases.append(phase)
        amplitudes.append(amplitude)
    errors, worst = measure.transient_errors_deg(phases[:len(CODES)], CODES)
    every, _ = measure.transient_errors_deg(phases, [steps_of(code) for code in states])
    odd_errors = every[len(CODES):]

    common_mode = (out_p + out_n) / 2
    steps = [common_mode_step(time, common_mode, edge(FIRST_CODE + number)) for number in range(1, len(CODES))]

    settled = (time >= edge(FIRST_CODE - 1)) & (time < edge(FIRST_CODE))
    stepping = time >= edge(FIRST_CODE)
    droop = 1e3 * (np.mean(gate_bias[settled]) - np.min(gate_bias[stepping]))
    figures = {"qtrim": trims[0], "gtrim_i": trims[1], "gtrim_q": trims[2],
               "phase_error_max_deg": worst, "bias_droop_mv": droop,
               "amplitude_min_mv": 1e3 * min(amplitudes[:len(CODES)]),
               "amplitude_max_mv": 1e3 * max(amplitudes[:len(CODES)]),
               "cm_step_max_mv": 1e3 * abs(largest_step(steps)),
               "odd_error_max_deg": float(np.max(np.abs(odd_errors)))}
    figures |= {f"error_code{code}_deg": error for code, error in zip(CODES, errors)}
    figures |= {f"error_index{code.index}_deg": error for code, error in zip(ODD, odd_errors)}
    return figures


def main(argv=None):
    return ngspice.command(run, __doc__, argv, errors=(trim.TrimError, measure.DataError))


if __name__ == "__main__":
    sys.exit(main())
