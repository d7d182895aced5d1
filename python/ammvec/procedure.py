"""Trim procedure as a tester runs it: cardinal states, solve, confirm, then all 32 states."""

import sys
from pathlib import Path

import numpy as np

from ammvec import measure, table, trim
from ammvec.ngspice import BAND_HZ, at_conditions, command, has_mismatch, run_states

SOLVE_VDD = 1.8
SOLVE_TEMP = 27.0


def solve(folder, header, netlist):
    """Trim codes from the cardinal states measured at 1.8 V and 27 C."""
    cardinal = run_states(folder, "solve", at_conditions(header, SOLVE_VDD, SOLVE_TEMP), netlist,
                          trim.plan(), SOLVE_VDD)
    return trim.solve(BAND_HZ, {state: sdd21 for state, (sdd21, _) in cardinal.items()})


def run(folder, header, netlist, vdd, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    solve_header = at_conditions(header, SOLVE_VDD, SOLVE_TEMP)
    solved = solve(folder, header, netlist)
    codes = (solved.qtrim, solved.gtrim_i, solved.gtrim_q)

    # confirm at the solve conditions
    confirm_states = [(code, *codes) for code in (0, 8, 16, 24)]
    confirmed = run_states(folder, "confirm", solve_header, netlist, confirm_states, SOLVE_VDD)
    quadrature, imbalance = trim.confirm({state[0]: sdd21 for state, (sdd21, _) in confirmed.items()})

    # every state at the row's supply and temperature, trimmed, and at mid codes or in 6-bit mode
    # Only the mismatch samples carry rows before trim, and only the nominal part carries the
    # 6-bit rows, so each run measures the set that its rows read. A part that trims to mid
    # codes has one state set, which is measured once.
    sample = has_mismatch(header)
    trimmed = [(code, *codes) for code in range(table.STATES)]
    untrimmed = [(code, trim.MID, trim.MID, trim.MID) for code in range(table.STATES)] if sample else []
    odd = [] if sample else [(table.Fine(index), *codes) for index in range(1, table.FINE_STATES, 2)]
    everything = run_states(folder, "verify", at_conditions(header, vdd, temp), netlist,
                            list(dict.fromkeys(trimmed + untrimmed + odd)), vdd)
    states = {state[0]: everything[state][0] for state in trimmed}

    write_table(folder / "states.csv", states)
    edges = [n for n, frequency in enumerate(BAND_HZ) if frequency != trim.CENTRE_HZ]
    centre = BAND_HZ.index(trim.CENTRE_HZ)
    quadrature_trimmed, _ = trim.confirm(states)
    figures = {
        "qtrim": solved.qtrim, "gtrim_i": solved.gtrim_i, "gtrim_q": solved.gtrim_q,
        "quadrature_mid_deg": solved.quadrature_deg, "imbalance_mid_db": solved.imbalance_db,
        "predicted_phase_rms_deg": solved.phase_rms_deg,
        "confirm_quadrature_max_deg": float(np.max(np.abs(quadrature))),
        "confirm_imbalance_max_db": float(np.max(np.abs(imbalance))),
        "phase_rms_deg": float(measure.phase_rms_deg(states).max()),
        "gain_rms_db": float(measure.gain_rms_db(states).max()),
        "gain_mean_db": float(measure.gain_mean_db(states).min()),
        "quadrature_edge_max_deg": float(np.max(np.abs(quadrature_trimmed[edges]))),
        "mixing_offset_deg": float(trim.mixing_offset_deg(states)[centre]),
    }
    if sample:
        mid = {state[0]: everything[state][0] for state in untrimmed}
        figures["phase_rms_untrimmed_deg"] = float(measure.phase_rms_deg(mid).max())
    else:
        six_bit = {table.Fine(2 * code): value for code, value in states.items()}
        six_bit |= {state[0]: everything[state][0] for state in odd}
        write_table(folder / "states_6bit.csv", six_bit)
        figures |= {"phase_rms_6bit_deg": float(measure.phase_rms_deg(six_bit).max()),
                    "gain_rms_6bit_db": float(measure.gain_rms_db(six_bit).max())}
    return figures


def write_table(path, states):
    errors = measure.phase_errors_deg(states)
    gains = measure.gains_db(states)
    rows = ["code,target_deg," + ",".join(f"phase_error_{f / 1e9:.1f}ghz_deg,gain_{f / 1e9:.1f}ghz_db" for f in BAND_HZ)]
    for row, code in enumerate(measure.state_codes(states)):
        cells = [f"{errors[row][n]:.3f},{gains[row][n]:.3f}" for n in range(len(BAND_HZ))]
        number = code.index if isinstance(code, table.Fine) else code
        rows.append(f"{number},{table.target_deg(code):.3f}," + ",".join(cells))
    path.write_text("\n".join(rows) + "\n")


def main(argv=None):
    return command(run, __doc__, argv, errors=(trim.TrimError, measure.DataError))


if __name__ == "__main__":
    sys.exit(main())
