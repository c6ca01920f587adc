import collections
import math
import subprocess
import sys

import numpy
import pytest

from valphi import behaviour, ring, start
from valphi.errors import RangeError
from valphi.ring import Device, ModeSolver, NodalRing, Pair, Stage

OMEGA = 2 * math.pi * 19.2e9


def hand_stage(stages_gm=0.0):
    g_se, c_node, l_side = ring.ideal_tank(543, 10, 19.2e9)
    return Stage(l_side, c_node, g_se, Device(stages_gm), Device(1e-3))


def study_stage(**changes):
    """The first-pass stage of the second review's nodal study: 0.5 nH, 270 fF a side, tank Q 8, 1 mS net loss."""
    c_gs, c_gd = changes.pop("cgs", 12e-15), changes.pop("cgd", 3e-15)
    r_diff = 8 * OMEGA * 0.5e-9
    g_se = 2 / r_diff
    c_tank = 270e-15 - 2 * c_gs - 4 * (2 * c_gd + changes.get("c_mim", 0.0))
    return Stage(0.25e-9, c_tank, g_se, Device(g_se - 1e-3, cgs=c_gs, cgd=c_gd), Device(8e-3, cgs=c_gs, cgd=c_gd), **changes)


def tanh_ring(cross_share=0.6, r_gate=200.0, tail_cross=0.6e-3):
    """Tanh pairs on a 208 fF, Q 10 tank at 19.2 GHz; the cross pair at a share of the tank loss."""
    c_node = 208e-15
    l_side = 1 / (OMEGA ** 2 * c_node)
    g_se = OMEGA * c_node / 10
    stage = Stage(l_side, c_node - 10e-15, g_se, Device(cross_share * g_se), Device(8e-3, cgs=10e-15), r_gate=r_gate)
    return stage, Pair.tanh(cross_share * g_se, tail_cross), Pair.tanh(8e-3, 1e-3)


# CLOSED FORMS

def test_hand_case():
    figures = ring.hand_figures(8, 543, 10, 19.2e9)
    assert figures["gmc_threshold_ms"] == pytest.approx(3.99, abs=0.005)
    assert figures["gmc_threshold_ms"] == pytest.approx(2 / 543 / math.cos(math.radians(22.5)) * 1e3, rel=1e-9)


