# nyatank

nyatank is a wide-band LC VCO hard block for the local-oscillator synthesizer
of an industrial transceiver, in IHP SG13G2 on 1.2 V sg13_lv devices. One VCO
covers 2.4 to 3.0 GHz at every corner through a 6-bit capacitor bank, and
holds Kvco and the frequency step each within 1.6:1 over the band by
switched-capacitor compensation: a MOS-varactor bank switched by the band
(MSB) code raises the tuning slope at the low bands, and a gain-interval bank
on the LSBs reuses band capacitors to even out the step. Supply 1.08 to
1.32 V, -40 to 105 C. The core and the band-select bank are drawn
(layout/core.py, layout/capbank.py) and every locked transistor row is judged
on their extracted netlists; the other blocks are hand-written SPICE. Its
views: SPICE (spice/), layout (layout/), the 64-code model (nyatank/model.py,
from block runs at each corner: nyatank/blocks.py; its bench
nyatank/modelbench.py; `make walk` for all 64 codes, runs/walk.md), RTL
(rtl/nyatank_decode.sv, the decode's logic view; rtl/nyatank_ctrl.sv, the
code register that a synthesizer instantiates; benches in Icarus,
nyatank/logic.py) and the stock OpenROAD flow on the control block
(flow/run.sh); the datasheet is doc/datasheet.md (`make datasheet`, generated
from a whole sign-off run and runs/walk.md). The results table below is from the clean-clone CI run of bcd98d8; the
model's rows there are the model against its own transistor runs (both on
the extracted core and bank, other blocks schematic), the logic rows the RTL
in Icarus and the routed layout of the stock flow. The full walk at tt is
runs/walk.md (make walk on the tree of a5d9c24: 0.402 % worst from the
model, no failed run).

```
 CODE<5:3> --> decode (sg13g2 cells) -- BON/BOFF 1..7 --> capbank: 7 band units ---+
 CODE<2:0> -->  thermometer, NOR     -- LON/LOFF 0..2 -->  + 3 LSB units           |  (drawn,
                slices, both         -- SON/SOFF kj  -->  + 21 slices (reuse)      |   extracted)
                polarities; off      -- VON/VOFF 1..7 --> varbank: main + 7 units -+ TANK_P/N
                outputs on VOB                                                     |
 VTUNE ----------------------------------------------------^                       +- coil (1.2 nH, Q 10)
 IBIAS, EN --> bias -- ICORE, IPRE, PRE --> core: NP pair (NMOS cap-coupled), -----+  (core drawn,
           |                                NMOS tail; mirror gate through         |   extracted)
           |                                330 kOhm / 8 pF, timed pre-charge      |
           |        -- VOB (off-bias rail, ~0.69 VDD) --> off switch nodes, off drivers
           |        -- IBUF  --> buffer (CML) <------------------------------------+
           |        -- IDIV  --> divider (CML master-slave /2) --> DIVI_P/N, DIVQ_P/N (50 fF each)
```

## Results

Every figure below is from the clean-clone CI run of commit bcd98d8
(`.ci/run` with an empty HOME on 8 cores, 2026-12-24), its
build/signoff/nyatank folder, tabled by `make results` (runs/results.md).
Source: the core and the band bank **extracted** from their drawn layouts
(`make extract`), the bias, varactor bank, decode, buffer and divider
**schematic**; rows of one block alone (unit_cv, varactor_cv, headroom,
tuning_port) run that block's schematic, and the drawn blocks' own rows are
in signoff/core.toml and signoff/capbank.toml (both SIGNOFF PASS in that
run). Each cell is the worst value at that corner over its VTUNE points
(0.2 and 1.0 V, or 0.2, 0.6 and 1.0 V for phase noise); "tt samples" are the
divider's 20 mismatch samples. "signoff" is the row's verdict in that run
(", pending": the row is on signoff/pending with its reason); "not listed"
marks the stretch rows, which signoff reports as notes; "(not judged)" marks
a value at a corner that the row does not name (its bench ran there for
another row). The run
ended SIGNOFF OPEN for nyatank (all that failed is on signoff/pending).

