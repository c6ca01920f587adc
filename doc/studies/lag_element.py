import numpy as np

STAGES = 8
OMEGA = 2 * np.pi * 19.2e9
FORWARD_STEP = 202.5
BACKWARD_STEP = 157.5


# NETWORK
class Network:
    def __init__(self):
        self.nodes = {}
        self.capacitors = []
        self.conductances = []
        self.transconductances = []
        self.inductors = []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def capacitor(self, a, b, value):
        self.capacitors.append((self.node(a), None if b is None else self.node(b), value))

    def conductance(self, a, b, value):
        self.conductances.append((self.node(a), None if b is None else self.node(b), value))

    def device(self, drain, gate, source, gm):
        self.transconductances.append((self.node(drain), self.node(gate), self.node(source), gm))

    def inductor(self, a, value):
        self.inductors.append((self.node(a), value))

    def state_matrix(self):
        size = len(self.nodes)
        cap = np.zeros((size, size))
        con = np.zeros((size, size))
        for matrix, elements in ((cap, self.capacitors), (con, self.conductances)):
            for a, b, value in elements:
                matrix[a, a] += value
                if b is not None:
                    matrix[b, b] += value
                    matrix[a, b] -= value
                    matrix[b, a] -= value
        for drain, gate, source, gm in self.transconductances:
            con[drain, gate] += gm
            con[drain, source] -= gm
            con[source, gate] -= gm
            con[source, source] += gm
        incidence = np.zeros((size, len(self.inductors)))
        for column, (a, _) in enumerate(self.inductors):
            incidence[a, column] = 1.0
        inverse_l = np.diag([1.0 / value for _, value in self.inductors])
        inverse_c = np.linalg.inv(cap)
        top = np.hstack([-inverse_c @ con, -inverse_c @ incidence])
        bottom = np.hstack([inverse_l @ incidence.T, np.zeros((len(self.inductors),) * 2)])
        return np.vstack([top, bottom])


# RING
def build_ring(case, g_mc):
    net = Network()
    g_se = 2.0 / case["r_diff"]
    c_gs, c_gd = case["c_gs"], case["c_gd"]
    c_mim = case.get("c_mim", 0.0)

    # Bridging capacitors load a side by about 2(1 - cos 202.5 deg), nearly four
    # times their value, so the tank's own capacitor is reduced to keep C_node.
    c_tank = case["c_node"] - 2 * c_gs - 4 * (2 * c_gd + c_mim)

    for k in range(STAGES):
        if k == 0:
            inputs = {"p": f"n{STAGES - 1}", "n": f"p{STAGES - 1}"}
        else:
            inputs = {"p": f"p{k - 1}", "n": f"n{k - 1}"}

        for side, other in (("p", "n"), ("n", "p")):
            tank = f"{side}{k}"
            net.capacitor(tank, None, c_tank)
            net.conductance(tank, None, g_se)
            net.inductor(tank, case["l_diff"] / 2)

            # cross pair
            net.device(tank, f"{other}{k}", f"sx{k}", case["g_mx"])
            net.capacitor(f"{other}{k}", f"sx{k}", c_gs)
            net.capacitor(f"{other}{k}", tank, c_gd)

            # coupling device and its gate network
            driver = inputs[side]
            gate = f"g{side}{k}"
            kind = case["gate"]
            if kind == "direct":
                gate = driver
            elif kind == "resistor":
                net.conductance(driver, gate, 1.0 / case["r_gate"])
                if case.get("c_bypass"):
                    net.capacitor(driver, gate, case["c_bypass"])
            elif kind == "ac":
                net.capacitor(driver, gate, case["c_series"])
                net.conductance(gate, None, 1.0 / case["r_bias"])
            net.device(tank, gate, f"sc{k}", g_mc)
            net.capacitor(gate, f"sc{k}", c_gs)
            net.capacitor(gate, tank, c_gd)
            if c_mim:
                net.capacitor(driver, tank, c_mim)

        net.capacitor(f"sx{k}", None, case["c_tail"])
        net.capacitor(f"sc{k}", None, case["c_tail"])

    p_index = [net.nodes[f"p{k}"] for k in range(STAGES)]
    n_index = [net.nodes[f"n{k}"] for k in range(STAGES)]
    return net.state_matrix(), p_index, n_index


