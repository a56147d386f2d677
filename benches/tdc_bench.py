import os
import resource
import subprocess
import sys

import numpy as np

BENCH_DIR = os.path.dirname(os.path.abspath(__file__))
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
T_REF = 4e-9
REF_START = 0.3e-9
FB_HIGH = 300e-12
FB_EDGE = 20e-12
SAMPLE_AFTER = 2.0e-9
HOLD_UNTIL = 2.3e-9
COARSE_BITS = ["c%d" % k for k in range(7, -1, -1)]
FINE_BITS = ["f%d" % k for k in range(7, -1, -1)]


def write_spiceinit(run_dir):
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write("osdi %s\n" % OSDI)


def _fill(template, run_dir, name, fields):
    with open(os.path.join(BENCH_DIR, template)) as f:
        text = f.read()
    for key, value in fields.items():
        text = text.replace("%" + key + "%", str(value))
    path = os.path.join(run_dir, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(run_dir, deck):
    write_spiceinit(run_dir)
    log = deck[:-3] + ".log"
    proc = subprocess.run(["ngspice", "-b", os.path.basename(deck), "-o", os.path.basename(log)],
                          cwd=run_dir, capture_output=True, text=True)
    text = open(log).read() if os.path.exists(log) else ""
    # ngspice exits 0 after an abort, so the log decides
    bad = ("Error", "error:", "aborted", "Timestep too small", "timestep too small")
    for line in text.splitlines():
        if any(word in line for word in bad) and "measure" not in line:
            raise RuntimeError("ngspice failed in %s: %s" % (deck, line.strip()))
    if proc.returncode != 0:
        raise RuntimeError("ngspice exit %d in %s" % (proc.returncode, deck))
    return text


def _read_data(path):
    if not os.path.exists(path):
        raise RuntimeError("no data from ngspice: %s" % path)
    with open(path) as f:
        names = f.readline().split()
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or len(table) < 10:
        raise RuntimeError("empty data from ngspice: %s" % path)
    return {name.replace("v(", "").replace(")", ""): table[:, k] for k, name in enumerate(names)}


def _crossings(t, v, level, rising=True):
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _first_after(times, t0, t1=np.inf):
    hits = times[(times >= t0) & (times < t1)]
    return float(hits[0]) if len(hits) else None


def _vdd(header):
    for line in open(header):
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[3])
    raise RuntimeError("no vdd in %s" % header)


# EDGE CALIBRATION
def _edges(run_dir, header, netlist, cycles):
    """ref_clk rise times of every cycle and the fb source-to-pin delay, on transistors."""
    fb_start = REF_START + 1e-9
    data_path = os.path.join(run_dir, "tdc_edges.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    deck = _fill("tdc_edges.sp", run_dir, "tdc_edges.sp", {
        "HEADER": header, "NETLIST": netlist, "REF_START": "%.6e" % REF_START,
        "FB_START": "%.6e" % fb_start, "TSTOP": "%.6e" % (REF_START + cycles * T_REF + 0.2e-9),
        "DATA": "tdc_edges.dat"})
    _run(run_dir, deck)
    d = _read_data(data_path)
    half = _vdd(header) / 2
    ref_rise = _crossings(d["time"], d["ref_clk"], half)
    ref_rise = ref_rise[ref_rise > REF_START]
    src = _crossings(d["time"], d["fb_src"], half)
    pin = _crossings(d["time"], d["fb_clk"], half)
    pin = pin[pin > src[0]] if len(src) else pin
    if len(ref_rise) < cycles or not len(src) or not len(pin):
        raise RuntimeError("edge calibration incomplete")
    return ref_rise[:cycles], float(pin[0] - src[0])