| row | limit | tt | slow | fast | slow_cold | tt samples | signoff |
|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 | 2.28412 | 2.20479 | 2.36699 | 2.20531 |  | pass |
| range_high | >= 3 | 3.14027 | 3.07478 | 3.20272 | 3.08057 |  | pass |
| kvco_ratio | <= 1.6 | 1.01179 | 1.02754 | 1.03131 | 1.0656 |  | pass |
| step_ratio | <= 1.6 | 1.13282 | 1.15072 | 1.11355 | 1.15532 |  | pass |
| kvco_ratio_stretch | <= 1.35 | 1.01179 | 1.02754 | 1.03131 | 1.0656 |  | not listed |
| overlap | >= 20 | 138.222 | 114.985 | 150.224 | 140.284 |  | pass |
| model_agreement | <= 1.5 | 0.4008 | 0.3966 | 0.3403 | 0.5321 |  | pass |
| phase_noise_code0 | <= -105 | -122.75 | -118.54 | -120.52 | -124.19 |  | pass |
| phase_noise_code63 | <= -105 | -116.73 | -114.66 | -114.64 | -117.58 |  | pass |
| phase_noise_code0_stretch | <= -112 | -122.75 | -118.54 (not judged) | -120.52 (not judged) | -124.19 (not judged) |  | not listed |
| phase_noise_code63_stretch | <= -112 | -116.73 | -114.66 (not judged) | -114.64 (not judged) | -117.58 (not judged) |  | not listed |
| startup_code0 | <= 50 | 19.7552 | 41.5624 | 11.4874 | 27.0696 |  | pass |
| startup_code63 | <= 50 | 11.1515 | 18.686 | 6.25353 | 16.1467 |  | pass |
| divider_duty | >= 47 and <= 53 | 50.0003 | 50.0002 | 50 | 49.9996 | 49.771 to 50.29 | pass |
| divider_duty_mismatch | >= 47 and <= 53 | 50.0003 | 50.0002 | 50 | 49.9996 | 49.771 to 50.29 | pass |
| supply_current | <= 10 | 6.8169 |  |  |  |  | pass |
| function | >= 1.99 and <= 2.01 | 2 | 2.00001 | 1.99999 | 1.99999 |  | pass |
| function_band_walk | <= 0 | 0 |  |  |  |  | pass |
| logic_bench | <= 0 | 0 |  |  |  |  | pass |
| logic_reset | <= 0 | 0 |  |  |  |  | pass |
| logic_setup_slow | >= 0 | 7.1826 |  |  |  |  | pass |
| logic_hold_slow | >= 0 | 0.1602 |  |  |  |  | pass |
| logic_setup_fast | >= 0 | 7.6695 |  |  |  |  | pass |
| logic_hold_fast | >= 0 | 0.12 |  |  |  |  | pass |
| logic_routed | <= 0 | 0 |  |  |  |  | pass |
| divider_ratio_top | >= 1.99 and <= 2.01 | 1.99999 | 2 | 2 | 1.99999 | 1.99999 to 2.00001 | pass |
| divider_ratio_low | >= 1.99 and <= 2.01 | 2 | 2.00001 | 2 | 1.99999 |  | pass |
| boundary_step_ratio | <= 1.6 | 1.16377 | 1.26807 | 1.12834 | 1.26084 |  | pass |
| decode_truth | <= 0 | 0 | 0 | 0 | 0 |  | pass |
| tuning_pole | >= 10 | 34.775 | 36.1675 | 32.7909 | 36.2981 |  | pass |
| tail_headroom | >= 2.45 |  |  |  | 2.8319 |  | pass |
| device_stress | <= 1.65 | 1.2233 | 1.0986 | 1.3422 | 1.1113 |  | pass |
| slow_node_error | <= 5 | 1.55961 | 2.16125 | 0.54439 | 1.23903 |  | pass |
| kvco_settled | <= 0.5 | 0.193082 | 0.0310512 | 0.33418 | 0.181188 |  | pass |
| held_decode_levels | <= 0.05 | 0.00143865 | 0.00294809 | 0.00151149 | 0.00284345 |  | pass |
| held_decode_frequency | <= 0.05 | 0.0064559 | 0.0107227 | 0.00881887 | 0.0165693 |  | pass |
| unit_off_on | <= 0.2 | 0.43084 | 0.411168 | 0.454582 | 0.408811 |  | fail, pending |
| unit_on_q | >= 40 | 43.8114 | 27.3875 (not judged) | 60.8293 (not judged) | 33.3043 (not judged) |  | pass |
| varactor_slope | >= 0.18 | 0.400519 | 0.368502 | 0.432994 | 0.400249 |  | pass |