# MODES
def ring_modes(case, g_mc):
    matrix, p_index, n_index = build_ring(case, g_mc)
    values, vectors = np.linalg.eig(matrix)
    best = {}
    for value, vector in zip(values, vectors.T):
        frequency = value.imag / (2 * np.pi)
        if not 10e9 < frequency < 30e9:
            continue
        p, n = vector[p_index], vector[n_index]
        if np.linalg.norm(p + n) > 0.05 * np.linalg.norm(p - n):
            continue
        diff = p - n
        steps = -np.angle(diff[1:] / diff[:-1], deg=True) % 360
        for name, target in (("forward", FORWARD_STEP), ("backward", BACKWARD_STEP)):
            if np.all(np.abs(steps - target) < 1.0):
                if name not in best or value.real > best[name].real:
                    best[name] = value
    return best


def threshold(case, mode, low=0.2e-3, high=30e-3):
    for _ in range(32):
        middle = 0.5 * (low + high)
        if ring_modes(case, middle)[mode].real > 0:
            high = middle
        else:
            low = middle
    g_mc = 0.5 * (low + high)
    return g_mc, ring_modes(case, g_mc)[mode].imag / (2 * np.pi)


# CASES
hand = dict(r_diff=543.0, l_diff=543.0 / (10 * OMEGA), g_mx=0.0, c_gs=0.0, c_gd=0.0,
            c_tail=20e-15, gate="direct")
hand["c_node"] = 2 / (OMEGA**2 * hand["l_diff"])

stage = dict(l_diff=0.5e-9, c_node=270e-15, r_diff=8 * OMEGA * 0.5e-9, c_tail=20e-15)
stage["g_mx"] = 2 / stage["r_diff"] - 1e-3  # 1 mS net loss per side at start-up
devices = dict(stage, c_gs=12e-15, c_gd=3e-15)

cases = [
    ("hand case, Q = 10, no cross pair", hand),
    ("no lag element (ideal devices)", dict(stage, c_gs=0.0, c_gd=0.0, gate="direct")),
    ("C_gd alone", dict(devices, gate="direct")),
    ("gate-drain MIM 10 fF", dict(devices, gate="direct", c_mim=10e-15)),
    ("series gate resistor 100 ohm", dict(devices, gate="resistor", r_gate=100.0)),
    ("100 ohm with 10 fF across it", dict(devices, gate="resistor", r_gate=100.0, c_bypass=10e-15)),
    ("lead: 100 fF series, 300 ohm bias", dict(devices, gate="ac", c_series=100e-15, r_bias=300.0)),
]

print(f"{'lag element':34s} {'gth fwd':>8s} {'gth bwd':>8s} {'discr':>6s} {'f fwd':>6s} {'s fwd':>6s} {'s bwd':>6s}")
print(f"{'':34s} {'mS':>8s} {'mS':>8s} {'':>6s} {'GHz':>6s} {'1/ns':>6s} {'1/ns':>6s}")
for label, case in cases:
    forward, f_forward = threshold(case, "forward")
    backward, _ = threshold(case, "backward")
    growth = ring_modes(case, 8e-3)
    print(f"{label:34s} {forward * 1e3:8.3f} {backward * 1e3:8.3f} {backward / forward:6.3f} "
          f"{f_forward / 1e9:6.2f} {growth['forward'].real * 1e-9:6.2f} {growth['backward'].real * 1e-9:6.2f}")

theta = np.degrees(np.arctan(OMEGA * 100.0 * 12e-15))
print(f"\nseries resistor by hand: theta = {theta:.2f} deg, "
      f"cos(22.5 - theta)/cos(22.5 + theta) = "
      f"{np.cos(np.radians(22.5 - theta)) / np.cos(np.radians(22.5 + theta)):.3f}")
print(f"hand case by formula: G_se/cos(22.5 deg) = {2 / 543 / np.cos(np.radians(22.5)) * 1e3:.3f} mS")