def test_command_prints_the_hand_case():
    result = subprocess.run([sys.executable, "-m", "valphi", "ring", "--stages", "8", "--rdiff", "543", "--q", "10",
                             "--f0", "19.2e9"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "gmc_threshold_ms = 3.9867"
    assert result.stdout.splitlines()[1].startswith("offset_pct = 2.09")


@pytest.mark.parametrize("stages", [3, 4, 5, 8, 12])
@pytest.mark.parametrize("cross_share", [0.0, 0.5])
def test_closed_forms_against_the_eigenvalues_of_the_whole_ring(stages, cross_share):
    g_se, c_node, l_side = ring.ideal_tank(543, 10, 19.2e9)
    g_mx = cross_share * g_se
    threshold = ring.linear_threshold(stages, g_se, g_mx)
    stage = Stage(l_side, c_node, g_se, Device(g_mx), Device(threshold))
    modes = NodalRing(stage, stages).modes()
    forward = modes[ring.forward_step(stages)]
    backward = modes[360.0 - ring.forward_step(stages)]
    scale = OMEGA * 1e-6
    assert abs(forward.sigma) < scale and abs(backward.sigma) < scale
    assert 2 * math.pi * forward.frequency == pytest.approx(ring.threshold_frequency(stages, g_se, c_node, l_side, g_mx), rel=1e-7)
    assert 2 * math.pi * backward.frequency == pytest.approx(ring.threshold_frequency(stages, g_se, c_node, l_side, g_mx, -1), rel=1e-7)
    passive = math.degrees(math.atan((g_se - g_mx) / g_se * math.tan(math.pi / stages)))
    assert forward.tank_angle == pytest.approx(passive, abs=1e-6)
    assert max(mode.sigma for mode in modes.values()) < scale


def test_forward_step_follows_the_closure():
    assert ring.forward_step(8) == 202.5 and ring.closure(8) == -1
    assert ring.forward_step(3) == 240.0 and ring.closure(3) == 1
    assert sorted(ring.mode_steps(8)) == [22.5 + 45 * m for m in range(8)]


def test_mode_solver_matches_the_whole_ring():
    stage = study_stage(r_gate=100.0, c_gate=2e-15)
    whole = NodalRing(stage, 8).modes()
    folded = ModeSolver(stage, 8).modes()
    assert set(whole) <= set(folded)
    for step, mode in whole.items():
        assert folded[step].sigma == pytest.approx(mode.sigma, rel=1e-6, abs=1e3)
        assert folded[step].frequency == pytest.approx(mode.frequency, rel=1e-9)


# DISCRIMINATION (the second review's nodal cases)

def test_gate_drain_capacitance_gives_no_discrimination():
    assert ring.discrimination(study_stage(), 8)["discrimination"] == pytest.approx(1.0, abs=1e-6)
    assert ring.discrimination(study_stage(c_mim=10e-15), 8)["discrimination"] == pytest.approx(1.0, abs=1e-6)


def test_series_gate_resistor_discriminates():
    found = ring.discrimination(study_stage(r_gate=100.0), 8)
    assert found["discrimination"] > 1.10
    assert found["discrimination"] == pytest.approx(1.149, abs=0.002)
    assert found["nearest"] == 157.5


def test_lead_element_lowers_discrimination():
    found = ring.discrimination(study_stage(c_series=100e-15, r_bias=300.0), 8)
    assert found["discrimination"] < 1.0
    assert found["discrimination"] == pytest.approx(0.818, abs=0.002)


def test_large_lag_makes_the_next_mode_up_the_nearest():
    small = ring.discrimination(study_stage(r_gate=100.0), 8)
    large = ring.discrimination(study_stage(r_gate=500.0), 8)
    assert math.degrees(math.atan(OMEGA * 500.0 * 12e-15)) > 22.5 + 10
    assert small["nearest"] == 157.5 and small["thresholds"][157.5] < small["thresholds"][247.5]
    assert large["nearest"] == 247.5 and large["thresholds"][247.5] < large["thresholds"][157.5]


# LIMITED PAIRS

def test_describing_function_of_a_hard_limited_pair():
    pair = Pair.tanh(8e-3, 1e-3)
    assert pair.df(1e-6) == pytest.approx(8e-3, rel=1e-6)
    assert pair.df(2.0) * 2.0 == pytest.approx(2 * 1e-3 / math.pi, rel=0.01)


def test_effective_q_by_hand():
    g_se, c_node, l_side = ring.ideal_tank(543, 10, 19.2e9)
    stage = Stage(l_side, c_node, g_se, Device(0.0), Device(8e-3))
    silent = Pair(1e-12, 0.0, lambda v: 0.0 * v, "no cross pair")
    assert ring.effective_q(stage, 19.2e9, 0.3, silent) == pytest.approx(10, rel=1e-5)

    # A hard-limited cross current adds to the in-phase current, and Q_eff = Q (1 + I_x1 / I_c1).
    cross = Pair.tanh(1.0, 1e-3)
    amplitude = 0.4
    in_phase = cross.df(amplitude) * amplitude
    coupling = amplitude * (g_se - cross.df(amplitude))
    assert ring.effective_q(stage, 19.2e9, amplitude, cross) == pytest.approx(10 * (1 + in_phase / coupling), rel=0.01)


def test_sampled_pair_refuses_garbled_samples():
    with pytest.raises(RangeError, match="ascending"):
        Pair.sampled([0.0, 0.2, 0.1, 0.3, 0.4], [0, 1, 2, 3, 4], 1e-3, "pair")
    with pytest.raises(RangeError, match="finite"):
        Pair.sampled([-0.2, -0.1, 0.0, 0.1, 0.2], [0, 1, float("nan"), 3, 4], 1e-3, "pair")


def test_balance_against_a_transient_of_the_behavioural_ring():
    stage, cross, coupling = tanh_ring()
    point = ring.balance(stage, 8, cross, coupling, 202.5)
    model = behaviour.Ring(stage, 8, cross, coupling)
    times, waves, _, _ = model.run(model.pure(202.5, 0.3), 8e-9, noise=False)
    last = times > 4e-9
    side = waves[last, 0, 0]
    assert (side.max() - side.min()) / 2 == pytest.approx(point.amplitude, rel=0.01)
    centres, phases = behaviour.window_phases(times[last], waves[last, 0, :], point.frequency, periods=30)
    drift = numpy.angle(phases[-1, 0] / phases[0, 0]) / (2 * math.pi * (centres[-1] - centres[0]))
    assert abs(drift) < 0.003 * point.frequency
    assert behaviour.step_errors(phases, -1, 202.5).max() < 0.1


def test_envelope_balance_equals_the_nodal_one_with_gate_drain_capacitance():
    # C_gd of the coupling device bridges a tank and an antiphase gate, which the lumped stage must solve exactly.
    stage = study_stage(r_gate=100.0, c_gate=1e-15)
    cross, coupling = Pair.tanh(stage.cross.gm, 0.5e-3), Pair.tanh(8e-3, 1e-3)
    for step in (202.5, 157.5):
        nodal = ring.balance(stage, 8, cross, coupling, step)
        exists, amplitude, frequency = ring.Envelope(stage, 8, cross, coupling).balance(step)
        assert exists and nodal.exists
        assert amplitude == pytest.approx(nodal.amplitude, rel=1e-4)
        assert frequency == pytest.approx(nodal.frequency, rel=1e-6)


def test_backward_mode_holds_where_the_envelope_says_it_persists():
    stage, cross, coupling = tanh_ring(cross_share=1.4, tail_cross=1e-3)
    starts = start.mode_starts(stage, 8, cross, coupling)
    assert starts[157.5].persists and starts[202.5].persists and not starts[112.5].persists
    model = behaviour.Ring(stage, 8, cross, coupling)
    _, _, _, (x, j, _) = model.run(model.pure(157.5, starts[157.5].amplitude), 10e-9, noise=False, every=10 ** 9)
    amplitudes = model.mode_amplitudes(x, j)
    assert max(amplitudes, key=lambda step: amplitudes[step][0]) == 157.5


# PHASE LOCKING

def test_phase_locking_time_constant_against_a_transient():
    stage, cross, coupling = tanh_ring()
    point = ring.balance(stage, 8, cross, coupling, 202.5)
    predicted, locks = ring.lock_time(ring.Envelope(stage, 8, cross, coupling), 202.5, point)
    assert locks

    model = behaviour.Ring(stage, 8, cross, coupling)
    _, _, _, (x, j, u) = model.run(model.pure(202.5, point.amplitude), 3e-9, noise=False, every=10 ** 9)
    phasors = model.phasors(x, j)
    phasors[:, 3] *= numpy.exp(1j * math.radians(20.0))
    times, waves, _, _ = model.run((phasors.real, phasors.imag / (model.omega * model.l), u), 8e-9, noise=False)
    centres, phases = behaviour.window_phases(times, waves[:, 0, :], point.frequency)
    errors = behaviour.step_errors(phases, -1, 202.5)
    used = (errors < 1.0) & (errors > 0.1) & (centres > 1e-9)
    slope = numpy.polyfit(centres[used], numpy.log(errors[used]), 1)[0]
    assert used.sum() > 5
    assert predicted == pytest.approx(-1 / slope, rel=0.3)


# START

def test_share_from_rest_against_a_thousand_behavioural_starts():
    stage, cross, coupling = tanh_ring(r_gate=100.0)
    share = start.share_from_rest(stage, 8, cross, coupling, 300.0)
    model = behaviour.Ring(stage, 8, cross, coupling)
    outcome = collections.Counter(behaviour.count_modes(model, 1000, 6e-9, numpy.random.default_rng(11), step=1e-12))
    wrong = sum(count for step, count in outcome.items() if step != 202.5) / 1000
    assert outcome[None] <= 5
    assert 10 <= outcome[157.5]
    assert share["ends"][157.5] == pytest.approx(wrong, rel=0.6)


def test_wrong_mode_share_orders_with_the_lag():
    shares = []
    for resistance in (0.0, 100.0, 200.0):
        stage, cross, coupling = tanh_ring(r_gate=resistance)
        shares.append(start.share_from_rest(stage, 8, cross, coupling, 300.0)["total"])
    assert shares[0] > shares[1] > shares[2] > 0


def test_rise_time_against_a_transient():
    stage, cross, coupling = tanh_ring()
    point = ring.balance(stage, 8, cross, coupling, 202.5)
    begin = 1e-3
    predicted = start.rise_time(stage, 8, cross, coupling, begin)
    model = behaviour.Ring(stage, 8, cross, coupling)
    times, waves, currents, _ = model.run(model.pure(202.5, begin), 5e-9, noise=False)
    ends, peaks = behaviour.peak_envelope(times, waves[:, 0, 0], point.frequency)
    assert peaks[-1] == pytest.approx(point.amplitude, rel=0.01)
    measured = behaviour.settle_time(ends, peaks, 0.9)
    assert predicted == pytest.approx(measured, rel=0.1)


def test_kick_adds_in_the_forward_mode_and_cancels_in_the_backward_one():
    kick = start.Kick.forward(8, 19.2e9, 0.01)
    amplitudes = kick.amplitudes(8, 19.2e9)
    assert abs(amplitudes[202.5]) == pytest.approx(2 * 0.01 / 8, rel=1e-12)
    assert abs(amplitudes[157.5]) == pytest.approx(0.0, abs=1e-15)
    assert abs(amplitudes[247.5]) == pytest.approx(0.0, abs=1e-15)
    for scale in (0.5, 1.5):
        spread = start.Kick.forward(8, 19.2e9, 0.01, delay_scale=scale).amplitudes(8, 19.2e9)
        assert abs(spread[202.5]) / abs(spread[157.5]) == pytest.approx(1 / math.tan(math.radians(22.5)), rel=1e-9)


def test_kick_decides_the_start_in_behavioural_runs():
    stage, cross, coupling = tanh_ring(r_gate=0.0)
    model = behaviour.Ring(stage, 8, cross, coupling)
    rng = numpy.random.default_rng(5)
    kick = start.Kick.forward(8, 19.3e9, 0.02, ratio=0.6, delay_scale=0.6)
    x, j, _ = behaviour.kicked_start(model, kick, model.thermal(rng, 200), 6e-9, rng)
    amplitudes = model.mode_amplitudes(x, j)
    winners = collections.Counter(max(amplitudes, key=lambda step: amplitudes[step][index]) for index in range(200))
    assert winners == {202.5: 200}
    assert start.share_with_kick(stage, 8, cross, coupling, 300.0, kick)["total"] < 1e-6


# NOISE

def test_gate_resistor_noise_by_hand():
    stage = Stage(0.25e-9, 200e-15, 2.5e-3, Device(0.0), Device(5e-3), r_gate=230.0)
    noise = start.gate_resistor_noise(stage, 19.2e9, gamma=0.0)
    assert noise["ratio"] == pytest.approx(230 * 25e-6 / 2.5e-3, rel=1e-9)
    assert noise["cost_db"] == pytest.approx(10 * math.log10(1 + 230 * 25e-6 / 2.5e-3), rel=1e-9)


# LIMITS

@pytest.mark.parametrize("arguments, message", [
    ((1, 543, 10, 19.2e9), "whole number of stages from 2"),
    ((8.0, 543, 10, 19.2e9), "whole number of stages from 2"),
    ((8, 543, 0, 19.2e9), "Q must be a number above zero"),
    ((8, 543, -1, 19.2e9), "Q must be a number above zero"),
    ((8, 0, 10, 19.2e9), "R_diff must be a number above zero"),
    ((8, 543, 10, float("nan")), "f0 must be a number above zero"),
    ((2, 543, 10, 19.2e9), "which no coupling gain reaches"),
])
def test_inputs_past_a_limit_are_refused(arguments, message):
    with pytest.raises(RangeError, match=message):
        ring.hand_figures(*arguments)


def test_cross_pair_just_past_the_tank_loss_is_refused():
    g_se = 2 / 543
    ring.hand_figures(8, 543, 10, 19.2e9, g_mx=g_se * 0.999)
    with pytest.raises(RangeError, match="oscillates alone"):
        ring.hand_figures(8, 543, 10, 19.2e9, g_mx=g_se * 1.001)


def test_command_refusals_are_one_line():
    for stages, q in (("1", "10"), ("8", "0")):
        arguments = ["--stages", stages, "--rdiff", "543", "--q", q, "--f0", "19.2e9"]
        result = subprocess.run([sys.executable, "-m", "valphi", "ring", *arguments], capture_output=True, text=True)
        assert result.returncode == 2
        assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("valphi: ")
