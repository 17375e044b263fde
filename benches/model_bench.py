"""Model bench of bunker-rail: block benches -> model parameters -> model and transistor ramps.

signoff runs this command once per corner, from the project's root, with SIGNOFF_HEADER
(models, .temp, .param vdd, .param vlogic), SIGNOFF_NETLIST (the cells lshift, bias, core,
divider, taptree, bor: the core as its extracted layout), SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_VLOGIC and SIGNOFF_CORNER set. Every ngspice run includes that header and netlist
and has its own folder under SIGNOFF_DIR; nothing is cached and no other corner's file is
read: the parameters are written into SIGNOFF_DIR by this run and read back from there.

Block benches (transistors, at the corner's VIN and temperature; VOUT held at 1.80 V by a
source, the gate forced where a figure needs it). Active mode is SLP at 0 and SLPN at VIN,
sleep the other way round, as the level shifter gives them:
  dc      pass gate swept (the pass device's current, the first stage's current into the
          gate at vd = 0, the quiescent current)
  sweeps  pass VSD swept at five gate voltages; first-stage current against FB - VREF
  gate    AC admittance of the gate node at the 20 uA and 1 mA gate voltages (Rz, Cc, the
          gate's other capacitance, Cgs from the VIN current)
  drive   AC with VIN, gate and rzm moved together: the slope drive's current into each node
  divider the tap share FB / VOUT and the string current at all 32 codes; at code 16 in
          sleep; T0's and T3's shares in both modes
  load    the macro's load capacitors (read from ip/bunker_rail.spice) at 1 kHz
  sleep_dc, sleep_stage, sleep_drive   dc, the first stage and drive again in sleep
  flag, sleep_flag   the flag cell on the bias cell, taps and VREF from sources: its edges
          after a step of the taps across VREF, on a slow VREF sweep, its supply current
Fits (model/fit.py) turn these into the parameters of model/bunker_rail.va, written as
params.json and model.spice. Then benches/ramp.sp runs twice: on the transistors (bias,
extracted core, divider, tap tree, 100 pF) and with the macro replaced by the model, and
benches/post.py measures both undershoots the same way.

The model's own loop is then opened by its VREF response (model_phase_margin), and in sleep
at 0 and 100 uA (pm_sleep_deg, no row). Prints undershoot_err_pct, undershoot_tr_mv,
undershoot_model_mv and the model's phase margin (pm_deg, the lower of pm_0ma_deg and
pm_1ma_deg) as `name = number`, and only when every run and fit succeeded; otherwise it
prints the reason on stderr and exits 1.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

OSDI = ROOT / "build" / "model" / "bunker_rail.osdi"
RAMP_DECK = ROOT / "benches" / "ramp.sp"
MACRO = ROOT / "ip" / "bunker_rail.spice"
PINS = ROOT / "benches" / "pins_code16.sp"
RUN_TIMEOUT_S = 900

VOUT_HOLD = 1.80          # VOUT held by a source in the block benches
VREF = 1.20
# the gate's range: from the ~2 uA the divider draws at no load to 1 mA, with margin
I_LO, I_HI = 1e-6, 2e-3
I_AC = (20e-6, 1e-3)      # gate AC at the ramp's start and end currents
# sleep: from below the ~0.3 uA the string and the flag draw to twice the 100 uA sleep load
I_LO_S, I_HI_S = 0.1e-6, 200e-6
I_STAGE_S = 10e-6         # the sleep first stage's sweep at this pass current
SLEEP_LOADS = (0.0, 100e-6)
K_SLEEP_TOL = 1e-3        # the tap share in sleep against active, relative
# the flag bench: the taps step 50 mV across VREF; VREF swept at 0.4 mV/us
FLAG_STEP = 0.05
FLAG_T = (100e-6, 200e-6, 300e-6)       # taps below VREF at the first, above at the second
FLAG_VREF_LO = 0.8
FLAG_SWEEP = (300e-6, 1300e-6, 1400e-6, 2400e-6, 2500e-6)   # down, hold, up, hold
VLOGIC_OUT = VOUT_HOLD    # the flag's and SLEEP's logic swing (the VOUT domain)
F_DRIVE_MAX = 3e4         # the slope drive's fit stops here (above, Cc carries VIN)

# The ramps and AC runs use the .spiceinit that signoff gives its own decks. DC sweeps drop
# its `ngbehavior=hsa`: under it every point of a sweep on the extracted core fell back to
# gmin stepping (2.5 min for the pass gate sweep at tt instead of 15 s), and the currents of
# that sweep agreed within 0.1% both ways (tt, 401 points).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SPICEINIT_DC = SPICEINIT.replace("set ngbehavior=hsa\n", "")


class BenchError(RuntimeError):
    """A run or a fit of the model bench failed."""


def _fmt(x: float) -> str:
    return f"{float(x):.9g}"


class Runner:
    """One ngspice run per call, each in its own folder under workdir."""

    def __init__(self, header: str, netlist: str, workdir: Path):
        self.header, self.netlist, self.workdir = header, netlist, workdir

    def top(self, title: str) -> list:
        return [f"* bunker-rail model bench: {title}", "* generated by benches/model_bench.py",
                f".include {self.header}", f".include {self.netlist}"]

    def run(self, name: str, text: str, outputs=(), dc=False) -> str:
        d = self.workdir / name
        d.mkdir(parents=True, exist_ok=False)
        (d / ".spiceinit").write_text(SPICEINIT_DC if dc else SPICEINIT)
        (d / "deck.sp").write_text(text)
        t0 = time.monotonic()
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True,
                                  text=True, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {RUN_TIMEOUT_S} s")
        log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
        (d / "run.log").write_text(log)
        print(f"# {name}: {time.monotonic() - t0:.1f} s, exit {proc.returncode}", file=sys.stderr)
        if proc.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {proc.returncode} (see {d / 'run.log'})")
        for pat in (r"^\s*Error", r"simulation\(s\) aborted", r"doAnalyses: ", r"no such vector"):
            if re.search(pat, log, re.M | re.I):
                raise BenchError(f"{name}: ngspice reported '{pat}' (see {d / 'run.log'})")
        for o in outputs:
            if not (d / o).is_file():
                raise BenchError(f"{name}: no {o} written")
        return str(d)


def check_core_nodes(netlist_text: str, nodes=("gate", "rzm")):
    """The block benches force the core's inner nodes by name (vg xcore.gate ...): a source on
    a name the core does not have would hang on a node of its own and force nothing, so each
    name must be a node of the core's subcircuit in the netlist."""
    m = re.search(r"^\.subckt\s+core\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BenchError("the netlist has no .subckt core")
    body = m.group(1)
    for n in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(n)}(?![\w.])", body, re.I):
            raise BenchError(f"the core has no node {n}: the block benches cannot force it")


