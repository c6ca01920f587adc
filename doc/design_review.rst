Review of the lcvco16 plan
==========================

Each finding of the design review of the lcvco16 plan (DR-1 to DR-12), and each case of its second, third and fourth reviews, has one row below, with the test or run that will show its fix. A finding is covered here when that test runs in this repository now. Otherwise the row names the later part, in the plan's order of work, that brings the test:

- valphi tables
- inductor model, tank and our extraction
- ring condition, discrimination, start-up and sizing (valphi ring and size)
- ring schematic, benches and datasheet
- ring layout and extraction, with the ring rows and faults
- hand-over views

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - DR-1
     - critical
     - With ``en`` gating the shared tail mirror, 100 µA must charge sixteen tail gates, which takes about 2 ns at L = 0.13 µm and 12 ns at 0.5 µm, so start-up fails before the ring grows.
     - The reference and the gate line stay biased, and ``en`` drives a series switch in every tail source. valphi models the switch turn-on and the charge shared on the gate line.
     - Covered here for the model: ``tests/test_bias.py`` holds valphi's gate-line step (121 mV) and recovery (5.28 ns) against an ngspice transient of the reference, line and sixteen tails with their drain switches (133 mV peak, 5.27 ns). ``valphi size`` then fed the line 1.5 mA, which the model settles within 1% in 1.4 ns. The ``ring`` bench on the schematic (results in ``doc/lcvco16.md``) gave ``t90_ns`` of 0.54, 0.80 and 0.46 ns at tt, ss and ff, and the device nets of the ``stress`` bench's first run show the line step 90, 95 and 90 mV at enable and settle within 1% 1.2, 1.4 and 1.1 ns after it, against valphi's 83, 87 and 84 mV and 1.1, 1.3 and 1.1 ns. The row on the extracted ring comes with the ring layout and extraction.
   * - DR-2
     - critical
     - A differential conductance was mixed with per-device g_m, so the hand case (N = 8, Q = 10, R_diff = 543 Ω) gave a threshold of 1.99 mS instead of 3.99 mS.
     - One half-circuit convention (per-device g_m, per-side loss 2/R_diff) for threshold, growth, noise amplitude and swing.
     - Covered here: ``tests/test_ring.py`` holds the hand case (3.9867 mS) and the closed forms against the eigenvalues of the whole nodal ring for N = 3, 4, 5, 8 and 12. The ``ring_phase_360`` fault is caught. Accuracy rows on the extracted ring (ring layout and extraction).
   * - DR-3
     - major
     - With the cross pair stronger than the tank loss, the linear model gives a negative Q_eff and a phase sensitivity far from the large-signal one.
     - The linear model is used only for start-up and mode selection, and frequency, swing and mismatch sensitivity come from the large-signal balance.
     - Partly covered here: the large-signal balance is held against a behavioural ring transient (0.1% in swing, 0.04% in frequency), which is held against ngspice. ``valphi predict`` against the schematic ring (the ``ring`` bench at tt, ss and ff, ``doc/lcvco16.md``) is within 1.8% to 3.7% in frequency and 1.9% to 2.2% in current, and 7.2%, 11.0% and 2.2% low in swing, so ``accuracy_swing`` misses at ss on the schematic and stands in ``signoff/pending``. ``accuracy_f`` and ``accuracy_swing`` on the extracted ring (ring layout and extraction).
   * - DR-4
     - critical
     - A source capacitor does nothing (shared source) or gives a lead that favours the backward mode (split sources), and C_gd alone was credited with only 1.04 to 1.05.
     - A lag element in every coupling path, sized for a discrimination of at least 1.10 at every corner. Source capacitors are never used.
     - Covered here for the model: ``tests/test_ring.py`` takes discrimination from the eigenvalues with the series resistor (1.149) and shows that a lead element lowers it (0.818). ``start_mode`` and ``start_mode_mc`` come with the ring schematic and benches.
   * - DR-5
     - major
     - A half-width tail moves one step to about 32° (coupling tail) or 17° (cross tail) but lengthens start-up by only 10% to 30%, so it cannot fail the start-up row in a design with margin.
     - The row-3 entry stays, entries of the same patch are added for the phase step and swing rows, and valphi predicts the faulted ring first.
     - The three ``[[fault]]`` entries in ``signoff run`` (ring layout and extraction).
   * - DR-6
     - major
     - The inductor model had no corner or temperature dependence, so its loss at ss and 85 °C was 1.27 to 1.61 times too low.
     - Corner parameters ``rsh_tm2`` and ``rho_sub`` and 3800 ppm/K in the model, with the same values in valphi.
     - Covered here: ``tests/test_inductor.py`` checks one geometry by hand at 85 °C, and ``models/inductor3.spice`` takes ``rsh_tm2``, ``rho_sub`` and the temperature. The rows at ss come with the ring layout and extraction.
   * - DR-7
     - major
     - Nothing budgeted systematic capacitance differences between tanks, and a longer crossed link alone gives 8° or more.
     - Eight identical links with dummy crossovers, matched output routes, and our own check that holds every tank node within 0.5 fF of the mean.
     - The symmetry check and its test netlists (inductor model, tank and our extraction). Row ``phase_step`` (ring layout and extraction).
   * - DR-8
     - major
     - At 60 s per extracted ``ring`` run and a band-code search inside every run, CI on 2 cores passes 60 minutes.
     - A 6 ns run at the design point's band code, and a 48-minute budget that is measured once the ring is extracted. Over 45 minutes is a fault to fix without dropping samples or corners.
     - Partly covered here: the ``ring`` bench runs 6 ns at the design point's band code, with no search. Its rows share the run with no other run since the split of RV4-1, and on the schematic a corner's window took at most 36.5 s and a sample's 12.6 s of one quiet core. ``.ci/run`` took 19.6 minutes on 2 cores, and its projection for the extracted ring with the ``tune`` and ``noise`` benches and the half-tail entries is about 29 minutes (``doc/lcvco16.md``, *Run time*). The extracted run time (ring layout and extraction).
   * - DR-9
     - minor
     - A ``tune`` run that settles backward reports a frequency below the tank resonance as a band edge.
     - ``tune`` runs start like ``ring`` and print no frequency unless they settle forward.
     - The ``tune`` mode check with a case that forces the backward mode (ring schematic, benches and datasheet).
   * - DR-10
     - not a fault
     - The ``3sigma`` statistic was read as the spread alone. The sign-off command judges mean ± 3σ against the bounds.
     - None. The row's text states the reading.
     - Row ``phase_step_mc`` (ring layout and extraction).
   * - DR-11
     - minor
     - The kit's LVS deck takes ``inductor3`` ports ``LA`` and ``LB`` on TopMetal1 and ``LC`` on TopMetal2, and labels on other layers read as open.
     - Listed among the plan's traps.
     - Covered here: LVS of ``lcvco16_stage``.
   * - DR-12
     - major
     - The kit's length mismatch does not shrink with area and may push the per-tank capacitance sigma past 0.3 to 0.7 fF on short varactor devices.
     - valphi predicts the step spread from the kit's mismatch parameters, and varactor devices are not drawn at minimum length.
     - Partly covered here: ``valphi size`` draws the varactors at 0.5 µm. The prediction of the spread is not built yet (``valphi:mismatch_spread``); the 40-sample ``phase_step_mc`` result comes with the ring layout and extraction.

