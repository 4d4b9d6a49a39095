# Design failures met

Each entry: symptom, cause, fix. All from schematic runs at tt unless named.

1. **DC-coupled NP core has no tail headroom.** Symptom: in a scratch DC run
   (1.75 mA a side) the tail node had to sit at -0.26 V at slow_cold and at
   0 V at tt. Cause: V_SG,p + V_GS,n at that current exceeds the supply, and
   longer channels raise the overdrive more than they lower Vt. Fix: NMOS pair
   cross-coupled through cap_cmim, gates biased from VBN = VDD - I R
   (doc/design-notes.md).
2. **Top code at 4.92 GHz.** Symptom: code 63 at 0.6 V oscillated at
   4.92 GHz in the first tank run. Cause: the tank's fixed capacitance (core,
   varactors, residuals) came out 0.87 pF against the plan's 1.97 pF. Fix: two
   anti-parallel fixed MIMs sized by nyatank/sizing.py.
3. **In-band steps half their target at the low bands.** Symptom: step 8 -> 9
   of 7.3 to 7.9 MHz against 13.1 MHz, and the 7 -> 8 boundary step 33 to
   37 MHz. Cause: the smallest slices' switch nodes carried more parasitic
   capacitance than their MIMs: first the 2 fF wire estimate and the switch's
   junctions (not in the first sizing), then 400 um long rppd bias resistors
   (19 fF each). Fix: the sizing sums the switch-node parasitics; bias
   resistors became rhigh, at most 60 kOhm.
4. **Slow band outputs of the decode.** Symptom: BON1 rose in 2.6 ns at
   slow_cold and SOFF11 settled in 2.8 ns. Cause: thermometer gates drove the
   switch gates (up to 150 fF) directly, and the other outputs were taken from
   that slow edge. Fix: each gate drives a light inner node and sized inverters
   drive the loads (1.16 ns at slow_cold).
5. **Dead divider.** Symptom: the divider's outputs decayed to zero within 4 ns
   at 3.2 GHz (block bench). Cause: too little loop gain (8 um pairs, 450 Ohm
   loads, 0.42 V clock). Fix: 12 um pairs, 526 Ohm divider loads, 604 Ohm
   buffer loads (changed together).
6. **A dead divider passed its block bench.** Symptom: microvolt clock
   feed-through crossed zero at f/2, so ratio 2 and duty 50% were printed from
   a dead divider. Fix: 0.2 V amplitude checks on clock and outputs; the
   whole-IP divider bench measures through nyatank.measure, which requires a
   sustained oscillation on both signals, and prints duty only at ratio 2.
7. **Divider free-runs without a clock.** Symptom: with no clock the divider
   oscillates near 3 GHz at 0.12 V (tt) and locks only above 0.2 to 0.3 V of
   clock drive. Left as is: the tank's swing is 0.6 V or more, and the divider
   bench checks the ratio at codes 0 and 63 at every corner.
8. **"Timestep too small" at the enable edge.** Symptom: the chain bench
   stopped at exactly 2 ns. Cause: a sample edge of the seeded noise source
   (10 ps steps) fell on the EN source's breakpoint. Fix: 23 ps noise steps (no breakpoint of the decks falls on one; also a third of the time steps of 7 ps).
9. **Repeated rows in ngspice's waveform files.** Symptom: the chain bench's
   post script refused its file ("time does not increase"). Cause: ngspice
   writes a breakpoint's row again. Fix: nyatank.measure.read_wrdata drops a
   row that repeats the one before it exactly; a repeated time with other
   values still fails.
10. **Noise analysis without an AC input.** Symptom: `.noise` in the start-up
    bench aborted ("ac input not found") while ngspice went on. Cause: the
    named input source had no AC value. Fix: a dedicated `ac 1` source that
    drives nothing of the IP; the ISF estimator checks its logs for aborted
    analyses.
11. **ngspice's foreach variable in a file name.** Symptom: the start-up bench
    wrote a file named `startup_code`. Cause: `$c.txt` is not expanded as
    `$c` followed by `.txt`. Fix: the runs are written out one by one.
12. **The kit's varactor stops ngspice at 105 C.** Symptom: at the slow
    corner (ss, 1.08 V, 105 C) every deck with the varbank stopped with
    "timestep too small" at `xdut.xvar.xvm:dsubw`, and AC gave NaN
    capacitance. Cause: in sg13_hv_svaricap the well-substrate diode `dsubw`
    has vj = 0.1 V; under ngspice's default diode temperature scaling
    (tlevc = 0) vj falls through zero at 52.5 C (-0.21 V at 105 C, computed
    from ngspice's formula), and a reverse bias beyond |vj| gives NaN (scratch
    runs of the device alone, mos_ss). First answer: a stand-in
    configuration with tlevc = 1 ran range and divider at slow. Fix: the
    kit's own change (IHP Open PDK change "Bring svaricap nwell-psub diode vj
    parameter in size to allow 125degC"): `altermod` sets vj = 0.3357 V on
    every varactor instance's dsubw after every reset, in every deck and
    script that simulates the varactor, at every corner; the stand-in is
    gone and every locked row runs at slow.
13. **Phase-noise estimator logs flooded.** Symptom: ngspice printed
    "Reference value" progress lines. Fix: `set norefvalue` in the runs'
    .spiceinit.
14. **Phase-noise estimate's two figures 20 dB apart.** Symptom: at tt the
    white-plus-flicker estimate was -99 to -104.6 dBc/Hz with flicker at its
    upper bound (any sign of each source's modulation over the cycle) and
    -119 to -125 with flicker through Gamma's dc term. Cause: the flicker
    density at 1 MHz is about 100 times the white density, and .noise at a
    frozen point gives each source's magnitude, not its sign. Fix: the row
    takes the dc-term figure, the plan's method (architecture section 3): a
    core device's noise current enters the tank with one sign over the
    cycle (its drain is on a tank node); the bound is printed beside it.
15. **Two oscillation states at code 63 in the estimator's runs (design
    review L7).** Symptom: in the estimator's development, the
    halved-injection run oscillated 0.4% faster than the reference from its
    first nanosecond (3.1170 against 3.1047 GHz, VTUNE 0.2 V), and runs at
    2.5 ps and 4 ps steps differed by 0.16% in f0. Search: the landed
    estimator of commit bc00964 was run again at tt, code 63 (a git worktree,
    `signoff sim ... pn_code63 --corner tt`, 2026-12-23): at 0.2, 0.6 and
    1.0 V its reference, injected and halved runs have the same frequency
    to five digits before the first injection (3.11287, 3.12600 and 3.14717
    GHz over 1 to 3 ns), and the current estimator printed a state
    difference of 0 at every point of the full run. The case's two figures
    match neither (3.11287 GHz at 0.2 V); a 4 ps against a 2.5 ps largest
    step moves f0 by 0.16%, the same size. Cause: not found; no run here
    shows two states, and the likeliest cause, two runs with different
    largest steps, is not proven. What stands: every kicked deck now gives
    the tank nodes (centred on the common mode) and the divider's latches a
    defined start, every node has a DC path (rshunt), the reference run
    carries the injections' pulses at zero charge (the same breakpoints),
    and the estimator refuses a pair of runs more than 0.01% apart before
    the first injection (printed as state_diff_pct).