def _read(folder: str, fname: str, names, min_rows=3):
    try:
        return measure.read_table(os.path.join(folder, fname), names, min_rows=min_rows)
    except measure.MeasureError as exc:
        raise BenchError(str(exc)) from exc


def mode_sources(sleep: bool) -> list:
    """SLP and SLPN as the level shifter gives them: active SLP 0, SLPN at VIN; sleep reversed."""
    if sleep:
        return ["vslp SLP VIN 0", "vslpn SLPN 0 0"]
    return ["vslp SLP 0 0", "vslpn SLPN VIN 0"]


def _core_fixture(vin_expr: str, extra=(), sleep=False) -> list:
    """bias + extracted core with VOUT held, FB and VREF from sources, the gate forced."""
    return ["xbias VIN 0 NBIAS SLPN bias",
            "xcore VIN 0 NBIAS SLP SLPN VREF FB VOUT core",
            f"vin VIN 0 {vin_expr}",
            f"vref VREF 0 {_fmt(VREF)}",
            f"vfb FB 0 {_fmt(VREF)}",
            f"vout VOUT 0 {_fmt(VOUT_HOLD)}",
            "vg xcore.gate 0 {vgp}", *mode_sources(sleep), *extra]


WRITE = ["set wr_singlescale", "set wr_vecnames", "set num_threads=1"]


def bench_dc(r: Runner, vin: float, sleep=False, name="dc"):
    lo = max(0.0, vin - 2.0)
    text = r.top("pass gate sweep" + (", sleep" if sleep else "")) + \
        [f".param vgp={_fmt(vin - 1.0)}"] + _core_fixture("{vdd}", sleep=sleep) + [
        ".control", *WRITE,
        f"dc vg {_fmt(lo)} {_fmt(vin)} 0.01",
        "wrdata gsweep.dat i(vg) i(vout) i(vin)",
        "quit", ".endc", ".end", ""]
    d = r.run(name, "\n".join(text), ["gsweep.dat"], dc=True)
    t = _read(d, "gsweep.dat", ["v-sweep", "i(vg)", "i(vout)", "i(vin)"])
    vg = t["v-sweep"]
    return {"vg": vg, "i_pass": t["i(vout)"], "i_ota": t["i(vg)"],
            # VIN's current less the pass current: bias, first stage, drive
            "i_q": -t["i(vin)"] - t["i(vout)"]}


