import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "dco_deck.sp")
TILE_LOAD_F = 50e-15
FB_LOAD_F = 2e-15
SETTLE_RISES = 3    # ck rising edges skipped after start-up
FREQ_RISES = 8      # ck periods averaged for the frequency
STEPS_PER_CYCLE = 50
MAX_STEP_S = 1.5e-12
TOP_PERIOD_S = 94e-12       # tt, band 127, fine 63
BAND_PERIOD_S = 2.76e-12    # tt, one band LSB
FINE_PERIOD_S = 0.11e-12    # tt, one fine unit
CORNER_SLOWDOWN = {"TT": 1.0, "SS": 1.75, "FF": 0.75}
DIVIDE_M10 = 2      # div_m for M = 10


def write_spiceinit(run_dir):
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {OSDI}\n")


def startup_ic(dco="xdco", divider="xdiv"):
    """Initial conditions that start the ring and set the divider state.

    The ring's DC point is its metastable midpoint, where a transient can sit
    for many cycles, so two ring nodes are forced to opposite rails; ring_c
    follows ring_b, which leaves ring_a inconsistent and kicks the ring at t=0.
    The divider's dynamic output nodes float while their clock is low, so each
    is set to 0, a legal count state. Those floating nodes also need
    `.options rshunt=1e9` in the deck, or the operating point fails at ff_cold.
    """
    nodes = {f"{dco}.ring_a": "0", f"{dco}.ring_b": "{vdd}"}
    for net in ["half_q", "out0", "out1", "out2", "mod0", "mod1", "mod2"]:
        nodes[f"{divider}.{net}"] = "0"
    return ".ic " + " ".join(f"v({node})={value}" for node, value in nodes.items())


def control_sources(band, fine_units, div_m):
    if not 0 <= band <= 127 or not 0 <= fine_units <= 63 or not 0 <= div_m <= 7:
        raise ValueError(f"code out of range: band={band} fine={fine_units} div_m={div_m}")
    lines = []
    for bit in range(7):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"Vband{bit} band{bit} 0 {level}")
    for unit in range(63):
        level = "{vdd}" if unit < fine_units else "0"
        lines.append(f"Vfine{unit} fine{unit} 0 {level}")
    for bit in range(3):
        level = "{vdd}" if (div_m >> bit) & 1 else "0"
        lines.append(f"Vdiv_m{bit} div_m{bit} 0 {level}")
    return "\n".join(lines)


def build_deck(header, netlist, band, fine_units, div_m, step, stop, data_file):
    with open(TEMPLATE) as handle:
        template = handle.read()
    return template.format(
        header=os.path.abspath(header),
        netlist=os.path.abspath(netlist),
        controls=control_sources(band, fine_units, div_m),
        band_ports=" ".join(f"band{bit}" for bit in range(6, -1, -1)),
        fine_ports=" ".join(f"fine{unit}" for unit in range(62, -1, -1)),
        tile_load=TILE_LOAD_F,
        fb_load=FB_LOAD_F,
        startup=startup_ic(),
        step=f"{step:.4g}",
        stop=f"{stop:.4g}",
        data_file=data_file,
    )


