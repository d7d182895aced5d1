"""Fit of the quadrature network's values against its real load, over every corner and trim point."""

import argparse
import os
import pickle
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ammvec import measure, ngspice, procedure, trim

ROOT = ngspice.ROOT
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "ammvec.limits.toml"
BAND_HZ = ngspice.BAND_HZ
CENTRE = BAND_HZ.index(trim.CENTRE_HZ)
EDGES = [n for n, frequency in enumerate(BAND_HZ) if frequency != trim.CENTRE_HZ]
SOLVE = (procedure.SOLVE_VDD, procedure.SOLVE_TEMP)
POINTS = [(vdd, temp) for temp in (-40.0, 85.0) for vdd in (1.62, 1.98)]
CARDINAL = (0, 8, 16, 24)
NOISE_CODE = 4
NOISE_FREQUENCY = 2.4e9
KT0 = measure.BOLTZMANN * measure.T0
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
JOBS = 2
IMBALANCE_DB = 0.7


class FitError(RuntimeError):
    """A characterisation or a network run that did not give its data."""


# Conditions

@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}_{self.vdd:g}v_{self.temp:g}c"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


def condition(corner, entry, vdd=None, temp=None):
    return Condition(corner, entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"),
                     float(entry["vdd"] if vdd is None else vdd),
                     float(entry["temp"] if temp is None else temp))