Phase noise is an ESTIMATE, not a simulated spectrum: white noise through
the ISFs at the tank and tail nodes (each device's density from .noise at
12 frozen points), flicker both through each source's ISF dc term and by
pushing each bias node after its last filter, the row taking white plus the
worse flicker part. Its parts at tt (dBc/Hz at 1 MHz, VTUNE 0.2 / 0.6 /
1.0 V, same run):

| code | white | ISF flicker | pushing flicker | row's figure |
|---|---|---|---|---|
| 0 | -125.22 / -125.23 / -125.17 | -129.95 / -130.13 / -129.55 | -127.19 / -127.19 / -126.45 | -123.09 / -123.09 / -122.75 |
| 63 | -121.54 / -121.54 / -121.45 | -122.11 / -122.17 / -122.05 | -118.49 / -118.75 / -118.52 | -116.74 / -116.91 / -116.73 |

Every point has a figure at the first estimate: the phase is read on
crossings placed on the cubic through four samples, each injection's settle
is fitted (doc/failures.md, item 30), and the runs are integrated
trapezoidally at 9.5 and 7.5 ps (item 38); the reading left at most 0.12 of
its limit in a window and 0.58 of it still to settle after a gap. Other
figures of that run: the device stress row's worst is 1.342 V at fast (376
devices); the band walk's slowest switch node settles with tau 7.9 ns (holds
50 ns); the start-up slow node's error is at most 2.16 mV. The crossings of the
specification's ranges are in runs/crossings.md (`make crossings` at commit
5b21ef4, outside CI): every block's shortest bench runs at all four; the
divider, dead at ss devices with bcs passives before commit 6f2a644,
divides there (doc/failures.md, item 33); the bank's element bench misses
off/on for the smallest slice (as at the four corners) and on-Q 40, a
figure the plan sets at tt alone, at three of the four (33.2 to 36.5), both
in signoff/pending.

## What it needs