16. **Band-walk holds shorter than the rule.** Symptom: the first full run's
    band walk printed tau_slowest 7.8 ns (band unit 1's switch node) while
    each code was held 30 ns, under 5 tau + 20 periods. Cause: the node's
    time constant is its bias resistor times the MIM plus the switch's
    junctions and the resistor's own capacitance, and it is read from the
    tank-period mean of the node, not the 4 ns that the sizing aimed its
    resistors at. Fix: 50 ns holds; the post script now fails the walk when a
    hold is under 5 tau_slowest + 20 periods of the lowest frequency (the
    clean-clone CI run read 8.1 ns: 48.7 ns needed).
17. **Benches without a row never ran.** Symptom: the first full run noted
    "not run, as no row uses them" for the block benches, and goals on their
    figures found no figure. Cause: signoff runs only benches that a row uses,
    and goals bound row figures. Fix: the review's cases and the plan's block
    figures are project [[spec]] rows in signoff/nyatank.toml.
18. **Singular matrix at the varactor's inner well node.** Symptom: the
    start-up bench's operating point at slow_cold, code 63, failed through
    every gmin and source-stepping try ("singular matrix: check node
    xdut.xvar.xv3.w0"); the tuning-port bench met the same with four varbank
    copies. Cause: at code 63 every unit's well node hangs on the off
    transmission gate and the parked PMOS only, and the node inside the
    kit's varactor model is left without a DC path while stepping. Fix:
    `rshunt=1e9` (1 GOhm from every node to ground) in the spice options;
    it moved the tuning-port figures by under 0.01%. Start-up at slow_cold
    then ran: t90 23.6 / 12.2 ns.
19. **Kvco run not settled at slow_cold.** Symptom: the first full run's kvco
    bench at slow_cold printed no figure: "envelope drift 1.16 % over the last
    20 periods" in the window before the VTUNE step at 20 ns. Cause: the kick
    is sized for tt; at slow_cold the amplitude settles more slowly. Fix: the
    step moved to 25 ns (run 43 ns); Kvco max/min at slow_cold then 1.040.
20. **ngspice control-language traps in the block benches.** Symptom: a `>`
    in a `let` was taken as output redirection; loop tags like `0p6` read as
    pico-numbers; `meas` result lines were judged as figures. Fix: `gt`/`lt`,
    tags starting with a letter, `meas` output sent to a file of its own.

21. **Held decode did not reach an operating point.** Symptom: the first
    held-code decks, with the decode's outputs as behavioural sources whose
    value followed the code, stopped in the operating point at some codes.
    Cause: not separated. Fix: each held output is a linear VCVS from VDD
    (or VOB for the off-bias outputs) with a gain taken from the instance's
    `code` parameter, behind the driver's output resistance, generated by
    nyatank.codemap (benches/decode_held.spice); the 64-code DC check
    (held_dc) and the three-code frequency check (held_check) compare it with
    the transistor decode.
22. **Off-bias rail droop in code changes.** Symptom: at slow_cold the
    decode-truth bench read off-bias outputs under their level soon after a
    code change, and the band walk's switch nodes settled more slowly than
    the walk's holds allowed. Cause: the off-bias rail VOB (a resistive divider) took the
    switching charge of every band unit's off driver at once. Fix: VOB
    stiffer (16 pF of MIM and MOS capacitance, 1.3 kOhm divider), stronger
    band-unit off drivers, and 10 ns holds in the decode-truth bench.
23. **Bank bias resistors sized on the MIM alone.** Symptom: switch-node time
    constants on the extracted bank over the 3 to 4 ns the sizing aimed at.
    Cause: the resistor was set from the element's MIM, while the node also
    carries the switch's junctions, the resistor's own capacitance and the
    wiring. Fix: nyatank/sizing.py sets R = 3 ns / (C_MIM + C_parasitic), with
    its test.
24. **Finger-per-device extraction took four times the CPU.** Symptom: the
    range bench at tt on Magic's netlist took 130 s against 32 s on the
    schematic. Cause: one device a finger (core 199, bank 186 devices).
    First fix, one device of the summed width with ng fingers: the drains'
    capacitance came out 24% low (scratch AC run of four 5 um fingers), as
    the model takes the given junction areas per finger pair. Fix: fingers
    merged into one finger with m = their number (layout/extracted.py).
25. **Kick against the common mode.** Symptom: kicked decks needed long
    runs before their envelope settled. Cause: the kick set both tank nodes away from
    the tank's common mode, so a slow common-mode transient rode on the
    start. Fix: `.ic` of VDD - 0.3 V and VDD - 0.8 V, centred on the common
    mode; the envelope settles in about 10 ns and the runs are shorter.
26. **KLU breaks .noise.** Symptom: with KLU selected in the configuration's
    options, the noise decks' .noise aborted and the frozen operating points
    took too many iterations. Fix: the transients keep KLU (a third less CPU
    for the same figures); the noise and sign decks select Sparse 1.3 after
    the circuit (`.option sparse`), and the estimator refuses a circuit that
    selects KLU inline.
27. **Pre-charge left the slow node short.** Symptom: after the pre-charge
    pulse the tail mirror's slow node (VGT) lay 26 mV under the replica at
    slow_cold with a 20/0.13 um switch, and drifted by 3 to 4.5 mV through a
    1 MOhm filter resistor at 105 C. Causes: at slow_cold the series switch
    passes 0.56 V with its gate at 1.08 V, barely above threshold; the
    devices on VGT leak 2 to 4.5 nA of gate current, dropped across the
    filter resistor; the switch's channel charge is left on VGT as it opens.
    Fix: a 40/0.3 um switch (L = 0.3 um has the lower threshold in this kit),
    a 10 uA trickle through the replica while enabled so that the open switch
    sees V_GS = -0.35 V, a 330 kOhm filter resistor, and a half-size dummy on
    PRE's complement (spice/core.spice). Slow-node error row: at most 5 mV.
28. **Phase noise took most of CI's CPU.** Symptom: the estimator at three
    entry nodes took about 190 to 290 CPU-seconds a point, 24 points. Fix:
    all injections of all entry nodes in one sequential run and one halved
    run, pushing as a staircase of offsets in one run, 12 ns settling, 6
    periods between injections and 3 read, the decode held, and the signing
    of through-sources off (their density stays in the white part).

29. **Phase-noise estimate at 12 ns settling at code 0.** Symptom: in the
    full run of 2026-12-23 the estimator refused code 0 at slow (amplitude
    5.2 to 5.5% apart between periods) and slow_cold (envelope drift 1.03
    to 1.10%) after 12 ns. Cause: the settling was tried at code 63 and tt;
    code 0 grows more slowly. Fix: 20 ns at code 0 (12 ns at code 63).
30. **Phase reading still moving at the fast corner.** Symptom: the
    estimator refused code 63 at fast (and code 0 at fast, 0.2 and 1.0 V)
    with "the phase still moves inside a reading window" (0.06 to 0.35 of
    the limit's charge, limit 0.05). At 0.2 V, code 63, the window spreads
    are about 0.25 mrad from the eighth injection on, at every entry node,
    in the full and the halved run in proportion to their charge, and they
    fall only from 0.139 to 0.121 of the limit when the injections are 9
    periods apart instead of 6. Cause: not separated; the spread behaves as
    a small frequency offset of the injected run that the injections build
    up, as a slow node of the IP shifted by each injection would give.
    Fix so far: the estimate runs again at 9 periods where it refuses at 6
    (`signoff sim` at fast, 2026-12-23: code 0 then reads at 0.2 and 1.0 V,
    code 63 at 0.6 and 1.0 V); code 63 at fast, 0.2 V stays unmeasured and
    listed in signoff/pending.
    Third attempt (2026-12-24), a reading that models the phase between
    injections. Causes found: (a) the crossings were placed on the line
    between two samples; at 57.5 steps a period (fast) that line's error
    alternates from crossing to crossing, and between two runs tens of mrad
    apart it left a period-2 pattern of up to 0.4 mrad in their phase
    difference, growing with it (hence "in proportion to the charge, from
    the eighth injection on"); on the cubic through four samples it is gone
    (the stored 0.2 V runs at 9 periods: 7 windows over the limit before,
    0.30 of it at most after, the earlier test). The same line gives
    pushing's baseline its "still moves" at fast, 0.2 V (63.5 kHz; 7.8 kHz
    on the cubic, limit 47 kHz). (b) Each injection's phase settles with
    the amplitude (AM to PM), time constant 1.7 to 2.4 periods; 3 to 5
    periods after, up to 0.6 mrad of it was left. (c) ngspice's Newton
    tolerance moves one run against the other in jumps of 0.17 to 0.21
    mrad at random crossings, alike in the full and the halved run (fast,
    0.6 V): a floor of any reading. No lasting frequency offset: after 12
    injections at tank_p (tt, 0.2 V) and 400 quiet periods, the phase gained
    1.5 mrad over 40 ns and then moved under 11 Hz, where the offset that a
    fit of the injection runs reads (2e5 Hz per unit dq/q_max) would have
    run at 24 kHz; VBN and the tail returned with about 10 ns. Lines
    evaluated at the injection instant (the reading this attempt was set to
    build) read the settle as an offset and lowered rms Gamma by 3 to 7 % at
    9 periods apart and 12 to 25 % at 6 (stored 0.2 V runs). Fix: crossings on the cubic; the
    full and the halved run fitted together by a step and a settle per
    injection with one time constant, the shift the settled step; a lasting
    offset per unit charge only where that refuses (and the data ask for it
    at an entry node, and both runs agree); refused where the fit leaves
    more than the limit in a reading window or the settle still to come
    does (floor 0.3 mrad, the jumps). `signoff sim` at fast (build/pnh.toml):
    code 63 reads at 6 periods at 1.0 V (-115.16 dBc/Hz, 315 against 720
    CPU-s) and 0.2 V, but 0.2 V then fails in pushing on (a); 0.6 V still
    refuses at 6 (a slower settle at a few injections, 1.31 of the limit)
    and reads at 9 (-115.05). Code 0 reads at 6 at all three points. With
    pushing on the cubic (a trial outside the tree) code 63, fast, 0.2 V
    gives -114.68 dBc/Hz. At tt the rows move by at most 0.07 dB, the white
    part by 0.13 to 0.19 dB, the ISF flicker part by 0.1 to 0.5 dB. Taking
    the 10 ns settle out as an offset (tried) raised the ISF flicker part at
    tt by 2.5 to 3 dB (the VBN leg's signed dc term follows the tank's mean
    Gamma), which that settle's phase moves by up to a third. Pushing then
    read its staircase on the same cubic crossings (nyatank.push).
31. **The layout fault was not caught in CI.** Symptom: the CI run of the
    previous landing failed: "no item of spec:range_high went from pass to
    fail". Cause: the fault's build was `make gds`, but the rows simulate
    the extracted netlist (build/extracted/), which that build did not
    remake, so the fault's run used the clean bank. Fix: `make gds extract`
    as the fault's build; code 63 at 1.0 V then reads 2.960 GHz at slow
    (3.072 clean) in the faults check.
32. **Main job's Kvco read before the tuning port settled.** Symptom:
    `make typical` printed Kvco 41.6 / 39.3 / 37.6 MHz/V at codes 0, 32, 63
    (tt) against 46.0 to 48.2 from the kvco bench. Cause: its upper window
    started 8 ns after the VTUNE step, under 2 tau of the tuning port (L5's
    case, in the main job). Fix: read from 25 ns after the step (run to 75
    ns): code 0 then reads 44.7 MHz/V; codes 32 and 63 read 37.5 and 33.0,
    as the IP, 38 to 73 ns out of enable, still drifts (code 63 at 0.65 V:
    3123.4 MHz 8 ns after the step, 3122.9 MHz 25 ns after). Left: the main
    job starts from enable by design; the Kvco rows are the kvco bench's.
33. **Divider dead at a crossing.** Symptom: `make crossings` (2026-12-23):
    divider_low at x_ss_bcs (ss devices, 1.08 V, 105 C, bcs passives)
    printed no ratio ("periods spread 568 %"): the tank oscillated (0.51 V
    differential, 2.2 GHz) while both divider outputs sat at 0.915 V. Cause:
    the bcs corner's lower rppd loads, with ss devices hot at the lowest
    supply, left the latches too little loop gain, and a divider without
    mismatch stays in its symmetric state (M1). Fix: the divider's loads 2u
    x 4.4u (about 610 Ohm, 16 % more); divider_low then divides at all four
    crossings and divider and divider_low rows hold at the four corners
    (`signoff sim`, same day).
34. **CI over its CPU budget: time that bought nothing.** (Every run in
    items 34 to 37 is a `signoff sim` of 2026-12-24, or a deck copied from
    its run folder, on the extracted core and bank with the other blocks
    schematic.) Symptom: the
    clean-clone CI run of 6f2a644 took 285 CPU-minutes against 180; 1104
    CPU-s of it belonged to no bench folder. Causes, each measured at tt
    (2026-12-24): (a) the phase-noise bench's Python grouped each .noise
    file's 3781 names by a pairwise prefix search, 1.0 s a file, 48 files a
    point: about 50 s of Python a point, counted with the project's root as
    its folder; (b) the seeded noise of the start-up and chain benches drew
    a sample every 23 ps, and every sample is a breakpoint that restarts
    the integration with a small step: 2.9 ps average steps against the 5 ps
    largest, also in the settled run, whose noise is zero; (c) the tuning
    port's settling ran 200 ns at 10 ps steps for a 7.7 ns settle; (d) the
    step, step_boundary and held_check runs read their last 20 periods
    after 20 ns, where neighbouring codes drift together (their frequency
    differences at 9 ns and 20 ns agree to 2 ppm of f). Fixes: (a) a linear
    grouping, 0.04 s a file, the same result on six files; (b) samples every
    47.3 ps (bandwidth 10 GHz; the start-up's source is scaled to the tank's
    .noise as before; chain's sigma 1.4 uA keeps its density), none in the
    settled run: startup 345 to 232 CPU-s at slow (startup_code0 43.4 ns
    against 42.6), chain 159 to 118 at fast; 47 ps stopped the calibration
    run at slow with "timestep too small" at its last point, 47.3 ps did
    not; (c) 100 ns at 20 ps steps: 140 to 29 CPU-s at tt, t_settle 7.6699
    against 7.6698 ns; (d) 15 ns runs: step 199 to 165 CPU-s at slow, ratio
    1.1515 against 1.1525. Tried and dropped: the phase-noise bench at 7.5
    and 9.5 ps largest steps (43 to 46 a period): every point at tt refused
    with the phase moving inside its windows (0.38 to 0.54 of the limit),
    and again with the cubic reading of item 30 (the fit left 2.0 to 3.8 of
    the limit);
    the step bench at reltol 1e-3 (44.2 against 46.0 CPU-s, the same f).
35. **Kvco's lower window read before the bank settled.** Symptom: a run
    held at 0.55 V for 60 ns (tt) read its 20 periods before 15 ns 99 ppm
    (code 0) and 123 ppm (code 63) under the settled frequency, after the
    amplitude had settled; the kvco bench read there, so its Kvco was 5 and
    8 % high (46.0 to 48.2 MHz/V in the last CI run). The kvco_settled row
    checked only the upper window. Cause: the frequency rises for 5 tau of
    the bank's slowest switch node (7.9 ns, band_walk), not of the
    amplitude. Fix: the lower window ends at 50 ns (40 ns still moved 0.43 %
    of Kvco in 5 ns at slow, code 63), and at codes 0 and 63 Kvco is also
    read with the lower window 5 ns earlier; kvco_settled takes the larger
    of both differences. At 40 ns, tt: Kvco 43.8 to 44.4 MHz/V, ratio 1.015
    (1.05 before). The sizing's slope factor was fitted to a reading of
    44.20 and 44.10 at codes 0 and 63 and is left as it is.
36. **Gear at 5 ps: slow and low.** Symptom: the frequency benches ran
    at their 5 ps largest step on every step (4074 points in 20 ns) and
    read f 0.15 % (code 0) and 0.26 % (code 63) under a gear run at 2 ps
    (step deck, tt); 8 ps gear saved 18 % CPU but read 0.6 % low. Cause:
    gear's phase error at 46 to 66 steps a period. Fix: the frequency and
    start-up benches (kvco, step, step_boundary, held_check, band_walk,
    startup, chain) select trapezoidal integration at 8 ps in their control
    blocks: 0.08 to 0.16 % under the 2 ps gear run, steps within 0.06 MHz
    of its 12.77 and 14.15 MHz, 22 % less CPU than gear at 5 ps. At every corner
    (`signoff sim`, 2026-12-24) the rows held and moved little: kvco 290 CPU-s
    a corner against 410 with gear (ratio 1.0209 against 1.0220 at slow),
    step 104 against 165 to 211, step_boundary 91 against 170, held_check 69
    against 123 to 135, band_walk 538 against 817 (tt, 0 non-rising steps,
    tau 7.86 ns), startup 173 against 232 at slow (startup_code0 43.19 ns
    against 43.44), chain 89 against 157 at slow_cold. A repeated last point
    that trapezoidal runs write (values 1e-10 V apart) is dropped by
    nyatank.measure like an exact repeat. Then range (range_low 2.367 GHz
    at fast against 2.3655), divider (duty 49.771 to 50.291 % over the 20
    samples at tt, against 49.77 to 50.29), divider_low and current (6.816
    mA) too, and the stress bench (1.3424 V at fast as before, 62 against 70
    CPU-s). The configuration keeps gear for
    the rest (kit notes: PSP devices and "timestep too small"); the phase-
    noise bench stayed on gear, whose reading its own checks were sized on
    (until item 38).
37. **Every frozen operating point from scratch.** Symptom: the phase-noise
    bench's frozen-point .noise deck took 45 CPU-s a point and its AC sign
    deck 17 s, for 12 points. Cause: each op, .noise and .ac starts its
    operating point from the junctions' initial guess, and the IP's went
    into dynamic gmin stepping every time (58 of 60 in one deck). Fix: a
    probe runs the deck up to its first op and prints every node; the deck
    carries those as .nodeset (nyatank.isf.with_nodesets): 7.8 and 2.9 CPU-s
    (code 63, tt; `signoff sim`, 2026-12-24), no gmin stepping, the three
    points' figures as before to the printed 0.01 dB (-116.75, -116.91,
    -116.72 dBc/Hz); on a stored deck the node voltages agreed to 6 digits
    and every density within 0.22 %.

38. **CI over its budget (design review L6).** Symptom: the
    clean-clone CI runs of 93c6a83, bb282a5 and e6b53d5 took 212 to 221
    CPU-minutes and 34 minutes against 180 and 30; the phase-noise benches
    6842 of 12855 CPU-s (bb282a5), one point at code 63, fast, 0.6 V twice
    over (the second estimate at n_gap 9, 621 s); band_walk, one 10-minute
    job that signoff starts after every job of the rows before it (the
    locked rows' order), ended the run. Causes and fixes (`signoff sim`,
    2026-12-24, each against the CI run of bb282a5; every run on the
    extracted core and bank with the other blocks schematic):
    (a) The phase-noise bench integrated with gear at 7 and 5.5 ps. It now
    selects trapezoidal integration at 9.5 and 7.5 ps (nyatank.pn: 44 to 48
    and 42 to 44 steps a period; at least 40, checked). An injected run
    took 46 CPU-s against 57 (code 0, tt) and 47 against 59 (code 63), side
    by side. Code 0, tt: the rows -123.08, -123.09, -122.75 dBc/Hz against
    -123.08, -123.07, -122.74; code 63, tt: -116.73, -116.90, -116.72
    against -116.75, -116.91, -116.72 (white within 0.07 dB, ISF flicker
    0.06 to 0.34 dB lower); code 63, fast: -114.65, -115.13, -115.11
    against -114.68, -115.06 (second estimate), -115.17, the reading leaving
    0.06 to 0.14 of its limit in a window (gear: 0.84 at 0.6 V), so no
    second estimate. Item 34's refusals at 7.5 and 9.5 ps were gear's. The
    known-answer tank reads Leeson within 0.01 dB with trapezoidal at 2 ps
    (tests/test_isf.py); at 42 steps a period that ideal tank, whose
    amplitude returns over 10 periods, refuses with gear and trapezoidal
    alike (60 and 80 steps too), so the steps' evidence is the IP's own
    comparison above.
    (b) The bank's extracted netlist holds 2,419 capacitors, 1,596 of them
    coupling capacitors under 0.1 fF (44 fF in all); each is a pair of
    entries in the solver's matrix. layout/extracted.py now grounds coupling
    under 0.1 fF at both ends (each net keeps its whole capacitance; 35 in
    the core). Range bench, paired runs: 17.7 against 15.0 CPU-s at tt
    (three each, one at a time), 74.9 against 67.8 over the four corners
    side by side; range_low 2.36699 GHz at fast as before, range_high
    3.07479 against 3.07487 at slow. Phase noise with (a) and (b): code 63,
    tt, rows within 0.01 dB of (a) alone, 195 to 201 CPU-s a point against
    257 (CI, gear); code 63, fast, -114.64, -115.12, -115.11 at 170 s a
    point; code 0, slow_cold, -124.61, -124.69, -124.23 against -124.45,
    -124.57, -124.08 at 168 s against 265 to 271. At a 1 fF threshold code
    63 read 0.34 % high at tt, so coupling of that size stays.
    (c) `make test` runs pytest beside the sign-off run (about 40 s of one
    core).
    (d) The start-up bench's seeded noise draws every 94.6 ps instead of
    47.3 (each sample is a breakpoint; the calibration run draws with the
    same step, so the source stays scaled to the tank's noise from .noise):
    86 against 94 CPU-s a point; t90 at tt 19.70 and 19.17 ns (code 0, 0.2
    and 1.0 V) against 20.26 and 19.31, code 63 11.09 and 10.90 against
    11.08 and 10.84 (another draw of the seeded noise); slow, code 0, 41.34
    and 38.84 ns (43.19 at 0.2 V in the CI run of bb282a5).
    Tried and dropped: (e) the pushing staircase inside the injection window
    (its sources in all three runs, so that their phase is common): the
    first baseline still moved 48 to 94 kHz inside its window, from the end
    of the pilot and again from 55 and 60 ns (tt): the zero-charge pulses'
    breakpoints in the reference run move its phase inside the pushing
    windows (the reason the reference carries them); (f) n_gap 5 with
    n_read 2: the reading needs three crossings before the first injection
    ("too few crossings to read gap 0"); (g) a stiffer off-bias rail (the
    VOB divider at four times its current, scratch band-walk run 7 -> 8 at
    tt, from the deck and netlists of the CI run of bb282a5): VOB fell 32 mV instead of 51 and was back by 60 ns, but band unit
    1's node still took 7.7 ns to 63 % of its change, as before: its rhigh
    (4.85 kOhm, measured) behind its inv_1 driver on VOB (2.1 kOhm) into
    about 1.1 pF, so the band walk's 50 ns holds stay (a faster node needs
    a stronger BOFF driver and a shorter rhigh: not built).

39. **The model's varactor runs: a whole bank a point.** Symptom: the
    first cut of the model's varactor block (nyatank/blocks.py) ran 176
    copies of the whole varactor bank (every unit parked, then each tuning
    alone, 11 VTUNE points, two drive amplitudes) in one transient: 194 s at
    tt (scratch run, 2026-12-24), against a CI budget of about 250 CPU-s a
    corner for the whole model bench. Cause: each copy held all eight
    varactors and 21 switch devices, though a point needs one part. Fix: the
    bank's body is split into its parts (the main pair; each unit's varactor,
    well switches and well load), each part driven alone, each unit parked
    once (its well at VDD, where VTUNE does not reach): 8.5 s for the same
    points at two amplitudes.
40. **The model's swing off its grid at the slow corners.** Symptom: the
    model bench at slow and slow_cold stopped with "code 0, 0.2 V: the
    core's conductance does not cancel the loss even at 0.6 V" (scratch
    runs, 2026-12-24). Cause: the core runs were driven at 0.6 to 1.4 V
    differential peak, the swing that tt shows (0.63 V at code 0); at the
    slow corners code 0 swings less. The model refuses to extrapolate, so it
    stopped rather than guess. Fix: the core is driven from 0.15 to 1.4 V in
    eight steps, the varactors at 0.15, 0.5, 0.9 and 1.4 V.
41. **A planted fault that stopped the VCO.** Symptom: the first choice of
    the circuit fault that moves the model (the main varactor pair's length
    typed as its width, l = 8.8 um) gave no figure at all: range bench,
    amplitude 0.06 V at tt and 0.13 V at slow (scratch runs on a patched
    copy). Cause: eleven times the varactor's area, and its loss, is more
    than the core can cancel, and the model then predicts no oscillation
    either: it moves no figure, it only stops them. Fix: the planted fault
    is another slip (the bias block's core mirror leg drawn as the buffer's,
    tests/faults/bias_core_leg.patch), which keeps the VCO running at a
    smaller swing and moves the model's swing and frequencies.
42. **Stock flow stopped at the power grid on a tiny die.** Symptom: with
    CORE_UTILIZATION = 30 (a 37.4 um core for 15 cells), the flow's
    2_4_floorplan_pdn stopped with PDN-0185 "Insufficient width (37.44 um) to
    add straps on layer TopMetal1". Cause: the ihp-sg13g2 platform's grid
    puts TopMetal1 and TopMetal2 straps 13.6 um into the core and needs a
    core about 54 um wide, however little logic there is. Fix: a fixed
    DIE_AREA 100 x 100 um and CORE_AREA 17.76 18.90 82.08 79.38 (64 x 60 um on
    the site and row grid) in flow/config.mk.

43. **The flow failed inside `make test`.** Symptom: the clean-clone CI run
    of b13b3c5 (2026-12-24) gave no flow figure: ORFS stopped with "No rule
    to make target .../2_1_floorplan.sdc", "Waiting for unfinished jobs",
    while flow/run.sh run alone passed. Cause: `make test` runs with -j2,
    and its MAKEFLAGS reached the flow's own make through signoff, which then
    ran ORFS's steps side by side; the same stop came with MAKEFLAGS=-j2 set
    by hand (scratch run). Fix: flow/run.sh runs the flow's make with
    MAKEFLAGS, MFLAGS and MAKELEVEL unset and -j1; with MAKEFLAGS=-j2 set it
    printed the same five figures as before (52 s).

44. **CI over its budget again, and one bench its tail (design review L6,
    D8).** Symptom: the clean-clone CI run of 4a8dadd took 214.0
    CPU-minutes and 33.5 minutes against 180 and 30, and band_walk (662
    CPU-s, one job, started after every job of the locked rows before it)
    ran alone for its last seven minutes. A whole `make test` of the tree
    with the Newton tolerances below alone (2026-12-24, this machine, under
    nyatank/cpuwatch.py) took 215.3 CPU-minutes and 31.6 minutes: the same
    decks read 10 to 40 % apart between runs here (held_dc 272 against 192
    CPU-s, pn_code0 2520 against 2796), and one 15 ns run of the IP took 6.8
    to 9.4 CPU-s in six runs one at a time, so CPU-seconds alone could not
    rank the fixes; each fix was counted in Newton iterations or time
    points, which repeat exactly. (Every run here is on the extracted core
    and bank with the other blocks schematic.) Causes and fixes:
    (a) The sg13_hv_svaricap model (the kit's compiled mosvar) is 47 % of
    the instructions of a transient step of the whole IP, its eight
    instances more than all 117 MOS devices (callgrind, 2 ns of a held-code
    run at tt), so CPU goes with Newton iterations and time points, and
    neither bypass (the same count) nor a smaller device set is open.
    Newton tolerances reltol 1e-3, abstol 100 pA, vntol 10 uV (were reltol
    1e-4 and the defaults 1 pA, 1 uV): 5724 against 6338 iterations in 15 ns
    at code 0, tt (f 1.04 ppm lower), 35350 against 41194 in an injected
    phase-noise run at code 63, tt; the phase-noise rows at tt as in the
    run of 4a8dadd to the printed 0.01 dB (-123.09 to -122.75 and -116.91
    to -116.73 dBc/Hz), Kvco at code 63, tt, 0.5 % lower.
    (b) Kvco from two runs of each code, one at each VTUNE, each from its
    own operating point, read over the 20 periods before 25 ns (35 ns at
    codes 0 and 63 for kvco_settled), where one run of 85 to 95 ns held
    0.55 V for 50 ns and 0.65 V for 35 to 45 ns (design review P5 asked for
    one run; L5 allowed two settled runs). The two runs sit on one grid
    (trapezoidal, largest step taken at nearly every point) and drift
    together while the bank's switch nodes settle: in 60 ns runs at 8 ps,
    every corner, codes 0, 27 and 63, Kvco read before 25 ns was within 0.4
    % of the reading before 50 ns (before 15 ns up to 1.1 % high, fast, code
    0), and max/min over the eight codes 1.0131, 1.0233, 1.0315, 1.0633 at
    tt, slow, fast, slow_cold against 1.0138, 1.0210, 1.0337, 1.0654 from
    one run; kvco_settled 0.03 to 0.23 %. 440 ns of simulation a corner
    against 710.
    (c) band_walk as seven runs, one a boundary (8k-1 for 20 ns from a kick,
    then 8k held 50 ns), where one run walked all fourteen codes and held
    the in-band codes 8k -> 8k+7 50 ns each between boundaries: 490 ns
    against 670; the six in-band steps are read between runs. At tt: 0
    non-rising steps, boundary steps 9.61 to 11.11 MHz, tau of the slowest
    node 7.86 ns, as in the one-run walk.
    (d) Trapezoidal integration at 12 ps, in place of 8, in the benches
    whose figures are differences of frequencies read on one grid, times or
    ratios: kvco, step, step_boundary, held_check, band_walk, startup and
    chain (two thirds of the time points; range, divider, divider_low,
    current and stress, whose figures are absolute, stay at 8 ps). Against 8
    ps at tt and fast: f about 0.2 % lower, steps and Kvco 0.4 to 0.8 % lower
    (phase error of the trapezoidal rule, (w h)^2 / 12 of f, three times
    that on a difference), step max/min 1.1315 against 1.1348 (tt) and
    1.1142 against 1.1174 (fast), boundary steps 1.165 against 1.1653 and
    1.132 against 1.1311, held_decode_frequency 0.0064 and 0.0093 % as
    before, kvco max/min 1.0118 and 1.0313 against 1.0131 and 1.0315 (two
    runs at 8 ps), kvco_settled 0.19 and 0.33 %; band_walk at tt 0
    non-rising steps, every step within 0.11 MHz of 8 ps, tau 7.87 ns.
    Start-up and chain at 12 ps, every corner: startup_code0 41.56 ns at
    slow (41.34 in the run of 4a8dadd), startup_code63 18.69 (18.61),
    slow_node_error 2.16 mV (2.16), every t90 within 0.3 ns; the chain's
    ratio 2 at every corner.
    (e) The clean-clone CI run of 4397689 (the tree with (a) to (d)) ended
    SIGNOFF FAIL: boundary_step_ratio had no figure at slow_cold, the
    envelope of code 7's 15 ns run drifting 1.12 % over its last 20 periods
    (limit 1 %). The 15 ns kicked runs had little room at the slow corners
    at 8 ps too (0.99 % there in a run of the tree with (a) alone; step 0.92
    %, held_check 0.93 %): the amplitude still settles after the kick. Fix:
    step, step_boundary and held_check run 18 ns (at 12 ps: 0.36 to 0.69 %
    at slow and slow_cold; step max/min 1.1507 and 1.1553, boundary steps
    1.2681 and 1.2608, held_decode_frequency 0.0107 and 0.0166 %). The model
    bench's 15 ns transistor runs drift up to 0.95 % at slow_cold (same CI
    run); they stay at 8 ps and 15 ns, since their frequency is the
    reference that the model is compared with (seen, not changed).
    (f) `make test` runs the three configurations side by side with pytest
    (the drawn blocks' runs took about half a minute before nyatank's began).
    That CI run took 215.5 CPU-minutes and 30.5 minutes (the spec check 1686
    s, faults 83 s); kvco 685 CPU-s against 1300 in the run of (a) alone,
    startup 590 against 849, band_walk 485 against 572, while the phase-noise
    benches, unchanged since (a), read 2874 and 2842 against 2520 and 2608.
    The clean-clone CI run of bcd98d8 (with (e) and (f)) was green: 187.8
    CPU-minutes and 26.3 minutes (spec check 1475 s, faults 66 s), the
    phase-noise benches 2482 and 2453 CPU-s, band_walk 372 (the lone
    simulation for its last 1.5 minutes), every row as before but
    unit_off_on (pending); the CPU budget is still missed by 4 % (pending,
    ci_budget).
    (g) Making the per-configuration targets phony (commit b11cc6b) stopped
    make from applying their pattern rule: a clean-clone `.ci/run` of that
    commit ran pytest alone, printed the pending list and exited 0 after 89
    s, with no sign-off run. Fix: a static pattern rule for the listed
    targets, which make applies to phony targets too (`make -n test` lists
    the three `signoff run` lines); the clean-clone `.ci/run` of 7138091
    was green in 188.0 CPU-minutes and 25.8 minutes.

45. **The pushing method's offsets moved the far side of their filters
    (design review D5).** Symptom: the phase-noise bench pushed each node as
    a staircase read after a fixed settle (20 ns for VOB), and pushed the
    tail gate VGT and the off-bias rail VOB as sources that also moved the
    node behind their filter; VGT's noise reached the tank through the tail
    and through VBN and was counted twice, each path alone. Causes and
    fixes (runs of pn_code0 and pn_code63 at tt on the extracted core and
    the bank of issue 7, before the bank and core of issue 12):
    (a) A staircase inside the injection run's window (24 and 30 ns a
    step) was refused by the estimator's amplitude check (the tail push
    moved the amplitude 4 to 6 %, VOB 1 %), and its baseline step still
    moved: the window's zero-charge pulses put breakpoints that scatter a
    7-period frequency reading by 24 ppm at code 0 and 8 ppm at code 63,
    against pushed steps of about 100 ppm. Not kept.
    (b) The held pushes gave the hold node back the whole sensed current:
    the VOB hold moved code 63 by 90 ppm at switch-on (the RF ripple and the
    off drivers' rest current of about 40 uA). Fix: the sensed current
    through a 1 ns low-pass, less its own mean held over 10 ns from the
    switch-on (nyatank/pn.py, hold_lines).
    (c) The tail-gate push read after 4 ns with its hold: the pushed
    frequency still crept 10.6 % between the step's halves at code 0
    (limit 10 %). Fix: 8 ns at code 0, 5 ns at code 63.
    (d) VTUNE held at the pin and read after 8 ns: creep and baseline
    failures at code 0. Fix: VTUNE pushed at the source behind the bench's
    1 kOhm with no hold and read after 22 ns, five of its 4.3 ns time
    constants at code 0 (6 ns at code 63).
    (e) VGT's noise counted once: push.transfer reads h = v(VBN)/v(VGT) at
    1 MHz in an AC run from the operating point (-1.99 + 0.03j at code 63,
    tt), and push.shared takes |K_tail + K_vbn h| in place of the two
    slopes alone (tail gate -241 MHz/V; 141 MHz/V together at code 63).
    (f) The ISF is read at the 12 equal phases by trigonometric
    interpolation from the phases where the injections landed
    (isf.to_equal_phases): at code 63, tt, it moved Gamma by 5.6 % of its
    rms, the ISF flicker part from -122.17 to -124.04 dBc/Hz and the white
    part from -121.54 to -121.65.
    With (b) to (f), at tt: code 0 -123.49, -123.40, -123.10 dBc/Hz at 0.2,
    0.6, 1.0 V (pushing part -128.27, -127.99, -127.28), code 63 -117.38,
    -117.54, -117.35 (pushing part -119.41, -119.68, -119.42), against
    -123.09 and -116.91 at 0.6 V in the clean-clone CI run of bcd98d8. The
    time points of a phase-noise run fell 6.8 % at code 63 and 3.6 % at
    code 0 (the shorter VOB settle). Not built: the core gates' densities
    weighted over the cycle (D5 asks for them; they are taken at the
    operating point).

46. **The first whole run with the core of issue 12 (clean-clone CI run of
    88dcdc4) ended SIGNOFF FAIL on three counts.** (a) pn_code63 gave no
    estimate at tt, slow and slow_cold: "an injection landed 22.0 deg from
    its phase" (37 to 39 deg at slow_cold; at most 15). Cause: after the
    kick the NMOS gates' DC level, and with it the frequency, still moved
    with about 13 ns: code 63 at slow_cold, 0.6 V, 3042.1 MHz at 12 ns (the
    pilot's T_SETTLE), 3044.4 at 30 ns, 3045.1 at 80 ns (its reference run),
    so the pilot's frequency, extrapolated over the window, was off. Fix:
    T_SETTLE 30 ns at code 63 (nyatank/pn.py): at slow_cold the injections
    then landed within 9.3 deg, and the row read -117.15, -117.19, -116.76
    dBc/Hz at 0.2, 0.6, 1.0 V (`signoff sim ... pn_code63 --corner
    slow_cold`). (b) The model bench gave no figure at fast: its
    transistor runs' log held "singular matrix" at buf_n and at a divider
    device's noise node (the operating points at codes 0 and 36 to 63, found
    by dynamic gmin stepping), which the bench counts as a failed run. Its
    start put the divider's master at {vdd} and {0.66*vdd}; the range and
    step benches, which start it at 1.2 and 0.8 V, met none at fast. Fix:
    the range bench's start: the 30 runs at fast, each alone, then met none
    (scratch runs of the model bench's deck, split a run a deck). (c) The
    fault decode_slice_lsb no longer applied: its hunk still held the
    comment "(~40 fF)" that design review D6's edit of spice/decode.spice
    had changed. Fix: the hunk taken again from today's decode.spice (the
    slip is the same line).

47. **Phase noise at code 63 about 2 dB worse with the core of issue 12
    (seen, not fixed).** Symptom: the clean-clone CI run of 1f9b338 read
    phase_noise_code63 at -114.84 (tt), -114.11 (slow), -112.71 (fast),
    -116.76 dBc/Hz (slow_cold) against -116.73, -114.66, -114.64, -117.58 in
    that of bcd98d8 (limit -105, stretch -112 at tt: both met); at tt, 0.6
    V, the pushing part -116.03 against -118.75. Cause, from that run's
    push report: the VBN node carries 23.8 nV/sqrt(Hz) at 1 MHz and pushes
    by -85 MHz/V, -117.35 dBc/Hz alone; VBN is XMB's 83 uA through 3 kOhm
    (design review D4's core: ICORE 600 uA, the mirror 7:1) with 600 fF to
    VSS, a pole at 88 MHz that leaves 1 MHz unfiltered. Not fixed: the row
    holds by 7.7 dB at its worst corner. A fix would filter VBN at the gate
    resistors' end (a series resistor and a larger capacitor), or lower
    the VBN leg's flicker (a longer, wider XMB).

48. **The model bench failed at fast after the bank's rows moved (issue
    22).** Symptom: the clean-clone CI run of a8c0e96 (the capbank rows
    with plates wider than 10 um 0.16 um taller) ended SIGNOFF FAIL: the
    model bench at fast gave no figure, its transistor runs' log holding
    "singular matrix" at the noise node of xcap.xm6 (band unit 3's switch),
    in the run of code 55 at 1.0 V. Cause: every run's operating point is
    found by dynamic gmin stepping after the direct iteration fails, and
    whether that iteration meets a singular matrix at a switch's noise node
    hung on the start: run alone, code 55 at 1.0 V met none and code 28 at
    0.2 V met one, before its gmin stepping. Each run in an ngspice of its
    own was tried and dropped for that reason. Fix: `noopiter` in the runs'
    options (nyatank/modelbench.py), so that the operating point starts at
    gmin stepping: the model bench at all four corners (`signoff sim ...
    model`, tree of a8c0e96 with the fix) then met no singular matrix and
    wrote all 120 waveforms byte for byte as the CI run had.

## Layout: capbank

1. **TopMetal1 space (TM1.b) between rows of MIMs.** Symptom: the first DRC
   run of layout/capbank.py found TopMetal1 1.565 um apart (rule 1.64) at
   slice (7,2). Cause: the kit's cmim PCell centres its TopVia1 grid, and at
   a side of 3.71 um its TopMetal1 stands 35 nm out of the MIM; at 2.03 um it
   draws TopMetal1 only 1.26 um wide (under TM1.a's 1.64). Fix: each row's
   margin is computed from the PCell's own TopMetal1, and small MIMs get a
   1.9 um TopMetal1 plate (also room for one TopVia2). The same run found
   gate and tap pads under the Metal1/Metal2/Metal3 minimum areas; they were
   enlarged.
2. **LVS could not size the MIMs.** Symptom: `signoff run` on the drawn bank:
   "cannot work out the size {cfix*1u}: it needs plain arithmetic on
   parameters set in the schematic's files". Cause: the sizes are
   `.param`s of spice/sizes.spice, which reaches simulations through
   `[spice] include` but not the comparison. Fix: the cell's schematic is
   `["spice/capbank.spice", "spice/sizes.spice"]` (signoff/capbank.toml, and
   the capbank [[cell]] of signoff/nyatank.toml once it has its layout).
3. **Drawn bank's residual far over the schematic's.** Symptom: capbank_cv on
   the extracted bank, tt: residual 0.410 pF (switched elements out, fixed
   MIMs taken out) against 0.222 pF on the schematic with its 2 fF wire
   estimates; switched capacitance 1.657 against 1.799 pF; off/on 0.186 to
   0.213 over the corners against R7's 0.20. The whole IP's range bench with
   the drawn bank (scratch configuration, schematic for the other blocks):
   code 63 at 1.0 V 3.027 GHz at tt (3.154 with the schematic bank), 2.961
   at slow and 2.967 at slow_cold, under the 3.0 GHz row. Cause, from
   removing each kind of extracted capacitor in turn (tt): the switch's own
   interleaved S/D Metal1 stripes couple its two nodes, about 0.1 fF per um
   of switch width (14.7 fF in band unit 1), +0.068 pF; switch-node wiring,
   MIM bottom plates (Metal5 to substrate) and the gate's coupling, +0.057
   pF; tank feeds and the fixed MIMs' bottom plates, 46 fF per tank node,
   +0.036 pF; Magic's per-finger junction areas against the schematic's ng
   form, +0.03 pF. nyatank/sizing.py's SWITCH_CJ_PER_UM and SWITCH_WIRE
   (from schematic runs) hold none of the first two. Fix: not in the
   layout's files: the sizing is to take the bank's parasitics from the
   extraction (the fixed MIMs can give up about 0.17 pF to bring code 63
   back, which moves code 0 up by about 2%); the bank's own row holds off/on
   to 0.25 (the plan's 0.40 pF residual plus its 0.17 pF spare). Metal2
   straps in place of the switch-node sheet and a narrower feed bus were
   tried: under 1% on the residual, not kept.
4. **Metal5 space beside wide plates (M5.f, issue 22).** Symptom: issue
   22's KLayout run of 2aafb63 found two M5.f spaces, at x = -17.265 and
   17.265 um, y = 127.37 um: Metal5 0.44 um apart over a run of 18.53 um
   between the fixed MIMs' bottom plates (20.14 um high) and band unit 5's
   (18.53 um). Mn.f asks for 0.6 um beside a line wider than 10 um over a
   run longer than 10 um. signoff's DRC passed the layout. Cause: every row
   kept its Metal5 only 0.15 um (ROW_GAP) or, where TopMetal1 set the
   margin, 0.22 um in from its edges, whatever the plate's width. The kit's
   KLayout deck measures Mn.f as a layer's space to its own wide part
   (`sep`, shielding on), which found nothing here; a KLayout script run
   here on the GDS with `transparent`, or with `space` and then the edges
   on the wide part, found both. Fix: mim_margin keeps a plate wider than
   10 um 0.3 um in from its row's edges, so two such rows stand 0.6 um
   apart (tests/test_capbank_layout.py); the bank is 1.44 um taller.

## Layout: core

1. **pSD.b between PMOS units.** Symptom: KLayout deck, pSD.b (0.31 um) at
   every gap of the PMOS pair's row. Cause: each pmos PCell draws its own pSD
   0.18 um past its Activ, so units 0.6 um apart leave 0.24 um of pSD gap.
   Fix: one pSD rectangle over the whole row (and over the two inverter PMOS).
2. **Via pads under the minimum area.** Symptom: M2.d and M3.d (0.144 um2) at
   single-via landings (a gate's Metal1 stub, a resistor head). Cause: a pad
   grown only to the minimum width, 0.29 x 0.29 um. Fix: layout/core.py's
   via stack grows each pad to its level's minimum area.
3. **rhigh head too short for a via.** Symptom: no Via1 fitted on XRF's head.
   Cause: the PCell's head Metal1 is 0.26 um tall, under 0.19 + 2 x 0.05 um.
   Fix: the head's Metal1 is grown 25 nm each way before the via stack.
4. **Two via arrays on one rail.** Symptom: V1.a and V1.b at the VSS rails
   after the rails were doubled in Metal2. Cause: the Metal3 risers kept their
   own Metal1-to-Metal3 stacks, whose Via1 grid overlapped the rail's. Fix:
   the risers land on the rail's Metal2 (one Via1 array per rail).
5. **Schematic changed under the drawing.** Symptom: LVS "XRF is rhigh W=0.5
   L=112 in the schematic and W=0.5 L=340.02 in the layout". Cause: the
   filter resistor went from 338 to 112 um (330 kOhm) while the layout was
   drawn for 338 um in 5 stripes. Fix: redrawn in 3 stripes, the schematic's
   line in that drawn form (l=36.88u b=2 ps=0.18u, model length 112.00 um).
6. **TP and TN loaded unequally.** Symptom: extraction gave TP 64.4 fF and TN
   61.6 fF. Cause: the tank buses lie in the same order in both pair rows,
   so TP alone ran beside the VDD rail and the TAIL rail, and only the TP
   gate risers crossed the other bus. Fix: the NMOS row's buses in the other
   order, every gate riser over both buses, the rail's Metal2 1 um from the
   TP bus: 63.5 / 61.4 fF (left: the PMOS row's bus order, about 2.5 fF to
   VDD).
7. **Negative conductance under the plan's margin (design, not layout).**
   Symptom: core_gneg (small-signal, 2.3 GHz, IREF 100 uA) gives on the
   schematic 12.9 mS at tt and 10.0 mS at slow (1.9x and 1.48x the 6.8 mS
   loss), drawn and extracted 12.2 and 9.7 mS, against the plan's 2.5x at
   tt and 1.8x at the slow corners. Cause (not separated here): the plan
   counts (gm_n + gm_p)/2 from DC gm; the bench takes Re(Y) at 2.3 GHz with
   the coupling caps, gate resistors and device capacitances in. Fix: not in the
   layout; signoff/core.toml's row is the start-up budget of section 3
   (Gneg >= 9.1 mS for 35 ns of growth at code 0), which the drawn core
   holds by 7% at slow; the plan's margins are the lead's to settle.

## Core and bias (issue 12: design review D2, D3, D4, D6, D7)

Figures from `signoff sim` runs of this landing's benches (extracted core and
bank, the other blocks schematic) unless named.

1. **Off-bias rail slow from enable (D3).** Symptom: from enable at code 63,
   1.0 V, tt, VOB read 1.079, 0.900 and 0.836 V at 10, 40 and 80 ns against
   0.819 V settled, and the frequency 3147.3, 3141.7 and 3140.4 MHz against
   3140.3. Cause: VOB waits at VDD while disabled and comes down through the
   divider's 1.3 kOhm on its 16 pF (about 26 ns with its loads). Fix: a
   second divider of the same ratio, five times stiffer, joins VOB while PRE
   is high (spice/bias.spice).
2. **The pre-charge leg's switches opened in the wrong order.** Symptom: in
   the first cut (bottom NMOS on PRE, top PMOS on PRE's inverter) VOB jumped
   28 mV over its level when PRE fell (0.847 against 0.819 V at tt, scratch
   run). Cause: the bottom switch opened first and the five-times-stiffer top
   half pulled VOB up until the inverter turned the PMOS off. Fix: the top
   switch on PRE's inverter, the bottom one an inverter later: VOB now steps
   13 mV (tt) and 16 mV (slow) under its level, taken back with 20 ns.
3. **The settled reference on another integration grid.** Symptom: the
   start-up bench's settled run (no noise source) read code 63 at 1.0 V, tt,
   at 3132.27 MHz; the run from enable, VOB and VGT settled, at 3134.30 MHz
   250 ns after EN (scratch runs). Cause: trapezoidal integration's phase
   error follows the step pattern, and the noise source's samples (every
   94.6 ps, each a breakpoint) change it: 2 MHz, 0.07 %. Fix: the settled
   run carries the same seeded noise source (benches/startup.sp).
4. **The settled run read before it settled.** Symptom: with the larger
   coupling caps, the settled run's code 63 read 0.9 MHz low over the 20
   periods before 25 ns against those before 60 ns (tt and slow, scratch
   runs). Cause: after a kick from the operating point the bank's off switch
   nodes move with the oscillation's rectification with about 10 ns. Fix: at
   VTUNE = 1.0 V, where the settled frequency is read, the settled run lasts
   50 ns (0.02 to 0.05 MHz under its reading before 60 ns).
5. **Larger coupling caps slowed the gates' bias.** Symptom: with 24 x 24 um
   coupling caps and the 10 kOhm gate resistors, kicked runs at code 63 still
   drifted by 2 MHz between 20 and 60 ns (scratch runs, schematic core, tt
   and slow). Cause: R_G (C_c + C_gate) went from about 4 to 10 ns. Fix: gate
   resistors rppd 0.5/7.5 um (about 4.1 kOhm, 4 ns again).
6. **Pre-charge replica not matched to the mirror diode (D4).** Symptom: the
   drawn landing's precharge_dc over 20 mismatch samples at tt: V(replica) -
   V(diode) from -2.65 to +6.10 mV (sigma 2.19); 120 DC seeds in the review
   gave -5.95 to +10.08 mV. Causes: the diode's 3 um^2 (1 x 2.25 mV of V_t
   spread, from the kit's 3.9 mV um), the replica 10 um away outside the
   mirror row, and the 10 uA trickle adding 1 % to the replica's current
   (+1.27 mV, nominal). Fix: diode 30/0.5 um and replica 60/0.5 um in the
   mirror row's 5 um fingers, interleaved with the tail; ICORE 600 uA and
   IPRE 1.2 mA (the same density); the trickle opened while PRE is high:
   -2.94 to +1.72 mV, sigma 1.46 mV.
7. **Equal fingers cut the tail current.** Symptom: with the diode in the
   tail's 5 um fingers at 500 uA (7:1, 3.5 mA nominal) the tail carried
   3.05 mA at tt (DC) and 2.47 mA at slow_cold oscillating (row tail_headroom
   at least 2.45), against 3.45 and 2.83 mA before (headroom bench). Cause:
   the tail's V_DS (0.1 to 0.3 V) is under the diode's V_GS; the first cut's
   2 um diode fingers needed more V_GS for their current than the tail's 5
   um ones, which had made up for it (D7 found the finger widths). Fix: ICORE
   600 uA: 3.52 mA at tt (DC), 2.79 mA at slow_cold oscillating.
8. **Bias settling held start-up back.** Symptom: at slow, code 0, 0.2 V, VGT
   reached its value 28 ns after EN and t90 was 40.1 ns (scratch run with
   ICORE at 500 uA). Cause: the bias block's PMOS gate PG is slewed down from
   VDD by the 50 uA turn-round leg, and the larger core leg put more gate on
   it. Fix: turn-round 150 uA (XN1 6 um, XP0 12 um): VGT at its value 9 ns
   after EN; t90 33.9 ns with ICORE at 600 uA.
9. **Core tank nets' wiring unequal (D7).** Symptom: extraction gave TP 63.5
   and TN 61.5 fF (66.3 and 64.3 with the larger caps). Cause: in the PMOS
   row TP's bus lay beside the VDD rail. Fix: the PMOS row's buses in the
   NMOS row's order (TN beside the rail in both rows): 65.46 and 65.48 fF.
   Moving the rail's Metal2 from 1 to 1.6 um off the bus took only 0.37 fF
   and was not kept.
10. **Diode node beside the tail bus (D7).** Symptom: IREF's Metal2 bus ran
    0.3 um beside TAIL's (10.1 fF, 5.4 mV at 2f0 on the diode node). Fix: a
    VSS line between them in the mirror row: IREF to tail 1.8 fF.

## The integrator's face, the main job and the comments (design review D6, D9)

1. **Main job's Kvco read while the off-bias rail settled (design review
   D3).** Symptom: `make typical` gave Kvco 33.0 MHz/V at code 63 against
   the kvco bench's 44 (README at ce46c2f). Cause: its readings (before 40
   ns and from 65 ns after an enable at 2 ns) sat on VOB's settling; at code
   63 every off switch node hangs on VOB, which pushes f by about 20 MHz/V.
   A run held at 0.55 V for 200 ns from enable (`signoff sim ... typical
   --at code=0,63`, a scratch deck, tree of 9e2d85e, extracted core and
   bank) read VOB 842.7, 830.8 and 820.6 mV and f 3117.94, 3117.67 and
   3117.43 MHz at 100, 130 and 200 ns at code 63; at code 0 f stayed within
   0.03 MHz from 50 ns while VOB fell 60 mV. Fix: three readings 35 ns
   apart from 100 ns (0.55, 0.65, 0.55 V), Kvco against the mean of the
   outer two (a linear drift cancels), and a refusal where VOB's bow,
   through the pushing read in the same run, leaves over 1 % in Kvco.
   Left: at 9e2d85e code 63 is refused (2.0 %; its reading 43.7 MHz/V, the
   kvco bench 44.2); the core's VOB pre-charge is to settle the rail within
   100 ns.
2. **Main job silent for ten minutes.** Symptom: `make typical` printed
   nothing until every code had run, then one line of twelve figures.
   Cause: `signoff sim` prints a bench's figures only when all its runs
   have ended (its summary is written after the runs). Fix: the deck
   echoes a line into run.log after writing each code's file, and the
   Makefile runs nyatank/typical.py beside signoff, which prints each
   code's line with units as that echo appears.
3. **Comments that contradicted their device lines (design review D6).**
   Symptom: decode.spice gave the band units' off-bias resistors as 2.3 to
   4.4 um where spice/sizes.spice has 1.4 to 2.6 um; buffer.spice said its
   load swings 0.55 V "at 0.92 mA" where the tail carries less. Cause: the
   decode's comment gave lengths that the generated size table no longer
   has; the buffer's 0.92
   mA was its VDD current (tail and replica leg), measured by a bench that
   printed no tail current. Fix: decode.spice names sizes.spice's ruK in
   place of numbers; benches/divider_block.sp prints each tail's drain
   current, and buffer.spice and divider.spice give its figures at the four
   corners with their run (buffer tail 0.896 mA at tt, 0.820 at slow, VDD
   current 0.916 and 0.834 mA). Sizing history left the block headers for
   items 4, 5, 22 and 33.
4. **The datasheet and its plots imported each other.** Symptom:
   nyatank/plots.py imported CURVE_VTUNES from nyatank/datasheet.py, which
   imports plots. Fix: parse_walk gives the curves' VTUNE points in the walk
   it returns, and plots draws from its arguments alone (a test imports
   plots and finds no datasheet loaded).

## Band bank (issue 12)

1. **Band-boundary steps two thirds of the in-band steps (design review
   D1).** Symptom: in the 64-code walk at tt (runs/walk.md of commit a5d9c24,
   extracted core and bank) the seven boundary steps at 0.6 V were 9.55 to
   11.13 MHz against 12.54 to 14.23 MHz for the eight-code steps (1.49
   together; 1.56 over all 63 steps; at 1.0 V 6.52 against 14.51 MHz), while
   the row boundary_step_ratio took the boundary steps only among themselves
   (1.17 at tt). Cause: nyatank/sizing.py took a unit's varactor, tuning at
   0.6 V less parked at VDD, as 1.05 fF per um^2 of its area (fitted to tank
   runs of the Kvco era, where band 1's boundary step came out 1.2 times the
   in-band one); each boundary step of the walk fell short of the mean of the
   fourteen in-band steps beside it by 0.51 fF per um^2 of that unit's
   varactor (3.3 to 12.0 fF, within 1.3 fF of that line). Fix: VAR_PARK_DELTA
   0.542 fF/um^2 (the walk's reading), each band unit sized so that its
   boundary step equals that mean in-band step (units 2 to 4 % larger; unit 1
   292.7 fF against 281.2), the bank redrawn (`make sizes gds extract`,
   capbank SIGNOFF PASS); the step bench runs the eight codes and the fourteen
   boundary codes (29 runs) and the row takes all fifteen steps together. Step
   bench (extracted core and bank, tree of 2d0ce4b, `signoff sim`, one corner
   at a time): boundary steps 12.51 to 13.98 MHz at tt against eight-code
   steps 12.10 to 14.00 (all fifteen 1.157); 11.64 to 13.21 against 12.46 to
   14.59 at slow (1.254); 13.51 to 14.98 against 11.64 to 13.23 at fast
   (1.287); 11.87 to 13.44 against 12.42 to 14.61 at slow_cold (1.231). The
   boundary steps follow the tank's common mode (0.70 V at tt, 0.83 V at fast,
   0.51 to 0.58 V at the slow corners: kvco bench), which moves each unit's
   varactor between tuning and parked; the units are centred at tt. The
   64-code walk at tt (make walk, runs/walk.md, tree of 1ca781f): the 63 steps
   at 0.6 V 12.13 to 14.46 MHz (1.192; boundaries 12.58 to 14.06), at 0.2 V
   1.280 (boundaries the largest, 13.90 to 15.31), at 1.0 V 1.461 (boundaries
   10.19 to 11.82: the units' varactors park near where they tune); Kvco over
   the 64 codes (model) 1.171, 1.211 and 1.285 at 0.2, 0.6 and 1.0 V.
   Earlier sizing history, moved here from nyatank/sizing.py's comments
   (design review D6): C_OTHER_FIXED started at 0.887 pF from schematic tank
   runs (code 63 at 0.6 V at 4.92 GHz with no fixed MIM) and gained 0.17 pF
   when the core and bank were drawn (code 63 at 1.0 V fell to 3.021 GHz at
   tt, commit d2e0fb1); BANK_SCALE was 1.04 on the schematic and 1.055 with
   the bank extracted (code 0 at 0.2 V at 2.285 and 2.283 GHz); the switch
   width was 0.35 um per fF until unit_cv read on-Q 38.4 to 39.1 at tt;
   SWITCH_CJ_PER_UM was 0.51 fF/um from a schematic run (36 fF off with two
   600 fF MIMs) before the extraction's 0.80; the node time constant was 4 ns
   until band unit 1's node settled with 8.3 ns (7 -> 8, scratch run) against
   the 8.3 ns that the band walk's 50 ns holds allow; VAR_UNIT_SCALE was
   first 1.16, fitted to a Kvco read 9 to 18 ns after the VTUNE step (design
   review L5).

2. **Two-finger slices' junctions on one side (design review D7).**
   Symptom: every slice switch of two fingers put both outer S/D stripes on
   its a node: s11 2.07 against 1.16 um^2 of junction. Cause: with an even
   finger count the stripes run a, b, a and the two outer, wider ones are the
   same node. Fix: nyatank/sizing.py gives every switch an odd finger count
   (two-finger slices now three, band unit 1 31 fingers), so the stripes run
   a, b, ..., a, b: on Magic's extraction of the redrawn bank (tree of
   2d0ce4b) the a and b junction areas of every element are equal (s11 1.458
   um^2 each), and each pair of switch nodes' wiring capacitance within
   0.7 %. (The review's fix, mirrored halves of an even-finger slice, would
   have split each such switch into two devices; one odd-finger device gives
   the same balance.)

3. **The smallest slice's off/on (row unit_off_on), another structure
   tried.** Symptom: slice (7,0) (2.15 um MIMs, 1.53 um switch, 22.1 um rhigh)
   has off/on 0.431 at tt on the schematic element bench (unit_cv, with the
   sizing's 3 fF of wiring on each node), against 0.20; 0.41 to 0.45 over
   the corners. Cause: an element's off/on is C_p / (C_m + C_p) for its MIM
   C_m and its switch node's parasitic C_p; the slice's 7.3 fF MIM carries
   about 4.7 fF (3 fF wiring, 1.2 fF of switch, 0.5 fF of rhigh). Tried in a
   scratch AC bench at tt (the unit_cv element, 2.28 GHz, not committed):
   (a) the three smallest slices (5,0), (6,0), (7,0) on one shared switch
   with one control: the merged element (3.65 um MIMs, 4.32 um switch) reads
   0.276, and the smallest slice left, (4,0), 0.369; and the merge drops s6 +
   s7 and s7 from bit 0 at bands 5 and 6 (a step 19 % and 10 % short there,
   a hand calculation), with a decode change; (b) a MIM of twice the area
   whose bottom plates the switch joins, with a fixed MIM pair across them to
   bring the step back: 0.620 (and 0.644 at four times), since the fixed pair
   stays in when the element is out; (c) the slice with no wiring at all (a
   floor, not a layout): 0.258. Result: no structure that keeps one switch a
   slice and on-Q >= 40 reaches 0.20 at a 2.1 fF step; a narrower switch
   would lower C_p but its on-Q falls under 40 (1.53 um gives 43.8). The row
   stays missed at 0.41 to 0.45 (the best figure, unchanged) and on
   signoff/pending.

4. **capbank.spice promised off/on 0.09 (design review D6).** Symptom: the
   block's header said "off/on about 0.09", the drawn bank measures 0.19 to
   0.21 and the smallest slice 0.43. Cause: the figure came from the first
   schematic cut without switch-node wiring, and stayed when the bank was
   drawn. Fix: the header gives the measured figures with their runs.
## Band-select search: the model's curves and VHOLD (issue 13)

1. **No VHOLD leaves a margin of zero or more on the model's curves.**
   Symptom: with an exact search at VHOLD on one corner's curves (every code
   within one 1.25 MHz count of the nearest taken) and the lock on the other
   corner's (slow against slow_cold and the reverse, tt against itself),
   targets every 1 MHz from 2.40 to 3.00 GHz, the worst margin is -0.60 MHz
   at the best VHOLD, 0.62 V (runs/vhold.md, `make curves`: the model at the
   four corners from the block runs of commit 220e476); -1.67 MHz at 0.65 V,
   -4.39 MHz at 0.70 V. Without the count's ambiguity (nearest code only) it
   is -0.46 MHz at 0.62 V (the same curves, curves.sweep with count_hz = 0, a
   scratch run). The worst lies at the top of the band: target 2974 MHz,
   calibrated at slow, where code 57 sits 6.49 MHz below and code 58 7.01
   MHz above the target at 0.62 V; the search may end at 58, whose curve at
   slow_cold starts (0.2 V) at 2974.60 MHz, 0.60 MHz above the target.
   Cause: the model's drift from slow to slow_cold is 11.34 MHz at code 63,
   1.0 V and 1.54 MHz at code 0, 0.2 V, against the transistors' 5.79 and
   0.52 MHz (range rows, runs/results.md): 0.51 and 0.34 of the model's.
   With the model's drift scaled by 0.511 (one factor for all codes, an
   estimate) the worst margin at 0.62 V is +2.90 MHz, so 3.50 MHz of the miss
   is the model's excess drift; the best VHOLD would then be 0.65 V (+3.81
   MHz). Fix: not made here (no circuit was changed for this record). The
   curves' half-span below the VHOLD point at the top codes (about 13 MHz at
   slow) is what the margin needs to grow: more overlap at slow, or a model
   whose drift is the transistors'. Where the model's excess drift comes
   from was not examined here.