def bench_sweeps(r: Runner, vin: float, vg_list, vg_vd: float):
    vg_lo, vg_hi = min(vg_list), max(vg_list)
    nstep = len(vg_list) - 1
    step = (vg_hi - vg_lo) / nstep
    vout_lo = max(0.3, vin - 3.8)
    text = r.top("pass VSD sweeps, first stage") + [f".param vgp={_fmt(vg_vd)}"] + \
        _core_fixture("{vdd}") + [
        ".control", *WRITE,
        f"dc vout {_fmt(vout_lo)} {_fmt(vin - 0.01)} 0.02 vg {_fmt(vg_lo)} {_fmt(vg_hi + step / 10)} {_fmt(step)}",
        "wrdata dsweep.dat i(vout) v(xcore.gate)",
        f"alter vg dc={_fmt(vg_vd)}",
        f"dc vfb {_fmt(VREF - 0.3)} {_fmt(VREF + 0.3)} 0.004",
        "wrdata vdsweep.dat i(vg)",
        "quit", ".endc", ".end", ""]
    d = r.run("sweeps", "\n".join(text), ["dsweep.dat", "vdsweep.dat"], dc=True)
    ds = _read(d, "dsweep.dat", ["v-sweep", "i(vout)", "v(xcore.gate)"])
    vd = _read(d, "vdsweep.dat", ["v-sweep", "i(vg)"])
    return ds, vd


def bench_stage(r: Runner, vg: float, sleep: bool, name: str):
    """The first stage's current into the gate, forced at vg, against FB - VREF (+-300 mV)."""
    text = r.top("first stage" + (", sleep" if sleep else "")) + [f".param vgp={_fmt(vg)}"] + \
        _core_fixture("{vdd}", sleep=sleep) + [
        ".control", *WRITE,
        f"dc vfb {_fmt(VREF - 0.3)} {_fmt(VREF + 0.3)} 0.004",
        "wrdata vdsweep.dat i(vg)",
        "quit", ".endc", ".end", ""]
    d = r.run(name, "\n".join(text), ["vdsweep.dat"], dc=True)
    return _read(d, "vdsweep.dat", ["v-sweep", "i(vg)"])


def bench_gate(r: Runner, vgs):
    lines = r.top("gate admittance") + [f".param vgp={_fmt(vgs[0])}"] + [
        ln.replace("vg xcore.gate 0 {vgp}", "vg xcore.gate 0 {vgp} ac 1")
        for ln in _core_fixture("{vdd}")] + [".control", *WRITE]
    for k, v in enumerate(vgs):
        lines += [f"alter vg dc={_fmt(v)}", "ac dec 10 100 1e8",
                  f"wrdata gate{k}.dat i(vg) i(vin)"]
    lines += ["quit", ".endc", ".end", ""]
    d = r.run("gate", "\n".join(lines), [f"gate{k}.dat" for k in range(len(vgs))])
    out = []
    for k in range(len(vgs)):
        t = _read(d, f"gate{k}.dat", ["frequency", "i(vg)", "i(vin)"])
        f = t["frequency"]
        out.append((f, -measure.complex_column(t, "i(vg)"), measure.complex_column(t, "i(vin)")))
    return out


def bench_drive(r: Runner, vg: float, sleep=False, name="drive"):
    fixture = [ln.replace("vin VIN 0 {vdd}", "vin VIN 0 {vdd} ac 1")
               .replace("vg xcore.gate 0 {vgp}", "vg xcore.gate 0 {vgp} ac 1")
               for ln in _core_fixture("{vdd}", sleep=sleep)]
    text = r.top("slope drive" + (", sleep" if sleep else "")) + \
        [f".param vgp={_fmt(vg)}"] + fixture + [
        "vr xcore.rzm 0 {vgp} ac 1",
        ".control", *WRITE,
        f"ac dec 10 10 {_fmt(F_DRIVE_MAX)}",
        "wrdata drive.dat i(vg) i(vr) i(vout)",
        "quit", ".endc", ".end", ""]
    d = r.run(name, "\n".join(text), ["drive.dat"])
    t = _read(d, "drive.dat", ["frequency", "i(vg)", "i(vr)", "i(vout)"])
    return (t["frequency"], measure.complex_column(t, "i(vg)"),
            measure.complex_column(t, "i(vr)"), measure.complex_column(t, "i(vout)"))


