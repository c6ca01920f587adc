# valphi's ring model

`valphi ring` states what an N-stage coupled LC ring needs to oscillate in its forward mode, where it runs, which of its N modes can win the start and how fast the phases lock. `valphi size` is built on it. The model lives in `valphi/ring.py` (closed forms, nodal ring, describing functions, large-signal balance, envelope model), `valphi/start.py` (start from rest, start kick, start-up time, noise cost of the lag resistor), `valphi/behaviour.py` (a behavioural ring in the time domain) and `valphi/bias.py` (the tail gate line at enable). `valphi/stage.py` builds the model of `lcvco16_stage` from the design point, valphi's tank model and the device tables.

## Conventions

Every equation is written for one side of a stage with per-device transconductances. One side of the tank has L_diff/2, C_node and the loss G_se = 2/R_diff. The cross pair adds −g_mx to that side and the coupling pair drives it with g_mc times the previous side. A mode is named by its stage step, the lag from one stage to the next in degrees. The last stage drives the first crossed when N is even and straight when N is odd, so the N modes have steps of (180° + 360°·m)/N or 360°·m/N. The forward mode is the smallest step above 180° (202.5° for N = 8), where every tank runs above its resonance.

| Figure | Meaning |
|---|---|
| threshold | g_mc at which a mode's growth rate crosses zero, everything else held |
| discrimination | the lowest threshold among all other modes over the forward one |
| tank angle | admittance angle of the passive tank (the pairs' current over the tank voltage), positive above resonance |
| swing | differential peak across one tank |
| Q_eff | half the phase, in radians, that one stage moves per unit of its own tank's δω/ω with its input held |
| phase-locking time constant | −1/Re of the slowest perturbation about the forward steady state, the turning of the whole ring taken out |
| persists | a wrong mode's steady state exists and every small perturbation about it decays |
| share from rest | the share of noise starts from rest that end in a wrong mode |

## Closed forms

For ideal transconductors the forward threshold is g_mc = (G_se − g_mx)/cos(180°/N) and each tank supplies ±180°/N. The frequency at threshold solves ω·C_node − 1/(ω·L_diff/2) = ±(G_se − g_mx)·tan(180°/N) exactly. The command's first form prints these two figures:

```
$ valphi ring --stages 8 --rdiff 543 --q 10 --f0 19.2e9
gmc_threshold_ms = 3.9867
offset_pct = 2.0925
```

It refuses N < 2, a Q, R_diff or f0 that is not above zero, a ring of two stages (each tank would need 90°) and a cross pair that cancels the whole tank loss (each tank then oscillates alone), each in one line.

## Nodal ring

The independent solution is the state matrix of all N stages built from per-device nodal equations, with every capacitor stamped at both of its ends, each pair with its own common-source node and tail capacitance, and the coupling gate behind its own network (series resistor, or the test elements: a capacitor across it, an AC-coupled gate or a gate-drain MIM). The generalized eigenvalues give every mode's growth rate and frequency, and the eigenvectors name the mode by the measured stage step. Thresholds come from a bracketed root search on g_mc. For speed, `ModeSolver` folds the neighbours into one stage through the mode's step (the ring is symmetric), and the tests hold it to the whole ring.

The second review's nodal cases come out as the study in `doc/review_cases.md` printed them. A gate-drain capacitance or MIM gives exactly 1.000, the 100 Ω series resistor 1.149 and the lead network 0.818. A lag well above 180°/N (500 Ω on 12 fF, 36°) makes the 247.5° mode the nearest competitor, as the plan predicts.

## Large-signal balance

Each pair is described by its static transfer, one device's deviation from half the tail against the difference of its gates. `Pair.tanh` is the behavioural form. `Pair.sampled` is the form for the real stage, which `valphi/stage.py` builds from the tables with the body effect of the common source. The cross pair's drains move against its gates, so its transfer includes the triode region at large swing. The describing function is the fundamental of that current over the per-side amplitude.

The balance of a mode replaces g_mx and g_mc in the nodal model by their describing functions at the tank amplitude and at the coupling gate's amplitude, which is read from the eigenvector, and finds the amplitude at which the mode's growth rate is zero. Where the growth rate is already negative at 10 µV, the mode has no steady state.

The describing function holds while the pairs respond quasi-statically and the tank filters the harmonics. It does not hold for the coupling pair's own drain swing (its transfer is taken at balanced drains, so its triode region at large swing is not modelled), for frequencies near f_T/5 of the pair devices, or for a tank Q below about 3, where the harmonics are no longer filtered.

## Envelope model

The complex amplitude z_k of each stage's side obeys Y'(ω)·dz_k/dt = I_k(z) − Y(ω)·z_k in a frame turning at ω. Y is the lumped side admittance (tank, device capacitance, and the load of the next stage's gate network through its resistor) and I_k holds both pairs' currents from their describing functions. Its steady states are the balances of the lumped stage. The Jacobian there gives the phase-locking time constant of the forward mode and tells whether a wrong mode's steady state persists. In the hard-limited regime a wrong mode that exists is stable, because a weak second tone sees about half the describing-function gain. That is why the plan's probe runs kept a backward ring backward.

## Start from rest

Every mode starts from an independent complex Gaussian amplitude (kT/(N·C_node) at rest) and grows at its small-signal rate σ_m, while the tank loss and the pairs' channel noise keep feeding it, which adds q/(2σ_m) to its variance. A wrong mode wins when it is the larger one as the forward mode reaches its limiting amplitude, and it keeps the ring only where its own steady state persists. The share is integrated over the Rayleigh start of the forward mode.

The start-up time is the envelope model's rise of the forward mode from the thermal amplitude of one tank side, √(kT/C_node), to 90% of its steady amplitude. At each amplitude the frequency settles where the balance has no imaginary part.

The lag resistor's noise voltage reaches the tank through the gate divider and g_mc. Its noise current is compared with the tank's own, 4kT·R·g_mc²·|H|² against 4kT·G_se, and its cost in phase noise is that current added to the tank's and both pairs' channel noise (γ = 1).

## Start direction of lcvco16

Discrimination alone does not set the start direction, so we asked the model whether any lag and cross-pair ratio bring the share of noise starts from rest that end in a wrong mode below one in a million at every corner. `doc/studies/start_share.py` builds a lumped ring for each corner from the plan's feasibility figures (208 fF a side, the 0.66 nH coil with a tank Q of 9.4 at ss from R_diff = 750 Ω, a third less loss at ff, and 11.5 at tt), tanh pairs at the g_m/I_D that valphi's tables give at 20 µA/µm and L = 0.13 µm (9.28, 9.85 and 10.2 S/A at ss, tt and ff), and the lag resistor at the kit's res_wcs and res_bcs. It searches seven lags from 5° to 30°, I_x/I_c from 0 to 1 and I_c from 0.5 mA to 2 mA.

`OPENBLAS_NUM_THREADS=1 .venv/bin/python doc/studies/start_share.py` (about 5 minutes) printed:

| Lag | I_x/I_c | I_c | Start-up at ss | Swing at ss | Share at ss | at tt | at ff | Phase locking at ff | Persisting at ff |
|---|---|---|---|---|---|---|---|---|---|
| 20° | 0.25 | 2.0 mA | 0.63 ns | 0.775 V | 1.3e-3 | 2.4e-3 | 3.1e-3 | 0.61 ns | 157.5°, 247.5° |
| 22.5° | 0.25 | 2.0 mA | 0.64 ns | 0.749 V | 2.4e-3 | 3.7e-3 | 4.0e-3 | 0.58 ns | 157.5°, 247.5° |
| 15° | 0.25 | 2.0 mA | 0.62 ns | 0.836 V | 2.1e-3 | 3.1e-3 | 4.1e-3 | 0.68 ns | 157.5° |
| 20° | 0.5 | 1.5 mA | 0.70 ns | 0.759 V | 7.0e-3 | 1.1e-2 | 1.3e-2 | 0.81 ns | 157.5°, 247.5° |

These are the best of the 62 points that start within 3 ns and swing 0.72 V at ss within 30 mA. The lowest share at the worst corner is 3.1e-3, more than three orders above the target, and in every one of them the backward mode persists at ff. The swing is what binds. The study also printed that, with swing and current set aside, a ring with no cross pair and I_c = 1 mA at 22.5° reaches a share of zero, because no wrong mode has gain at any corner, and starts in 3.64 ns at ss. It swings only 0.25 V at ss, and at 1.25 mA (0.36 V at ss) the backward mode already persists at ff. The reason is general: a share of one in a million needs the forward amplitude 1000 times ahead of the nearest mode at limiting, which takes about 13.5 net-loss time constants of growth near threshold, and the tank loss moves by half from ss to ff while the start at ss sets the coupling gain.

The ring therefore needs a start circuit. We model a two-site kick: a charge into both sides of tank 0 when `en` rises, and the same into tank 4 a quarter of the forward travel later (4 × 202.5° is 90° modulo 360°). The two add in the forward mode and cancel exactly in the backward and 247.5° modes. They also excite the 112.5° and 292.5° modes, which need a tank angle of about 90° and do not grow at these lags. A delay or size error leaves the backward mode with cot(|ω·δ − 90°|/2) less than the forward mode, so the forward mode still leads by 2.4 times at half or one and a half times the right delay. `doc/studies/start_kick.py` takes the point at 22.5°, I_x/I_c = 0.5 and I_c = 1 mA and bounds the share over the kick's own spread (delay 0.5 to 1.5 times, second kick 0.5 to 2 times the first, both up to 100 ps before the tails conduct, decaying in the bare tank meanwhile), with the forward amplitude taken six standard deviations below its kick.

`OPENBLAS_NUM_THREADS=1 .venv/bin/python doc/studies/start_kick.py` (about 25 s) printed:

| Corner | Noise only | Kick 5 mV | Kick 10 mV | Kick 20 mV |
|---|---|---|---|---|
| ss | 1.2e-3 | 1 | below 1e-16 | below 1e-16 |
| tt | 3.9e-3 | 1.1e-16 | below 1e-16 | below 1e-16 |
| ff | 7.0e-3 | below 1e-16 | below 1e-16 | below 1e-16 |

A 5 mV kick that comes early fails at ss, where the forward mode grows slowly and the noise keeps feeding every mode. At 10 mV a side the share stays below anything the model resolves over the whole spread, and the behavioural ring started 1000 times at the spread point with the smallest forward lead ended forward 1000 times at ss (delay 0.5 times, second kick twice the first) and 1000 times at ff (delay 1.5 times). `valphi ring --design ... --kick 0.01` prints the share and the start-up time with the kick. The kick circuit is sized by `valphi size` and drawn with the ring. A ring of an odd number of stages has no pair of tanks a quarter of the travel apart in this way, so `Kick.forward` refuses one.

## Tail gate line at enable

`valphi/bias.py` predicts the step of the shared tail gate line when `en` closes all sixteen drain switches at once. The tails' drains rise from 0 V to their settled V_DS and return the integral of C_gd over that rise to the line. The line, held only by the diode-connected reference, steps by that charge over its capacitance and recovers with one pole at that capacitance over the reference's g_m + g_ds. The reference carries what the ring's mirror gives at the line's voltage, each copy of the mirror read at its own drain voltage, and its drain sits below the line by the drop of its replica switch.

## Slow modes

`valphi/slow.py` linearises the envelope model about the forward state with the varactors at their large-signal capacitance, and `valphi ring --design` prints the slowest of its eigenvalues at each corner (the turning of the whole ring taken out) as a decay or a growth, with its beat against the forward mode and the cycles of its pattern around the ring. It was built after the ff ring was found running the 247.5° mode beside the forward one (`doc/lcvco16.md`, *The second mode at ff*). That second mode is a perturbation of the forward state with one cycle around the ring, turning at the beat of the two modes, so it is one of these eigenvalues.

- **Varactor.** Each side's varactor has its gate on the tank node and its channel on `vtune`, so its V_GB is vdd − vtune plus the side's deviation. `Varactor.df` is the fundamental of its charge over a sine of the side's amplitude, from the capacitance table of `sg13_lv_pmos` (`2·mean(C(V_GB + A cos θ)·sin²θ)`). The stage's `c_side` holds the small-signal value, so the envelope adds the difference, both in the balance (where it lowers the frequency) and in every perturbation (where a change of a stage's amplitude changes its capacitance at once). The capacitance table reaches ±1.8 V, past the swing at `vtune_lo` (1.5 V at ff), and a forward state that swings past it is refused.
- **No plate states.** The plan asked for the voltage of every bank plate as a state. A drive of one stage's bank found the plates' mean levels moving by less than 0.5 mV for a 2% step of the swing, and 3 fF per volt of plate level in the stage's capacitance; from swing to plate to capacitance that is under 1% of the varactors' 15 fF per volt. Runs of the ring with the plates' DC levels held by ideal holders grew as fast as without. So the model leaves them out; the plates' loss at the carrier is in the tank as before.
- **Reduced ring.** `slow.reduced_deck` writes the model's own ingredients as an ngspice netlist: per side an ideal tank (`l_side`, the linear part of `c_tank`, `g_total`), the varactor's charge table, the two pairs' static transfers as current sources, and each coupling gate behind its lag resistor with C_gs to ground and C_gd to its own tank. The varactor's charge drives a 1 pF capacitor whose current the tank node takes, because `ddt()` in a B source added loss at a 0.5 ps step (the forward amplitude came out 15% low with a linear varactor that way). The ring starts in the forward state with 5% of another mode as travelling waves (node voltages and inductor currents), and `slow.mode_growth` reads that mode's growth from the stages' pattern, keeping only the band around the forward frequency (the forward mode's third harmonic has the 247.5° pattern too).

| Case (schematic conditions, ff, band 2, vtune 0.6 V) | Model's slowest mode | Reduced ring, 247.5° mode, 1.5 to 8 ns |
|---|---|---|
| varactor from the tables | −0.832 /ns, beat 0.84 GHz, one cycle | −0.829 /ns |
| linear varactor of the small-signal value | −1.501 /ns, beat 0.91 GHz, one cycle | −1.449 /ns |

`tests/test_slow.py` holds both within a factor of 1.5 (each ngspice run takes about 3 s), the varactor's large-signal capacitance within 2% and its slope with the swing within 10% of an ngspice drive of the two varactors (34.30 fF against 34.34 fF at 0.515 V a side), and a synthetic pattern's known decay within 2%.

**Against the schematic ring.** The model does not agree with the ring. At ff it puts the slowest mode at −0.83 /ns where the ring's second mode grows at +0.078 /ns. Over the seven runs of the ring at ff with a rate read (`doc/lcvco16.md`, *The second mode at ff*) it lies 0.58 /ns to 1.29 /ns more damped than the ring: it moves with the lag about as the ring does from 1 to 2 times the lag (−0.61 /ns against −0.64 /ns), but not with the tuning voltage or the code. Four attempts are recorded:

1. The envelope model as it was (pairs from their static transfers, linear tank): −1.43 /ns at ff for the schematic's conditions, against +0.078 /ns.
2. With the varactors' large-signal capacitance: −0.83 /ns. The model's own transient agrees with it, so what is missing is in the ingredients, not in the linearisation.
3. Each pair's describing function with its common source as a node of its own, carrying the enable switch's drain capacitance and both devices' C_gs and junction capacitance (27 fF for the cross pair and 112 fF for the coupling pair at ff), found by integrating the source node over four periods of a sine on the gates, with the currents from the tables. This was tried as a study (`doc/studies/pair_source.py`, 2026-12-20) and not taken into valphi: it moved the slowest mode at ff to −0.54 /ns and the lag cases to −0.87 /ns and −1.20 /ns, closer to the ring, but it raised the forward swing at ff to 0.643 V a side against the ring's 0.510 V and the model's 0.508 V without it, and it put vtune 1.0 V at +0.01 /ns where the ring decays at −0.41 /ns. The common source matters (100 fF more on it took the ring's second mode from +0.078 /ns to −0.21 /ns), but a quasi-static node of its own overstates it.
4. The coupling gates at their capacitance for the forward swing. The common source follows the higher gate, so the conducting device sees little of its gate's swing across C_GS, and the gate's capacitance at the carrier falls with the swing. `valphi.stage.gate_capacitance` takes it from the tables (C_GG − C_GD along the cycle, with the common source solved at every phase), and `tests/test_gate.py` holds it within 3% of an ngspice drive of the pair: for the coupling pair at ff, 21.80 fF against 21.78 fF at rest and 18.60 fF against 18.57 fF at 0.45 V (C_GG with C_GD, `doc/studies/gate_capacitance.py`, 2026-12-20). With the gate at the swing (the same study), the model moved closer to the ring at the sized point and in the lag cases but not evenly:

| Run at ff (code 2, vtune 0.6 V unless named) | Ring, second mode | Model, gate at rest | Model, gate at the swing |
|---|---|---|---|
| as sized | +0.078 /ns | −0.832 /ns | −0.629 /ns |
| lag 0.5 times | +0.109 /ns | −0.469 /ns | −0.318 /ns |
| lag 1.5 times | −0.254 /ns | −1.162 /ns | −0.935 /ns |
| lag twice | −0.562 /ns | −1.447 /ns | −1.219 /ns |
| vtune 0.2 V | −0.152 /ns | −1.443 /ns | −1.404 /ns |
| vtune 1.0 V | −0.410 /ns | −1.063 /ns | −0.489 /ns |
| code 0 | −0.003 /ns | −0.762 /ns | −0.502 /ns |

The gap between model and ring runs from 0.58 /ns to 1.29 /ns with the gate at rest and from 0.08 /ns to 1.25 /ns with the gate at the swing. Neither is a constant that a rule could carry. The gate at the swing is not in the ring model yet, because it also moves the forward state (below) and belongs with the loss terms of `valphi:tank_loss`.

The gate at the swing lowers each coupling gate's loss behind its lag resistor, so it raises valphi's swing. In `valphi predict` at each corner's band code and mid tuning (the same study), the swing went from 0.865 V to 0.934 V at tt, 0.715 V to 0.756 V at ss and 1.004 V to 1.097 V at ff, against the schematic ring's 0.933 V, 0.804 V and 1.027 V, and the frequency went up by 0.7% to 1.0%, away from the ring.

The bias current also moves the ring (+0.091 /ns and +0.044 /ns at 0.9 and 1.1 times, against +0.078 /ns as sized); the model with the gate at rest, run outside any study script on 2026-12-20 with the pairs as drawn, put it at −0.850 /ns and −0.820 /ns (−0.832 /ns as sized), moving the other way. No study script holds that run.

**A rule from the model with a fixed gap.** With the second attempt's model and its largest gap then known (0.91 /ns over five runs), a rule was tried in `valphi size`: the model's slowest mode at both end codes and three tuning voltages of every corner at −1.23 /ns or faster (the ring's need of −0.32 /ns, `size.slow_rate_needed`, less the gap), with the lag at one of five multiples of the discrimination's least and the tails raised until it held. It sized a trial point with the lag at 101 Ω and the tails 42% up (22.4 mA of core current), which settled on the schematic ring at every corner and condition tried (`doc/lcvco16.md`, *A trial point with the second mode damped*). The rule did not land: the two runs added since (vtune 0.2 V and half the lag) widened the gap to 1.29 /ns; the rule leaned on the tails, whose effect on the mode the ring was never run against with the pairs grown with them; and once the stage was laid out again from the trial point, the passes of the sizing ran the pairs, the tank and the lag round a loop and ended without a point.

`valphi size` prints the model's slowest mode at every corner, both end codes and three tuning voltages (in a scan of every code at the three corners and three tuning voltages on 2026-12-20, with no study script, the model's rate moved monotonically from one end code to the other), the ring's need, and the lag's angle at ff against 18.2°, the angle of the schematic run with the lag twice as long. Neither sizes anything.

**What damps the mode instead.** A capacitor on the coupling pair's common source put the ring's second mode down with the swing unchanged (`doc/lcvco16.md`, *The common-source capacitor*), and the stage now carries one, sized from those runs. In the linear ring the common source is a common-mode node, so the model's slowest mode does not move with it; the third attempt's source node moved the model the right way but overstated it. With the capacitor, the ring's second mode decays at every corner, code and tuning voltage run, at 0.43 /ns to 0.63 /ns where a rate was read (`doc/lcvco16.md`, *The sized point with it*). The model's disagreement with the ring stays open as `valphi:slow_mode_model` in `signoff/pending`.

## Comparisons

Each kind of figure that `signoff` does not simulate again is compared once with a hand calculation or a second simulation. Every row is a test in `tests/test_ring.py`, `tests/test_behaviour.py` or `tests/test_bias.py`, and the figures were printed by those tests' cases on this machine.

| Own figure | Compared with | Case | Result |
|---|---|---|---|
| forward threshold | hand case N = 8, Q = 10, R_diff = 543 Ω, no cross pair | | 3.9867 mS, G_se/cos 22.5° to 1e-9 |
| threshold and frequency offset | eigenvalues of the whole nodal ring, ideal transconductors | N = 3, 4, 5, 8, 12, g_mx = 0 and 0.5·G_se | growth within ω·1e-6 of zero, frequency within 1e-7, forward and backward |
| per-mode reduction | whole nodal ring | first-pass stage, 100 Ω lag | every mode's σ within 1e-6, frequency within 1e-9 |
| discrimination with the lag element | eigenvalues with the element, a lead element | the second review's nodal cases | 1.000, 1.149, 0.818, and 247.5° nearest at 36° of lag |
| large-signal balance | behavioural ring transient | tanh pairs, 208 fF, Q 10, 200 Ω lag | 0.3360 V against 0.3357 V a side, 19.336 against 19.329 GHz |
| behavioural ring | ngspice transient of the same lumped ring | same case, forward and backward | 0.05% in amplitude, 0.008% in frequency, 0.008° in step |
| phase-locking time constant | behavioural transient after a 20° push of one stage | same case | 0.77 ns against 0.65 ns, held within 30% |
| persistence of a wrong mode | behavioural transient started in it | cross pair at 1.4 times the loss | backward holds, as predicted |
| share from rest | 1000 behavioural noise starts (seed 11) | 100 Ω lag, discrimination 1.13 | 2.1% predicted, 26 of 1000 backward |
| start-up time | behavioural transient from 1 mV | 200 Ω lag | 0.689 ns against 0.721 ns |
| two-site start kick | its own algebra, 200 behavioural noise starts | no lag, delay at 0.6 times, second kick at 0.6 times | backward cancels exactly, forward/backward cot 22.5° at 0.5 and 1.5 times the delay, 200 of 200 forward |
| lag resistor noise | hand calculation | 230 Ω, 5 mS, G_se = 2.5 mS | R·g_mc²/G_se to 1e-9 |
| gate-line step | ngspice transient of the reference, line, sixteen tails, switches and pairs with kit devices, tt | first-pass sizes at 1 µm fingers | 121.3 mV against a 133.1 mV peak and a 110.5 mV plateau, 5.28 ns against 5.27 ns, tail 1.344 mA against 1.349 mA |

The share from rest is about 1.2 to 1.5 times low against the behavioural counts in the cases we ran (2.1% against 2.6% and 3.3% in two draws, 11.5% against 12.9% with no lag), because a mode that leads only just at the onset of limiting can still lose it.

## The sized point

`valphi ring --design design/lcvco16.toml --kick 0.01` at each corner's band code and mid tuning, with the wiring of the drawn stage, printed:

| Corner | Code | Tank Q | Lag | Discrimination | Forward | Swing | Q_eff | Phase locking | Persisting wrong modes | Share from rest | Start-up from noise | With the kick | Gate line |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 11.44 | 70.1 Ω, 10.3° | 1.127 | 19.317 GHz | 0.845 V | 10.62 | 0.713 ns | 157.5° | 2.1e-2 | 1.03 ns | 0.76 ns | 82 mV, 1.2 ns to 1% |
| ss | 1 | 9.82 | 74.9 Ω, 10.5° | 1.130 | 19.094 GHz | 0.722 V | 9.43 | 0.635 ns | 157.5° | 1.4e-2 | 1.23 ns | 0.87 ns | 87 mV, 1.4 ns to 1% |
| ff | 2 | 12.84 | 65.0 Ω, 9.9° | 1.122 | 19.170 GHz | 0.934 V | 11.69 | 0.791 ns | 157.5° | 2.6e-2 | 1.00 ns | 0.75 ns | 83 mV, 1.2 ns to 1% |

The backward mode persists at every corner, and one noise start in about forty ends in it, so the two-site kick is what makes the start forward. The same command on 2026-12-20, after the slow modes were added, put the slowest perturbation of the forward state at −1.027 /ns at tt, −1.345 /ns at ss and −0.776 /ns at ff (beats of 0.77, 0.84 and 0.71 GHz, one cycle around the ring each), all decaying, where the schematic ring at ff runs its 247.5° mode (*Slow modes*). The gate-line figures are for the drain-side enable switch and the 1.5 mA line that `valphi size` chose, which settles within 1% in 1.4 ns where the first pass needed 15 ns. The tails run up to twice their current for the first few hundred picoseconds after enable, which speeds the start.
