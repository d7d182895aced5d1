"""Block simulations that give the model its parameters at one corner."""

import re
from pathlib import Path

import numpy as np

from ammvec import measure, model, ngspice

ROOT = ngspice.ROOT
START_HZ = 2.2e9
STOP_HZ = 2.6e9
NOISE_HZ = 2.4e9
QUADRATURE_PROBE_F = 1e-12

RIG = ngspice.QUIET_SOURCE + """
* noise probes on the gates, outside the signal path
bprobe_i probe_i 0 v = v(xdut.i_p) - v(xdut.i_n)
bprobe_q probe_q 0 v = v(xdut.q_p) - v(xdut.q_n)
bprobe_sum probe_sum 0 v = v(probe_i) + v(probe_q)
* -j times V_Q at the noise frequency: a transconductance of omega C into C
gshift 0 shift probe_q 0 {shift_siemens}
cshift shift 0 {shift_farad}
rshift shift 0 1e12 noisy=0
bprobe_quad probe_quad 0 v = v(probe_i) + v(shift)
"""

VECTORS = ("vi", "vq", "vsum", "vout")


class Setting:
    """Steering of every cell, +1, -1 or 0 for I then Q, with the three trim codes."""

    def __init__(self, name, steering, qtrim=model.MID, gtrim_i=model.MID, gtrim_q=model.MID):
        self.name = name
        self.steering = np.asarray(steering, dtype=int).reshape(2, model.CELLS)
        self.trims = {"qtrim": qtrim, "gtrim_i": gtrim_i, "gtrim_q": gtrim_q}

    def alter_lines(self, vdd):
        levels = {}
        for channel, label in enumerate("iq"):
            for bit in range(model.CELLS):
                sign = self.steering[channel, bit]
                levels[f"en_st_{label}{bit}"] = vdd * (sign > 0)
                levels[f"en_cr_{label}{bit}"] = vdd * (sign < 0)
                levels[f"en_bl_{label}{bit}"] = vdd * (sign == 0)
        for trim, value in self.trims.items():
            levels |= {f"{trim}{bit}": vdd * (value >> bit & 1) for bit in range(3)}
        return [f"alter v{name} dc = {level:g}" for name, level in levels.items()]


def whole(channel, sign=1):
    steering = np.zeros((2, model.CELLS), dtype=int)
    steering[channel] = sign
    return steering


def flipped(steering, channel, cell):
    steering = steering.copy()
    steering[channel, cell] = -steering[channel, cell]
    return steering


def base(channel, units):
    """The whole channel straight, and the other channel's first cells up to the routed units."""
    steering = whole(channel)
    extra = units - 15
    steering[1 - channel] = [1 if extra >> bit & 1 else 0 for bit in range(model.CELLS)]
    return steering


def cell_settings(channel, units):
    """The channel's base state at this many routed units, and each cell turned over alone."""
    start = base(channel, units)
    return [Setting(f"cells_c{channel}_n{units}_base", start)] + [
        Setting(f"cells_c{channel}_n{units}_flip{cell}", flipped(start, channel, cell)) for cell in range(model.CELLS)]


def ac_settings():
    settings = [Setting(f"network_q{qtrim}", whole(0), qtrim=qtrim) for qtrim in range(8)]
    for channel in range(2):
        for units in model.ROUTED:
            settings += cell_settings(channel, units)
        for gtrim in range(8):
            trims = {"gtrim_i": gtrim} if channel == 0 else {"gtrim_q": gtrim}
            settings.append(Setting(f"trim_c{channel}_g{gtrim}_straight", whole(channel), **trims))
            settings.append(Setting(f"trim_c{channel}_g{gtrim}_cross", whole(channel, -1), **trims))
    return settings