def bench_divider(r: Runner, vin: float, vlogic: float):
    """The 32 codes in active mode; then code 16 in sleep (SLPN at 0: the bleeder off).
    T0's and T3's shares (the flag's taps) in both modes."""
    taps = " ".join(f"T{i}" for i in range(32))
    lines = r.top("divider and tap tree, 32 codes, code 16 in sleep") + [
        f"xdiv VOUT 0 SLPN {taps} divider",
        f"xtree VOUT 0 {taps} TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB taptree",
        f"vout VOUT 0 {_fmt(VOUT_HOLD)}", f"vslpn SLPN 0 {_fmt(vin)}"]
    for b in range(5):
        lines += [f"vt{b} ts{b} 0 0", f"rt{b} ts{b} TRIM{b} 1k"]
    lines += [".control", "set num_threads=1"]
    for c in range(32):
        for b in range(5):
            lines.append(f"alter vt{b} dc={_fmt(vlogic if (c >> b) & 1 else 0.0)}")
        lines += ["op", f"let k_{c:02d} = v(FB) / v(VOUT)", f"let i_{c:02d} = -i(vout)",
                  f"print k_{c:02d} i_{c:02d}"]
        if c == 16:
            lines += ["let kt0_a = v(T0) / v(VOUT)", "let kt3_a = v(T3) / v(VOUT)",
                      "print kt0_a kt3_a"]
    lines += [f"alter vt{b} dc={_fmt(vlogic if (16 >> b) & 1 else 0.0)}" for b in range(5)]
    lines += ["alter vslpn dc=0", "op", "let k_sleep = v(FB) / v(VOUT)", "let i_sleep = -i(vout)",
              "let kt0_s = v(T0) / v(VOUT)", "let kt3_s = v(T3) / v(VOUT)",
              "print k_sleep i_sleep kt0_s kt3_s"]
    lines += ["quit", ".endc", ".end", ""]
    d = r.run("divider", "\n".join(lines))
    text = Path(d, "run.log").read_text()
    k, i = [], []
    for c in range(32):
        k.append(_one(text, f"k_{c:02d}"))
        i.append(_one(text, f"i_{c:02d}"))
    extra = {n: _one(text, n) for n in ("kt0_a", "kt3_a", "k_sleep", "i_sleep", "kt0_s", "kt3_s")}
    return np.arange(32.0), np.array(k), np.array(i), extra


def flag_deck(r: Runner, sleep: bool) -> str:
    """The flag cell on the bias cell, VOUT held; both taps at VREF + dt from sources.
    dt steps -50 mV and back at FLAG_T (the edges' delays), then VREF sweeps down to
    FLAG_VREF_LO and back with dt = +50 mV (the VREF-present level)."""
    t1, t2, t3 = FLAG_T
    s0, s1, s2, s3, s4 = FLAG_SWEEP
    e = 10e-9
    hi, lo = _fmt(FLAG_STEP), _fmt(-FLAG_STEP)
    dt = f"pwl 0 {hi} {_fmt(t1)} {hi} {_fmt(t1 + e)} {lo} {_fmt(t2)} {lo} {_fmt(t2 + e)} {hi}"
    vr = f"pwl 0 {_fmt(VREF)} {_fmt(s0)} {_fmt(VREF)} {_fmt(s1)} {_fmt(FLAG_VREF_LO)} " \
         f"{_fmt(s2)} {_fmt(FLAG_VREF_LO)} {_fmt(s3)} {_fmt(VREF)}"
    return "\n".join(r.top("flag" + (", sleep" if sleep else "")) + [
        "xbias VIN 0 NBIAS SLPN bias",
        "xbor VIN 0 VOUT VREF T0 T3 NBIAS SLP BOR_N bor",
        "vin VIN 0 {vdd}", *mode_sources(sleep),
        f"vout VOUT 0 {_fmt(VOUT_HOLD)}", f"vref VREF 0 {vr}", f"vdt dt 0 {dt}",
        "bt0 T0 0 v = v(VREF) + v(dt)", "bt3 T3 0 v = v(VREF) + v(dt)",
        "cbor BOR_N 0 0.5p",
        ".control", *WRITE,
        f"tran 0.1u {_fmt(s4)} 0 0.5u",
        "let iflag = -i(vout)",
        "wrdata flag.dat v(BOR_N) v(VOUT) v(VREF) iflag",
        "quit", ".endc", ".end", ""])


def bench_flag(r: Runner, sleep: bool, name: str) -> dict:
    d = r.run(name, flag_deck(r, sleep), ["flag.dat"])
    tab = _read(d, "flag.dat", ["time", "v(bor_n)", "v(vout)", "v(vref)", "iflag"], min_rows=100)
    return flag_figures(tab, name)