# CONVERSIONS
def tdc_transient(run_dir, header, netlist, offsets_s, ta_en=1, tmax=1e-12, fb_high=FB_HIGH):
    """One transient over consecutive reference cycles: per conversion the codes and edge times, and the CPU seconds."""
    os.makedirs(run_dir, exist_ok=True)
    cpu_start = _cpu_children()
    cycles = len(offsets_s)
    ref_rise, fb_delay = _edges(run_dir, header, netlist, cycles)

    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets_s):
        t50 = ref_rise[k] + offset - fb_delay
        rise0 = t50 - FB_EDGE / 2
        fall0 = rise0 + FB_EDGE + fb_high
        if rise0 <= points[-1][0]:
            raise RuntimeError("feedback edges overlap at conversion %d" % k)
        points += [(rise0, 0.0), (rise0 + FB_EDGE, 1.0), (fall0, 1.0), (fall0 + FB_EDGE, 0.0)]
    tstop = ref_rise[-1] + HOLD_UNTIL + 0.1e-9
    pwl = " ".join("%.6e {vdd*%g}" % (t, v) for t, v in points)

    data_path = os.path.join(run_dir, "tdc_convert.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    deck = _fill("tdc_convert.sp", run_dir, "tdc_convert.sp", {
        "HEADER": header, "NETLIST": netlist, "REF_START": "%.6e" % REF_START,
        "FB_PWL": pwl, "TSTOP": "%.6e" % tstop, "TMAX": "%.3e" % tmax,
        "TA_EN": int(ta_en), "DATA": "tdc_convert.dat"})
    _run(run_dir, deck)
    cpu = _cpu_children() - cpu_start
    d = _read_data(data_path)
    t = d["time"]
    half = _vdd(header) / 2

    rises = {name: _crossings(t, d[name], half) for name in ("ref_clk", "fb_clk", "res_a", "res_b", "amp_a", "amp_b")}
    results = []
    for k in range(cycles):
        t_ref = _first_after(rises["ref_clk"], ref_rise[k] - 5e-12)
        if t_ref is None:
            raise RuntimeError("no ref_clk edge at conversion %d" % k)
        t_sample = t_ref + SAMPLE_AFTER
        bits = {}
        for name in COARSE_BITS + FINE_BITS:
            bits[name] = int(np.interp(t_sample, t, d[name]) > half)
        window_end = t_ref + HOLD_UNTIL
        settle = t_ref
        for name in COARSE_BITS + FINE_BITS:
            both = np.concatenate([_crossings(t, d[name], half, True), _crossings(t, d[name], half, False)])
            inside = both[(both > t_ref - 0.5e-9) & (both <= window_end)]
            if len(inside):
                settle = max(settle, float(inside.max()))
        edge = {name: _first_after(rises[name], t_ref - 0.1e-9, t_ref + 1.9e-9)
                for name in ("fb_clk", "res_a", "res_b", "amp_a", "amp_b")}
        results.append({
            "offset": offsets_s[k],
            "nc": sum(bits[name] for name in COARSE_BITS),
            "nf": sum(bits[name] for name in FINE_BITS),
            "therm_c": "".join(str(bits[name]) for name in COARSE_BITS),
            "therm_f": "".join(str(bits[name]) for name in FINE_BITS),
            "t_ref": t_ref,
            "settle": settle - t_ref,
            "edges": {name: (None if value is None else value - t_ref) for name, value in edge.items()},
        })
    return results, cpu


def tdc_convert(run_dir, header, netlist, offsets_s):
    results, _ = tdc_transient(run_dir, header, netlist, offsets_s)
    return [(r["nc"], r["nf"]) for r in results]


# BUFFER DELAY
def tau_c(run_dir, header, netlist):
    os.makedirs(run_dir, exist_ok=True)
    deck = _fill("tdc_tau.sp", run_dir, "tdc_tau.sp", {"HEADER": header, "NETLIST": netlist})
    log = _run(run_dir, deck)
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == "tau_c" and words[1] == "=":
            if words[2] == "failed":
                break
            return float(words[2])
    raise RuntimeError("tau_c measure missing in %s" % deck)


def _default_netlist(run_dir):
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, "tdc_cells.sp")
    spice = os.path.join(os.path.dirname(BENCH_DIR), "spice")
    with open(path, "w") as f:
        for block in ("refrx", "coarse_line", "time_amp", "fine_line"):
            f.write(".include %s\n" % os.path.join(spice, block + ".sp"))
    return path


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: tdc_bench.py HEADER [RUN_DIR] [NETLIST]")
    header = sys.argv[1]
    run_dir = sys.argv[2] if len(sys.argv) > 2 else "/tmp/tdc_bench"
    os.makedirs(run_dir, exist_ok=True)
    netlist = sys.argv[3] if len(sys.argv) > 3 else _default_netlist(run_dir)

    tau = tau_c(run_dir, header, netlist)
    print("tau_c_ps = %.3f" % (tau * 1e12))

    offsets = [tau * x for x in (-1.0, 0.5, 2.25, 3.5, 4.0, 4.25, 4.5, 4.75, 6.5, 9.5)]
    results, cpu = tdc_transient(run_dir, header, netlist, offsets)
    print("offset_ps   nc  nf  code  therm_c   therm_f   settle_ps  res_ps  amp_ps")
    for r in results:
        e = r["edges"]
        res = (e["res_b"] - e["res_a"]) * 1e12 if e["res_a"] is not None and e["res_b"] is not None else float("nan")
        amp = (e["amp_b"] - e["amp_a"]) * 1e12 if e["amp_a"] is not None and e["amp_b"] is not None else float("nan")
        print("%9.2f  %3d %3d  %4d  %s  %s  %9.1f  %6.2f  %6.2f" % (
            r["offset"] * 1e12, r["nc"], r["nf"], 8 * r["nc"] + r["nf"], r["therm_c"], r["therm_f"],
            r["settle"] * 1e12, res, amp))
    if cpu is not None:
        print("cpu_s = %.1f" % cpu)
