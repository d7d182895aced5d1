"""2.4 GHz transient through the decoder: code 4, mute held 30 ns, then code 4 held 30 ns."""

import sys

import numpy as np

from ammvec import function, measure, ngspice, trim
from ammvec.function import FIT, FREQUENCY, edge

CODE = 4
# The code 4 window that ends at MUTE_EDGE is the phase reference. At ss_hot its phase is within
# 0.1 degree of the settled one there, and its common mode within 14 mV of the operating point.
MUTE_EDGE = 5
HOLD = 10

# The operating point is solved with the enables and trims held where the decoder puts them at
# edge 1 (function.held_levels). Otherwise the operating point sees every enable low, and the output
# common mode takes about 60 ns to recover from it at ss_hot.


def window_end(number):
    """End of the window of the state that the enables take at edge number."""
    return edge(number + 1)


def levels():
    """Code and mute presented at each input edge from 0 on."""
    unmute_edge = MUTE_EDGE + HOLD
    shown = [number + function.STAGES - 1 for number in range(unmute_edge + HOLD)]
    mutes = [int(MUTE_EDGE <= at < unmute_edge) for at in shown]
    return [CODE] * len(mutes), mutes


def phase_difference_deg(phase, reference):
    return float((phase - reference + 180) % 360 - 180)


def figures(time, out_p, out_n):
    """Unmute figures from the output waveforms."""
    unmute_edge = MUTE_EDGE + HOLD
    differential, common_mode = out_p - out_n, (out_p + out_n) / 2

    def window(end):
        return measure.window_phase(time, differential, FREQUENCY, end - FIT, end)

    # before the mute, just after unmute and 30 ns after unmute
    before = window(edge(MUTE_EDGE))
    first = window(window_end(unmute_edge))
    last = window(edge(unmute_edge + HOLD))
    _, error = measure.transient_errors_deg([before[1], first[1]], [CODE, CODE])

    # What is left of the step is taken against the operating point, which holds code 4 and the trims.
    if time[0] != 0:
        raise measure.DataError("the waveform does not start at the operating point")
    settled_after = function.window_mean(time, common_mode, edge(unmute_edge + HOLD) - FIT, edge(unmute_edge + HOLD))
    return {
        "phase_error_deg": error,
        "first_window_phase_deg": phase_difference_deg(first[1], last[1]),
        "first_window_gain_db": float(20 * np.log10(first[0] / last[0])),
        "cm_step_mv": 1e3 * function.common_mode_step(time, common_mode, edge(unmute_edge)),
        "cm_left_mv": 1e3 * (settled_after - common_mode[0]),
    }


def run(folder, header, netlist, vdd, temp):
    trims = function.solve(folder, header, netlist)
    codes, mutes = levels()
    time, out_p, out_n, _ = function.transient(
        folder, header, netlist, vdd, trims, "unmute", f"unmute: code {CODE}, mute for {HOLD} clocks, code {CODE}",
        function.stimulus(codes, mutes, vdd, 0), edge(MUTE_EDGE + 2 * HOLD) + 0.1e-9,
        reset_release=function.RESET_RELEASE, trim_load=function.TRIM_LOAD,
        initial=function.held_levels(CODE, trims, vdd))
    return {"qtrim": trims[0], "gtrim_i": trims[1], "gtrim_q": trims[2]} | figures(time, out_p, out_n)


def main(argv=None):
    return ngspice.command(run, __doc__, argv, errors=(trim.TrimError, measure.DataError))


if __name__ == "__main__":
    sys.exit(main())