def flag_figures(tab: dict, name: str) -> dict:
    """Edges of BOR_N: one fall and one rise after the tap steps, one fall and one rise on the
    VREF sweep (the benches' logic edges, 0.3 and 0.7 of VOUT); the flag's supply current
    while it is high before the first step. Any other pattern of edges fails."""
    t = tab["time"]
    t1, t2, t3 = FLAG_T
    try:
        edges = measure.logic_edges(t, tab["v(bor_n)"], tab["v(vout)"])
        fall = measure.first_edge(edges, -1, t1)
        rise = measure.first_edge(edges, +1, t2)
        s0 = FLAG_SWEEP[0]
        vfall_t = measure.first_edge(edges, -1, s0)
        vrise_t = measure.first_edge(edges, +1, vfall_t)
        late = [e for e in edges if e[0] > 0.5 * t1]
        iflag = measure.plateau(t, tab["iflag"], 0.5 * t1, t1)
    except measure.MeasureError as exc:
        raise BenchError(f"{name}: {exc}") from None
    signs = [k for _, k in late]
    if signs != [-1, +1, -1, +1] or not (fall < t2 and rise < t3 and vfall_t < FLAG_SWEEP[2]):
        raise BenchError(f"{name}: BOR_N edges {[(f'{a * 1e6:.1f} us', k) for a, k in late]}, "
                         "not one fall and one rise after the tap steps and on the VREF sweep")
    if np.min(tab["v(bor_n)"][(t > 0.5 * t1) & (t < t1)]) < 0.7 * VOUT_HOLD:
        raise BenchError(f"{name}: BOR_N is not high before the first step")
    return {"t_fall": fall - t1, "t_rise": rise - t2,
            "vref_fall": float(np.interp(vfall_t, t, tab["v(vref)"])),
            "vref_rise": float(np.interp(vrise_t, t, tab["v(vref)"])),
            "iflag": iflag}


def _one(text: str, name: str) -> float:
    try:
        return measure.read_figure(text, name)
    except measure.MeasureError as exc:
        raise BenchError(str(exc)) from None


def load_caps() -> list:
    """The macro's load capacitors: every kit MIM from VOUT to VSS in ip/bunker_rail.spice."""
    caps = [ln for ln in MACRO.read_text().splitlines()
            if re.match(r"^X\S+\s+VOUT\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\b", ln, re.I)]
    if not caps:
        raise BenchError(f"no load capacitor from VOUT to VSS in {MACRO}")
    return caps


def bench_load(r: Runner):
    caps = load_caps()
    lines = r.top("load capacitors") + caps + ["vout VOUT VSS 0 ac 1", "vss VSS 0 0",
                                               ".control", *WRITE, "ac lin 1 1k 1k",
                                               "let cl = -imag(i(vout)) / (2 * pi * 1e3)",
                                               "print cl", "quit", ".endc", ".end", ""]
    d = r.run("load", "\n".join(lines))
    return _one(Path(d, "run.log").read_text(), "cl"), len(caps)


def ramp_deck(r: Runner, model_card: str = None) -> str:
    """benches/ramp.sp, with the header and netlist, or with the model in the macro's place."""
    src = RAMP_DECK.read_text().splitlines()
    out = []
    for ln in src:
        s = ln.strip()
        if s.lower().startswith(".include"):
            path = s.split(None, 1)[1]
            if model_card is not None and path in ("ip/core.spice", "ip/bunker_rail.spice"):
                continue
            out.append(f".include {ROOT / path}")
        elif model_card is not None and re.match(r"^xdut\b", s, re.I):
            nodes = s.split()[1:-1]
            out.append(model_card)
            out.append("Ndut " + " ".join(nodes) + " brm")
        else:
            out.append(ln)
    if model_card is None:
        head = r.top("load ramp, transistors")
    else:
        head = ["* bunker-rail model bench: load ramp, model", "* generated by benches/model_bench.py",
                f".include {r.header}"]
        out = [ln if ln.strip().lower() != ".control" else f".control\npre_osdi {OSDI}" for ln in out]
    if not any(re.match(r"^\s*wrdata\s+ramp\.dat", ln) for ln in out):
        raise BenchError(f"{RAMP_DECK} no longer writes ramp.dat")
    return "\n".join(head + out[1:] + [""])   # the deck's own title line is replaced


