#!/usr/bin/env python3
"""Real-number model of the channel against its transistors at one corner."""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BACKGROUNDS = [1e-9, 10e-9, 100e-9]
NODES = ("pd", "sub", "vbl", "vls")
LABELS = ["1n", "10n", "100n"]
DEPTH = 0.16
AC_HZ = 20e3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# frames 0 to 2 preset, 3 background, 4 with the laser, in both the transistor run and the model;
# the model goes on to frame 7 for the 20 kHz comparison
BACKGROUND_FRAMES = (3,)
LASER_FRAMES = (4,)
GROSS_PCT = 100
MODEL_FRAMES = 8
PHASES_20K = (0.0, 12.5e-6)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def expand(path, seen=()):
    """Deck text with the benches' own includes written in, relative to the including file."""
    lines = []
    folder = os.path.dirname(path)
    for line in open(path):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = os.path.normpath(os.path.join(folder, match.group(1)))
            # the cells come from the corner's netlist
            if os.path.dirname(target) == os.path.join(ROOT, "circuits"):
                continue
            if target in seen:
                raise BenchError(f"include loop at {target}")
            if not os.path.exists(target):
                raise BenchError(f"missing include {target} (run make rtl)")
            lines.extend(expand(target, seen + (target,)))
        else:
            lines.append(line)
    return lines


def write_deck(work, name, params, extracted, folder=os.path.join("model", "bench")):
    source = os.path.join(ROOT, folder, name + ".sp")
    lines = expand(source)
    text = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}\n", f".include {os.environ['SIGNOFF_NETLIST']}\n"]
    for line in lines[1:]:
        # the last .param of a name wins, so the run's values go ahead of the control section
        if line.lower().startswith(".control"):
            text += [f".param {key}={value}\n" for key, value in params.items()]
        if not extracted:
            line = line.replace("xcore.xlpf_", "xcore.xlpf.").replace("xcore.xint_", "xcore.xint.")
        text.append(line)
    deck = os.path.join(work, name + "_" + "_".join(f"{k}{v}" for k, v in params.items()) + ".sp")
    with open(deck, "w") as out:
        out.writelines(text)
    return deck


def ngspice(work, deck, result, keep_as=None, reuse=False):
    """Run a deck and read its result file, kept under keep_as; with reuse, read a kept file."""
    log = deck[:-3] + ".log"
    path = os.path.join(work, result)
    kept = os.path.join(work, keep_as or result)
    if reuse:
        if not os.path.exists(kept):
            raise BenchError(f"no result {kept} to reuse")
        return [line.split() for line in open(kept) if line.strip() and not line.startswith("#")]
    if os.path.exists(path):
        os.remove(path)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(path).read() if os.path.exists(path) else ""
    if status != 0 or not text.rstrip().endswith("done"):
        raise BenchError(f"ngspice failed on {os.path.basename(deck)} (exit {status}); see {log}")
    if re.search(r"^Error|simulation\(s\) aborted|Fatal", open(log).read(), re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {os.path.basename(deck)}; see {log}")
    if "Transient op started" in open(log).read():
        raise BenchError(f"the operating point of {os.path.basename(deck)} did not converge; see {log}")
    if kept != path:
        shutil.move(path, kept)
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]