Cases of the second review
--------------------------

All five cases held for the plan. The runs and figures are in ``doc/review_cases.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Fix or rule
     - Test or run, status
   * - 1
     - A gate-drain capacitor, MIM or C_gd, joins two tanks both ways and gives a discrimination of exactly 1.000 (100 Ω series resistor 1.149, lead network 0.818).
     - The lag element is the series ``rppd`` gate resistor. valphi's ring model takes discrimination from the full nodal eigenvalues with every capacitor stamped at both ends and credits nothing to C_gd.
     - Fixed in ``lcvco16_stage``. Covered here: the study's rows are ``tests/test_ring.py`` (1.000 for C_gd and a MIM, 1.149 for 100 Ω, 0.818 for the lead).
   * - 2
     - A lag element alone leaves a few percent of noise starts backward (2.5% at 1.10), and the backward mode is stable at full swing. One fixed noise draw hides it.
     - A start circuit sets the direction when ``en`` rises. The start rows run at least eight noise seeds per corner and one start from a 10 mV backward residual.
     - Covered here on the schematic: the ring carries the two-site start kick. The ``ring`` bench prints ``forward`` for its window, and the ``start`` bench for eight starts from rest with independent thermal states and one recovery from a forced backward mode at each corner. All thirty were forward at tt, ss and ff, and so were the 40 samples' windows. valphi's share from rest is held against 1000 behavioural noise starts (``doc/ring_model.md``). The rows on the extracted ring come with the ring layout and extraction.
   * - 3
     - Coupling of about k = 0.002 between coils at 200 µm pitch moves a step by up to 2.7° at Q_eff = 17 when stage 7 sits next to stage 0.
     - Mutual inductances between all tank coils from the drawn turns go into the extracted ring and valphi's step prediction, and the floorplan is chosen from them.
     - Not built yet, ``extract:mutual_inductance`` (ring layout and extraction).
   * - 4
     - A 30 µm lead pair adds about 19 pH to a 450 pH tank, which lowers the frequency by 0.4 GHz unseen by extraction and valphi alike.
     - Series R and L of every tank lead and stage link from the drawn geometry, in the extracted netlist and in valphi's tank, with one lead checked by hand.
     - Not built yet, ``extract:lead_rl`` (inductor model, tank and our extraction).
   * - 5
     - At 1.4 V differential peak the varactor sees 1.70 V at ``vtune_lo`` but only 1.30 V at mid tuning, where the ``ring`` bench runs.
     - ``vgs_max_v`` is the worst of runs at ``vtune_lo`` and ``vtune_hi`` at every corner, and valphi's stress prediction uses ``vtune_lo`` for the varactor.
     - Covered here on the schematic: the ``stress`` bench runs two stress points from rest at the design point's stress band code, one at ``vtune_lo`` and one at ``vtune_hi``, and ``vgs_max_v`` is the worst of both. It gave 1.43, 1.42 and 1.50 V at tt, ss and ff (the largest at ff and ``vtune_lo``).

