"""The stage tank bench: the extracted stage, biased, with its ring input at rest, seen differentially from its tank nodes."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from valphi.kit import Kit

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def cross_devices(extracted):
    """Names of the cross-pair fingers in the extracted stage, by side: gate on one tank node, channel on the other.

    Magic lists drain and source of a finger in either order, so the channel's two ends are taken together.
    """
    sides = {"p": [], "n": []}
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos":
            channel, gate = {words[1], words[3]}, words[2]
            if gate == "outn" and "outp" in channel:
                sides["p"].append(words[0].lower())
            elif gate == "outp" and "outn" in channel:
                sides["n"].append(words[0].lower())
    if not sides["p"] or len(sides["p"]) != len(sides["n"]):
        raise BenchError(f"{extracted} holds {len(sides['p'])} and {len(sides['n'])} cross-pair fingers, not two equal sides")
    return sides


def prepared(deck, extracted):
    """The netlisted deck with xschem's own copy of the stage replaced by the extracted one and the inductor model."""
    text = Path(deck).read_text()
    text, count = re.subn(r"^\.subckt lcvco16_stage .*?^\.ends\n", "", text, flags=re.M | re.S)
    if count != 1 or not re.search(r"^\.end\s*$", text, re.M):
        raise BenchError(f"{deck} does not hold the stage's subcircuit once and an .end line")
    includes = f".include {Path(extracted).resolve()}\n.include {ROOT / 'models/inductor3.spice'}\n"
    return re.sub(r"^\.end\s*$", includes + ".end", text, flags=re.M)


def control(text, commands):
    replaced, count = re.subn(r"^\.control\n.*?^\.endc\n", ".control\n" + commands + ".endc\n", text, flags=re.M | re.S)
    if count != 1:
        raise BenchError("the deck holds no single .control block")
    return replaced


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / Path(name).with_suffix(".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {folder / name}; see its .log")
    return result.stdout


def run(deck, extracted, folder, band=None):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    Kit("ihp-sg13g2").write_spiceinit(folder)
    text = prepared(deck, extracted)
    if band is not None:
        text = banded(text, band)
    sides = cross_devices(extracted)

    # OPERATING POINT
    probes = [f"@n.x1.{name}.nsg13_lv_nmos[gm]" for side in "pn" for name in sides[side]]
    printed = ngspice(folder, "op.sp", control(text, "op\nprint i(vdd)\n" + "".join(f"print {probe}\n" for probe in probes)))
    values = {}
    for probe in probes + ["i(vdd)"]:
        found = re.search(rf"^{re.escape(probe)} = (\S+)", printed, re.M)
        if not found:
            raise BenchError(f"ngspice printed no {probe}")
        values[probe] = float(found.group(1))
    gm = {side: sum(values[f"@n.x1.{name}.nsg13_lv_nmos[gm]"] for name in sides[side]) for side in "pn"}

    # TANK ADMITTANCE
    # The cross pair's gain is taken out by two controlled sources of the opposite sign, so what is left
    # is the tank with every loss of the biased stage, as the coupling pair of the next stage sees it.
    ngspice(folder, "ac.sp", compensated(text, gm))
    data = numpy.loadtxt(folder / "tank.txt")
    figures = resonance(data[:, 0], data[:, 1], data[:, 3])
    return figures | {"gmx_ms": gm["p"] * 1e3, "idd_ma": -values["i(vdd)"] * 1e3}


def banded(text, band):
    """The deck with its band<k> parameters set from a band code; the testbench drives every bandb<k> as the
    complement of band<k>."""
    found = re.search(r"^\.param .*\bband0=.*$", text, re.M)
    if not found:
        raise BenchError("the deck holds no .param line with band0")
    line = found.group(0)
    bits = len(re.findall(r"\bband\d+=", line))
    if not 0 <= band < 2 ** bits:
        raise BenchError(f"band code {band} lies outside 0 to {2 ** bits - 1} for the deck's {bits} bits")
    for bit in range(bits):
        line = re.sub(rf"\bband{bit}=\S+", f"band{bit}={band >> bit & 1}", line)
    return text[:found.start()] + line + text[found.end():]


def compensated(text, gm):
    """The deck with the cross pair's gain on each side given to the controlled sources that take it out."""
    text, count = re.subn(r"^\.param gmx_p=0 gmx_n=0$", f".param gmx_p={gm['p']:.6e} gmx_n={gm['n']:.6e}", text, flags=re.M)
    if count != 1:
        raise BenchError("the deck holds no single line '.param gmx_p=0 gmx_n=0' for the cross pair's gain")
    return text


def resonance(frequency, real, imaginary):
    """Resonance, R_diff, Q and C_diff from the differential admittance, at its one upward zero of susceptance."""
    crossing = numpy.nonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0))[0]
    if len(crossing) != 1:
        raise BenchError(f"the tank's susceptance crosses zero {len(crossing)} times between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = crossing[0]
    share = -imaginary[index] / (imaginary[index + 1] - imaginary[index])
    frequency_0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
    conductance = real[index] + share * (real[index + 1] - real[index])
    if conductance <= 0:
        raise BenchError(f"the tank's conductance at resonance is {conductance:g} S, not positive")
    capacitance = 0.5 * (imaginary[index + 1] - imaginary[index]) / (2 * numpy.pi * (frequency[index + 1] - frequency[index]))
    return {"f0_ghz": frequency_0 / 1e9, "rdiff_ohm": 1 / conductance, "q": 2 * numpy.pi * frequency_0 * capacitance / conductance,
            "cdiff_ff": capacitance * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage_tank.py")
    parser.add_argument("--deck", default="build/benches/lcvco16_stage_tank.spice")
    parser.add_argument("--extracted", default="build/extracted/lcvco16_stage.spice")
    parser.add_argument("--work", default="build/benches/stage_tank")
    parser.add_argument("--band", type=int, help="band code (default: the testbench's own, 3)")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.deck, arguments.extracted, arguments.work, arguments.band)
    except (BenchError, OSError) as error:
        print(f"stage_tank: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
