import numpy as np

STAGES = 8
OMEGA = 2 * np.pi * 19.2e9
BOLTZMANN_T = 1.380649e-23 * 300.0

C_NODE = 300e-15
L_SIDE = 1.0 / (OMEGA**2 * C_NODE)
G_SE = 1.0 / (8 * OMEGA * L_SIDE)  # tank Q of 8
G_MC = 8e-3
G_MX = G_SE - 1e-3
I_TAIL = 1.5e-3

SEEDS = 400
STEP = 1e-12
STOP = 6e-9
LAGS_DEG = [0.0, 6.6, 9.5, 12.0]


# HALF CIRCUIT
# One side of each tank, with differential pairs as tanh current steering.
# The coupling gate lags the previous side through a first-order RC.
def derivative(state, tau):
    side, current, gate = state
    previous = np.roll(side, 1, axis=1)
    previous[:, 0] *= -1.0  # crossed closure
    gate = np.where(tau > 0, gate, previous)
    cross = 0.5 * I_TAIL * np.tanh(2 * G_MX * side / I_TAIL)
    coupling = 0.5 * I_TAIL * np.tanh(2 * G_MC * gate / I_TAIL)
    d_side = (-G_SE * side - current + cross - coupling) / C_NODE
    d_current = side / L_SIDE
    d_gate = np.where(tau > 0, (previous - gate) / np.maximum(tau, 1e-18), 0.0)
    return np.array([d_side, d_current, d_gate])


# Inductor current is the quadrature of the tank voltage, so each side gives a
# phasor at every instant and the two ring modes are read by spatial projection.
def mode_amplitudes(state):
    side, current, _ = state
    phasor = side - 1j * OMEGA * L_SIDE * current
    k = np.arange(STAGES)
    forward = np.abs(phasor @ np.exp(-1j * np.radians(202.5) * k)) / STAGES
    backward = np.abs(phasor @ np.exp(-1j * np.radians(157.5) * k)) / STAGES
    return forward, backward


def run(state, tau):
    lead_at_limit = np.full(state.shape[1], np.nan)
    for count in range(int(round(STOP / STEP))):
        k1 = derivative(state, tau)
        k2 = derivative(state + 0.5 * STEP * k1, tau)
        k3 = derivative(state + 0.5 * STEP * k2, tau)
        k4 = derivative(state + STEP * k3, tau)
        state = state + STEP / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if count % 10:
            continue
        forward, backward = mode_amplitudes(state)
        reached = np.isnan(lead_at_limit) & (np.maximum(forward, backward) > 0.2)
        lead_at_limit[reached] = (forward > backward)[reached]
    return mode_amplitudes(state), lead_at_limit


# STARTS
# Every lag gets SEEDS thermal starts (kT/C and kT/L per side) and the same
# draws added to the backward mode at full swing.
rng = np.random.default_rng(1)
rows = SEEDS * len(LAGS_DEG)
thermal = np.array([
    rng.normal(0, np.sqrt(BOLTZMANN_T / C_NODE), (rows, STAGES)),
    rng.normal(0, np.sqrt(BOLTZMANN_T / L_SIDE), (rows, STAGES)),
    np.zeros((rows, STAGES)),
])

phase = -np.radians(157.5) * np.arange(STAGES)
side = 0.5 * np.cos(phase)
previous = np.roll(side, 1)
previous[0] *= -1.0
backward_state = thermal + np.array([side, 0.5 * np.sin(phase) / (OMEGA * L_SIDE), previous])[:, None, :]

tau = np.repeat(np.tan(np.radians(LAGS_DEG)) / OMEGA, SEEDS)[:, None]
(forward, backward), lead = run(np.concatenate([thermal, backward_state], axis=1), np.vstack([tau, tau]))


# REPORT
print(f"{SEEDS} thermal starts per lag, {STOP * 1e9:.0f} ns, tank Q 8, g_mc {G_MC * 1e3:.0f} mS, "
      f"net loss {(G_SE - G_MX) * 1e3:.0f} mS, C_node {C_NODE * 1e15:.0f} fF")
print(f"{'lag deg':>7s} {'discr':>6s} {'fwd leads at 0.2 V':>18s} {'fwd at 6 ns':>11s} "
      f"{'bwd start: fwd at 6 ns':>22s} {'bwd V':>6s}")
for index, lag in enumerate(LAGS_DEG):
    thermal_rows = slice(index * SEEDS, (index + 1) * SEEDS)
    backward_rows = slice(rows + index * SEEDS, rows + (index + 1) * SEEDS)
    linear = np.cos(np.radians(22.5 - lag)) / np.cos(np.radians(22.5 + lag))
    print(f"{lag:7.1f} {linear:6.3f} {np.mean(lead[thermal_rows]):18.3f} "
          f"{np.mean(forward[thermal_rows] > backward[thermal_rows]):11.3f} "
          f"{np.mean(forward[backward_rows] > backward[backward_rows]):22.3f} "
          f"{np.median(backward[backward_rows]):6.3f}")