def model_loop_deck(card: str, vin: float, temp: float, vlogic: float, iload: float,
                    sleep=False) -> str:
    """The model's closed loop with an AC of 1 on VREF (pins as the benches: code 16, SLEEP
    through 1 kohm, BOR_N loaded), at the temperature of the fit (the model's thermal voltage
    follows .temp). In sleep SLEEP is at the VOUT domain's high level from the start."""
    mode = "sleep" if sleep else "active"
    return "\n".join([
        f"* bunker-rail model bench: model loop, {mode}, {iload:g} A",
        "* generated by benches/model_bench.py",
        card, f".temp {_fmt(temp)}", f"vin VIN 0 {_fmt(vin)}", f"vref VREF 0 {_fmt(VREF)} ac 1",
        f"vt4 t4s 0 {_fmt(vlogic)}", "rt4 t4s TRIM4 1k", "rt3 TRIM3 0 1k", "rt2 TRIM2 0 1k",
        "rt1 TRIM1 0 1k", "rt0 TRIM0 0 1k",
        f"vslp slp0 0 {_fmt(VLOGIC_OUT if sleep else 0.0)}", "rslp slp0 SLEEP 1k",
        "cbor BOR_N 0 0.5p",
        "Ndut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N brm",
        f"iload VOUT 0 {_fmt(iload)}",
        ".control", f"pre_osdi {OSDI}", *WRITE, "op", "let iin = -i(vin)", "print iin",
        "ac dec 40 1m 100meg", "wrdata loop.dat v(VOUT)",
        "quit", ".endc", ".end", ""])


def model_phase_margin(r: Runner, card: str, params: dict, vin: float, temp: float,
                       vlogic: float, loads=(0.0, 1e-3), sleep=False) -> tuple:
    """Phase margin of the model's loop at each load (active: 0 and 1 mA), and its input
    current at each (the operating point).

    In the model the feedback is the exact, instantaneous tap share k (k16 at code 16), so the
    closed-loop response T = VOUT / VREF = A / (1 + k A) gives the loop gain exactly:
    L = k A = k T / (1 - k T).
    """
    out, iin = [], []
    for n, il in enumerate(loads):
        d = r.run(f"loop_model_{'sleep_' if sleep else ''}{n}",
                  model_loop_deck(card, vin, temp, vlogic, il, sleep), ["loop.dat"])
        t = _read(d, "loop.dat", ["frequency", "v(vout)"])
        f, tr = t["frequency"], measure.complex_column(t, "v(vout)")
        k = params["k16"]
        pm, _ = measure.phase_margin(f, k * tr / (1 - k * tr))
        out.append(pm)
        iin.append(_one(Path(d, "run.log").read_text(), "iin"))
    return out, iin


def undershoot(folder: str) -> float:
    tab = _read(folder, "ramp.dat", ["time", "v(vout)"])
    figs = dict(post.ramp(tab))
    return figs["undershoot_mv"]