def run_deck(run_dir, name, deck):
    write_spiceinit(run_dir)
    deck_file = os.path.join(run_dir, f"{name}.sp")
    log_file = os.path.join(run_dir, f"{name}.log")
    data_file = os.path.join(run_dir, f"{name}.dat")
    for stale in (log_file, data_file):
        if os.path.exists(stale):
            os.remove(stale)
    with open(deck_file, "w") as handle:
        handle.write(deck)

    # ngspice exits 0 even when it aborts, so the log decides
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                            cwd=run_dir, capture_output=True, text=True)
    log = open(log_file).read() if os.path.exists(log_file) else ""
    failure = re.search(r"^(error.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*could not find.*)$",
                        log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failure or not os.path.exists(data_file):
        reason = failure.group(0) if failure else f"exit {result.returncode}, no waveform"
        raise RuntimeError(f"ngspice failed in {deck_file}: {reason}")

    data = np.loadtxt(data_file, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise RuntimeError(f"ngspice wrote no usable waveform to {data_file}")
    return data


def rising_edges(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply(header):
    with open(header) as handle:
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RuntimeError(f"no .param vdd in {header}")
    return float(match.group(1))


def simulate(run_dir, name, header, netlist, band, fine_units, div_m, step, stop):
    deck = build_deck(header, netlist, band, fine_units, div_m, step, stop, f"{name}.dat")
    data = run_deck(run_dir, name, deck)
    half = supply(header) / 2
    return rising_edges(data[:, 0], data[:, 1], half), rising_edges(data[:, 0], data[:, 2], half), data


def expected_period(header, band, fine_units):
    with open(header) as handle:
        match = re.search(r"7nm_(TT|SS|FF)\.pm", handle.read())
    slowdown = CORNER_SLOWDOWN[match.group(1)] if match else 1.0
    period = TOP_PERIOD_S + (127 - band) * BAND_PERIOD_S + (63 - fine_units) * FINE_PERIOD_S
    return slowdown * period


def dco_frequency(run_dir, header, netlist, band, fine_units):
    needed = SETTLE_RISES + FREQ_RISES + 1

    # run length from the expected period; the frequency itself comes only from the run
    guess = expected_period(header, band, fine_units)
    ck, _, _ = simulate(run_dir, "dco_freq", header, netlist, band, fine_units, DIVIDE_M10,
                        min(guess / STEPS_PER_CYCLE, MAX_STEP_S), (needed + 1.5) * guess)

    # a slow code needs a longer run, sized from the edges already seen
    if len(ck) < needed:
        period = 1.3 * np.mean(np.diff(ck[1:])) if len(ck) >= 3 else 1e-9
        ck, _, _ = simulate(run_dir, "dco_freq", header, netlist, band, fine_units, DIVIDE_M10,
                            min(period / STEPS_PER_CYCLE, MAX_STEP_S), (needed + 1.5) * period)
    if len(ck) < needed:
        raise RuntimeError(f"ring gave {len(ck)} ck edges, {needed} needed, at band {band} fine {fine_units}")

    edges = ck[SETTLE_RISES:needed]
    return (len(edges) - 1) / (edges[-1] - edges[0])


def divider_check(run_dir, header, netlist, band, fine_units, div_m):
    frequency = dco_frequency(run_dir, header, netlist, band, fine_units)
    period = 1 / frequency
    modulus = 2 * (8 + div_m)

    # the first fb_clk interval follows start-up, so two full cycles come after it
    stop = (SETTLE_RISES + 3.5 * modulus) * period
    ck, fb, _ = simulate(run_dir, "dco_div", header, netlist, band, fine_units, div_m,
                         min(period / STEPS_PER_CYCLE, MAX_STEP_S), stop)
    if len(fb) < 3:
        raise RuntimeError(f"divider gave {len(fb)} fb_clk edges at band {band} div_m {div_m}")

    counts = [int(np.sum((ck > fb[k]) & (ck <= fb[k + 1]))) for k in range(1, len(fb) - 1)]
    delays = []
    for edge in fb[1:]:
        before = ck[ck < edge]
        if len(before):
            delays.append(edge - before[-1])
    return {"delay_s": float(np.mean(delays)), "count": counts[-1], "counts": counts,
            "frequency_hz": frequency}


def write_cells(run_dir):
    spice = os.path.join(os.path.dirname(os.path.dirname(TEMPLATE)), "spice")
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, "dco_cells.sp")
    with open(path, "w") as handle:
        for block in ("dco", "outbuf", "divider"):
            handle.write(f".include {os.path.join(spice, block + '.sp')}\n")
    return path


def outbuf_check(run_dir, header, netlist, band, fine_units):
    period = expected_period(header, band, fine_units)
    _, _, data = simulate(run_dir, "dco_outbuf", header, netlist, band, fine_units, DIVIDE_M10,
                          min(period / STEPS_PER_CYCLE, MAX_STEP_S), (SETTLE_RISES + 5.5) * period)
    time, clock = data[:, 0], data[:, 3]
    vdd = supply(header)
    rises = rising_edges(time, clock, vdd / 2)
    falls = rising_edges(time, -clock, -vdd / 2)
    low = rising_edges(time, clock, 0.1 * vdd)
    high = rising_edges(time, clock, 0.9 * vdd)
    fall_high = rising_edges(time, -clock, -0.9 * vdd)
    fall_low = rising_edges(time, -clock, -0.1 * vdd)
    if len(rises) < SETTLE_RISES + 3 or len(falls) < SETTLE_RISES + 3:
        raise RuntimeError(f"outbuf gave too few clk_out edges at band {band} fine {fine_units}")

    start = rises[SETTLE_RISES]
    rises, falls = rises[rises >= start], falls[falls > start]
    cycles = min(len(rises) - 1, len(falls))
    duty = np.mean((falls[:cycles] - rises[:cycles]) / np.diff(rises[:cycles + 1]))
    rise = np.mean([high[high > t][0] - low[low < t][-1] for t in rises[:cycles]])
    fall = np.mean([fall_low[fall_low > t][0] - fall_high[fall_high < t][-1] for t in falls[:cycles]])
    return {"duty": float(duty), "rise_s": float(rise), "fall_s": float(fall)}


def main():
    parser = argparse.ArgumentParser(description="DCO frequency with outbuf and divider loads")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", help="subcircuits file; default includes the project's spice/ cells")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--div-m", type=int)
    parser.add_argument("--run-dir", default=os.path.join(tempfile.gettempdir(), "dco_bench"))
    args = parser.parse_args()

    if args.netlist is None:
        args.netlist = write_cells(args.run_dir)
    frequency = dco_frequency(args.run_dir, args.header, args.netlist, args.band, args.fine)
    print(f"frequency = {frequency:.6e}")
    if args.div_m is not None:
        check = divider_check(args.run_dir, args.header, args.netlist, args.band, args.fine, args.div_m)
        print(f"divider_delay = {check['delay_s']:.4e}")
        print(f"divider_count = {check['count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