def noise_settings():
    """(label, setting, output node) of every noise run."""
    quiet = Setting("quiet", np.zeros((2, model.CELLS), dtype=int))
    runs = [(f"network_{probe}", quiet, f"probe_{probe}") for probe in ("i", "q", "sum", "quad")]
    runs += [("output_quiet", quiet, "o_p,o_n"),
             ("output_i", Setting("i", whole(0)), "o_p,o_n"),
             ("output_q", Setting("q", whole(1)), "o_p,o_n"),
             ("output_code4", Setting("code4", model.signs(4)), "o_p,o_n")]
    return runs


def deck_lines(header, netlist, vdd, points, with_noise):
    omega = 2 * np.pi * NOISE_HZ
    rig = RIG.replace("{shift_siemens}", f"{omega * QUADRATURE_PROBE_F:.6g}").replace(
        "{shift_farad}", f"{QUADRATURE_PROBE_F:g}")
    control = ["setplot const", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]

    control += ac_lines(ac_settings(), vdd, f"lin {points} {START_HZ:g} {STOP_HZ:g}")

    if with_noise:
        for label, setting, output in noise_settings():
            control += setting.alter_lines(vdd)
            control += [f"noise v({output}) vin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                        f"let noise_{label} = onoise_spectrum",
                        f"let noise_gain_{label} = onoise_spectrum / inoise_spectrum",
                        f"print noise_{label}", f"print noise_gain_{label}", "destroy all"]

    return frame(f"model blocks: {len(ac_settings())} ac states", header, netlist, rig, control)


def ac_lines(settings, vdd, sweep):
    control = []
    for setting in settings:
        control += setting.alter_lines(vdd)
        control += [f"ac {sweep}",
                    "let vi = v(xdut.i_p) - v(xdut.i_n)", "let vq = v(xdut.q_p) - v(xdut.q_n)",
                    "let vsum = v(sum_p) - v(sum_n)", "let vout = v(o_p) - v(o_n)",
                    f"wrdata {setting.name}.txt {' '.join(VECTORS)}", "destroy all"]
    return control


def frame(title, header, netlist, rig, control):
    return [f"* {title}", header.rstrip(), f'.include "{netlist}"',
            f'.include "{ROOT / "spice" / "ammvec.spice"}"', f'.include "{ROOT / "benches" / "include" / "rig.spice"}"',
            rig, ngspice.OP_OPTIONS, ".control", *control, ".endc", ".end", ""]