## Band-select search (issue 13: RTL, its bench, the flow)

1. **A fourth fine window breaks the time row.** Symptom: the plan's budget
   (6 x 0.45 us + 4 x 3.25 us = 15.7 us) has no cycle for reading a count or
   deciding; with the ck4 count read FLUSH (30 ns, rounded up) after each
   window and one decision cycle, four fine windows take 16.7 us at 20 MHz,
   16.45 us at 40 MHz and 16.42 us at 52 MHz (cycles from the parameters of
   rtl/nyatank_search.sv), over the 16 us row. Cause: each trial is SETTLE +
   window + FLUSH + DECIDE, and a 20 MHz cycle is 50 ns. Fix: at most three
   fine windows (parameter MAX_FINE = 3): the binary search ends within one
   code of the crossing when each step at VHOLD exceeds a coarse count
   (10 MHz), so the re-measure and two steps reach the nearest code; longest
   search 13.35 us at 20 MHz, 13.13 us at 40 MHz, 13.10 us at 52 MHz (the
   bench, search_longest_us).

2. **The stub's CK4 read up to 1.5 counts low.** Symptom: the first full run
   of the search's bench (scratch curves) failed three searches on "within
   two fine counts of the nearest" (slow, 20 MHz, 2874 MHz: code 51 7.73 MHz
   off against 5.12 for the nearest; its fine counts 2304 and 2294 against
   2305.4 and 2295.1 expected). Cause: the bench stops CK4 while the search
   holds its counter clear and starts it at a random phase when the clear
   lets go; it waited the random phase and then half a period more before the
   first rising edge, so each window lost 0.5 to 1.5 periods at its start and
   none at its end. Fix: the first rising edge comes 0 to 1 period after the
   clear lets go (uniform); the same run then had no failure.