- `signoff`, the project's sign-off command (on this machine's PATH). It judges
  every row of the specification over the corners. **Only a last line
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` (exit 0) means all that
  failed is on the pending list (signoff/pending, printed whole by the tests);
  `SIGNOFF FAIL` is a failure.
- ngspice 45, Magic, Netgen and KLayout (for `signoff extract` and the
  drawn blocks' DRC and LVS), and the IHP SG13G2 kit under `$PDK_ROOT`
  (ihp-sg13g2).
- Icarus Verilog (iverilog, vvp) for the logic's benches and the decode's
  truth table; OpenROAD, Yosys and OpenROAD-flow-scripts ($FLOW_HOME, the
  ihp-sg13g2 platform) for flow/run.sh.
- Debian's make and python3-venv (installed by the commands below when run as
  root); Python packages from requirements.txt (gdstk, NumPy, Matplotlib, Pillow, pytest) go into
  build/venv.

## Two commands

On a fresh machine, from a clone, each does all its set-up:

    make typical    # the main job at the typical corner: the whole circuit at
                    # codes 0, 32 and 63 from enable, printing frequencies,
                    # Kvco and supply current
    make test       # the tests: pytest and, beside it, `signoff run` whole
                    # on each configuration in signoff/ (prints
                    # signoff/pending)

`.ci/run` installs what it uses and calls `make test`. Other targets: `make
gds` and `make extract` (the drawn blocks and their extracted netlists,
which both commands make first), `make layout-png`, `make crossings` (the
specification's range crossings, outside CI, runs/crossings.md), `make cpu`
(the tests with each bench's CPU, runs/cpu.md), `make results` (the table
above from the last run, runs/results.md).

The main job (`make typical`, `signoff sim signoff/nyatank.toml typical
--corner tt`, working tree after commit ce46c2f, 2026-12-23; extracted core
and bank, other blocks schematic): each code starts from enable (EN edge at
2 ns, no kick), VTUNE 0.55 V, then 0.65 V from 40 ns, read from 65 ns:

| code | f at VTUNE 0.55 / 0.65 V (MHz) | Kvco (MHz/V) | supply current (mA) |
|---|---|---|---|
| 0 | 2294.3 / 2298.8 | 44.7 | 6.82 |
| 32 | 2712.9 / 2716.7 | 37.5 | 6.82 |
| 63 | 3119.7 / 3122.9 | 33.0 | 6.79 |

Here the IP is 38 to 73 ns out of enable, and at codes 32 and 63 the
frequency still drifts down over the run (at code 63, 3123.4 MHz read 8 ns
after the step against 3122.9 read 25 ns after it), so these Kvco figures
are lower than the kvco row's. The kvco bench reads Kvco from one run at each
VTUNE (0.55 and 0.65 V), each from its own operating point and read over the
20 periods before 25 ns (43.7 to 44.2 MHz/V at tt over its eight codes in the
CI run of bcd98d8, extracted core and bank; doc/failures.md, items 35 and 44). This table is not from
that run: the main job was last run on the tree after ce46c2f, before the
Newton tolerances of item 44.

## Layout of the project

- `spice/`: one block a file (core, capbank, varbank, decode, buffer, divider,
  bias), the coil model, the top `nyatank.spice` (nyatank: the analog part
  nyatank_ana and the decode), and `sizes.spice`, the size table generated by
  `nyatank/sizing.py` (`make sizes`).
- `layout/`: `core.py` and `capbank.py` (gdstk, the kit's PCells through
  KLayout), `extracted.py` (Magic's fingers merged into one device with a
  multiplier, coupling capacitors under 0.1 fF grounded at both ends),
  `png.py`; PNGs in doc/ (doc/layout_core.png,
  doc/layout_capbank.png).
- `benches/`: plain ngspice decks; `ip_harness.spice`, `ip_codes.spice` feed
  the whole IP through real source impedances; `ip_held.spice` and
  `decode_held.spice` (generated by nyatank/codemap.py) hold the decode's
  outputs at the code map's levels for the held-code benches.
- `nyatank/`: Python product code: `measure.py` (frequency, Kvco, step, duty,
  t90, only from a sustained oscillation), `isf.py`, `push.py` and `pn.py` (the
  phase-noise estimate), `stress.py` (device voltage stress), `sizing.py`,
  `codemap.py`, `cpuwatch.py`, `results.py` and the benches' post scripts.
  Tests in `tests/`.
- `signoff/nyatank.toml`: benches, cells, faults and spice settings; it
  includes `signoff/nyatank.limits.toml`, the specification's locked limits.
  `signoff/core.toml` and `signoff/capbank.toml`: the drawn blocks, each with
  DRC, LVS and one row.
- `doc/`: the datasheet (doc/datasheet.md and its plots doc/plot_*.png,
  generated by `make datasheet` from the CI run of bcd98d8 and runs/walk.md),
  design notes, design failures (doc/failures.md), the review table
  (doc/design_review.rst), layout PNGs. `runs/`: recorded results.

## CPU time

**Over the CPU budget, inside the wall-time budget.** The clean-clone CI
run of bcd98d8 (`.ci/run` with an empty HOME, 8 cores, 2026-12-24, nothing
else running; `/usr/bin/time` around nyatank/cpuwatch.py; green) took **187.8
CPU-minutes** (user 185.6 + system 2.1) and **26.3 minutes** of wall time,
against 180 and 30 (on a two-core machine about 94 minutes, inside CI's
120). The miss is on signoff/pending (ci_budget). Each bench's CPU in that
run is in runs/cpu.md (nyatank/cpuwatch.py's output): the phase-noise
benches 4935 CPU-s of 11068 read, the model 1140, kvco 674, band_walk 372.
A second clean-clone run, of 7138091 (the same decks, with the Makefile fix
of doc/failures.md item 44 (g)), was green in 188.0 CPU-minutes and 25.8
minutes.

On this machine the same decks read 10 to 40 % apart in CPU between runs
(the phase-noise benches 4935 CPU-s in that run, 5716 in the run of 4397689
an hour before with the same decks; one 15 ns run of the IP 6 to 12 CPU-s
alone), so the savings of doc/failures.md item 44 were counted in Newton
iterations and time points: reltol 1e-3 (10 to 15 % fewer iterations
everywhere); Kvco from one run at each VTUNE (440 ns a corner against 710);
band_walk as one run a boundary (490 ns against 670; in that run it was the
lone simulation for its last 1.5 minutes, in the run of 4a8dadd for its
last seven); trapezoidal integration at 12 ps where the figures are differences,
times or ratios (two thirds of the time points). Earlier clean-clone runs:
4a8dadd 214.0 CPU-minutes and 33.5 minutes, 0cc689a 154.3 and 24.4 (before
the model, logic and flow), bb282a5 214.3 and 34.2, 6f2a644 285.4 and 43.2.