def extract(r: Runner, vin: float, temp: float, vlogic: float) -> dict:
    ut = 8.617333262e-5 * (temp + 273.15)
    dc = bench_dc(r, vin)
    vg, ip = dc["vg"], dc["i_pass"]
    # the gate's range on the ramp: the gate voltages of I_HI and I_LO
    order = np.argsort(vg)
    vgs, ips = vg[order], ip[order]
    vg_hi_i = fit.crossing(vgs[::-1], ips[::-1], I_HI)   # from VIN down: current rises
    vg_lo_i = fit.crossing(vgs[::-1], ips[::-1], I_LO)
    vg_ac = [fit.crossing(vgs[::-1], ips[::-1], i) for i in I_AC]
    vg_100u = fit.crossing(vgs[::-1], ips[::-1], 100e-6)
    ro = fit.fit_output_resistance(vg, dc["i_ota"], vin, vg_hi_i, vg_lo_i)
    iq = float(np.interp(vin - ro["vsg1"], vgs, dc["i_q"][order]))
    # pass VSD sweeps at five gate voltages across the range, first stage at 100 uA
    vg_list = list(np.linspace(vg_hi_i, vg_lo_i, 5))
    ds, vd = bench_sweeps(r, vin, vg_list, vg_100u)
    vsg = np.concatenate([vin - vg, vin - ds["v(xcore.gate)"]])
    vsd = np.concatenate([np.full(vg.size, vin - VOUT_HOLD), vin - ds["v-sweep"]])
    ipass = np.concatenate([ip, ds["i(vout)"]])
    ekv = fit.fit_pass(vsg, vsd, ipass, ut)
    st = fit.fit_first_stage(vd["v-sweep"] - VREF, vd["i(vg)"])
    # gate node at the ramp's start and end currents
    gate = []
    for f, y, ivin in bench_gate(r, vg_ac):
        g = fit.fit_gate_admittance(f, y)
        w = 2 * np.pi * f
        m = (f >= 1e3) & (f <= 1e6)
        g["cgs"] = float(np.median(ivin[m].imag / w[m]))
        gate.append(g)
    g0, g1 = gate
    # slope drive at 1 mA: remove the capacitors' and the pass device's own currents
    f, ig, ir, io = bench_drive(r, vg_ac[1])
    w = 2 * np.pi * f
    cgd = max(g1["ct"] - g1["cgs"], 0.0)
    # gate: source + drive = jw Cgd (gate against the still VOUT); the source delivers -i(vg).
    # The pass device's gate answers VOUT with ~1.5 pF less than the Ct - Cgs taken here (its
    # capacitances are not reciprocal); the fit's direct term cdg carries the difference
    drv_g = 1j * w * cgd + ig
    drv_r = 1j * w * g1["cc"] + ir      # rzm: source + drive = jw Cc
    gds = io[0].real
    # VOUT's source takes the pass device's gds current, Cc's and Cgd's, and the drive's
    drv_o = io - gds - 1j * w * (g1["cc"] + cgd)
    drv = fit.fit_drive(f, {"g": drv_g, "r": drv_r, "o": drv_o}, name="drive")
    codes, k, idiv, taps = bench_divider(r, vin, vlogic)
    dv = fit.fit_divider(codes, k)
    if abs(taps["k_sleep"] - k[16]) > K_SLEEP_TOL * k[16]:
        raise BenchError(f"divider: tap share {taps['k_sleep']:.6f} in sleep against {k[16]:.6f} "
                         "active at code 16: the model has one share for both modes")
    cl, ncl = bench_load(r)
    # capacitances: Cc and Rz at the ramp's start (where its undershoot is made), the
    # gate's own capacitances as the mean of the two currents
    cgs = 0.5 * (g0["cgs"] + g1["cgs"])
    ct = 0.5 * (g0["ct"] + g1["ct"])
    params = {
        "gm1": st["gm1"], "ilim": st["ilim"], "ro1": ro["ro1"], "vsg1": ro["vsg1"],
        "is": ekv["is"], "vt0": ekv["vt0"], "np": ekv["np"], "sigma": ekv["sigma"],
        "lambda": ekv["lambda"], "rz": g0["rz"], "cc": g0["cc"], "cgs": cgs,
        "cgd": max(ct - cgs, 0.0), "cl": cl, "k16": dv["k16"], "seg": dv["seg"],
        "rdiv": VOUT_HOLD / float(idiv[16]), "vtrim": vlogic / 2, "vtw": 0.02,
        "kg": drv["k"]["g"], "kr": drv["k"]["r"], "ko": drv["k"]["o"], "taud": drv["taud"],
        "cdg": drv["cd"]["g"], "cdr": drv["cd"]["r"], "cdo": drv["cd"]["o"], "iq": iq,
    }
    sleep, sinfo = extract_sleep(r, vin, params, vg_ac[1], {"cgd": cgd, "cc": g1["cc"]}, taps)
    params.update(sleep)
    info = {**sinfo, "ekv_rms_log": ekv["rms_log"], "gate_rms_rel": [g0["rms_rel"], g1["rms_rel"]],
            "rz_1ma": g1["rz"], "cc_1ma": g1["cc"], "drive_rms_rel": drv["rms_rel"],
            "divider_max_dev": dv["max_dev"], "load_units": ncl,
            "vg_range": [vg_hi_i, vg_lo_i], "first_stage_i0": st["i0"]}
    return params, info