3. **A slipped RTL hung the bench.** Symptom: with the counter's capture
   slipped (a planted-slip trial in a scratch copy), vvp ran for minutes
   without an end. Cause: the bench's restart case waits for window edges
   that an early error never gives. Fix: a watchdog in the bench (the
   expected searches' bound in cycles plus 10 us) prints FATAL and ends;
   nyatank/search.py refuses a log with a FATAL line, so the bench fails with
   no figures.

4. **The search's bench over its CPU.** Symptom: 35 ms of CPU a search in
   Icarus (one search is about 13,000 CK4 edges), 16227 searches (three
   seeds at each of three references, three corner pairs, 601 targets)
   would take about 9 CPU-minutes against the bench's 2. Cause: a $exp and a
   $realtime each CK4 half period in the stub, the ck4 domain as five
   registers. Fix: the stub recomputes its half period only while a glide
   lasts (80 periods) and makes no edges while the counter is held clear;
   the ck4 domain is one register vector; and the sweep gives each target
   three seeds, one at each reference (seed 1 at 20 MHz, 2 at 40, 3 at 52):
   5409 searches and the cases, 126 CPU-s (72 s on two processes). The full
   cross product is `python3 -m nyatank.logic --full`, outside CI.

5. **The first floorplan did not hold the search.** Symptom: flow/run.sh at
   a 220 um die: GPL-0301, utilisation 105.6 % (2585 cells, 30784 um2 from
   synthesis). Cause: the die was sized from yosys's generic gate count (1460)
   at about 10 um2 a cell, and the timing-driven mapping buffered freely.
   Fix: area-oriented mapping (ABC_AREA = 1; 21910 um2 from synthesis, 72 %
   of the core after placement); the die stays 220 um.

6. **The final timing refused the routed search.** Symptom: flow/run.sh
   stopped in nyatank/flow.py: "drivers without parasitics: 7 unannotated".
   Cause: the clock tree builder's dummy loads (clkload0..6, balancing
   inverters) drive no net, so the SPEF has nothing for them. Fix: CTS_ARGS
   with -dont_use_dummy_load (the stock arguments repeated). Then: setup
   slack 0.3772 ns at slow (a CK4 flop, 800 MHz) and 0.8923 at fast, hold
   0.1680 and 0.0968 ns, no route violation (flow/run.sh on this tree, 4.1
   minutes, 6.6 CPU-minutes).

