"""Model bench: fit the model from block runs, trim it, and hold it against the transistors."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ammvec import characterise, measure, model, ngspice, procedure, table, trim

BAND_HZ = ngspice.BAND_HZ
POINTS = 17  # 2.2 to 2.6 GHz in 25 MHz steps, which lands on 2.3, 2.4 and 2.5 GHz
RECORD = "record.csv"
TRANSISTORS = "transistors.csv"


def band_index(frequency):
    index = [np.flatnonzero(np.isclose(frequency, f, rtol=1e-6)) for f in BAND_HZ]
    if any(found.size == 0 for found in index):
        raise model.ModelError(f"the block runs miss a band point of {BAND_HZ}")
    return np.array([int(found[0]) for found in index])


def model_trim(parameters):
    """The trim procedure run on the model's cardinal states."""
    band = band_index(parameters.frequency)
    measured = {state: model.sdd21(parameters, *state)[band] for state in trim.plan()}
    return trim.solve(BAND_HZ, measured)


def write_record(path, corner, frequency, states, six_bit):
    """rms phase and gain error over the 32 states and over the 64 of the 6-bit mode, per frequency."""
    columns = (measure.phase_rms_deg(states), measure.gain_rms_db(states),
               measure.phase_rms_deg(six_bit), measure.gain_rms_db(six_bit))
    rows = ["corner,frequency_hz,phase_rms_deg,gain_rms_db,phase_rms_6bit_deg,gain_rms_6bit_db"]
    rows += [f"{corner},{f:.6g}," + ",".join(f"{column[n]:.4f}" for column in columns)
             for n, f in enumerate(frequency)]
    path.write_text("\n".join(rows) + "\n")


def write_transistors(path, corner, states, six_bit):
    """The transistors' rms phase error over 32 and 64 states at the band points, beside the record."""
    columns = (measure.phase_rms_deg(states), measure.phase_rms_deg(six_bit))
    rows = ["corner,frequency_hz,phase_rms_deg,phase_rms_6bit_deg"]
    rows += [f"{corner},{f:.6g}," + ",".join(f"{column[n]:.4f}" for column in columns)
             for n, f in enumerate(BAND_HZ)]
    path.write_text("\n".join(rows) + "\n")


def run(folder, header, netlist, vdd, temp, corner, points):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    row_header = ngspice.at_conditions(header, vdd, temp)
    at_solve = (vdd, temp) == (procedure.SOLVE_VDD, procedure.SOLVE_TEMP)

    def trimmed_transistors(row_job):
        """The model trimmed as a tester would trim the part, and the transistors at its codes."""
        if at_solve:
            solve = row_job.result()[0]
        else:
            solve_header = ngspice.at_conditions(header, procedure.SOLVE_VDD, procedure.SOLVE_TEMP)
            solve, _ = characterise.run(folder, "blocks_solve", solve_header, netlist, procedure.SOLVE_VDD,
                                        points, with_noise=False)
        solved = model_trim(solve)
        codes = (solved.qtrim, solved.gtrim_i, solved.gtrim_q)
        odd = [table.Fine(index) for index in range(1, table.FINE_STATES, 2)]
        measured = ngspice.run_states(folder, "verify", row_header, netlist,
                                      [(code, *codes) for code in [*range(table.STATES), *odd]], vdd)
        states = {state[0]: sdd21 for state, (sdd21, _) in measured.items()}
        five_bit = {code: states[code] for code in range(table.STATES)}
        six_bit = {table.Fine(2 * code): states[code] for code in range(table.STATES)}
        six_bit |= {code: states[code] for code in odd}
        return solved, codes, five_bit, six_bit

    # The block runs at the row's point do not depend on the trim, so they run beside it.
    with ThreadPoolExecutor(2) as pool:
        row_job = pool.submit(characterise.run, folder, "blocks", row_header, netlist, vdd, points,
                              with_noise=True)
        check_job = pool.submit(trimmed_transistors, row_job)
        row, echoes = row_job.result()
        solved, codes, simulated, simulated_six_bit = check_job.result()

    predicted = model.states(row, *codes)
    predicted_six_bit = model.states(row, *codes, six_bit=True)
    write_record(folder / RECORD, corner, row.frequency, predicted, predicted_six_bit)
    write_transistors(folder / TRANSISTORS, corner, simulated, simulated_six_bit)
    band = band_index(row.frequency)
    predicted = {code: value[band] for code, value in predicted.items()}
    predicted_six_bit = {code: value[band] for code, value in predicted_six_bit.items()}

    model_rms = measure.phase_rms_deg(predicted)
    transistor_rms = measure.phase_rms_deg(simulated)
    state_delta = measure.phase_errors_deg(predicted) - measure.phase_errors_deg(simulated)
    gain_delta = measure.gains_db(predicted) - measure.gains_db(simulated)
    centre = int(np.flatnonzero(np.isclose(row.frequency, characterise.NOISE_HZ, rtol=1e-6))[0])
    steps = model.dac_step_error_lsb(row, centre)

    return {
        "qtrim": solved.qtrim, "gtrim_i": solved.gtrim_i, "gtrim_q": solved.gtrim_q,
        "phase_rms_delta_deg": float(np.max(np.abs(model_rms - transistor_rms))),
        "phase_state_delta_rms_deg": float(np.sqrt(np.mean(state_delta ** 2, axis=0)).max()),
        "gain_state_delta_rms_db": float(np.sqrt(np.mean(gain_delta ** 2, axis=0)).max()),
        "model_phase_rms_deg": float(model_rms.max()),
        "transistor_phase_rms_deg": float(transistor_rms.max()),
        "model_gain_rms_db": float(measure.gain_rms_db(predicted).max()),
        "transistor_gain_rms_db": float(measure.gain_rms_db(simulated).max()),
        "model_phase_rms_6bit_deg": float(measure.phase_rms_deg(predicted_six_bit).max()),
        "transistor_phase_rms_6bit_deg": float(measure.phase_rms_deg(simulated_six_bit).max()),
        "model_gain_mean_db": float(measure.gain_mean_db(predicted).min()),
        "transistor_gain_mean_db": float(measure.gain_mean_db(simulated).min()),
        "model_nf_code4_db": model.noise_figure_db(row, 4),
        "transistor_nf_code4_db": characterise.transistor_nf_db(echoes),
        "model_dac_step_error_i_lsb": float(steps[0]),
        "model_dac_step_error_q_lsb": float(steps[1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder when not under sign-off (tt, 1.8 V, 27 C)")
    parser.add_argument("--points", type=int, default=int(os.environ.get("AMMVEC_MODEL_POINTS", POINTS)),
                        help="frequency points of the block runs from 2.2 to 2.6 GHz")
    args = parser.parse_args(argv)
    try:
        if args.out:
            folder = Path(args.out).resolve()
            header, netlist = ngspice.standalone(folder)
            vdd, temp, corner = procedure.SOLVE_VDD, procedure.SOLVE_TEMP, "tt"
        else:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            corner = os.environ["SIGNOFF_CORNER"]
        figures = run(folder, header, netlist, vdd, temp, corner, args.points)
    except (ngspice.SimulationError, trim.TrimError, measure.DataError, model.ModelError) as problem:
        print(f"bench stopped: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
