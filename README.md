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
on their extracted netlists; the other blocks are hand-written SPICE. The
64-code model, the control logic and its flow are not built yet (see
signoff/pending).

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

Every figure below is from the clean-clone CI run of commit 6f2a644
(`.ci/run` with an empty HOME on 8 cores, 2026-12-23), its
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
| range_low | <= 2.4 | 2.28273 | 2.20352 | 2.36549 | 2.20404 |  | pass |
| range_high | >= 3 | 3.137 | 3.07159 | 3.19941 | 3.07741 |  | pass |
| kvco_ratio | <= 1.6 | 1.04869 | 1.05907 | 1.03766 | 1.04474 |  | pass |
| step_ratio | <= 1.6 | 1.1359 | 1.15246 | 1.11752 | 1.15681 |  | pass |
| kvco_ratio_stretch | <= 1.35 | 1.04869 | 1.05907 | 1.03766 | 1.04474 |  | not listed |
| overlap | >= 20 |  |  |  |  |  | fail, pending |
| model_agreement | <= 1.5 |  |  |  |  |  | fail, pending |
| phase_noise_code0 | <= -105 | -122.64 | -118.46 | -120.53 | -124.51 |  | pass |
| phase_noise_code63 | <= -105 | -116.65 | -114.5 | no value | -117.48 |  | error, pending |
| phase_noise_code0_stretch | <= -112 | -122.64 | -118.46 (not judged) | -120.53 (not judged) | -124.51 (not judged) |  | not listed |
| phase_noise_code63_stretch | <= -112 | -116.65 | -114.5 (not judged) | no value (not judged) | -117.48 (not judged) |  | not listed |
| startup_code0 | <= 50 | 20.2773 | 42.6415 | 10.996 | 27.7314 |  | pass |
| startup_code63 | <= 50 | 10.7406 | 18.6241 | 5.36653 | 16.0211 |  | pass |
| divider_duty | >= 47 and <= 53 | 49.9992 | 50.0001 | 49.9965 | 50.0001 | 49.7708 to 50.2907 | pass |
| divider_duty_mismatch | >= 47 and <= 53 | 49.9992 | 50.0001 | 49.9965 | 50.0001 | 49.7708 to 50.2907 | pass |
| supply_current | <= 10 | 6.81525 |  |  |  |  | pass |
| function | >= 1.99 and <= 2.01 | 2 | 2 | 2 | 2 |  | pass |
| function_band_walk | <= 0 | 0 |  |  |  |  | pass |
| logic_bench | <= 0 |  |  |  |  |  | fail, pending |
| logic_reset | <= 0 |  |  |  |  |  | fail, pending |
| logic_setup_slow | >= 0 |  |  |  |  |  | fail, pending |
| logic_hold_slow | >= 0 |  |  |  |  |  | fail, pending |
| logic_setup_fast | >= 0 |  |  |  |  |  | fail, pending |
| logic_hold_fast | >= 0 |  |  |  |  |  | fail, pending |
| logic_routed | <= 0 |  |  |  |  |  | fail, pending |
| divider_ratio_top | >= 1.99 and <= 2.01 | 2 | 2 | 2 | 2 | 2 to 2.00001 | pass |
| divider_ratio_low | >= 1.99 and <= 2.01 | 2 | 2.00001 | 2 | 1.99999 |  | pass |
| boundary_step_ratio | <= 1.6 | 1.16487 | 1.27455 | 1.12981 | 1.26662 |  | pass |
| decode_truth | <= 0 | 0 | 0 | 0 | 0 |  | pass |
| tuning_pole | >= 10 | 34.775 | 36.1675 | 32.7909 | 36.2981 |  | pass |
| tail_headroom | >= 2.45 |  |  |  | 2.83177 |  | pass |
| device_stress | <= 1.65 | 1.2235 | 1.0985 | 1.3424 | 1.1096 |  | pass |
| slow_node_error | <= 5 | 1.50748 | 2.18553 | 0.507644 | 1.19014 |  | pass |
| kvco_settled | <= 0.5 | 0.165546 | 0.106811 | 0.192472 | 0.103302 |  | pass |
| held_decode_levels | <= 0.05 | 0.00143865 | 0.00294809 | 0.00151149 | 0.00284345 |  | pass |
| held_decode_frequency | <= 0.05 | 0.00676288 | 0.0110134 | 0.00976323 | 0.0171126 |  | pass |
| unit_off_on | <= 0.2 | 0.43084 | 0.411168 | 0.454582 | 0.408811 |  | fail, pending |
| unit_on_q | >= 40 | 43.8114 | 27.3875 (not judged) | 60.8293 (not judged) | 33.3043 (not judged) |  | pass |
| varactor_slope | >= 0.18 | 0.400519 | 0.368502 | 0.432992 | 0.400249 |  | pass |

Phase noise is an ESTIMATE, not a simulated spectrum: white noise through
the ISFs at the tank and tail nodes (each device's density from .noise at
12 frozen points), flicker both through each source's ISF dc term and by
pushing each bias node after its last filter, the row taking white plus the
worse flicker part. Its parts at tt (dBc/Hz at 1 MHz, VTUNE 0.2 / 0.6 /
1.0 V, same run):

