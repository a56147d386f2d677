import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spice  # noqa: E402

REFERENCE_HZ = 250e6
CYCLES = 40
SOURCE_OHM = 200
EDGE_S = 20e-12
FIRST_EDGE_S = 0.5e-9
LOGIC_FF = 2
STEP_S = 5e-12
SETTLE_CYCLES = 20  # figures are taken after x has had several time constants to settle


class BenchError(spice.BenchError):
    pass


def reference_pwl(vdd, cycles=CYCLES):
    period = 1 / REFERENCE_HZ
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        edge = FIRST_EDGE_S + cycle * period
        points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + period / 2, vdd),
                   (edge + period / 2 + EDGE_S, 0.0)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def edge_times(time_s, value, vdd, rising):
    """10-90% transition time of each edge in one direction."""
    low = measure.crossings(time_s, value, 0.1 * vdd, rising)
    high = measure.crossings(time_s, value, 0.9 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    times = []
    for start in first:
        end = second[second > start]
        if end.size:
            times.append(end[0] - start)
    return np.array(times)


def refrx_check(folder, header, netlist, cycles=CYCLES):
    """x extremes, delay and edge of ref_clk over the reference cycles; netlist holds refrx and
    coarse_line_buf."""
    vdd = spice.supply(header)
    stop = FIRST_EDGE_S + (cycles + 0.9) / REFERENCE_HZ
    text = spice.fill("refrx_cycles.sp", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      reference=reference_pwl(vdd, cycles), source_ohm=SOURCE_OHM, logic_ff=LOGIC_FF,
                      step=f"{STEP_S:.3g}", stop=f"{stop:.6g}", data="refrx_cycles.txt")
    cpu = spice.run(folder, "refrx_cycles", text)
    time_s, (source, node_x, clock) = measure.read_wrdata(
        Path(folder) / "refrx_cycles.txt", ["v(ref_source)", "v(xrefrx.x)", "v(ref_clk)"])

    # figures over the cycles after x has settled; the start-up extremes are kept apart
    start = FIRST_EDGE_S + SETTLE_CYCLES / REFERENCE_HZ
    settled = time_s >= start
    source_rise = measure.crossings(time_s, source, vdd / 2)
    source_fall = measure.crossings(time_s, source, vdd / 2, rising=False)
    clock_rise = measure.crossings(time_s, clock, vdd / 2)
    clock_fall = measure.crossings(time_s, clock, vdd / 2, rising=False)
    delays = {}
    for name, sources, clocks in (("rise", source_rise, clock_rise), ("fall", source_fall, clock_fall)):
        sources = sources[sources > start]
        pairs = [clocks[clocks > edge][0] - edge for edge in sources if np.any(clocks > edge)]
        if len(pairs) < cycles - SETTLE_CYCLES - 1:
            raise BenchError(f"ref_clk has {len(pairs)} {name} edges after {len(sources)} source edges")
        delays[name] = np.array(pairs)
    edges = np.concatenate([edge_times(time_s[settled], clock[settled], vdd, True),
                            edge_times(time_s[settled], clock[settled], vdd, False)])
    if edges.size < 2 * (cycles - SETTLE_CYCLES - 1):
        raise BenchError("ref_clk edges missing")

    # x just ahead of each rising source edge, the level a run starting low should give it
    lows = [node_x[np.searchsorted(time_s, edge - EDGE_S)] for edge in source_rise[source_rise > start]]
    return {"x_min_v": float(np.min(node_x[settled])), "x_max_v": float(np.max(node_x[settled])),
            "x_min_start_v": float(np.min(node_x)), "x_max_start_v": float(np.max(node_x)),
            "x_low_v": float(np.mean(lows[-5:])),
            "delay_s": float(np.max(delays["rise"])), "delay_fall_s": float(np.max(delays["fall"])),
            "delay_drift_s": float(np.ptp(delays["rise"])), "edge_s": float(np.max(edges)),
            "vdd": vdd, "cpu_s": cpu}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("refrx check needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/refrx")).resolve() / "refrx"
    result = refrx_check(spice.prepare(folder), header, netlist)
    print(f"x_min_v = {result['x_min_v']:.4f}")
    print(f"x_max_v = {result['x_max_v']:.4f}")
    print(f"x_min_start_v = {result['x_min_start_v']:.4f}")
    print(f"x_max_start_v = {result['x_max_start_v']:.4f}")
    print(f"x_low_v = {result['x_low_v']:.4f}")
    print(f"refrx_delay_ps = {result['delay_s'] * 1e12:.2f}")
    print(f"refrx_delay_fall_ps = {result['delay_fall_s'] * 1e12:.2f}")
    print(f"refrx_delay_drift_ps = {result['delay_drift_s'] * 1e12:.2f}")
    print(f"refrx_edge_ps = {result['edge_s'] * 1e12:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
