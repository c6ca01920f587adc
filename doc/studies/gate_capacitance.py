"""The coupling gate's capacitance at the swing, and what it would move in valphi's ring model, for
doc/ring_model.md (Slow modes) and doc/lcvco16_stage.md.

    PDK=ihp-sg13g2 .venv/bin/python doc/studies/gate_capacitance.py build/studies/gate [DESIGN]

1. valphi.stage.gate_capacitance of the design's coupling pair at ff against ngspice: the pair's gates driven in
   antiphase about vdd at 19.7 GHz, drains at vdd, tail ideal, C_GG from the fundamental of the gate's current
   (the deck of tests/test_gate.py), at six amplitudes.
2. valphi predict's frequency and swing at each corner's band code and mid tuning, with the coupling gates at their
   small-signal C_GS (as valphi sizes and predicts today) and at their capacitance for the forward swing.
3. The slow-mode model's rate at ff against the schematic ring's for the seven runs of doc/lcvco16.md (The second
   mode at ff), with both gates.

The ring model does not take the gate at the swing yet; this study is what it would change.
"""
import copy
import math
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT))
import test_gate  # noqa: E402
from valphi import design as design_point  # noqa: E402
from valphi import ring, slow  # noqa: E402
from valphi.predict import mirrored  # noqa: E402
from valphi.stage import corners, gate_capacitance, pair_device_from_tables, stage_model  # noqa: E402
from valphi.tables import Tables  # noqa: E402
from valphi.tank import tails  # noqa: E402

STAGES = 8
AMPLITUDES = (0.005, 0.1, 0.2, 0.3, 0.45, 0.55)
# Ring bench runs at ff of doc/lcvco16.md (The second mode at ff): lag length factor, code, vtune, ring's rate /ns.
RUNS = [("as sized", 1.0, 2, 0.6, 0.078), ("lag 0.5 times", 0.5, 2, 0.6, 0.109), ("lag 1.5 times", 1.5, 2, 0.6, -0.254),
        ("lag twice", 2.0, 2, 0.6, -0.562), ("vtune 0.2 V", 1.0, 2, 0.2, -0.152), ("vtune 1.0 V", 1.0, 2, 1.0, -0.41),
        ("code 0", 1.0, 0, 0.6, -0.003)]


def large_signal(stage, cross, coupling, design, tables, corner, iterations=3):
    """The stage with its coupling gates' C_GS at the forward swing: each gate swings by its tank's amplitude less
    the lag's divider; the balance and the capacitance are taken in turn."""
    step = ring.forward_step(STAGES)
    tail = tails(design)[1]
    found = stage
    for _ in range(iterations):
        exists, amplitude, frequency = ring.Envelope(found, STAGES, cross, coupling).balance(step)
        if not exists:
            return stage
        omega = 2 * math.pi * frequency
        loading = found.coupling.cgs + found.coupling.cgd + found.c_gate / 2
        gate = amplitude / math.sqrt(1 + (omega * found.r_gate * loading) ** 2)
        cgs = gate_capacitance(tables, corner.process, corner.temp, design["coupling"], tail, corner.vdd, gate)
        found = replace(stage, coupling=replace(stage.coupling, cgs=cgs))
    return found


def main():
    out = Path(sys.argv[1])
    design = design_point.load(sys.argv[2] if len(sys.argv) > 2 else ROOT / "design/lcvco16.toml")
    tables = Tables(ROOT / "design/tables.toml", ROOT / "build/tables")
    every = corners(ROOT / "signoff/lcvco16.limits.toml")
    ff = every["ff"]
    part, tail = design["coupling"], tails(design)[1]
    device, _, _ = pair_device_from_tables(tables, ff.process, ff.temp, part, tail, ff.vdd)
    print("gate C_GG at ff: amplitude V, valphi fF, ngspice fF")
    for amplitude in AMPLITUDES:
        folder = out / f"a{amplitude:g}"
        folder.mkdir(parents=True, exist_ok=True)
        model = gate_capacitance(tables, ff.process, ff.temp, part, tail, ff.vdd, amplitude) + device.cgd
        print(f"  {amplitude:5.3f} {model * 1e15:8.2f} {test_gate.measured(design, ff, amplitude, folder) * 1e15:8.2f}")

    print("valphi predict at mid tuning (schematic: mirror's tails, no wiring): f GHz and swing V, small-signal gate "
          "then gate at the swing")
    for name, corner in every.items():
        sized, _ = mirrored(design, tables, corner)
        stage, cross, coupling, _ = stage_model(sized, tables, corner, design["band"][name], 0.6, None)
        figures = []
        for model in (stage, large_signal(stage, cross, coupling, sized, tables, corner)):
            point = ring.balance(model, STAGES, cross, coupling, ring.forward_step(STAGES))
            figures.append(f"{point.frequency / 1e9:.3f} GHz {point.swing:.3f} V")
        print(f"  {name}: " + ", then ".join(figures))

    print("slow mode at ff: run, ring /ns, model /ns with the small-signal gate, with the gate at the swing")
    for label, factor, code, vtune, measured in RUNS:
        changed = copy.deepcopy(design)
        changed["lag"]["l"] *= factor
        envelope = slow.schematic_model(changed, tables, ff, code, vtune)
        rates = [slow.slowest(slow.slow_modes(envelope)[0]).rate / 1e9]
        steady = large_signal(envelope.stage, envelope.cross, envelope.coupling, mirrored(changed, tables, ff)[0],
                              tables, ff)
        rates.append(slow.slowest(slow.slow_modes(slow.VaractorEnvelope(steady, STAGES, envelope.cross,
                                                                        envelope.coupling, envelope.varactor))[0]).rate / 1e9)
        print(f"  {label:14s} {measured:+.3f} {rates[0]:+.3f} {rates[1]:+.3f}")


if __name__ == "__main__":
    main()