| code | white | ISF flicker | pushing flicker | row's figure |
|---|---|---|---|---|
| 0 | -125.04 / -125.03 / -124.94 | -129.46 / -129.33 / -128.38 | -127.31 / -127.26 / -126.50 | -123.02 / -122.99 / -122.64 |
| 63 | -121.33 / -121.35 / -121.17 | -121.47 / -121.70 / -121.09 | -118.55 / -118.78 / -118.55 | -116.71 / -116.87 / -116.65 |

Every point has a figure: code 63 at fast, 0.2 V, refused by the previous
reading, reads since the phase is read on crossings placed on the cubic
through four samples and each injection's settle is fitted (doc/failures.md,
item 30). Other figures of that run: DEVSTRESS; BANDWALK; the start-up
slow node's error at most SLOWNODE. The crossings of the
specification's ranges are in runs/crossings.md (`make crossings` at commit
6f2a644, outside CI): every block's shortest bench runs at all four; the
divider, dead at ss devices with bcs passives before that commit, now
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
- Debian's make and python3-venv (installed by the commands below when run as
  root); Python packages from requirements.txt (gdstk, NumPy, pytest) go into
  build/venv.

## Two commands

On a fresh machine, from a clone, each does all its set-up:

    make typical    # the main job at the typical corner: the whole circuit at
                    # codes 0, 32 and 63 from enable, printing frequencies,
                    # Kvco and supply current
    make test       # the tests: pytest, then `signoff run` whole on each
                    # configuration in signoff/ (prints signoff/pending)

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
are lower than the kvco row's, which the kvco bench reads with both windows
settled (KVCOTT at tt over its eight codes, VTUNE 0.55 to 0.65 V). Until
this landing the kvco bench read its lower window before the bank's switch
nodes had settled and printed 46.0 to 48.2 MHz/V (doc/failures.md, item 35).

## Layout of the project

- `spice/`: one block a file (core, capbank, varbank, decode, buffer, divider,
  bias), the coil model, the top `nyatank.spice` (nyatank: the analog part
  nyatank_ana and the decode), and `sizes.spice`, the size table generated by
  `nyatank/sizing.py` (`make sizes`).
- `layout/`: `core.py` and `capbank.py` (gdstk, the kit's PCells through
  KLayout), `extracted.py` (Magic's fingers merged into one device with a
  multiplier), `png.py`; PNGs in doc/ (doc/layout_core.png,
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
- `doc/`: design notes, design failures (doc/failures.md), the review table
  (doc/design_review.rst), layout PNGs. `runs/`: recorded results.

## CPU time

The clean-clone CI run of commit 6f2a644 (`.ci/run` with an empty HOME, 8
cores, 2026-12-23) took **285.4 CPU-minutes** (user + system of all its
processes) and **43.2 minutes** of wall time (a `make crossings` at the
lowest priority, nice 19, shared the machine with it). Both are over the budget of
180 CPU-minutes and 30 minutes on 8 cores (design review L6): on a two-core
machine the run would take about 143 minutes, past CI's 120. This is open:
the phase-noise benches take half of it. Each bench's CPU in that run, in
CPU-seconds, read from /proc every half second by nyatank/cpuwatch.py (the
tool behind `make cpu`); the table below is copied from its output,
runs/cpu.md, in the order of the sum, with the small benches in one row:

| bench | tt | slow | fast | slow_cold | sum |
|---|---|---|---|---|---|
| pn_code63 (3 VTUNE points) | 923 | 850 | 1748 | 855 | 4376 |
| pn_code0 (3 VTUNE points) | 858 | 839 | 1482 | 829 | 4008 |
| startup (2 VTUNE points) | 355 | 345 | 357 | 343 | 1401 |
| kvco | 258 | 252 | 262 | 263 | 1035 |
| step | 202 | 199 | 206 | 211 | 818 |
| band_walk (tt only) | 817 |  |  |  | 817 |
| step_boundary | 170 | 169 | 175 | 182 | 696 |
| chain | 155 | 146 | 159 | 157 | 616 |
| held_check | 135 | 123 | 130 | 125 | 514 |
| divider (and 20 mismatch samples at tt, 293 s) | 14 | 17 | 15 | 16 | 356 |
| tuning_port | 143 | 63 | 55 | 80 | 341 |
| stress | 75 | 77 | 76 | 77 | 304 |
| held_dc | 47 | 44 | 39 | 39 | 169 |
| current (tt only) | 125 |  |  |  | 125 |
| range | 30 | 29 | 28 | 29 | 115 |
| decode_truth | 24 | 23 | 25 | 24 | 95 |
| divider_low | 18 | 17 | 17 | 17 | 69 |
| headroom (slow_cold only) |  |  |  | 34 | 34 |
| varactor_cv, unit_cv, capbank_cv, core_gneg, cpuwatch's own test | | | | | 18 |
| other (signoff itself, builds, DRC, LVS, extraction, pytest) | | | | | 1104 |

At fast the phase-noise points where the reading still moved ran the
estimate twice (doc/failures.md, item 30), hence their double CPU.