def extract_sleep(r: Runner, vin: float, active: dict, vg_drive: float, caps: dict,
                  taps: dict):
    """The sleep fit (first stage, quiescent, divider, drive) and the flag's parameters.
    The drive runs at the active drive bench's gate, so the same Cgd and Cc (caps) and the
    pass device's gds are taken off."""
    dc = bench_dc(r, vin, sleep=True, name="sleep_dc")
    vg, ip = dc["vg"], dc["i_pass"]
    order = np.argsort(vg)
    vgs, ips = vg[order][::-1], ip[order][::-1]            # from VIN down: current rises
    vg_hi_i = fit.crossing(vgs, ips, I_HI_S)
    vg_lo_i = fit.crossing(vgs, ips, I_LO_S)
    vg_st = fit.crossing(vgs, ips, I_STAGE_S)
    stage = bench_stage(r, vg_st, True, "sleep_stage")
    flag_s = bench_flag(r, True, "sleep_flag")
    data = {"stage_vd": stage["v-sweep"] - VREF, "stage_i": stage["i(vg)"],
            "gate_vg": vg, "gate_i": dc["i_ota"], "gate_lo": vg_hi_i, "gate_hi": vg_lo_i,
            "q_i": dc["i_q"], "vin": vin, "idiv": taps["i_sleep"], "vout": VOUT_HOLD,
            "iflag": flag_s["iflag"]}
    out = fit.fit_sleep(data, active)
    # drive in sleep at the active bench's gate (the same capacitors and gds to remove)
    f, ig, ir, io = bench_drive(r, vg_drive, sleep=True, name="sleep_drive")
    w = 2 * np.pi * f
    drv = fit.fit_drive(f, {"g": 1j * w * caps["cgd"] + ig, "r": 1j * w * caps["cc"] + ir,
                            "o": io - io[0].real - 1j * w * (caps["cc"] + caps["cgd"])},
                        name="sleep drive")
    out.update({"kgs": drv["k"]["g"], "krs": drv["k"]["r"], "kos": drv["k"]["o"],
                "tauds": drv["taud"], "cdgs": drv["cd"]["g"], "cdrs": drv["cd"]["r"],
                "cdos": drv["cd"]["o"]})
    # the flag: its taps from the divider, its edges and VREF-present level from its own bench
    for n in ("kt0", "kt3"):
        if abs(taps[f"{n}_s"] - taps[f"{n}_a"]) > K_SLEEP_TOL * taps[f"{n}_a"]:
            raise BenchError(f"divider: {n} {taps[f'{n}_s']:.6f} in sleep against "
                             f"{taps[f'{n}_a']:.6f} active")
    flag_a = bench_flag(r, False, "flag")
    fl = fit.fit_flag(taps["kt0_a"], taps["kt3_a"], flag_a["t_fall"], flag_a["t_rise"],
                      flag_a["vref_fall"], flag_a["vref_rise"], vref=VREF)
    out.update(fl)
    out.update({"rflag": VOUT_HOLD / flag_a["iflag"], "vrw": 0.01, "vcw": 0.001, "rbo": 1e3})
    info = {"sleep_vg_range": [vg_hi_i, vg_lo_i], "sleep_drive_rms_rel": drv["rms_rel"],
            "flag_active": flag_a, "flag_sleep": flag_s, "divider_taps": taps,
            "flag_thresholds_v": list(fit.flag_thresholds(fl["kt0"], fl["kt3"], VREF))}
    return out, info


def main() -> int:
    try:
        header = str(Path(measure.env_str("SIGNOFF_HEADER")).resolve())
        netlist = str(Path(measure.env_str("SIGNOFF_NETLIST")).resolve())
        workdir = Path(measure.env_str("SIGNOFF_DIR")).resolve()
        corner = measure.env_str("SIGNOFF_CORNER")
        vin, temp, vlogic = (measure.env_float(n) for n in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VLOGIC"))
        for p in (header, netlist, OSDI, RAMP_DECK, MACRO, PINS):
            if not Path(p).is_file():
                raise BenchError(f"{p} does not exist (the model is built by `make model`)")
        check_core_nodes(Path(netlist).read_text())
        r = Runner(header, netlist, workdir)
        params, info = extract(r, vin, temp, vlogic)
        pfile = workdir / "params.json"
        fit.write_params(pfile, params, {"corner": corner, "temp": temp, "vdd": vin, **info})
        # read back from this run's own folder: the model runs on exactly what was written
        params, _ = fit.read_params(pfile, corner=corner, temp=temp)
        card = fit.model_card(params)
        (workdir / "model.spice").write_text(
            f"* bunker-rail model parameters, corner {corner}, {temp} C, VIN {vin} V\n"
            f"* generated by benches/model_bench.py from the block benches of this run\n{card}\n")
        (pm0, pm1), _ = model_phase_margin(r, card, params, vin, temp, vlogic)
        pms, iin_s = model_phase_margin(r, card, params, vin, temp, vlogic, SLEEP_LOADS,
                                        sleep=True)
        us_tr = undershoot(r.run("ramp_transistors", ramp_deck(r), ["ramp.dat"]))
        us_md = undershoot(r.run("ramp_model", ramp_deck(r, card), ["ramp.dat"]))
        err = fit.undershoot_err_pct(us_md, us_tr)
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1
    for p in fit.PARAMS:
        print(f"# {p} = {params[p]:.6g}", file=sys.stderr)
    print(f"undershoot_err_pct = {err:.6g}")
    print(f"undershoot_tr_mv = {us_tr:.6g}")
    print(f"undershoot_model_mv = {us_md:.6g}")
    print(f"pm_deg = {min(pm0, pm1):.6g}")
    print(f"pm_0ma_deg = {pm0:.6g}")
    print(f"pm_1ma_deg = {pm1:.6g}")
    print(f"pm_sleep_deg = {min(pms):.6g}")
    print(f"pm_sleep_0ma_deg = {pms[0]:.6g}")
    print(f"pm_sleep_100ua_deg = {pms[1]:.6g}")
    print(f"sleep_iq_model_ua = {iin_s[0] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
