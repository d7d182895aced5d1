"""DAC step error from the cells' gains at 2.4 GHz with 15 units routed, as the model fits them."""

import sys

from ammvec import characterise, measure, model, ngspice


def run(folder, header, netlist, vdd, temp):
    cells = characterise.run_cells(folder, "cells", header, netlist, vdd)
    errors = model.step_errors_lsb(cells)
    weights = model.cell_weight_errors(cells)
    figures = {"dac_step_error_lsb": float(errors.max()),
               "dac_step_error_i_lsb": float(errors[0]), "dac_step_error_q_lsb": float(errors[1])}
    figures |= {f"cell_error_{label}{bit}_lsb": float(weights[channel, bit])
                for channel, label in enumerate("iq") for bit in range(model.CELLS)}
    return figures


def main(argv=None):
    return ngspice.command(run, __doc__, argv, errors=(measure.DataError, model.ModelError))


if __name__ == "__main__":
    sys.exit(main())
