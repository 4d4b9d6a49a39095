Design review: the project's table
==================================

The one table of every finding of the design reviews (design review of the
plan: R1 to R10 serious, M1 to M7 lesser; the second review of the plan:
cases 1 to 3; review of the first landing: L1 to L8; review of the proposed
fixes: P1 to P5; review of the drawn landing: D1 to D9; review of the
band-select plan: B1 to B4; issue 19, the documents: I19; issue 22, the
bank's layout: I22),
with the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and its status.

"Row" is a [[spec]] row of ``signoff/nyatank.toml`` or its locked limits,
run by ``signoff run signoff/nyatank.toml`` at every corner unless named.
Figures in this table name their run; the README's table gives every row at
every corner from the clean-clone CI run. Since issue 6 every locked
transistor row runs on the extracted core and band bank (``make extract``)
with the other blocks as schematics. The severities of R and M are the
plan review's headings (serious, lesser); those of cases 1 to 3 are this
project's own reading.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 20 14

   * - Item
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Status
   * - R1
     - The DC-coupled NP stack does not fit 1.08 V at slow_cold; the tail
       starves.
     - serious
     - PMOS pair DC cross-coupled, NMOS pair cross-coupled through cap_cmim
       with rppd gate bias from VBN (spice/core.spice; doc/design-notes.md).
     - headroom bench; row tail_headroom (slow_cold, >= 2.45 mA); start-up
       and range rows at slow_cold.
     - Done.
   * - R2
     - An 8 ns code walk neither settles nor measures.
     - serious
     - Band walk over the 14 codes beside every band boundary, 50 ns holds;
       its post script fails a hold under 5 tau_slowest + 20 periods; chain
       31 to 32 while running at every corner.
     - rows function_band_walk (tt), function (chain).
     - Done; the full 64-code walk is make walk (nyatank/walk.py; scratch
       run at tt: 0 of 192 runs failed, worst 0.40 % from the model).
   * - R3
     - The bank could not be biased from its controls.
     - serious
     - Decode gives every control in both polarities; off switch nodes on the
       off-bias rail VOB (L3).
     - row decode_truth (64 codes, transistors); unit_cv prints each node's
       DC.
     - Done.
   * - R4
     - Bias currents flowed the wrong way.
     - serious
     - PMOS turn-round in the bias block.
     - row supply_current; headroom bench's tail current.
     - Done.
   * - R5
     - Phase-noise formula 3 dB good; budget far from its own Leeson check.
     - serious
     - 2 q_max^2 dw^2 with one-sided densities (nyatank/isf.py).
     - tests/test_isf.py: ideal tank against Leeson with F = 1 written in the
       test, within 0.5 dB; linearity printed by every estimate.
     - Done.
   * - R6
     - The overlap margin was claimed, not shown.
     - serious
     - The model's overlap row, with the transistors' overlap beside it
       (case 1).
     - row overlap (model).
     - Built (nyatank/model.py, nyatank/modelbench.py); scratch runs:
       smallest overlap 115 to 152 % of a step over the four corners. Not
       yet in a whole CI run.
   * - R7
     - Switch off/on did not give the budgeted residual.
     - serious
     - Switch widths from the sizing; the drawn bank's own row.
     - rows unit_off_on (element bench), bank_off_on (signoff/capbank.toml,
       drawn and extracted, <= 0.25).
     - Open for the smallest slice (7,0): 0.41 to 0.45 (signoff/pending);
       every other size 0.10 to 0.17; the drawn bank as a whole passes.
   * - R8
     - A core that does not oscillate could still pass.
     - serious
     - nyatank/measure.py reads frequency only from a sustained oscillation;
       t90 after >= 40 dB of growth.
     - tests/test_measure.py: ring-down and noise-only traces fail.
     - Done.
   * - R9
     - The varactor's window moves with the tank's common mode.
     - serious
     - kvco bench prints the tank common mode and span estimate at each code.
     - kvco bench; varactor_cv (row varactor_slope).
     - Built; the overlap judgement waits for the model (R6).
   * - R10
     - Varactor units' transmission gates nearly off at slow_cold.
     - serious
     - Long-channel gates (spice/varbank.spice).
     - row tuning_pole (>= 10 MHz); kvco_settled (L5).
     - Done at every corner, slow included since L4.
   * - M1
     - A mismatch-free divider has a symmetric latch state.
     - lesser
     - .ic on the divider's latches in every whole-IP deck.
     - divider rows at every corner, 20 mismatch samples.
     - Done.
   * - M2
     - o21ai and nand3 exist only in _1.
     - lesser
     - Gates drive inner nodes; sized inverters drive the loads.
     - decode_truth row; chain row.
     - Done.
   * - M3
     - w taken at band ends, not centres.
     - lesser
     - nyatank/sizing.py sizes w at band centres.
     - tests/test_sizing.py; step rows.
     - Done.
   * - M4
     - Kvco corner term and step product.
     - lesser
     - Rows at every corner.
     - kvco_ratio, step_ratio, boundary_step_ratio.
     - Done (figures in the README's table).
   * - M5
     - A master-slave divider's duty does not follow its input's.
     - lesser
     - Duty measured at the divider's output.
     - divider_duty row, 20 mismatch samples at tt with seeds.
     - Done.
   * - M6
     - The varactor table is per test structure.
     - lesser
     - Varactors sized from a C-V bench.
     - varactor_cv (row varactor_slope).
     - Done.
   * - M7
     - The code register lives in the soft control block.
     - lesser
     - rtl/nyatank_ctrl.sv with its reset test.
     - logic rows.
     - Built (rtl/nyatank_ctrl.sv; nyatank/logic.py: failures 0, unknown
       after reset 0, helper's runs). Not yet in a whole CI run.
   * - Case 1
     - Overlap can pass on a model whose span is wrong.
     - high (project's reading)
     - The model bench also runs the eight codes and their upper neighbours
       on transistors at 0.2 and 1.0 V and reports the smaller overlap.
     - overlap row.
     - Built: the bench prints model_overlap_pct, transistor_overlap_pct
       and the smaller as min_overlap_pct (scratch runs). Not yet in a whole
       CI run.
   * - Case 2
     - The divider can free-run and still show a good duty.
     - high (project's reading)
     - The divider bench prints duty only when f_tank/f_DIVI and f_tank/f_DIVQ
       both lie in 1.99 to 2.01; ratio also at code 0, 0.2 V.
     - rows divider_ratio_top, divider_ratio_low.
     - Done.
   * - Case 3
     - The step row never measures a band-boundary step.
     - medium (project's reading)
     - benches/step_boundary.sp: the seven steps 7->8 to 55->56.
     - row boundary_step_ratio (<= 1.6).
     - Done.
   * - L1
     - The flicker term cancels by symmetry; tail and common-mode noise
       dropped.
     - high
     - ISFs at each entry node (tank_p, tank_n, tail) from 36 injections in
       one run and one halved run; each device's density from .noise at 12
       frozen points; sources through the circuit signed by their AC phase
       where within 10 dB of the largest flicker part; flicker also by
       pushing after each filter; the row takes the worse flicker part.
     - rows phase_noise_code0/63 (every corner and VTUNE point, each
       printing white, ISF flicker, pushing flicker and the row's figure);
       tests/test_isf.py (two unequal one-sided sources with a known dc
       term), tests/test_push.py (34 dB lower through a 20 kHz RC).
     - Done. Code 63 at fast, 0.2 V reads since the reading's crossings
       lie on the cubic through four samples and each injection's settle is
       fitted (doc/failures.md item 30).
   * - L2
     - The bias chain's flicker through the 35:1 mirror sets the phase noise
       at code 63.
     - high
     - 330 kOhm rhigh and 8 pF MIM between the mirror diode and the tail and
       VBN-leg gates (24 dB at 1 MHz), with a timed pre-charge (P1).
     - pushing part at tail_gate and vbn in every phase-noise run; start-up
       rows.
     - Done; figures in the README's table.
   * - L3
     - Off bank switches see 1.77 V gate to drain at fast.
     - high
     - Off-bias rail VOB (about 0.69 VDD, bias block) for the off switch
       nodes; drivers of the off controls on VOB.
     - stress bench (every sg13_lv device's peak |V_GS|, |V_GD|, |V_DS|),
       row device_stress (<= 1.65 V); off/on, on-Q and step rows re-run.
     - Done.
   * - L4
     - The slow corner (105 C) was not simulated.
     - high
     - The kit's change (IHP Open PDK change "Bring svaricap nwell-psub diode
       vj parameter in size to allow 125degC"): vj = 0.3357 V on every
       varactor's dsubw after every reset, in every deck and script; stand-in
       configuration removed.
     - every locked row at slow.
     - Done.
   * - L5
     - Kvco read before the tuning port settled.
     - medium
     - Both VTUNE values in one run, the upper window 25 ns (5 tau at the
       slowest corner) after the step; slope factor refitted. The lower
       window too read early (before 15 ns, 99 to 123 ppm low, Kvco 5 to
       8 % high): it now ends at 50 ns, past 5 tau of the bank's slowest
       switch node (doc/failures.md item 35).
     - row kvco_settled (the upper window 10 ns later and the lower window
       5 ns earlier agree within 0.5%).
     - Done.
   * - L6
     - CI does not fit a two-core machine; the decode costs 70% of a
       held-code run.
     - medium
     - Held decode (VCVS at the code map's levels through the drivers'
       output resistance) in held-code benches; KLU for transients; shorter
       settled windows; CPU read per bench (make cpu, runs/cpu.md); then
       (doc/failures.md items 34 to 38) linear grouping of the noise files,
       sparser noise samples, trapezoidal integration at 8 ps in the
       oscillation benches and at 9.5 and 7.5 ps in the phase-noise bench
       (no second estimate at fast), nodesets for the frozen operating
       points, coupling capacitors under 0.1 fF of the extracted netlists
       grounded at both ends, pytest beside the sign-off run.
     - rows held_decode_levels (64-code DC), held_decode_frequency (codes 0,
       27, 63 both ways); the clean-clone CI run's CPU (doc/cpu.md).
     - Open: the clean-clone CI run of 0cc689a took 154.3 CPU-minutes and
       24.4 minutes on 8 cores, inside the 180 and 30 (214.3 and 34.2 at
       bb282a5, 285.4 and 43.2 at 6f2a644); with the model, logic and flow
       added, 214.0 and 33.5 at 4a8dadd, 187.8 and 26.3 at bcd98d8 (D8;
       doc/cpu.md, runs/cpu.md).
   * - L7
     - Two oscillation states at code 63.
     - medium
     - Defined starts (tank .ic centred on the common mode, divider .ic,
       rshunt), zero-charge pulses in the reference run; the estimator
       refuses runs over 0.01% apart.
     - state_diff_pct printed by every phase-noise run; a rerun of the
       landed estimator (doc/failures.md item 15).
     - Not reproduced; cause not found (doc/failures.md item 15).
   * - L8
     - Two review files and two document folders.
     - low
     - This one table; one folder, doc/.
     - this file.
     - Done.
   * - P1
     - The bias filter breaks start-up; the bench can't see it.
     - high
     - Timed pre-charge from a replica ten times the mirror diode at 1 mA
       through a 40/0.3 um switch with a half-size dummy; EN low pulls both
       sides down; no comparator, so no loop.
     - start-up bench against the settled enabled state; row
       slow_node_error (<= 5 mV); startup rows.
     - Done.
   * - P2
     - Pushing at IBIAS can't credit the filter and misses VOB.
     - high
     - Pushing after the last filter on each path (tail gate through a
       series source, VBN, each core gate, VOB, VTUNE), densities from .noise
       with every filter in place.
     - phase-noise rows (push_report.txt); tests/test_push.py.
     - Done.
   * - P3
     - The new phase-noise method breaks the CPU budget unless cheap.
     - high
     - One sequential injection run and one halved run, pushing as a
       staircase inside the reference run, decode held.
     - cpu_s printed by each phase-noise run; runs/cpu.md.
     - Built; the phase-noise benches are still the largest share of CI's
       CPU (doc/cpu.md).
   * - P4
     - Held and transistor decode compared at codes 0 and 63 only.
     - medium
     - Held levels from nyatank/codemap.py alone; 64-code DC check; code 27
       in the both-ways bench.
     - rows held_decode_levels, held_decode_frequency.
     - Done.
   * - P5
     - Kvco from two runs is within the solver's scatter.
     - medium
     - Both VTUNE values in one run with the same largest step (until
       commit 4397689). Since then two runs of each code, one at each VTUNE,
       on trapezoidal integration whose largest step is taken at nearly
       every point, so both runs sit on one grid; read over the 20 periods
       before 25 ns, both drifting together while the bank settles
       (doc/failures.md item 44: within 0.4 % of a reading before 50 ns in
       60 ns runs at every corner; max/min within 0.003 of the one-run
       bench's).
     - row kvco_settled (codes 0 and 63 read again 10 ns later, within
       0.5 %).
     - Done.
   * - D1
     - The boundary-step row took the seven boundary steps among
       themselves (1.17 at tt); with the eight-code steps they were 1.49
       at 0.6 V, and 2.23 at 1.0 V.
     - high
     - Band units sized so that each boundary step at 0.6 V equals the mean
       in-band step there (nyatank/sizing.py, VAR_PARK_DELTA from the
       walk), the bank redrawn; the row takes the eight-code steps and the
       seven boundary steps together (doc/failures.md, "Band bank (issue
       12)", item 1).
     - row boundary_step_ratio (step bench, 29 runs a corner, 0.6 V,
       <= 1.6): 1.154, 1.254, 1.289, 1.229 at tt, slow, fast, slow_cold
       (clean-clone CI runs of 88dcdc4 and 1f9b338); make walk prints the 63-step and
       64-code Kvco spreads at 0.2, 0.6 and 1.0 V (runs/walk.md).
     - Done. The aim of 1.3:1 over all 63 steps at 0.6 V at tt is met
       (runs/walk.md); at 1.0 V the boundary steps stay smaller (the units'
       varactors park near where they tune), as the plan's section 6 says.
   * - D2
     - The NMOS gates got 70 % of the tank's swing (85 % planned).
     - medium
     - Coupling caps 24 x 24 um with 4.1 kOhm gate resistors (4 ns, as
       before), drawn symmetric (spice/core.spice, layout/core.py).
     - row gate_swing_ratio (headroom bench, slow_cold, >= 0.8): 0.882;
       core_gneg prints the small-signal ratio; range_high at slow 3.056 and
       slow_cold 3.064 GHz (1.9 and 2.1 % over 3.0); start-up at slow, code
       0: 36.0 ns (CI run of 88dcdc4).
     - Done; the aim of start-up under 35 ns at slow, code 0, is missed by
       1.0 ns (row startup_code0, <= 50, met).
   * - D3
     - VOB settled about 100 ns after enable; the top code drifted by half
       a step meanwhile; the main job read Kvco 33 against 44 MHz/V.
     - medium
     - VOB pre-charged while PRE is high by a second divider of the same
       ratio, five times stiffer, its switches opened top first
       (spice/bias.spice); the main job reads after the rail has settled
       and compares its Kvco with the kvco bench's (nyatank/typical.py).
     - rows settled_from_enable (start-up bench at 1.0 V, codes 0 and 63,
       100 ns after EN, <= 0.5 MHz): 0.048, 0.099, 0.242, 0.140 MHz at tt,
       slow, fast, slow_cold; settled_from_enable_60ns (stretch, <= 1 MHz):
       0.041, 0.217, 0.287, 0.291 (CI run of 88dcdc4); `make typical`
       compare (within 2 %).
     - Done.
   * - D4
     - The pre-charge replica was 10 um from the mirror diode, outside the
       mirror row, at 3 um^2 of diode: sigma 2.6 mV, up to 10 mV.
     - medium
     - Diode 30/0.5 um and replica 60/0.5 um in the mirror row's 5 um
       fingers, interleaved with the tail; ICORE 600 uA, IPRE 1.2 mA (one
       current density); the replica's trickle opened while PRE is high.
     - bench precharge_dc, row precharge_mismatch (20 fixed-seed mismatch
       samples at tt, <= 5 mV): 3.00 mV (CI run of 88dcdc4).
     - Done.
   * - D5
     - The pushing method read the tail-gate slope 7 % low and counted
       VGT's noise twice; core-gate densities at the DC point.
     - lesser
     - Pushes read after five time constants of their filter, the tail
       gate and VOB with their far side held; VGT counted once with both
       paths' signs; the ISF read at equal phases (doc/failures.md item
       45).
     - tests/test_pn.py (a VCO behind an RC filter: held slope within 2 %),
       tests/test_push.py; the phase-noise rows (CI run of 1f9b338: code 0
       -121.57, code 63 -114.84 dBc/Hz at tt, worst over VTUNE).
     - Done but for the cycle-weighted core-gate densities (not built; the
       densities are taken at the operating point).
   * - D6
     - Comments that contradicted their device lines; sizing history in
       block headers.
     - lesser
     - Each comment states its device line and the measured figure with its
       run; the history moved to doc/failures.md (bank, core and bias,
       decode, buffer, divider).
     - this file's runs named in the comments; read, block by block.
     - Done.
   * - D7
     - Mirror diode in 2 um fingers against the tail's 5; two-finger slices'
       junctions on one side; IREF beside TAIL; TP/TN 63.5 against 61.5 fF.
     - lesser
     - Equal 5 um fingers in the mirror row; odd switch finger counts (a and
       b junctions equal: s11 1.458 um^2 each); a VSS line between IREF and
       TAIL (1.8 fF); the PMOS row's buses in the NMOS row's order (TP 65.46,
       TN 65.48 fF) (doc/failures.md, "Band bank (issue 12)" item 2, "Core
       and bias" items 9 and 10).
     - capbank and core SIGNOFF PASS; the extracted netlists.
     - Done.
   * - D8
     - CI at the edge of a two-core machine (218.4 CPU-minutes); band_walk
       the lone simulation for the run's last eleven minutes.
     - medium
     - Newton tolerances reltol 1e-3; Kvco from one run at each VTUNE;
       band_walk as seven runs, one a boundary (490 ns against 670);
       trapezoidal integration at 12 ps in the benches whose figures are
       differences, times or ratios (doc/failures.md item 44).
     - the clean-clone CI run's CPU and wall time (doc/cpu.md, runs/cpu.md).
     - Open: the clean-clone CI run of bcd98d8 took 187.8 CPU-minutes and
       26.3 minutes on 8 cores, that of 7138091 188.0 and 25.8 (214.0 and
       33.5 at 4a8dadd); with issue 12's benches and the band-select search
       that of 74a6e3f took 183.1 and 25.3 (that of 1f9b338, another
       simulation beside it, 199.4 and 32.9), that of 039bae7 178.1 and
       24.8, and the same decks that of 6cad8d3 241.0 and 33.6; that of
       8889a8b (issue 22's layout) 224.9 and 31.2: over in most runs
       (signoff/pending, ci_budget; doc/cpu.md).
   * - D9
     - The integrator could not find the pins; no units; make typical
       silent for ten minutes.
     - medium
     - README and datasheet open with the IP, its block diagram, a pin table
       and an instance line; units in every results column; the main job
       prints a line as each code ends (nyatank/typical.py follow).
     - tests/test_typical.py; README.
     - Done.
   * - B1
     - Short early windows decide bits on counts worth three steps.
     - high
     - Coarse windows of at least 0.4 us (10 MHz a count), then a closing
       walk in windows of at least 3.2 us that re-measures and steps to a
       nearer neighbour (rtl/nyatank_search.sv).
     - the search's Icarus bench, a random CK4 phase every window
       (nyatank/search.py, through the logic bench); search_not_nearest
       printed: 118 of 5409 searches (360 of 16227 with --full).
     - Done.
   * - B2
     - 0.6 V is not the middle of a curve; drift rails the loop.
     - high
     - VTUNE held at VHOLD 0.62 V during the search (one value for every
       corner, chosen from the model's curves: runs/vhold.md); rows that
       calibrate on one temperature's curves and lock on the other's.
     - rows search_margin_low, search_margin_high (logic bench, at tt,
       model curves of slow and slow_cold): -0.170 and 0.332 MHz.
     - Open: search_margin_low missed (signoff/pending); the model's drift
       between slow and slow_cold is about twice the transistors'
       (doc/failures.md, "Band-select search: the model's curves and
       VHOLD"); the mend is the bank's overlap at slow.
   * - B3
     - The time budget held only at 40 MHz and for the faulty windows.
     - medium
     - Windows set in time for any reference from 20 to 52 MHz; at most
       three fine windows.
     - row search_time (<= 16 us): 13.35 us at 20 MHz (13.13 at 40, 13.10
       at 52).
     - Done.
   * - B4
     - With no CK4 the search returned code 63 and its neighbour wrapped.
     - medium
     - A count under half its scaled target raises error and keeps done
       low; en and cal explicit; no step past 0 or 63.
     - the bench's no-clock, out-of-band and reset cases (logic_bench,
       logic_reset); planted fault search_walk_wraps (caught by
       logic_bench).
     - Done.
   * - I19
     - Nothing said EN must follow VDD (slow rise, EN high: no start); the
       CODE row claimed more settling than band_walk shows.
     - medium
     - EN row, operating conditions: EN after VDD; CODE row narrowed.
     - tests/test_datasheet.py (the words); no bench.
     - Done.
   * - I22
     - capbank: Metal5 0.44 um apart beside plates wider than 10 um over an
       18.53 um run (M5.f asks 0.6 um); signoff's DRC passed it.
     - high
     - A row whose plate is wider than 10 um keeps its Metal5 0.3 um in
       from its edges (layout/capbank.py, mim_margin).
     - tests/test_capbank_layout.py; a KLayout script run here on the GDS
       (not in CI) found no such space.
     - Done.

Notes on the cases of the second review of the plan
---------------------------------------------------

Case 1. The overlap row is judged on the model; a model with the right
centre frequencies but twice the true span would report ample overlap while
the transistors' curves no longer meet, and the Kvco and step rows are
ratios, blind to a common loss of slope.

Case 2. A CML master-slave loop with a weak clock oscillates by itself (the
divider's block bench: near 3 GHz at about 0.12 V with no clock, schematic,
tt), so a duty check alone passes while the ratio is wrong.

Case 3. A boundary step is a small difference of large capacitances: a band
unit a few percent off makes one boundary step about half its neighbours,
which the in-band steps do not see.
