"""The bias block alone, by its devices: the circuit of benches/blocks/bias.sp (the block loaded as
the core, boost and buffer load it), with every figure that needs a device read here, since the
block's matched copies are bus instances (xmr2[15] .. xmr2[0]) that a plain deck cannot probe
(ngspice reads @xmr2[3][ids] as an index; Session.show reads them whole). Devices are found by
their nets and a group is a device's copies together (xmr2[15] .. xmr2[0] is mr2).

    python -m birga.biasblock [--corner tt] [--seed N]
        operating point at code 8: the reference current (Mr2's copies summed), the outputs, each
        group's least Vds - Vdsat; then the sink current at every code with its step and worst margin
    python -m birga.biasblock --corner tt --seeds 1-80 [--jobs 3]
        the reference's spread: one process a seed (fixed seeds), code 8; mean and one sigma over
        the mean of the reference current and of each output current

The plain deck keeps the bias lines' poles and the start-up (python -m birga.run benches/blocks/bias.sp).
"""

import argparse
import concurrent.futures
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import kit, netlist, trim
from .bench import MR2_NETS, not_source
from .ngspice import Session

DECK = kit.ROOT / "benches" / "blocks" / "bias.sp"
NETLIST = kit.ROOT / "build" / "netlist" / "bias.spice"
MR1_NETS = {"d": "vy", "g": "vn", "s": "vss"}
LEG_OFF_A = 0.1e-6                 # a DAC leg whose bit is 0 carries no current and is left out
CODE = 8
COPY = re.compile(r"\[\d+\]$")
FIGURE = re.compile(r"^(i_ref_ua|i_sink_ua|i_boost_ua|i_buffer_ua|idd_bias_ua) = (\S+)$", re.M)


def group(dev):
    return COPY.sub("", dev.name)[1:]


def devices():
    cells = netlist.subcircuits(NETLIST.read_text())
    return netlist._mos_of("bias", cells["bias"][1], cells, "xbias", lambda node: node)


class Block:
    def __init__(self, corner, seed):
        self.folder = kit.ROOT / "build" / "run" / (f"biasblock-{corner}" + (f"-s{seed}" if seed else ""))
        self.folder.mkdir(parents=True, exist_ok=True)
        circuit = DECK.read_text().replace("$ROOT", str(kit.ROOT)).split("\n.control", 1)[0]
        title, body = circuit.split("\n", 1)
        path = self.folder / "deck.sp"
        path.write_text(f"{title} ({corner})\n{kit.header(corner, seed)}{body}\n.end\n")
        self.sim = Session(self.folder / "ngspice.log")
        self.sim.source(path)
        self.devices = devices()
        self.temp = float(kit.corner(corner)["temp"])

    def op(self, code):
        for bit, value in zip((3, 2, 1, 0), trim.bits(code)):
            self.sim.command(f"alter et{bit} gain={value}")
        self.sim.run(f"operating point at code {code}", "op", self.temp)

    def read(self, dev, params=("ids", "vds", "vdss")):
        return self.sim.show(dev.path, list(params))

    def total(self, nets, param="ids"):
        return sum(abs(self.read(dev, (param,))[param]) for dev in netlist.find(self.devices, "bias", **nets))

    def currents(self):
        value = self.sim.value
        return {"i_ref_ua": self.total(MR2_NETS) * 1e6, "i_sink_ua": value("vs1#branch") * 1e6,
                "i_boost_ua": value("vp1#branch") * 1e6, "i_buffer_ua": value("vb1#branch") * 1e6,
                "idd_bias_ua": (-value("vdd#branch") - value("vp1#branch") - value("vp2#branch")) * 1e6}

    def margins(self):
        """{group: least |Vds| - |Vdsat| over its copies} of every bias MOS that carries current."""
        least = {}
        for dev in self.devices:
            if not_source(dev):
                continue
            got = self.read(dev)
            if abs(got["ids"]) < LEG_OFF_A:
                continue
            margin = abs(got["vds"]) - abs(got["vdss"])
            least[group(dev)] = min(margin, least.get(group(dev), math.inf))
        return least


def report(block):
    block.op(CODE)
    figures = block.currents()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    i_ref = figures["i_ref_ua"] * 1e-6
    copies = netlist.find(block.devices, "bias", **MR2_NETS)
    print(f"reference: {len(copies)} copies of Mr2, {i_ref / len(copies) * 1e6:.4g} uA each; "
          f"Mr1's copies {block.total(MR1_NETS) * 1e6:.6g} uA")
    rb = block.sim.value("xbias.vr") / i_ref
    print(f"r_b_kohm = {rb * 1e-3:.6g} (the segments in parallel), gm_ref*r_b = {block.total(MR1_NETS, 'gm') * rb:.5g}")
    for node in ("vbs", "vbp", "vbb", "vg", "xbias.vrt", "xbias.vn", "xbias.vpg", "xbias.vst", "xbias.vx", "xbias.vy", "xbias.vr"):
        print(f"v({node}) = {block.sim.value(node):.6g}")
    margins = block.margins()
    for name, margin in sorted(margins.items(), key=lambda item: item[1]):
        print(f"margin {name} {margin:.4f}")
    worst = min(margins, key=margins.get)
    print(f"worst_margin_code8 = {margins[worst]:.4f} ({worst})")
    previous = None
    for code in range(16):
        block.op(code)
        figures = block.currents()
        margins = block.margins()
        worst = min(margins, key=margins.get)
        step = 10 * math.log10(figures["i_sink_ua"] / previous) if previous else 0.0
        print(f"code {code}: i_sink_ua {figures['i_sink_ua']:.6g} step_db {step:.4f} i_boost_ua {figures['i_boost_ua']:.6g} "
              f"i_ref_ua {figures['i_ref_ua']:.6g} idd_bias_ua {figures['idd_bias_ua']:.6g} worst_margin {margins[worst]:.4f} ({worst})")
        previous = figures["i_sink_ua"]


def one_seed(corner, seed):
    done = subprocess.run([sys.executable, "-m", "birga.biasblock", "--corner", corner, "--seed", str(seed), "--currents"],
                          capture_output=True, text=True)
    found = dict(FIGURE.findall(done.stdout))
    if done.returncode or len(found) != 5:
        raise RuntimeError(f"seed {seed}: {done.stderr.strip() or done.stdout.strip()}")
    return {name: float(value) for name, value in found.items()}


def spread(corner, seeds, jobs):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(lambda seed: one_seed(corner, seed), seeds))
    for seed, run in zip(seeds, runs):
        print(f"seed {seed}: " + " ".join(f"{name} {value:.6g}" for name, value in run.items()))
    print(f"spread: bias block alone ({DECK.relative_to(kit.ROOT)}), schematic, {corner}, code {CODE}, "
          f"seeds {seeds[0]} to {seeds[-1]} ({len(seeds)})")
    for name in runs[0]:
        values = [run[name] for run in runs]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        print(f"{name}: mean {mean:.5g}, one sigma {sigma:.4g} ({100 * sigma / mean:.3f}%), "
              f"range {min(values):.5g} to {max(values):.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birga.biasblock")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--seeds", default=None, help="FIRST-LAST: the reference's spread over these seeds")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--currents", action="store_true", help="code 8's currents only")
    args = parser.parse_args(argv)
    if args.seeds:
        first, last = (int(part) for part in args.seeds.split("-"))
        spread(args.corner, list(range(first, last + 1)), args.jobs)
        return 0
    block = Block(args.corner, args.seed)
    if args.currents:
        block.op(CODE)
        for name, value in block.currents().items():
            print(f"{name} = {value:.6g}")
        return 0
    report(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