def header(cond):
    """The corner's model header, written as sign-off writes it, without mismatch."""
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    res, cap = rescap[cond.res], rescap[cond.cap]
    if cond.res == "nom" and cond.cap == "nom":
        mixed = "res_typical__cap_typical"
    else:
        mixed = f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{cond.process}.spice",
             f"continuous/parameters_res_{cond.res}.spice",
             f"continuous/parameters_cap_{cond.cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{cond.process}.spice", f"corners/{cond.process}/specialized_cells.spice",
             f"rescap/{mixed}.spice", f"rescap/{mixed}__lin.spice"]
    lines = [f"* {cond.corner} temp={cond.temp:g} vdd={cond.vdd:g}",
             *(f".param {name}={value}" for name, value in (
                 ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                 ("process_mc_factor", 1), ("mismatch_factor", 1)))]
    for name in files:
        if not (KIT / name).exists():
            raise FitError(f"kit file {KIT / name} is missing")
        lines.append(f".include {KIT / name}")
    lines += [".option seed=1", f".temp {cond.temp:g}", f".param vdd={cond.vdd:g}"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        return ngspice.simulate(folder, name, lines)
    except ngspice.SimulationError as problem:
        raise FitError(str(problem)) from None


def printed(log, names):
    """name = value lines that a deck echoed, each name exactly once."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise FitError(f"{log}: {match.group(1)} printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{log}: no value for {', '.join(missing[:4])}")
    return values


# Load: the core, DACs and bias seen from the gates

GATES = ("i_p", "i_n", "q_p", "q_n")

LOAD_PORTS = """
* gates driven through 50 ohm ports and biased from vg, outputs into 50 ohm after the DC blocks
""" + "".join(f"""lb_{gate} {gate} vg 1
cd_{gate} {gate} d_{gate} 1u
vp{n + 1} d_{gate} 0 dc 0 ac 1 portnum {n + 1} z0 50
""" for n, gate in enumerate(GATES)) + """cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
vp5 o_p 0 dc 0 ac 1 portnum 5 z0 50
vp6 o_n 0 dc 0 ac 1 portnum 6 z0 50
"""


def _without_instance(text, name):
    """Netlist lines with one instance and its continuation lines left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        if line.lower().startswith(name):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return kept


def core_lines():
    """The top level without its network: rig sources and ammvec's own body at the top."""
    rig = _without_instance((ROOT / "benches" / "include" / "rig.spice").read_text(), "xdut")
    top = (ROOT / "spice" / "ammvec.spice").read_text()
    body = top[top.lower().index(".subckt ammvec"):top.lower().index(".ends")]
    for name in (".subckt", "xqaf", "xli_p", "xli_n", "xlq_p", "xlq_n"):
        body = "\n".join(_without_instance(body, name))
    body = re.sub(r"\bvss\b", "0", body)
    return rig + ["* ammvec without its network", body]


def cells_lines(core, blocks=()):
    blocks = blocks or (ROOT / "spice" / "dac.spice", ROOT / "spice" / "bias.spice")
    return [*(f'.include "{path}"' for path in blocks), f'.include "{core}"']


@dataclass
class Load:
    """What the network drives at one condition, at each band frequency.

    gates[code] is the 4 x 4 admittance at i_p, i_n, q_p, q_n with the outputs in 50 ohm, and
    transfer[code] the 2 x 4 map from gate voltages to o_p, o_n. core_noise is the output noise
    density of the core, DACs and bias alone in code 4 at 2.4 GHz, in V^2/Hz across o_p, o_n.
    gain_trim[arm, code] is the arm's complex gain at that gain trim code against mid code.
    """

    gates: dict
    transfer: dict
    core_noise: float = 0.0
    vg: float = 0.0
    gain_trim: dict = field(default_factory=dict)


LOAD_CODES = CARDINAL + (NOISE_CODE,)
SIX_PORT = " ".join(f"S_{row}_{column}" for row in range(1, 7) for column in range(1, 7))


def characterise(folder, cond, core, blocks=()):
    """The load at one condition from one ngspice run of the core, DACs and bias."""
    control = ["op", "let vg_dc = v(vg)", 'echo "vg_dc = $&vg_dc"', "set wr_singlescale", "set wr_vecnames"]
    for code in LOAD_CODES:
        control += ngspice.state_lines(code, trim.MID, trim.MID, trim.MID, cond.vdd)
        control += [f"sp lin {len(BAND_HZ)} {BAND_HZ[0]:g} {BAND_HZ[-1]:g}",
                    f"wrdata load_{code}.txt {SIX_PORT}", "destroy all"]
    control += ngspice.state_lines(NOISE_CODE, trim.MID, trim.MID, trim.MID, cond.vdd)
    control += [f"noise v(o_p,o_n) vp1 lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                "setplot noise1", "print all"]
    deck = [f"* load of the network at {cond.label}", header(cond).rstrip(), *cells_lines(core, blocks),
            *core_lines(), LOAD_PORTS, ngspice.OP_OPTIONS, ".control", *control, ".endc", ".end", ""]
    log = run_deck(folder, "load", deck)

    gates, transfer = {}, {}
    for code in LOAD_CODES:
        frequency, s = measure.read_sparameters(folder / f"load_{code}.txt", 6)
        if not np.allclose(frequency, BAND_HZ):
            raise FitError(f"load_{code}.txt holds {frequency}, not the band")
        y = s_to_y(s)
        gates[code] = y[:, :4, :4] - y[:, :4, 4:] @ np.linalg.solve(y[:, 4:, 4:] + np.eye(2) / measure.Z0, y[:, 4:, :4])
        transfer[code] = -np.linalg.solve(y[:, 4:, 4:] + np.eye(2) / measure.Z0, y[:, 4:, :4])
    return Load(gates, transfer, core_noise(log), printed(log, ["vg_dc"])["vg_dc"])


# A DAC step moves the arm's gain by about 0.7 dB and turns it by about a degree through the
# cascode-source pole. The solve meets that turn with qtrim's coarse steps, so the fit must see it.
GAIN_CODES = range(2, 7)


def characterise_gain_trim(folder, cond, core, blocks=()):
    """Each arm's gain at every code in GAIN_CODES against mid code, gates driven as in codes 0 and 8."""
    control = ["op", "set wr_singlescale", "set wr_vecnames"]
    for arm, code in (("i", 0), ("q", 8)):
        for gtrim in GAIN_CODES:
            codes = (gtrim, trim.MID) if arm == "i" else (trim.MID, gtrim)
            control += ngspice.state_lines(code, trim.MID, *codes, cond.vdd)
            control += [f"sp lin {len(BAND_HZ)} {BAND_HZ[0]:g} {BAND_HZ[-1]:g}",
                        f"wrdata gain_{arm}{gtrim}.txt {SIX_PORT}", "destroy all"]
    deck = [f"* gain trim of the arms at {cond.label}", header(cond).rstrip(), *cells_lines(core, blocks),
            *core_lines(), LOAD_PORTS, ngspice.OP_OPTIONS, ".control", *control, ".endc", ".end", ""]
    run_deck(folder, "gain_trim", deck)

    turns = {}
    for arm, drive in (("i", [0.5, -0.5, 0, 0]), ("q", [0, 0, 0.5, -0.5])):
        gains = {}
        for gtrim in GAIN_CODES:
            frequency, s = measure.read_sparameters(folder / f"gain_{arm}{gtrim}.txt", 6)
            if not np.allclose(frequency, BAND_HZ):
                raise FitError(f"gain_{arm}{gtrim}.txt holds {frequency}, not the band")
            y = s_to_y(s)
            transfer = -np.linalg.solve(y[:, 4:, 4:] + np.eye(2) / measure.Z0, y[:, 4:, :4])
            gains[gtrim] = (transfer[:, 0, :] - transfer[:, 1, :]) @ np.array(drive)
        turns |= {(arm, gtrim): gains[gtrim] / gains[trim.MID] for gtrim in GAIN_CODES}
    return turns


def s_to_y(s, z0=measure.Z0):
    """Admittance matrices from S-parameters with one reference impedance on every port."""
    s = np.asarray(s, dtype=complex)
    unit = np.broadcast_to(np.eye(s.shape[-1]), s.shape)
    return np.linalg.solve(unit + s, unit - s) / z0


def core_noise(log):
    """Output noise power density of the devices inside the core, DACs and bias, from `print all`."""
    total, found = 0.0, 0
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(onoise\S*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) == "onoise_spectrum":
            continue
        # device totals only, each of which is listed beside its parts
        name = match.group(1)
        if re.search(r"\.(xcore|xdac_i|xdac_q|xbias)\.", name) and re.search(r"(fet_01v8|\.rbody|\.rhead)$", name):
            total += float(match.group(2)) ** 2
            found += 1
    if not found:
        raise FitError(f"{log}: no device noise of the core in the noise listing")
    return total


# Network

SEGMENT_WIDTH = 5.73
SEGMENT_NAMES = "abcdefghijklmnopqrstuvwxyz"


@dataclass
class Values:
    """The network's geometry: MIM sides and resistor lengths in um, inductors in nH.

    Every new resistor segment is w = 5.73 um, so a resistance is a length and a count. The
    line resistor sits in the I line after the series MIM (line_arm "i") or in the Q line after
    the series inductor ("q"). cq = 0 joins the Q shunt resistor halves without a MIM.
    """

    cac: float = 54.62
    ci: float = 31.46
    li: float = 6.0
    ri_length: float = 2.1
    cfix: float = 7.466
    lq: float = 6.3
    rq_length: float = 2.6
    cq: float = 37.84
    ri_count: int = 4
    rq_count: int = 2
    re_count: int = 0
    re_length: float = 0.5
    re_width: float = SEGMENT_WIDTH
    line_arm: str = "i"
    only: tuple = ()

    LOWER = {"cac": 20.0, "ci": 8.0, "li": 1.0, "ri_length": 0.5, "lq": 1.0, "rq_length": 0.5, "cq": 8.0,
             "re_length": 0.5}
    UPPER = {"cac": 90.0, "ci": 80.0, "li": 15.0, "ri_length": 12.0, "lq": 15.0, "rq_length": 12.0, "cq": 80.0,
             "re_length": 12.0}

    def __post_init__(self):
        if self.line_arm not in ("i", "q"):
            raise FitError(f"line resistor arm {self.line_arm!r} is neither i nor q")

    @property
    def free_names(self):
        if self.only:
            return tuple(self.only)
        names = ["cac", "ci", "li", "ri_length", "lq", "rq_length"]
        if self.cq:
            names.append("cq")
        if self.re_count:
            names.append("re_length")
        return tuple(names)

    def free(self):
        return np.array([getattr(self, name) for name in self.free_names])

    def with_free(self, x):
        return Values(**{**self.__dict__, **dict(zip(self.free_names, (float(v) for v in x)))})

    def rounded(self):
        """Values as drawn: sides and lengths on a 10 nm grid, inductors in 50 pH steps."""
        grid = {name: round(getattr(self, name), 2) for name in ("cac", "ci", "ri_length", "cfix",
                                                                 "rq_length", "cq", "re_length")}
        coils = {name: round(getattr(self, name) * 20) / 20 for name in ("li", "lq")}
        return Values(**{**self.__dict__, **grid, **coils})


def segment_name(n):
    """a to z, then aa, ab and on."""
    letters = len(SEGMENT_NAMES)
    return SEGMENT_NAMES[n] if n < letters else SEGMENT_NAMES[n // letters - 1] + SEGMENT_NAMES[n % letters]


def _segments(prefix, a, b, count, length, width=SEGMENT_WIDTH):
    if count > len(SEGMENT_NAMES) * (len(SEGMENT_NAMES) + 1):
        raise FitError(f"{count} segments of {prefix} are more than the names allow")
    return [f"{prefix}{segment_name(n)} {a} {b} vss sky130_fd_pr__res_high_po w={width} l={length}"
            for n in range(count)]


def network_lines(values, name="qaf", symbolic=False):
    """The network subcircuit; symbolic leaves the free values as subcircuit parameters."""
    v = {key: (f"{{{key}}}" if symbolic and key in values.free_names else getattr(values, key))
         for key in values.__dict__}
    q_line = bool(values.re_count) and values.line_arm == "q"
    ports = "in_p in_n i_p i_n q_p q_n vg n_p n_n ri_p ri_n " + ("lq_p lq_n " if q_line else "") + "qtrim0 qtrim1 qtrim2 vss"
    params = (" params: " + " ".join(f"{key}={getattr(values, key):g}" for key in values.free_names)) if symbolic else ""
    line = {"i": bool(values.re_count) and values.line_arm == "i", "q": bool(values.re_count) and values.line_arm == "q"}
    lines = [f".subckt {name} {ports}{params}", ""]
    lines += ["* input coupling",
              f"xcac_p in_p n_p sky130_fd_pr__cap_mim_m3_1 w={v['cac']} l={v['cac']}",
              f"xcac_n in_n n_n sky130_fd_pr__cap_mim_m3_1 w={v['cac']} l={v['cac']}", "",
              "* input bias from vg, 20 kohm keeps it off the match",
              "xrb_p n_p vg vss sky130_fd_pr__res_high_po w=0.35 l=20.5",
              "xrb_n n_n vg vss sky130_fd_pr__res_high_po w=0.35 l=20.5", ""]

    lines += ["* I arm: series C, shunt R, then L (outside) to the vg centre tap",
              "* The shunt resistor is parallel segments, because the head resistance dominates a short one."]
    if line["i"]:
        lines += [f"xci_p n_p ci_p sky130_fd_pr__cap_mim_m3_1 w={v['ci']} l={v['ci']}",
                  f"xci_n n_n ci_n sky130_fd_pr__cap_mim_m3_1 w={v['ci']} l={v['ci']}",
                  *LINE_NOTE]
        lines += _segments("xre_p", "ci_p", "i_p", values.re_count, v["re_length"], v["re_width"])
        lines += _segments("xre_n", "ci_n", "i_n", values.re_count, v["re_length"], v["re_width"])
    else:
        lines += [f"xci_p n_p i_p sky130_fd_pr__cap_mim_m3_1 w={v['ci']} l={v['ci']}",
                  f"xci_n n_n i_n sky130_fd_pr__cap_mim_m3_1 w={v['ci']} l={v['ci']}"]
    lines += _segments("xri_p", "i_p", "ri_p", values.ri_count, v["ri_length"])
    lines += _segments("xri_n", "i_n", "ri_n", values.ri_count, v["ri_length"])
    lines += ["* stands in for the Q bank at mid code, so both arms carry the same load",
              f"xcfix i_p i_n sky130_fd_pr__cap_mim_m3_1 w={v['cfix']} l={v['cfix']}", ""]

    if values.cq:
        lines += ["* Q arm: series L (outside), shunt R + C across the pair",
                  "* The shunt C is large, so the branch is mostly its resistor and the gates' capacitance",
                  "* sets the arm's phase slope in the band."]
    else:
        lines += ["* Q arm: series L (outside), shunt R across the pair",
                  "* q_p and q_n both sit at vg through the series inductors, so the shunt halves join",
                  "* directly and carry no DC current."]
    if line["q"]:
        lines += LINE_NOTE
        lines += _segments("xre_p", "lq_p", "q_p", values.re_count, v["re_length"], v["re_width"])
        lines += _segments("xre_n", "lq_n", "q_n", values.re_count, v["re_length"], v["re_width"])
    if values.cq:
        lines += _segments("xrq_p", "q_p", "rq_p", values.rq_count, v["rq_length"])
        lines += _segments("xrq_n", "q_n", "rq_n", values.rq_count, v["rq_length"])
        lines += [f"xcq rq_p rq_n sky130_fd_pr__cap_mim_m3_1 w={v['cq']} l={v['cq']}", ""]
    else:
        lines += _segments("xrq_p", "q_p", "rq_c", values.rq_count, v["rq_length"])
        lines += _segments("xrq_n", "q_n", "rq_c", values.rq_count, v["rq_length"])
        lines += [""]
    lines += BANK.strip("\n").splitlines()
    lines += [f".ends {name}"]
    return lines


def inductor_lines(values, tag=""):
    """The four lumped inductors that spice/ammvec.spice places around the network."""
    q_end = "lq" if values.re_count and values.line_arm == "q" else "q"
    return [f"xli_p{tag} ri_p{tag} vg ind_q10 l={values.li:g}n", f"xli_n{tag} ri_n{tag} vg ind_q10 l={values.li:g}n",
            f"xlq_p{tag} n_p{tag} {q_end}_p{tag} ind_q10 l={values.lq:g}n",
            f"xlq_n{tag} n_n{tag} {q_end}_n{tag} ind_q10 l={values.lq:g}n"]


LINE_NOTE = ["* line resistor, equalises the I and Q gain",
             "* The segments' capacitance to substrate is part of the fit, so keep their count and size",
             "* when drawing. Fewer, shorter segments of the same resistance move the null and the noise."]


BANK = """
* Q trim bank, 58, 116 and 232 fF, so steps stay under 5.5 degrees and each side reaches 9 at every corner
xct0_p q_p t0_p sky130_fd_pr__cap_mim_m3_1 w=5.235 l=5.235
xct0_n q_n t0_n sky130_fd_pr__cap_mim_m3_1 w=5.235 l=5.235
xsw0 t0_p qtrim0 t0_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xct1_p q_p t1_p sky130_fd_pr__cap_mim_m3_1 w=7.466 l=7.466
xct1_n q_n t1_n sky130_fd_pr__cap_mim_m3_1 w=7.466 l=7.466
xsw1 t1_p qtrim1 t1_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xct2_p q_p t2_p sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
xct2_n q_n t2_n sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
xsw2 t2_p qtrim2 t2_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* switch channels held at 0 V, so an off switch sees Vgs = 0
xrt0_p t0_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt0_n t0_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt1_p t1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt1_n t1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt2_p t2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrt2_n t2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
"""


# Network runs

LOAD_SETS = {"i": (0, 16), "q": (8, 24), "n": (NOISE_CODE,)}
QTRIMS = range(8)


def side_admittance(gates, arm):
    """Admittance from one gate to ground under differential drive of one arm, per frequency."""
    drive = np.zeros(4)
    drive[2 * arm:2 * arm + 2] = (0.5, -0.5)
    current = gates @ drive
    return current[:, 2 * arm] - current[:, 2 * arm + 1]


@dataclass
class Sweep:
    """Gate and input voltages of every candidate, load set, qtrim code and frequency."""

    gates: dict = field(default_factory=dict)    # (k, set, qtrim) -> (nfreq, 4)
    inputs: dict = field(default_factory=dict)   # (k, set, qtrim) -> (nfreq, 2)
    output: dict = field(default_factory=dict)   # k -> v(out)/vin at 2.4 GHz, qtrim 4
    noise: dict = field(default_factory=dict)    # k -> network output noise, V^2/Hz


def structures(candidates):
    """Subcircuit name of every candidate, one subcircuit for each distinct structure."""
    names, bodies = [], {}
    for values in candidates:
        body = tuple(network_lines(values, "qaf_fit", symbolic=True)[1:])
        bodies.setdefault(body, (f"qaf_fit{len(bodies)}", values))
        names.append(bodies[body][0])
    return names, [network_lines(values, name, symbolic=True) for name, values in bodies.values()]


def network_deck(cond, load, candidates, with_noise, drawn=None):
    """Every candidate at every load set and band frequency. With drawn, the network is that
    extracted qaf and only the lumped inductors differ between candidates."""
    if drawn:
        names, subcircuits = ["qaf"] * len(candidates), [[f'.include "{drawn}"']]
    else:
        names, subcircuits = structures(candidates)
    lines = [f"* network fit at {cond.label}, {len(candidates)} candidates", header(cond).rstrip(),
             f'.include "{ROOT / "spice" / "ind_q10.spice"}"',
             *(line for subcircuit in subcircuits for line in subcircuit),
             "vin src_p 0 dc 0 ac 1", "ein src_n 0 src_p 0 -1", f"vvg vg 0 dc {load.vg:g}",
             "vqtrim0 qtrim0 0 dc 0", "vqtrim1 qtrim1 0 dc 0", f"vqtrim2 qtrim2 0 dc {cond.vdd:g}"]
    vectors = []
    for k, values in enumerate(candidates):
        params = "" if drawn else " ".join(f"{name}={getattr(values, name):.6g}" for name in values.free_names)
        for label, codes in LOAD_SETS.items():
            if label == "n" and not with_noise:
                continue
            gates = np.mean([load.gates[code] for code in codes], axis=0)
            for m, frequency in enumerate(BAND_HZ):
                tag = f"{k}{label}{m}"
                omega = 2 * np.pi * frequency
                q_line = bool(values.re_count) and values.line_arm == "q"
                ends = f"n_p{tag} n_n{tag} ri_p{tag} ri_n{tag} " + (f"lq_p{tag} lq_n{tag} " if q_line else "")
                lines += [f"rs_p{tag} src_p in_p{tag} 50 noisy=0", f"rs_n{tag} src_n in_n{tag} 50 noisy=0",
                          f"x{tag} in_p{tag} in_n{tag} i_p{tag} i_n{tag} q_p{tag} q_n{tag} vg {ends}qtrim0 qtrim1 qtrim2 0 {names[k]} {params}",
                          *inductor_lines(values, tag)]
                for arm, name in enumerate("iq"):
                    y = side_admittance(gates, arm)[m]
                    if y.imag <= 0:
                        raise FitError(f"gate admittance {y} at {frequency:g} Hz is not capacitive")
                    for side in "pn":
                        node = f"{name}_{side}{tag}"
                        lines += [f"gl{node} {node} 0 {node} 0 {y.real:.6g}", f"cl{node} {node} 0 {y.imag / omega:.6g}"]
                vectors += [f"v({node}{tag})" for node in ("i_p", "i_n", "q_p", "q_n", "in_p", "in_n")]
                if label == "n" and m == CENTRE:
                    lines += output_lines(k, tag, load.transfer[NOISE_CODE][m], omega)
                    vectors.append(f"v(out{k})")

    # Saving only what is read keeps wrdata quick; with every node saved it takes seconds a call.
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]
    for qtrim in QTRIMS:
        control += [f"alter vqtrim{bit} dc = {cond.vdd * (qtrim >> bit & 1):g}" for bit in range(3)]
        control += [f"ac lin {len(BAND_HZ)} {BAND_HZ[0]:g} {BAND_HZ[-1]:g}",
                    f"wrdata net_{qtrim}.txt {' '.join(vectors)}", "destroy all"]
    if with_noise:
        control += ["delete all"]
        control += [f"alter vqtrim{bit} dc = {cond.vdd * (trim.MID >> bit & 1):g}" for bit in range(3)]
        for k in range(len(candidates)):
            control += [f"noise v(out{k}) vin lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                        "let density = onoise_spectrum^2", f'echo "noise{k} = $&density"', "destroy all"]
    return lines + [".control", *control, ".endc", ".end", ""]


def output_lines(k, tag, transfer, omega):
    """v(out{k}) = o_p - o_n of the core for the gate voltages of copy tag, noiseless.

    The imaginary part of each transfer term is a capacitor current, read by a 0 V source into
    a virtual ground and copied onto the summing node.
    """
    weights = transfer[0] - transfer[1]
    lines = [f"gout{k} out{k} 0 out{k} 0 1000"]
    for gate, weight in zip(GATES, weights):
        node = f"{gate}{tag}"
        lines += [f"gre{node} 0 out{k} {node} 0 {1000 * weight.real:.6g}",
                  f"eim{node} im{node} 0 {node} 0 1",
                  f"cim{node} im{node} sim{node} {1000 * abs(weight.imag) / omega:.6g}",
                  f"vim{node} sim{node} 0 0",
                  f"fim{node} 0 out{k} vim{node} {np.sign(weight.imag):g}"]
    return lines


def sweep(folder, cond, load, candidates, with_noise, drawn=None):
    deck = network_deck(cond, load, candidates, with_noise, drawn)
    log = run_deck(folder, "network", deck)
    result = Sweep()
    for qtrim in QTRIMS:
        frequency, vectors = measure.read_wrdata(folder / f"net_{qtrim}.txt")
        if not np.allclose(frequency, BAND_HZ):
            raise FitError(f"net_{qtrim}.txt holds {frequency}, not the band")
        vectors = {name.lower(): value for name, value in vectors.items()}
        for k in range(len(candidates)):
            for label in LOAD_SETS:
                if label == "n" and not with_noise:
                    continue
                columns = [[vectors[f"v({node}{k}{label}{m})"][m] for m in range(len(BAND_HZ))]
                           for node in ("i_p", "i_n", "q_p", "q_n", "in_p", "in_n")]
                columns = np.array(columns).T
                result.gates[k, label, qtrim] = columns[:, :4]
                result.inputs[k, label, qtrim] = columns[:, 4:]
            if qtrim == trim.MID and with_noise:
                result.output[k] = vectors[f"v(out{k})"][CENTRE]
    if with_noise:
        noise = printed(log, [f"noise{k}" for k in range(len(candidates))])
        result.noise = {k: noise[f"noise{k}"] for k in range(len(candidates))}
    return result


# Figures of one candidate

def output_vector(load, code, gates):
    """Differential output of one code for gate voltages (nfreq, 4)."""
    transfer = load.transfer[code]
    return np.einsum("fj,fj->f", transfer[:, 0, :] - transfer[:, 1, :], gates)


def arms(load, result, k, qtrim):
    """I and Q arm vectors through the core, as the trim bench forms them from codes 0, 8, 16, 24."""
    gates_i, gates_q = result.gates[k, "i", qtrim], result.gates[k, "q", qtrim]
    a_i = (output_vector(load, 0, gates_i) - output_vector(load, 16, gates_i)) / 2
    a_q = (output_vector(load, 8, gates_q) - output_vector(load, 24, gates_q)) / 2
    return a_i, a_q


def gate_quadrature_deg(gates):
    """Quadrature error at the gates as the qaf_trim bench reads it."""
    vi = gates[:, 0] - gates[:, 1]
    vq = gates[:, 2] - gates[:, 3]
    return np.degrees(np.angle(-vq / vi * -1j)), 20 * np.log10(np.abs(vq / vi))


def return_loss_db(inputs):
    current = (1 - inputs[:, 0]) / 50
    impedance = (inputs[:, 0] - inputs[:, 1]) / current
    return -20 * np.log10(np.abs((impedance - 100) / (impedance + 100)))


def noise_figure_db(load, result, k):
    gain = abs(result.output[k]) ** 2
    return float(10 * np.log10(1 + (result.noise[k] + load.core_noise) / (gain * KT0 * 100)))


def gain_trimmed(load, a_i, a_q, gtrim_i, gtrim_q):
    """Both arms at the given gain trim codes, each with its measured gain and turn."""
    turns = getattr(load, "gain_trim", None) or {}
    missing = [key for key in (("i", gtrim_i), ("q", gtrim_q)) if key not in turns]
    if missing:
        raise FitError(f"the load holds no gain trim run for {missing}")
    return a_i * turns["i", gtrim_i], a_q * turns["q", gtrim_q]


def trim_codes(arms_by_qtrim, load):
    """qtrim, gtrim_i and gtrim_q as the trim solve picks them, from both arms at each qtrim and
    the DACs' measured gain and turn at each gain code."""
    results = []
    for qtrim, (a_i, a_q) in enumerate(arms_by_qtrim):
        for gtrim_i in GAIN_CODES:
            for gtrim_q in GAIN_CODES:
                if abs(gtrim_i + gtrim_q - 2 * trim.MID) > trim.SPLIT_SLACK:
                    continue
                states = trim.predict(*gain_trimmed(load, a_i, a_q, gtrim_i, gtrim_q))
                results.append((measure.phase_rms_deg(states).max(), measure.gain_rms_db(states).max(),
                                (qtrim, gtrim_i, gtrim_q)))
    best = min(result[0] for result in results)
    return min((result for result in results if result[0] <= best + trim.TIE_DEG), key=lambda result: result[1])[2]


# Study over every corner and trim point

@dataclass
class Study:
    folder: Path
    core: Path
    conditions: dict = field(default_factory=dict)   # label -> Condition
    solve: dict = field(default_factory=dict)        # group -> label of its 1.8 V, 27 C run
    points: dict = field(default_factory=dict)       # group -> labels of its trim points
    nominal: dict = field(default_factory=dict)      # corner -> label at its own supply and temperature
    loads: dict = field(default_factory=dict)        # label -> Load
    runs: int = 0
    jobs: int = JOBS
    imbalance_db: float = IMBALANCE_DB
    drawn: Path = None                               # extracted qaf, when only the inductors are fitted
    blocks: tuple = ()                               # extracted dac and bias, else their schematics

    @classmethod
    def plan(cls, folder, core, names=None):
        study = cls(Path(folder), Path(core))
        entries = corners()
        groups = {}
        for name, entry in entries.items():
            key = (entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"))
            groups.setdefault(key, name)
        for name in groups.values():
            if names and name not in names:
                continue
            entry = entries[name]
            study.solve[name] = study.add(condition(name, entry, *SOLVE))
            study.points[name] = [study.add(condition(name, entry, vdd, temp)) for vdd, temp in POINTS]
        for name, entry in entries.items():
            key = (entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"))
            group = groups[key]
            if group in study.solve:
                study.nominal[name] = study.add(condition(group, entries[group], entry["vdd"], entry["temp"]))
        return study

    def add(self, cond):
        self.conditions.setdefault(cond.label, cond)
        return cond.label

    def characterise(self, reuse=False):
        """Loads at every condition; reuse takes them from this folder's previous characterisation."""
        stored = self.folder / "loads.pickle"
        if reuse and stored.exists():
            with open(stored, "rb") as handle:
                self.loads = pickle.load(handle)
            missing = set(self.conditions) - set(self.loads)
            if missing:
                raise FitError(f"{stored} holds no load for {sorted(missing)}")
        else:
            def one(label):
                return label, characterise(self.folder / "load" / label, self.conditions[label], self.core,
                                           self.blocks)
            with ThreadPoolExecutor(self.jobs) as pool:
                self.loads = dict(pool.map(one, sorted(self.conditions)))

        # loads stored before the gain trim runs existed get them added
        def turns(label):
            return label, characterise_gain_trim(self.folder / "load" / label, self.conditions[label], self.core,
                                                 self.blocks)
        bare = sorted(label for label in self.conditions if not getattr(self.loads[label], "gain_trim", None))
        with ThreadPoolExecutor(self.jobs) as pool:
            for label, found in pool.map(turns, bare):
                self.loads[label].gain_trim = found
        with open(stored, "wb") as handle:
            pickle.dump(self.loads, handle)

    def evaluate(self, candidates):
        """Figures of every candidate at every condition, from one network run per condition."""
        noisy = set(self.nominal.values())
        self.runs += 1

        def one(label):
            folder = self.folder / "network" / label
            return label, sweep(folder, self.conditions[label], self.loads[label], candidates, label in noisy,
                                self.drawn)
        with ThreadPoolExecutor(self.jobs) as pool:
            sweeps = dict(pool.map(one, sorted(self.conditions)))
        results = []
        for k in range(len(candidates)):
            figures = self.figures(sweeps, k)
            results.append((figures, smooth_figures(self, sweeps, k, figures)))
        return results

    def figures(self, sweeps, k):
        figures = {}
        for group, solve_label in self.solve.items():
            load, result = self.loads[solve_label], sweeps[solve_label]
            by_qtrim = [arms(load, result, k, qtrim) for qtrim in QTRIMS]
            qtrim, gtrim_i, gtrim_q = trim_codes(by_qtrim, load)
            figures |= {f"{group}.qtrim": qtrim, f"{group}.gtrim_i": gtrim_i, f"{group}.gtrim_q": gtrim_q}
            figures[f"{group}.imbalance_mid_db"] = float(trim.imbalance_db(*by_qtrim[trim.MID])[CENTRE])
            figures[f"{solve_label}.quadrature_mid_deg"] = float(trim.quadrature_deg(*by_qtrim[trim.MID])[CENTRE])
            for label in [solve_label, *self.points[group]]:
                a_i, a_q = gain_trimmed(self.loads[label], *arms(self.loads[label], sweeps[label], k, qtrim),
                                        gtrim_i, gtrim_q)
                quadrature = trim.quadrature_deg(a_i, a_q)
                figures[f"{label}.quadrature_edge_max_deg"] = float(np.max(np.abs(quadrature[EDGES])))
                figures[f"{label}.quadrature_centre_deg"] = float(quadrature[CENTRE])
        for corner, label in self.nominal.items():
            load, result = self.loads[label], sweeps[label]
            quadrature = {q: gate_quadrature_deg(result.gates[k, "i", q])[0][CENTRE] for q in QTRIMS}
            figures[f"{corner}.quad_code4_deg"] = float(quadrature[trim.MID])
            figures[f"{corner}.span_min_deg"] = float(min(quadrature[0] - quadrature[trim.MID],
                                                          quadrature[trim.MID] - quadrature[7]))
            figures[f"{corner}.null_code"] = min(QTRIMS, key=lambda q: abs(quadrature[q]))
            figures[f"{corner}.gate_imbalance_mid_db"] = float(gate_quadrature_deg(result.gates[k, "i", trim.MID])[1][CENTRE])
            figures[f"{corner}.return_loss_min_db"] = float(min(
                return_loss_db(result.inputs[k, label_set, trim.MID]).min() for label_set in LOAD_SETS))
            figures[f"{corner}.nf_db"] = noise_figure_db(load, result, k)
        return figures


# Continuous trim, for a smooth fit

def trim_position(centre_by_qtrim):
    """qtrim, as a real number, where the centre quadrature crosses zero, held inside the codes."""
    position = trim._null(np.asarray(centre_by_qtrim))
    return float(np.clip(position, 0, len(QTRIMS) - 1)) if np.isfinite(position) else (
        0.0 if abs(centre_by_qtrim[0]) < abs(centre_by_qtrim[-1]) else float(len(QTRIMS) - 1))


def at_position(curves, position):
    """Per-code curves (ncodes, nfreq) interpolated to a real qtrim."""
    low = min(int(np.floor(position)), len(QTRIMS) - 2)
    share = position - low
    return (1 - share) * curves[low] + share * curves[low + 1]


# Targets

EDGE_DEG = 2.0
NF_DB = 13.5
RETURN_LOSS_DB = 14.0
SPAN_DEG = 9.0
NULL_CODES = (3, 5)
# The fit aims inside the targets by these margins, for the rounding and the model's own error.
# The model reads the noise figure 0.09 dB under the noise bench at every corner (the gates'
# cross admittance and the core's noise with 50 ohm on the gates), which the margin covers.
NF_MARGIN_DB = 0.25
RETURN_LOSS_MARGIN_DB = 1.0
SPAN_MARGIN_DEG = 1.0


def smooth_figures(study, sweeps, k, figures):
    """Quadrature error at each frequency of every condition with qtrim at its continuous null
    and the gain trim at the codes that the solve picked."""
    errors = {}
    for group, solve_label in study.solve.items():
        codes = figures[f"{group}.gtrim_i"], figures[f"{group}.gtrim_q"]

        def curves(label):
            load = study.loads[label]
            return np.array([trim.quadrature_deg(*gain_trimmed(load, *arms(load, sweeps[label], k, q), *codes))
                             for q in QTRIMS])
        position = trim_position(curves(solve_label)[:, CENTRE])
        errors[f"{group}.position"] = position
        for label in [solve_label, *study.points[group]]:
            errors[label] = at_position(curves(label), position)
    return errors


def residuals(study, figures, smooth):
    """Weighted misses, each about one unit where it starts to matter."""
    misses = []
    for group, solve_label in study.solve.items():
        for label in [solve_label, *study.points[group]]:
            misses += list(smooth[label][EDGES])
            misses.append(smooth[label][CENTRE])
        misses.append(figures[f"{group}.imbalance_mid_db"] / study.imbalance_db)
        # keeps the null near mid code at every corner, so the trim keeps reach both ways
        misses.append(figures[f"{solve_label}.quadrature_mid_deg"] / 3)
    misses.append(figures["tt.quad_code4_deg"])
    for corner in study.nominal:
        misses.append(max(0.0, SPAN_DEG + SPAN_MARGIN_DEG - figures[f"{corner}.span_min_deg"]) / 0.3)
        misses.append(max(0.0, figures[f"{corner}.nf_db"] - NF_DB + NF_MARGIN_DB) / 0.03)
        misses.append(max(0.0, RETURN_LOSS_DB + RETURN_LOSS_MARGIN_DB
                          - figures[f"{corner}.return_loss_min_db"]) / 0.3)
    return np.array(misses)


# Fit

STEP = 0.01


def fit(study, start, evaluations, log=print):
    """Least squares on the free values, with each Jacobian from one batch of network runs."""
    seen = {}

    def figures_of(points):
        todo = [x for x in points if tuple(x) not in seen]
        if todo:
            for x, result in zip(todo, study.evaluate([start.with_free(x) for x in todo])):
                seen[tuple(x)] = result
        return [seen[tuple(x)] for x in points]

    def misses(x):
        figures, smooth = figures_of([x])[0]
        value = residuals(study, figures, smooth)
        log(f"evaluation {len(seen)}: cost {0.5 * value @ value:.3f}, "
            + ", ".join(f"{name} {v:.3f}" for name, v in zip(start.free_names, x)))
        return value

    def jacobian(x):
        steps = STEP * np.abs(x)
        shifted = [x] + [x + step * np.eye(len(x))[n] for n, step in enumerate(steps)]
        base, *others = [residuals(study, *result) for result in figures_of(shifted)]
        return np.column_stack([(other - base) / step for other, step in zip(others, steps)])

    x0 = start.free()
    lower = [Values.LOWER[name] for name in start.free_names]
    upper = [Values.UPPER[name] for name in start.free_names]
    solution = least_squares(misses, x0, jac=jacobian, bounds=(lower, upper), x_scale=x0,
                             max_nfev=evaluations, method="trf")
    return start.with_free(solution.x)


# The network as spice/qaf.spice carries it

def values_from(path=ROOT / "spice" / "qaf.spice", top=ROOT / "spice" / "ammvec.spice"):
    """Values of a network file of this structure, with its inductors from the top level; the bank
    and bias resistors are fixed."""
    text = Path(path).read_text() + "\n" + Path(top).read_text()

    def geometry(name):
        match = re.search(rf"^{name}\s.*?\bw=([\d.]+)\s+l=([\d.]+)", text, re.M | re.I)
        if not match:
            raise FitError(f"{path}: no {name}")
        return float(match.group(1)), float(match.group(2))

    def coil(name):
        match = re.search(rf"^{name}\s.*?\bl=([\d.]+)n", text, re.M | re.I)
        if not match:
            raise FitError(f"{path}: no {name}")
        return float(match.group(1))

    def count(prefix):
        return len(re.findall(rf"^{prefix}[a-z]+\s", text, re.M | re.I))

    def nodes(name):
        match = re.search(rf"^{name}\s+(\S+)\s+(\S+)", text, re.M | re.I)
        if not match:
            raise FitError(f"{path}: no {name}")
        return match.group(1).lower(), match.group(2).lower()

    joined = nodes("xrq_pa")[1] == nodes("xrq_na")[1]
    values = Values(cac=geometry("xcac_p")[0], ci=geometry("xci_p")[0], li=coil("xli_p"),
                    ri_length=geometry("xri_pa")[1], cfix=geometry("xcfix")[0], lq=coil("xlq_p"),
                    rq_length=geometry("xrq_pa")[1], cq=0.0 if joined else geometry("xcq")[0],
                    ri_count=count("xri_p"), rq_count=count("xrq_p"), re_count=count("xre_p"))
    if joined and re.search(r"^xcq\s", text, re.M | re.I):
        raise FitError(f"{path}: the Q shunt halves are joined and a Q shunt MIM is still there")
    if values.re_count:
        values.re_width, values.re_length = geometry("xre_pa")
        arm = {"ci_p": "i", "lq_p": "q"}.get(nodes("xre_pa")[0])
        if arm is None:
            raise FitError(f"{path}: xre_pa sits neither after the I series MIM nor after the Q series inductor")
        values.line_arm = arm
    if count("xri_n") != values.ri_count or count("xrq_n") != values.rq_count or count("xre_n") != values.re_count:
        raise FitError(f"{path}: the p and n halves differ in segment counts")
    return values


def segment_ohms(width, length):
    """One res_high_po segment at tt and 30 C, head and body, as the kit's model adds them."""
    weff = width - 0.001
    return 345.8312 / (weff + 0.1558) + 325.0 * (length + 0.247) / weff


def resistance_note(values):
    note = (f"I shunt {values.ri_count} x l={values.ri_length} ({segment_ohms(SEGMENT_WIDTH, values.ri_length) / values.ri_count:.1f} ohm), "
            f"Q shunt {values.rq_count} x l={values.rq_length} ({segment_ohms(SEGMENT_WIDTH, values.rq_length) / values.rq_count:.1f} ohm), "
            + (f"Q shunt MIM {values.cq} um" if values.cq else "Q shunt halves joined"))
    if values.re_count:
        note += (f", {values.line_arm.upper()} line {values.re_count} x w={values.re_width} l={values.re_length} "
                 f"({segment_ohms(values.re_width, values.re_length) / values.re_count:.2f} ohm)")
    return note + ", at tt"


# Report

def summary(study, figures, smooth):
    rows = []
    for group, solve_label in study.solve.items():
        rows.append(f"{group}: qtrim {figures[f'{group}.qtrim']} (continuous {smooth[f'{group}.position']:.2f}), "
                    f"gtrim_i {figures[f'{group}.gtrim_i']}, gtrim_q {figures[f'{group}.gtrim_q']}, "
                    f"imbalance at mid codes {figures[f'{group}.imbalance_mid_db']:+.2f} dB")
        for label in [solve_label, *study.points[group]]:
            rows.append(f"  {label}: quadrature_edge_max_deg {figures[f'{label}.quadrature_edge_max_deg']:.2f}, "
                        f"centre {figures[f'{label}.quadrature_centre_deg']:+.2f}, continuous trim "
                        + " ".join(f"{value:+.2f}" for value in smooth[label]))
    for corner in study.nominal:
        rows.append(f"{corner}: nf_db {figures[f'{corner}.nf_db']:.2f}, return_loss_min_db "
                    f"{figures[f'{corner}.return_loss_min_db']:.2f}, span_min_deg {figures[f'{corner}.span_min_deg']:.2f}, "
                    f"null_code {figures[f'{corner}.null_code']}, quad_code4_deg {figures[f'{corner}.quad_code4_deg']:+.2f}, "
                    f"imbalance_mid_db {figures[f'{corner}.gate_imbalance_mid_db']:+.2f}")
    misses = residuals(study, figures, smooth)
    rows.append(f"cost {0.5 * misses @ misses:.3f}")
    return rows


def segment_length(width, ohms):
    """Length of one segment of the given resistance at tt, the inverse of segment_ohms."""
    weff = width - 0.001
    return (ohms - 345.8312 / (weff + 0.1558)) * weff / 325.0 - 0.247


def line_study(study, start, counts, length):
    """The start without a line resistor and with one in each arm at each segment count, unfitted.

    Where the start has a line resistor, every count is drawn at its resistance, and counts too
    few for it are left out; otherwise every segment is `length` long.
    """
    candidates = [Values(**{**start.__dict__, "re_count": 0})]
    for arm in ("i", "q"):
        for count in counts:
            if start.re_count:
                ohms = segment_ohms(start.re_width, start.re_length) / start.re_count
                length = round(segment_length(SEGMENT_WIDTH, ohms * count), 2)
                if length < Values.LOWER["re_length"]:
                    continue
            candidates.append(Values(**{**start.__dict__, "re_count": count, "re_length": length,
                                        "re_width": SEGMENT_WIDTH, "line_arm": arm}))
    rows = []
    for values, (figures, smooth) in zip(candidates, study.evaluate(candidates)):
        misses = residuals(study, figures, smooth)
        ohms = segment_ohms(values.re_width, values.re_length) / values.re_count if values.re_count else 0.0
        edges = max(figures[f"{label}.quadrature_edge_max_deg"] for label in study.conditions
                    if f"{label}.quadrature_edge_max_deg" in figures)
        rows.append(f"{values.line_arm if values.re_count else '-'} {values.re_count:3d} x l={values.re_length:g} "
                    f"({ohms:5.2f} ohm): cost {0.5 * misses @ misses:.3f}, edge max {edges:.2f}, imbalance "
                    + " ".join(f"{figures[f'{group}.imbalance_mid_db']:+.2f}" for group in study.solve)
                    + ", nf " + " ".join(f"{figures[f'{corner}.nf_db']:.2f}" for corner in study.nominal)
                    + ", span " + " ".join(f"{figures[f'{corner}.span_min_deg']:.2f}" for corner in study.nominal)
                    + f", null tt {figures['tt.null_code']}, return loss "
                    + f"{min(figures[f'{corner}.return_loss_min_db'] for corner in study.nominal):.2f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--core", help="extracted core netlist; by default signoff extract writes one into the run folder")
    parser.add_argument("--start", default=str(ROOT / "spice" / "qaf.spice"), help="network to start from")
    parser.add_argument("--evaluations", type=int, default=12, help="most evaluations of the fit; 0 reports the start alone")
    parser.add_argument("--reuse-loads", action="store_true", help="take the loads from the run folder's last characterisation")
    parser.add_argument("--line-segments", type=int, help="line resistor segments at w = 5.73 um (0 for none)")
    parser.add_argument("--line-length", type=float, default=0.5, help="starting length of each line resistor segment, um")
    parser.add_argument("--line-arm", choices=("i", "q"), help="arm of the line resistor")
    parser.add_argument("--q-shunt-mim", type=float, help="side of the Q shunt MIM, um (0 joins the resistor halves)")
    parser.add_argument("--i-shunt-segments", type=int, help="segments of the I shunt resistor")
    parser.add_argument("--line-study", help="segment counts, comma separated: report the start with a line resistor "
                        "of each count in each arm, without fitting")
    parser.add_argument("--drawn", action="store_true",
                        help="fit only the lumped inductors around the extracted qaf, loaded by the extracted blocks")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--imbalance-db", type=float, default=IMBALANCE_DB,
                        help="imbalance at mid codes that weighs as much as a degree of quadrature")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.drawn:
            extracted = extract(folder, ("ammvec_core", "dac", "bias", "qaf"))
            core = extracted["ammvec_core"]
        else:
            core = Path(args.core) if args.core else extract(folder)["ammvec_core"]
        study = Study.plan(folder, core)
        if args.drawn:
            study.drawn = extracted["qaf"]
            study.blocks = (extracted["dac"], extracted["bias"])
        study.jobs = args.jobs
        study.imbalance_db = args.imbalance_db
        study.characterise(reuse=args.reuse_loads)
        start = values_from(args.start)
        if args.line_segments is not None:
            start = Values(**{**start.__dict__, "re_count": args.line_segments,
                              "re_width": SEGMENT_WIDTH, "re_length": args.line_length})
        if args.line_arm:
            start = Values(**{**start.__dict__, "line_arm": args.line_arm})
        if args.q_shunt_mim is not None:
            start = Values(**{**start.__dict__, "cq": args.q_shunt_mim})
        if args.i_shunt_segments:
            start = Values(**{**start.__dict__, "ri_count": args.i_shunt_segments})
        if args.drawn:
            start = Values(**{**start.__dict__, "only": ("li", "lq")})
        print(f"start: {start}")
        print(f"start: {resistance_note(start)}")
        if args.line_study:
            counts = [int(count) for count in args.line_study.split(",")]
            for row in line_study(study, start, counts, args.line_length):
                print(row)
            return 0
        for row in summary(study, *study.evaluate([start])[0]):
            print(row)
        if not args.evaluations:
            return 0
        fitted = fit(study, start, args.evaluations, log=lambda row: print(row, flush=True)).rounded()
        print(f"fitted: {fitted}")
        print(f"fitted: {resistance_note(fitted)}")
        for row in summary(study, *study.evaluate([fitted])[0]):
            print(row)
    except (FitError, measure.DataError, trim.TrimError) as problem:
        print(f"fit stopped: {problem}", file=sys.stderr)
        return 1
    lines = network_lines(fitted)
    (folder / "qaf_fitted.spice").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print("* inductors for spice/ammvec.spice")
    print("\n".join(inductor_lines(fitted)))
    return 0


def extract(folder, cells=("ammvec_core",)):
    done = subprocess.run(["signoff", "extract", "signoff/ammvec.toml", *cells, "--to", str(folder / "extract")],
                          cwd=ROOT, capture_output=True, text=True)
    netlists = {cell: folder / "extract" / f"{cell}.spice" for cell in cells}
    if done.returncode or not all(path.exists() for path in netlists.values()):
        raise FitError(f"signoff extract failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    return netlists


if __name__ == "__main__":
    sys.exit(main())