Cases of the third review
-------------------------

The third review read the plan after the feasibility estimate, by arithmetic only. Each case changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case
     - Fix or rule
     - Test or run, status
   * - RV3-1
     - The backward mode persists wherever g_mc·cos θ·cos(22.5° + θ) + g_mx > G_se, and with a third less tank loss at ff it survives there at any lag.
     - The start is specified from rest. I_x/I_c and the lag are sized together for all-mode discrimination, a wrong-mode share from rest below one in a million and a phase-locking time constant of at most 0.9 ns at every corner, with a start circuit where sizing cannot reach the share.
     - Covered here for the model: ``valphi ring`` prints which wrong modes persist at each corner, and ``tests/test_ring.py`` holds a persisting backward mode against a behavioural transient. The start study in ``doc/ring_model.md`` searches lag and ratio for the share and models the two-site start kick with its spread. On the schematic ring, the ``start`` bench's eight starts from rest and its recovery run were forward at every corner. At ff the schematic ring's phases do not settle within the window: a slow mode that valphi's locking model does not hold grows to about 5° of step error in 28 ns and goes away when the bank's plate resistors are ten times shorter or longer (``doc/lcvco16.md``, *Phase settling at ff*). It stands in ``signoff/pending`` as ``ring:plate_slow_mode``.
   * - RV3-2
     - With ``en`` in the tail's source the tail channels collapse while off, and sixteen of them take about 0.9 pC from the gate line when they close.
     - The enable switch sits between the tail's drain and the pair's common source, and valphi models the remaining gate-line disturbance.
     - Covered here for the model and the stage: ``tests/test_bias.py`` against a transient with kit devices (121 mV and 5.3 ns at the first-pass sizes). The stage is redrawn with its enable switches on the tails' drain side, and ``valphi size`` feeds the line 1.5 mA, which the model settles within 1% in 1.4 ns. The ``stress`` bench's runs from rest on the schematic show the line step 90 to 95 mV and settle within 1% in 1.1 to 1.4 ns, against valphi's 83 to 87 mV and 1.1 to 1.3 ns.
   * - RV3-3
     - 0.94 V of swing needs 750 Ω, not 570 Ω, and at that swing the varactor reaches 1.66 V at ``vtune_lo`` and ff, so the swing has a window.
     - valphi sizes for a window, the swing limit with margin at ss and the stress limit at ff, and predicts the worst code and tuning voltage for the stress point.
     - Covered here for the sizing: ``valphi size`` sizes the ss swing to 0.72 V and sets the off plates' level (1.11 V) for 1.65 V at the ff stress point, which it writes to the design point (code 0 at 1.0 V, 1.60 V of worst stress). The ``stress`` bench runs that stress point and a second one at ``vtune_lo``, and gave at most 1.50 V on the schematic (ff, ``vtune_lo``, a varactor). At valphi's own point (code 0, ``vtune_hi``, ff) the ring gave 1.44 V against valphi's 1.60 V, so valphi's bank-switch figure is high by 0.16 V. The kick buffer's NMOS devices see 1.41 V to 1.42 V, which valphi's stress model does not hold (``doc/lcvco16.md``).
   * - RV3-4
     - Stepping ``vtune`` inside the 6 ns window breaks the settling test, and the budget rows summed to 52 min, past the 45-minute line.
     - The stress point follows the window, and the budget is closed by measurement before the extracted ring gates CI.
     - Covered here on the schematic: the ``ring`` bench's window holds no step of ``vtune``, and the settled stress points run from rest in the ``stress`` bench. ``.ci/run`` took 19.6 minutes on 2 cores (``doc/lcvco16.md``, *Run time*). The extracted run time (ring layout and extraction).
   * - RV3-5
     - A 0.5 fF symmetry threshold gives about 3° of step error on a 208 fF tank at a Q_eff of 23.
     - The threshold is C_node·(1°)/Q_eff at the worst corner, computed by valphi.
     - Partly covered here: ``valphi size`` writes the threshold, 0.257 fF at the worst corner's Q_eff. The check is not built yet (``extract:tank_symmetry``).