## The documents: EN against VDD, settling after a code change (issue 19)

1. **Nothing told a user that EN must rise after VDD has settled.**
   Symptom: with EN tied to VDD through a kit buffer and VDD rising slowly
   from 0 V, the core did not start within the start-up row's 50 ns at
   slow_cold (a run outside this project's benches, given in issue 19);
   with EN rising after the ramp, the start was as from a settled supply.
   Cause: PRE (EN and not ED) fires while VDD is still low, so the replica
   pre-charges the tail gate to what the bias gives at that supply, and the
   rest comes through the tail gate's slow filter. The start-up bench raises
   EN with VDD already at its level, so it never met the case. Fix: the EN
   row of both pin tables and the datasheet's operating conditions say that
   EN must rise after VDD is within the supply range (nyatank/datasheet.py,
   EN_AFTER_VDD); the circuit is unchanged.

2. **The README claimed more for a code change than band_walk shows.**
   Symptom: the CODE2..CODE0 row said that the bank settles in 5 tau after
   a code change; band_walk measures band-boundary steps at tt, and a change
   of many units at once, also seen in issue 19's runs, was slower. Cause: a
   change of many units at once draws charge from the off-bias rail VOB
   (issue 19's run); band_walk does not read VOB. Fix: the row now says
   what band_walk shows (the switch nodes after a band-boundary step) and
   that a change of many units at once pulls VOB down and settles more
   slowly; the search is unchanged (its windows start after 50 ns of
   settling and last 0.4 us or more).