def leakage_current(work, deck, reuse=False):
    """Mean droop current of the two integrators from the leakage bench's measurements, A."""
    log = deck[:-3] + ".log"
    if not reuse:
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"ngspice failed on {os.path.basename(deck)} (exit {status}); see {log}")
    text = open(log).read()
    if re.search(r"^Error|simulation\(s\) aborted|Fatal", text, re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {os.path.basename(deck)}; see {log}")
    found = dict(re.findall(r"^(leak_[pn]_pa)\s*=\s*(\S+)", text, re.MULTILINE))
    if set(found) != {"leak_p_pa", "leak_n_pa"}:
        raise BenchError(f"{os.path.basename(deck)} printed no droop of both integrators; see {log}")
    return 0.5 * (number(found["leak_p_pa"]) + number(found["leak_n_pa"])) * 1e-12


def number(text):
    value = float(text)
    if math.isnan(value) or math.isinf(value):
        raise BenchError(f"not a number: {text}")
    return value


def invert(matrix):
    """Inverse of a small complex matrix by gauss-jordan elimination with partial pivoting."""
    size = len(matrix)
    rows = [list(row) + [1.0 if r == k else 0.0 for k in range(size)] for r, row in enumerate(matrix)]
    for col in range(size):
        best = max(range(col, size), key=lambda r: abs(rows[r][col]))
        rows[col], rows[best] = rows[best], rows[col]
        pivot = rows[col][col]
        rows[col] = [value / pivot for value in rows[col]]
        for r in range(size):
            if r != col:
                factor = rows[r][col]
                rows[r] = [value - factor * pivot_row for value, pivot_row in zip(rows[r], rows[col])]
    return [row[size:] for row in rows]


def bisect(function, low, high):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise BenchError("no root in the bracket")
    for _ in range(200):
        mid = 0.5 * (low + high)
        f_mid = function(mid)
        if f_low * f_mid <= 0:
            high = mid
        else:
            low, f_low = mid, f_mid
    return 0.5 * (low + high)


def vdd_level():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def core_parameters(rows):
    """Log stage, copier, sinks and capacitances at each background from model_core.txt."""
    points, admittances, bias, integrators = {}, {}, {}, {}
    for row in rows:
        if row[0] == "point":
            points[(number(row[1]), row[2])] = [number(x) for x in row[3:10]]
        elif row[0] == "ac":
            values = [number(x) for x in row[3:15]]
            admittances[(number(row[1]), row[2])] = [complex(values[2 * k], values[2 * k + 1]) for k in range(6)]
        elif row[0] == "bias":
            bias[number(row[1])] = [number(x) for x in row[2:6]]
        elif row[0] == "integrator":
            values = [number(x) for x in row[2:13]]
            integrators[row[1]] = (values[0], [complex(values[1 + 2 * k], values[2 + 2 * k]) for k in range(4)],
                                   values[9:11])
    omega = 2 * math.pi * AC_HZ
    tables = {}
    for background in BACKGROUNDS:
        key = min(bias, key=lambda b: abs(b - background))
        if abs(key - background) > 1e-3 * background:
            raise BenchError(f"no operating point at {background:g} A")
        iq, imin, i_tail, kelvin = bias[key]
        ut = BOLTZMANN * kelvin / CHARGE
        delta = 0.05 * key
        a, b, c, d = (points[(key, tag)] for tag in "abcd")
        ratio = {tag: p[5] / p[6] for tag, p in zip("abcd", (a, b, c, d))}

        # pair: I_a / I_b = exp((V_sub - V_vbl) / (n_pair UT))
        n_pair = ((b[0] - b[1]) - (a[0] - a[1])) / math.log(ratio["b"] / ratio["a"]) / ut

        # log diodes in weak inversion, I = I_s exp((V_g / n - k V_s) / UT), sources on vls. The
        # source factor k is below 1 (the diode-connected devices' drains follow their gates), and
        # comes from the node that holds its current in each test: vbl against vls in b, sub in c.
        u = a[0] - a[1]
        sub_step = (b[0] - a[0], b[2] - a[2])
        vbl_step = (c[1] - a[1], c[2] - a[2])
        follow = 0.5 * ((b[1] - a[1]) / (b[2] - a[2]) + (c[0] - a[0]) / (c[2] - a[2]))

        def currents(n):
            i_log = delta / (math.exp((sub_step[0] - follow * sub_step[1]) / (n * ut)) - 1)
            i_bl = delta / (math.exp((vbl_step[0] - follow * vbl_step[1]) / (n * ut)) - 1)
            return i_log, i_bl

        def mismatch(n):
            i_log, i_bl = currents(n)
            return math.log(i_log / i_bl) - u / (n * ut)

        if min(sub_step[0] - follow * sub_step[1], vbl_step[0] - follow * vbl_step[1]) <= 0:
            raise BenchError(f"a test current did not raise its log node at {background:g} A")
        n_log = bisect(mismatch, 1.0, 2.5)
        k_source = follow / n_log
        i_log, i_bl = currents(n_log)
        n_lift = (b[2] - a[2]) / math.log((i_log + i_bl + delta) / (i_log + i_bl)) / ut

        # copier gain from the laser held on with the filter held, and the sinks' shares
        step = ((d[0] - a[0]) - follow * (d[2] - a[2])) / (n_log * ut)
        copy_gain = i_log * (math.exp(step) - 1) / (DEPTH * key)
        share = (i_bl - imin) / (copy_gain * key)
        sink_share = (copy_gain * key + imin - i_log) / (copy_gain * key)
        n_pd = -(d[3] - a[3]) / math.log(1 + DEPTH) / ut
        pair_ratio = ratio["a"] / (i_log / i_bl) ** (n_log / n_pair)

        # pair's drain sensitivity: I_a / I_b grows as exp(k (V_da - V_db)); in e, da sits on out_n,
        # 100 mV below out_p, and the gates moved by (V_sub - V_vbl) - u
        e = points[(key, "e")]
        gate_step = ((e[0] - e[1]) - u) / (n_pair * ut)
        drain_gain = (math.log(e[5] / e[6] / ratio["a"]) - gate_step) / (-e[4])

        # capacitance matrix of pd, sub, vbl and vls from the injections, Im(Y) / omega; it is not
        # symmetric, because the copy into sub lags pd, and f2 and f1 alone
        sources = ("iac_pd", "iac_sub", "iac_vbl", "iac_vls")
        rows_of = (3, 0, 1, 2)
        z = [[admittances[(key, source)][row] for source in sources] for row in rows_of]
        y = invert(z)
        if key == BACKGROUNDS[1]:
            admittance_10n = y
        cap = [[y[r][k].imag / omega for k in range(4)] for r in range(4)]
        c_f2 = (1 / admittances[(key, "iac_f2")][4]).imag / omega
        c_f1 = (1 / admittances[(key, "iac_f1")][5]).imag / omega
        for r, first in enumerate(NODES):
            for k, second in enumerate(NODES):
                tables.setdefault(f"c_{first}_{second}", []).append(cap[r][k])

        for name, value in (("copy_gain", copy_gain), ("share", share), ("sink_share", sink_share),
                            ("n_pd", n_pd), ("n_log", n_log), ("k_source", k_source), ("n_lift", n_lift),
                            ("n_pair", n_pair), ("drain_gain", drain_gain),
                            ("iq", iq), ("imin", imin), ("i_tail", i_tail), ("kelvin", kelvin),
                            ("pair_ratio", pair_ratio), ("c_f1", c_f1), ("c_f2", c_f2),
                            ("split", ratio["a"])):
            tables.setdefault(name, []).append(value)
    tables["c_p"] = integrators["vop"][0] / omega
    tables["c_n"] = integrators["von"][0] / omega
    # coupling between the interleaved capacitors: the current that the other holding source takes
    coupling_p, coupling_n = integrators["vop"][2][1] / omega, integrators["von"][2][0] / omega
    if abs(coupling_p - coupling_n) > 0.05 * max(abs(coupling_p), abs(coupling_n), 1e-15):
        raise BenchError(f"the integrators' coupling is not reciprocal: {coupling_p:.3e} F against {coupling_n:.3e} F")
    tables["c_pn"] = 0.5 * (coupling_p + coupling_n)

    # drain-gate pull: with out_n (da's drain in mpy+) driven by 1 V, the nodes answer v = -Z y,
    # with y the column of admittances to out_n, and a capacitor C to out_n has y = -j omega C
    coupling = [sum(admittance_10n[r][k] * integrators["von"][1][k] for k in range(4)) for r in range(4)]
    tables["c_drain"] = coupling[1].imag / omega
    return tables


def chain_parameters(rows):
    chain = {"follower": [], "balance": {}}
    for row in rows:
        if row[0] == "follower":
            chain["follower"].append((number(row[1]), number(row[2])))
        elif row[0] == "balance":
            chain["balance"][int(round(number(row[1])))] = (number(row[2]), number(row[3]), number(row[4]))
    if len(chain["follower"]) != 2 or len(chain["balance"]) != 13:
        raise BenchError("model_chain.txt is incomplete")
    (v_high, f_high), (v_low, f_low) = chain["follower"]
    chain["follower_gain"] = (f_high - f_low) / (v_high - v_low)
    chain["chain_gain"] = chain["balance"][128][1]
    return chain


def frame_results(rows):
    ends, windows, delays, dump, edges = {}, [], None, None, []
    for row in rows:
        if row[0] == "edge":
            edges.append((number(row[1]), number(row[2])))
        elif row[0] == "frame_end":
            ends[int(round(number(row[1])))] = number(row[2]) - number(row[3])
        elif row[0] == "window":
            windows.append([number(x) for x in row[1:9]])
        elif row[0] == "delays":
            delays = [number(x) for x in row[1:5]]
        elif row[0] == "dump":
            dump = number(row[1])
        elif row[0] == "settle":
            # the filter bias must be settled through the background frame
            if abs(number(row[1])) > 1e-3:
                raise BenchError(f"vq moved {number(row[1]) * 1e3:.2f} mV over the background frame")
    if delays is None or dump is None or len(windows) != 5 or any(k not in ends for k in BACKGROUND_FRAMES + LASER_FRAMES):
        raise BenchError("model_frames.txt is incomplete")
    return ends, windows, delays, dump, edges


def edge_charge(edges, c_p, c_n, c_pn):
    """Capacitance c_edge through which each window's start takes charge c_edge (V_self - V_other)
    from either integrator, from the steps of the difference in the held frame."""
    usable = [(apart, step) for apart, step in edges if abs(apart) > 20e-3]
    if len(usable) < 5:
        raise BenchError("the held frame gave too few window starts with the integrators apart")
    ratio = sum(step / apart for apart, step in usable) / len(usable)
    return -ratio * (0.5 * (c_p + c_n) + c_pn) / 2


def window_weights(windows, delays, i_tail, c_p, c_n, c_pn, timing):
    """Charge of each window on both capacitors over the tail current and the window's length, from
    the background frame's periods 1 to 4 (period 0 starts from the reset). The coupling between
    the capacitors moves no charge to ground, so only their capacitance to ground counts."""
    c_p, c_n = c_p - c_pn, c_n - c_pn
    t_plus = (timing["ctrl_mpy_p_end"] - timing["ctrl_mpy_p"]) * 1e-6 + delays[1] - delays[0]
    t_minus = (timing["ctrl_mpy_n_end"] - timing["ctrl_mpy_n"]) * 1e-6 + delays[3] - delays[2]
    plus, minus, levels = [], [], []
    for frame, period, pa, na, pb, nb, pc, nc in windows:
        if period < 1:
            continue
        plus.append(((pa - pb) * c_p + (na - nb) * c_n) / (i_tail * t_plus))
        minus.append(((pb - pc) * c_p + (nb - nc) * c_n) / (i_tail * t_minus))
        levels.append((pa + na + pc + nc) / 4)

    # the tail's charge falls with the integrators' common mode: a line through the periods'
    # total charge against their mean level, about the frame's mean level
    mean_level = sum(levels) / len(levels)
    weights = [0.5 * (p + m) for p, m in zip(plus, minus)]
    mean_weight = sum(weights) / len(weights)
    spread = sum((v - mean_level) ** 2 for v in levels)
    slope = sum((v - mean_level) * (w - mean_weight) for v, w in zip(levels, weights)) / spread
    return [sum(plus) / len(plus), sum(minus) / len(minus), slope / mean_weight, mean_level]


def read_timing():
    path = os.path.join(ROOT, "build", "ctrl_timing.inc")
    if not os.path.exists(path):
        raise BenchError("build/ctrl_timing.inc is missing (run make rtl)")
    timing = {}
    for line in open(path):
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            timing[match.group(1)] = float(match.group(2))
    return timing


def write_parameters(path, corner, tables, chain, delays):
    lines = [f"# jestra_channel parameters at {corner}, written by benches/model.py from block simulations",
             "# of the extracted core and the schematic blocks at that corner; tables at 1, 10 and 100 nA"]

    def scalar(name, value):
        lines.append(f"{name} {value:.9e}")

    def table(name):
        lines.append(f"{name} " + " ".join(f"{v:.9e}" for v in tables[name]))

    scalar("vdd", vdd_level())
    scalar("kelvin", tables["kelvin"][1])
    scalar("iq", tables["iq"][1])
    scalar("imin", tables["imin"][1])
    scalar("i_tail", tables["i_tail"][1])
    scalar("pair_ratio", tables["pair_ratio"][1])
    scalar("c_f1", tables["c_f1"][1])
    scalar("c_f2", tables["c_f2"][1])
    scalar("c_p", tables["c_p"])
    scalar("c_n", tables["c_n"])
    scalar("c_pn", tables["c_pn"])
    scalar("c_edge", tables["c_edge"])
    scalar("i_leak", tables["i_leak"])
    for name, value in zip(("d_p_on", "d_p_off", "d_n_on", "d_n_off"), delays):
        scalar(name, value)
    scalar("c_drain", tables["c_drain"])
    scalar("dump", tables["dump"])
    scalar("chain_gain", chain["chain_gain"])
    for code, (balance, _, _) in sorted(chain["balance"].items()):
        scalar(f"balance_{code}", balance)
    lines.append("background " + " ".join(f"{b:.9e}" for b in BACKGROUNDS))
    for name in ("copy_gain", "share", "sink_share", "n_pd", "n_log", "k_source", "n_lift", "n_pair", "drain_gain",
                 "w_plus", "w_minus", "tail_level_gain", "tail_level"):
        table(name)
    for first in NODES:
        for second in NODES:
            table(f"c_{first}_{second}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def run_model(work, vvp, params, background, laser_hz, phase):
    """Frame-end differences of the model at code 128, the laser starting with the first laser frame."""
    command = ["vvp", "-n", vvp, f"+model_params={params}", f"+background={background:.6e}",
               f"+depth={DEPTH}", f"+laser_hz={laser_hz}", f"+phase={phase:.6e}", "+hold_trim",
               f"+first_laser={LASER_FRAMES[0]}", f"+frames={MODEL_FRAMES}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    ends = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "strobe":
            ends[int(fields[1])] = number(fields[2])
    if result.returncode != 0 or len(ends) < MODEL_FRAMES or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed at {background:g} A, {laser_hz:g} Hz:\n{result.stdout}{result.stderr}")
    return ends


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", metavar="FILE", help="write the parameter file and stop")
    parser.add_argument("--reuse", action="store_true",
                        help="run the model again on the block results kept in SIGNOFF_DIR")
    options = parser.parse_args()

    work = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; run this through signoff")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    with open(os.path.join(work, ".spiceinit"), "w") as out:
        out.write(SPICEINIT)
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    # the extracted core names inner nets xlpf_f1, the schematic xlpf.f1
    extracted = re.search(r"\bxlpf_f1\b", netlist) is not None
    timing = read_timing()

    # blocks
    reuse = options.reuse
    tables = core_parameters(ngspice(work, write_deck(work, "model_core", {}, extracted), "model_core.txt",
                                     reuse=reuse))
    chain = chain_parameters(ngspice(work, write_deck(work, "model_chain", {}, extracted), "model_chain.txt",
                                     reuse=reuse))
    tables["i_leak"] = leakage_current(work, write_deck(work, "leakage", {}, extracted, "benches"), reuse)
    vvp = os.path.join(work, "model_channel.vvp")
    sources = [os.path.join(ROOT, p) for p in ("rtl/jestra_ctrl.sv", "model/jestra_channel.sv", "model/bench/model_channel.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "model_channel", "-o", vvp] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)
    params = os.path.join(work, "model_params.txt")

    def parameters(labels):
        """Window weights from the frames of these backgrounds, the first standing in for any other."""
        _, _, delays, dump, _ = frames[labels[0]]
        # every window weight is taken against the tail current at 10 nA, which the model uses throughout
        weights = {label: window_weights(frames[label][1], frames[label][2], tables["i_tail"][1],
                                         tables["c_p"], tables["c_n"], tables["c_pn"], timing) for label in labels}
        for k, name in enumerate(("w_plus", "w_minus", "tail_level_gain", "tail_level")):
            tables[name] = [weights.get(label, weights[labels[0]])[k] for label in LABELS]
        tables["dump"] = dump
        write_parameters(params, corner, tables, chain, delays)
        return delays

    def frames_at(label):
        params = {"ibg": label, "held": 1} if label == "10n" else {"ibg": label}
        deck = write_deck(work, "model_frames", params, extracted)
        frames[label] = frame_results(ngspice(work, deck, "model_frames.txt", f"model_frames_{label}.txt", reuse))

    # 10 nA first, without the window starts' charge: a model that misses the transistors by more
    # than GROSS_PCT there has failed, and the other backgrounds are not run
    frames = {}
    frames_at("10n")
    tables["c_edge"] = 0.0
    parameters(["10n"])
    model = run_model(work, vvp, params, BACKGROUNDS[1], 10e3, 0.0)
    first = max(abs(model[k] - frames["10n"][0][k]) / abs(frames["10n"][0][k]) * 100 for k in LASER_FRAMES)
    if first > GROSS_PCT and not options.params_only:
        print(f"note: the model misses the transistors by {first:.1f}% at 10 nA, so 1 nA and 100 nA are not "
              "run and the figure printed is that of 10 nA, a lower bound of the worst; ratio_20k is not measured")
        print(f"error_pct = {first:.4f}")
        return
    tables["c_edge"] = edge_charge(frames["10n"][4], tables["c_p"], tables["c_n"], tables["c_pn"])
    frames_at("1n")
    frames_at("100n")
    delays = parameters(["10n", "1n", "100n"])
    if options.params_only:
        shutil.copyfile(params, options.params_only)
        return

    print(f"copy_gain = {tables['copy_gain'][1]:.5f}")
    print(f"share = {tables['share'][1]:.5f}")
    print(f"sink_share = {tables['sink_share'][1]:.5f}")
    print(f"c_sub_ff = {tables['c_sub_sub'][1] * 1e15:.3f}")
    print(f"c_vbl_ff = {tables['c_vbl_vbl'][1] * 1e15:.3f}")
    print(f"c_pd_ff = {tables['c_pd_pd'][1] * 1e15:.3f}")
    print(f"drain_gain_per_v = {tables['drain_gain'][1]:.4f}")
    print(f"follower_gain = {chain['follower_gain']:.5f}")
    print(f"chain_gain = {chain['chain_gain']:.5f}")
    for name in ("w_plus", "w_minus"):
        print(f"window_{name[2:]} = {tables[name][1]:.6f}")
    print(f"c_drain_ff = {tables['c_drain'] * 1e15:.4f}")
    print(f"c_pn_ff = {tables['c_pn'] * 1e15:.4f}")
    print(f"c_edge_ff = {tables['c_edge'] * 1e15:.4f}")
    print(f"leak_pa = {tables['i_leak'] * 1e12:.4f}")
    for name, value in zip(("delay_p_on_ns", "delay_p_off_ns", "delay_n_on_ns", "delay_n_off_ns"), delays):
        print(f"{name} = {value * 1e9:.4f}")

    errors, ratios = [], []
    for background, label in zip(BACKGROUNDS, LABELS):
        transistor = frames[label][0]
        model = run_model(work, vvp, params, background, 10e3, 0.0)
        for frame in LASER_FRAMES:
            error = abs(model[frame] - transistor[frame]) / abs(transistor[frame]) * 100
            errors.append(error)
            print(f"laser{frame}_{label}_transistor_mv = {transistor[frame] * 1e3:.3f}")
            print(f"laser{frame}_{label}_model_mv = {model[frame] * 1e3:.3f}")
        reference = model[LASER_FRAMES[0] - 1]
        for phase in PHASES_20K:
            harmonic = run_model(work, vvp, params, background, 20e3, phase)
            for frame in range(LASER_FRAMES[0], MODEL_FRAMES):
                ratios.append(abs(harmonic[frame] - reference) / abs(model[frame] - reference))
    print(f"error_pct = {max(errors):.4f}")
    print(f"ratio_20k = {max(ratios):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