Cases of the fourth review
--------------------------

The fourth review read the plan against the measured run time of the schematic ring and the layout that the ring will need. It simulated nothing, and it estimated the wire capacitance of the kick route. Its fix for RV4-1 changed the names of three locked figures and no limit.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - RV4-1
     - critical
     - With every row on one ``ring`` deck, a corner run costs several core-minutes even at the best rates measured (main window, eight noise starts, recovery and two stress points), and a ``[[fault]]`` entry reruns the whole deck at every corner. Three half-tail entries then cost over an hour on 2 cores, and once the extracted ring runs slower a corner run nears signoff's 30-minute time-out.
     - The rows move to three decks: ``ring`` (the 6 ns window, for the corners and the samples), ``start`` (eight starts from rest with thermal noise and the recovery) and ``stress`` (the settled stress points). A fault entry then reruns only the window. Each run has a budget on the extracted ring, the extracted ring's cost a time point is measured before the half-tail entries are added, and a run over a third of the time-out is a fault.
     - Covered here on the schematic: the ``ring``, ``start`` and ``stress`` benches carry the rows as split, and one run of each took at most 36.5 s, 12.6 s, 80.2 s and 35.0 s of one quiet core (corner window, sample, start, stress) against targets of 72 s, 20 s, 138 s and 48 s, at steps that an accuracy study against 0.05 ps runs chose (``doc/lcvco16.md``, *Run time*). ``.ci/run`` took 19.6 minutes on 2 cores on a clean clone, and ``make test`` 111 s of it. The projection for the extracted ring, with the ``tune`` and ``noise`` benches and the three half-tail entries, is 58 core-minutes against the plan's 79. The extracted ring's cost a time point and the half-tail entries come with the ring layout and extraction.
   * - RV4-2
     - critical
     - Stage 4 lies farthest from stage 0 in the floorplan. A long route on one kick output, driven by the buffer's PMOS, adds tens of picoseconds to that kick, far outside the window in which the two kicks favour the forward mode, and the drawn delays already sit 1 ps from the window's edge at ss.
     - Each buffer with its delay MIM is placed beside its own kick capacitor, both are fed from one branch of ``en`` over equal routes, the kick edge keeps a time constant below 1/ω, and the delay MIM centres the corners in the window geometrically.
     - Covered on the schematic: ``valphi size`` now builds each kick buffer of four inverters (the logic's, then 6, 12 and 10 times it) so that the model's edge at ss, times 1.19, is faster than 1/ω at 19.2 GHz, and chooses the delay MIM (1.69 µm) that centres the corners geometrically. On the drawn ring the edges as one pole are 6.1 ps at tt, 7.4 ps to 7.5 ps at ss and 5.1 ps at ff, against 8.29 ps, and the delays 11.0, 16.1 and 7.8 ps, 1.20 and 1.21 times inside the window's edges (``tests/test_kick.py``, which holds both; ``doc/studies/kick_edge.py``, 2026-12-20; ``doc/lcvco16.md``, *The kick's edge*). The buffers of two inverters before gave 8.1 ps to 15.6 ps and 18.5 ps at ss, 1.05 times inside. Not built yet: the placement rules, the kick's delay and amplitude on the extracted ring at every corner and in the samples, and ``start_mode`` and ``start_mode_mc`` on the extracted ring (ring layout and extraction; ``ring:kick_placement``).
   * - RV4-3
     - major
     - The corner budget of the step error assumed that the schematic ring leaves nothing. At ff, with the slow mode damped, the schematic still leaves about 1.1°, so the layout shares of asymmetry, coil coupling and drift together overrun the 2° limit even where both of our own checks pass.
     - The budget is set per corner from the measured schematic residual. The ff residual is traced first and removed where it can be, and what remains sets the symmetry threshold and the coupling allowance at the worst corner.
     - Traced on the schematic. The ff residual was what the plate changes left of the 247.5° mode that ran beside the forward one at ff (9 mV to 14 mV a side, 0.86° to 1.32° of step error); with that mode gone (varactors replaced by linear capacitors, lag resistors 1.5 or 2 times as long, 100 fF more on the pairs' common sources, or vtune at 0.2 V or 1.0 V) the ff step error was 0.17° to 0.23° at 20 ns (``doc/lcvco16.md``, *The second mode at ff*). The stage now carries a capacitor on the coupling pair's common source, which removes the mode, and the kick buffers now hold their kick caps firmly: with the buffers of two inverters the kicked stages 0 and 4 carried a load through their kick caps that the others did not, and the ring bench's step error fell from 0.275° to 0.049° at tt and from 0.336° to 0.067° at ss when the buffers of four inverters came in. With the capacitor at 855 fF the ring bench gave 0.047°, 0.066° and 0.184° at tt, ss and ff, the ff figure the second mode's remnant at 6 ns, and every step error was below 0.04° by 20 ns (``doc/lcvco16.md``, *The kick's edge* and *The sized point with it*, 2026-12-20). Not built yet: the per-corner budget and the symmetry threshold from these residuals in ``valphi size`` (``valphi:step_budget``), and ``phase_step`` on the extracted ring (ring layout and extraction).
   * - RV4-4
     - major
     - The slow-mode rule had no feasible point. Inside a fixed 2% plate share of the tank loss at ff, ten times shorter plate resistors cost about ten times that share, and ten times longer ones still moved a step by 0.21° between 6 ns and 20 ns.
     - valphi trades the plates' share of the tank loss against tail current, and may choose another plate bias where its model shows that this damps the slow modes at less cost. The 0.2° settling rule stands.
     - Covered on the schematic: the plates' DC levels take no part (plates held by ideal holders grew as fast) and the plates' loss only weakens the mode (ten times the off plates' loss leaves 9 mV of it, ten times shorter or longer resistors 12 mV to 14 mV after 20 ns to 40 ns), so no plate share was traded against current and the plate rule stays at 2%. The levers found are the lag, the varactors' capacitance against swing and the coupling pair's common source. The lag at twice its length damps the mode but costs 10% to 17% of the swing, which valphi's sizing cannot buy back at ss, and a trial point with more lag and 42% more tail current settled but is not taken (``doc/lcvco16.md``, *A trial point with the second mode damped*). An 855 fF cmim on the coupling pair's common source, sized by ``valphi size`` from ring runs, damps it at no cost in current and with the swing unchanged: the mode decays at 0.43 /ns to 0.63 /ns and no step moves by more than 0.14° after 6 ns at any corner, code and tuning voltage run (``doc/lcvco16.md``, *The common-source capacitor* and *The sized point with it*, 2026-12-20). valphi's slow-mode model does not carry that capacitor and lies 0.58 /ns to 1.29 /ns more damped than the ring over seven runs after four recorded attempts (``doc/ring_model.md``, *Slow modes*; ``valphi:slow_mode_model``).

Cases found during the work
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - W-1
     - minor
     - The documents gave each corner's band code as holding 19.2 GHz. On the ring with the extracted stage none does.
     - Documents corrected.
     - Run extracted, codes 0 to 2 at both tuning ends (``doc/lcvco16.md``, *Figures*).