def read_echoes(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ngspice.SimulationError(f"{log}: unreadable value in '{line.strip()}'") from None
    return values


def run(folder, name, header, netlist, vdd, points, with_noise):
    """Every block run at one supply and temperature, and the parameters fitted from them."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    log = ngspice.simulate(folder, name, deck_lines(header, netlist, vdd, points, with_noise))
    echoes = read_echoes(log)

    frequency, waves = read_waves(folder, ac_settings())
    parameters = fit(frequency, waves)
    if with_noise:
        parameters.noise = fit_noise(parameters, echoes)
    return parameters, echoes


def read_waves(folder, settings):
    waves = {}
    frequency = None
    for setting in settings:
        frequency_here, vectors = measure.read_wrdata(folder / f"{setting.name}.txt")
        missing = [vector for vector in VECTORS if vector not in vectors]
        if missing:
            raise measure.DataError(f"{setting.name}.txt lacks {missing}")
        if frequency is not None and not np.allclose(frequency_here, frequency):
            raise measure.DataError(f"{setting.name}.txt has another frequency grid")
        frequency = frequency_here
        waves[setting.name] = vectors
    return frequency, waves


def run_cells(folder, name, header, netlist, vdd, frequency=NOISE_HZ):
    """(2, 4) gain of every cell at one frequency with 15 units routed, as the model fits it."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    units = model.ROUTED[0]
    settings = [setting for channel in range(2) for setting in cell_settings(channel, units)]
    control = ["setplot const", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    control += ac_lines(settings, vdd, f"lin 1 {frequency:g} {frequency:g}")
    ngspice.simulate(folder, name, frame(f"cell gains: {len(settings)} ac states", header, netlist,
                                         ngspice.QUIET_SOURCE, control))
    _, waves = read_waves(folder, settings)
    return np.array([cell_gains(waves, channel, units)[:, 0] for channel in range(2)])


def cell_gains(waves, channel, units):
    """(4, F) gain of each cell from its gates to the sum nodes, half the change when it turns over,
    as (S0 - S16)/2 for a whole arm."""
    gate = ("vi", "vq")[channel]
    start = waves[f"cells_c{channel}_n{units}_base"]
    return np.array([(start["vsum"] - waves[f"cells_c{channel}_n{units}_flip{cell}"]["vsum"]) / (2 * start[gate])
                     for cell in range(model.CELLS)])


def echo(echoes, name):
    if name not in echoes:
        raise ngspice.SimulationError(f"the block run printed no {name}")
    value = echoes[name]
    if not np.isfinite(value):
        raise ngspice.SimulationError(f"{name} is not finite")
    return value


def fit(frequency, waves):
    """Parameters from the ac runs."""
    network = np.array([[waves[f"network_q{qtrim}"][vector] for qtrim in range(8)] for vector in ("vi", "vq")])

    cells = np.empty((2, len(model.ROUTED), model.CELLS, len(frequency)), dtype=complex)
    output = np.empty((2, len(frequency)), dtype=complex)
    gates = ("vi", "vq")
    for channel in range(2):
        for point, units in enumerate(model.ROUTED):
            cells[channel, point] = cell_gains(waves, channel, units)
            if channel == 0:
                start = waves[f"cells_c{channel}_n{units}_base"]
                output[point] = start["vout"] / start["vsum"]

    # The gain-trim law is the channel's own AC gain at every code, because the drawn DAC
    # renumbers its devices and no unit current can be read by name.
    trim_gain = np.empty((2, 8, len(frequency)), dtype=complex)
    for channel in range(2):
        arm = [(waves[f"trim_c{channel}_g{gtrim}_straight"]["vout"] - waves[f"trim_c{channel}_g{gtrim}_cross"]["vout"])
               / (2 * waves[f"trim_c{channel}_g{gtrim}_straight"][gates[channel]]) for gtrim in range(8)]
        trim_gain[channel] = np.array(arm) / arm[model.MID]

    return model.Parameters(frequency=frequency, network=network, cells=cells, output=output,
                            trim_gain=trim_gain)


def fit_noise(parameters, echoes):
    """Network cross-spectra from the gate probes, channel and output noise from the output runs."""
    power = {label: echo(echoes, f"noise_{label}") ** 2 for label, _, _ in noise_settings()}
    s_ii, s_qq = power["network_i"], power["network_q"]
    real = (power["network_sum"] - s_ii - s_qq) / 2
    imaginary = (s_ii + s_qq - power["network_quad"]) / 2
    network = np.array([[s_ii, real + 1j * imaginary], [real - 1j * imaginary, s_qq]])
    noise = model.Noise(frequency=NOISE_HZ, network=network, channel=np.zeros(2), output=power["output_quiet"])

    # each channel with its 15 units routed, less the network's share and the output's own
    at = int(np.flatnonzero(np.isclose(parameters.frequency, NOISE_HZ, rtol=1e-6))[0])
    for channel, label in enumerate(("output_i", "output_q")):
        gains = model.channel_gains(parameters, whole(channel), model.MID, model.MID)[:, at]
        network_share = np.real(gains @ network @ gains.conj())
        excess = power[label] - power["output_quiet"] - network_share
        noise.channel[channel] = excess / abs(gains[channel]) ** 2
    return noise


def transistor_nf_db(echoes, label="code4"):
    """Noise figure of a state simulated whole, source at T0."""
    total = echo(echoes, f"noise_output_{label}")
    gain = echo(echoes, f"noise_gain_output_{label}")
    return float(measure.noise_figure_db(total / gain, model.SOURCE_OHM))
