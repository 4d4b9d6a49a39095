# nyatank

nyatank is a wide-band LC VCO hard block for the local-oscillator synthesizer
of an industrial transceiver, in IHP SG13G2 on 1.2 V sg13_lv devices. One VCO
covers 2.4 to 3.0 GHz at every corner through a 6-bit capacitor bank, and
holds Kvco and the frequency step each within 1.6:1 over the band by
switched-capacitor compensation: a MOS-varactor bank switched by the band
code (CODE<5:3>) raises the tuning slope at the low bands, and a
gain-interval bank on CODE<2:0> reuses band capacitors to even out the step.
It runs from 1.08 to 1.32 V and -40 to 105 C, takes a 100 uA reference
current, and gives the frequency over 2 in I and Q as CML outputs for the
synthesizer's divider chain. The coil is a lumped model inside the top
(spice/coil.spice: 1.2 nH differential, Q about 10; the kit has no
inductor), outside the drawn blocks. The datasheet is doc/datasheet.md.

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

## Pins

The ports of `.subckt nyatank` (spice/nyatank.spice), in order. VOB, the
off-bias rail, is an inner net, not a pin. Levels at tt are from the main
job (`make typical` on commit 6dc3208,
2026-12-25; extracted core and bank, other blocks schematic) unless a row
is named; the rows are those of the table below.

| pin | direction | level or current | what it does |
|---|---|---|---|
| VDD | supply | 1.2 V nominal (1.08 to 1.32 V); 7.52 mA at tt with IBIAS, oscillating | Supply of every block |
| VSS | ground | 0 V | Ground and substrate |
| EN | input, CMOS | VDD logic levels, active high; the benches drive it from an sg13g2_buf_2 | High runs the IP; low turns every current off (the bias block's NMOS diode and the core's, buffer's and divider's mirror gates to VSS) and holds the off-bias rail at VDD. Each rising edge gives the core's pre-charge pulse. EN must rise after VDD is within 1.08 to 1.32 V. The pre-charge at EN's rising edge sets the tail's bias from the supply at that moment. With EN held high through a slow rise of VDD, the core failed to start within the start-up row's 50 ns |
| IBIAS | input, current | 100 uA into the pin; the pin sits at 0.564 V at tt | Reference current, into an NMOS diode to VSS; the bias block turns it round into the core's, buffer's and divider's currents. EN low pulls the pin to VSS |
| VTUNE | input, analog | 0.2 to 1.0 V; the benches drive it through 1 kOhm (tuning-port pole 34.8 MHz at tt, tuning_pole row) | Fine tuning (from the loop filter): the varactor wells; the frequency rises with VTUNE, Kvco about 44 MHz/V at 0.6 V |
| CODE5, CODE4, CODE3 | input, CMOS | VDD logic levels, static while tuning; the benches put 20 fF on each | Band, CODE<5:3> (CODE5 the MSB): one of 8 bands through the binary-to-thermometer decode |
| CODE2, CODE1, CODE0 | input, CMOS | VDD logic levels, static while tuning | Code within the band, CODE<2:0>. Code 0 (every pin low) is the lowest frequency, 63 the highest; after a band-boundary step the bank's switch nodes settle in 5 tau of 7.8 ns (band_walk, tt, the run of the results below). A change of many units at once also pulls the off-bias rail VOB down, and the frequency then settles more slowly |
| DIVI_P, DIVI_N | output, CML | 0.68 to 1.18 V single-ended, 0.49 V differential peak at tt, each pin into 50 fF (the specification's load); about 610 Ohm to VDD inside | The frequency over 2, I phase (the divider's slave latch) |
| DIVQ_P, DIVQ_N | output, CML | as DIVI, into 50 fF each | The frequency over 2, Q phase (the master latch), a quarter of its period ahead of I |

One instance, after `.include spice/nyatank.spice`, its blocks
(spice/core.spice, capbank.spice, varbank.spice, decode.spice,
buffer.spice, divider.spice, bias.spice, sizes.spice, coil.spice) and the
kit's models and sg13g2 standard cells at transistor level:

```
XVCO VDD VSS EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank
```

On the synthesizer's side, the soft block `nyatank_search`
(rtl/nyatank_search.sv, with the code register nyatank_ctrl inside) picks the
band before the loop closes: ports clk (REFCLK, 20 to 52 MHz, a parameter),
rst_n, en (tie to EN), start, target (the tank frequency in 62.5 kHz units),
ck4 (f/4 from the counting tap) to code (the CODE pins), cal (the tap's
enable), hold (high while the loop filter must hold VTUNE at VHOLD, 0.62 V,
nyatank/curves.py), done and error (no CK4). A binary search in 0.4 us
windows, then a walk of up to three 3.2 us windows to the nearest code at
VHOLD: 13.35 us at most at 20 MHz, plus VTUNE's settling to VHOLD (the
header of rtl/nyatank_search.sv gives the timing). The counting tap that
gives CK4 on transistors (pins CAL and CK4) is not in this tree yet
(signoff/pending, band_select_tap); the search is proven against a VCO stub
on the model's curves (nyatank/search.py).

## Results

Every figure below is from the clean-clone CI run of commit 8889a8b
(`.ci/run` with an empty HOME on 8 cores, 2026-12-26), its
build/signoff/nyatank folder, tabled by `make results` (runs/results.md).
Source: the core and the band bank **extracted** from their drawn layouts
(`make extract`), the bias, varactor bank, decode, buffer and divider
**schematic**; rows of one block alone (unit_cv, varactor_cv, headroom,
tuning_port) run that block's schematic, and the drawn blocks' own rows are
in signoff/core.toml and signoff/capbank.toml (both SIGNOFF PASS in that
run). Each cell is the worst value at that corner over its VTUNE points
(0.2 and 1.0 V, or 0.2, 0.6 and 1.0 V for phase noise), in the row's unit;
"tt samples" are 20 mismatch samples at tt (the divider's, and the
pre-charge path's for precharge_mismatch). "signoff" is the row's
verdict in that run (", pending": the row is on signoff/pending with its
reason); "not listed" marks the stretch rows, which signoff reports as
notes; "(not judged)" marks a value at a corner that the row does not name.
The run ended SIGNOFF OPEN for nyatank (all that failed is on
signoff/pending). The model's rows (overlap, model_agreement) are the 64-code
model (nyatank/model.py, from block runs at each corner) against its own
transistor runs at the same corner; the logic rows are the RTL in Icarus
and the routed layout of the stock OpenROAD flow (the search with its code
register: the slow-corner setup slack is a CK4 flop's, at 800 MHz); the
search rows are the search's RTL against a VCO stub on the model's curves
of each corner (nyatank/search.py). The full 64-code walk at
tt is runs/walk.md (`make walk` on commit 8889a8b, whose circuits are those
of that run, with only documents changed: 0.394 % worst from the model, no
failed run). Over all 64 codes at tt the 63 steps' max/min is 1.268, 1.193
and 1.446 at VTUNE 0.2, 0.6 and 1.0 V (transistors; at 1.0 V the
band-boundary steps are the smallest, 10.3 to 11.6 MHz, since a band unit's
varactor parks near where it tunes), and Kvco's 1.183, 1.221 and 1.292
(model).

The product's figures (the specification's rows):

| row | limit | unit | tt | slow | fast | slow_cold | tt samples | signoff |
|---|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 | GHz | 2.26248 | 2.18468 | 2.34306 | 2.18533 |  | pass |
| range_high | >= 3 | GHz | 3.11878 | 3.05694 | 3.17627 | 3.06454 |  | pass |
| kvco_ratio | <= 1.6 | ratio | 1.02105 | 1.00776 | 1.03822 | 1.05394 |  | pass |
| step_ratio | <= 1.6 | ratio | 1.1479 | 1.1656 | 1.13565 | 1.169 |  | pass |
| overlap | >= 20 | % of a step | 139.236 | 114.375 | 150.043 | 140.261 |  | pass |
| phase_noise_code0 | <= -105 | dBc/Hz | -121.57 | -119.68 | -119.26 | -124.4 |  | pass |
| phase_noise_code63 | <= -105 | dBc/Hz | -114.83 | -114.11 | -112.71 | -116.76 |  | pass |
| startup_code0 | <= 50 | ns | 16.3192 | 35.9932 | 8.9174 | 24.2514 |  | pass |
| startup_code63 | <= 50 | ns | 8.71535 | 15.6669 | 5.39865 | 13.8277 |  | pass |
| divider_duty | >= 47 and <= 53 | % | 50.0003 | 50.0003 | 49.9999 | 50.0002 | 49.7367 to 50.3298 | pass |
| divider_duty_mismatch | >= 47 and <= 53 | % | 50.0003 | 50.0003 | 49.9999 | 50.0002 | 49.7367 to 50.3298 | pass |
| supply_current | <= 10 | mA | 7.54977 |  |  |  |  | pass |
| kvco_ratio_stretch | <= 1.35 | ratio | 1.02105 | 1.00776 | 1.03822 | 1.05394 |  | not listed |
| phase_noise_code0_stretch | <= -112 | dBc/Hz | -121.57 | -119.68 (not judged) | -119.26 (not judged) | -124.4 (not judged) |  | not listed |
| phase_noise_code63_stretch | <= -112 | dBc/Hz | -114.83 | -114.11 (not judged) | -112.71 (not judged) | -116.76 (not judged) |  | not listed |

The project's checks (the specification's check rows, then the design
reviews' rows in signoff/nyatank.toml):

| row | limit | unit | tt | slow | fast | slow_cold | tt samples | signoff |
|---|---|---|---|---|---|---|---|---|
| model_agreement | <= 1.5 | % | 0.3944 | 0.4258 | 0.4033 | 0.5445 |  | pass |
| function | >= 1.99 and <= 2.01 | ratio f/f_DIVI | 2 | 2 | 2 | 2 |  | pass |
| function_band_walk | <= 0 | steps | 0 |  |  |  |  | pass |
| logic_bench | <= 0 | failures | 0 |  |  |  |  | pass |
| logic_reset | <= 0 | failures | 0 |  |  |  |  | pass |
| logic_setup_slow | >= 0 | ns | 0.3772 |  |  |  |  | pass |
| logic_hold_slow | >= 0 | ns | 0.168 |  |  |  |  | pass |
| logic_setup_fast | >= 0 | ns | 0.8923 |  |  |  |  | pass |
| logic_hold_fast | >= 0 | ns | 0.0968 |  |  |  |  | pass |
| logic_routed | <= 0 | violations | 0 |  |  |  |  | pass |
| divider_ratio_top | >= 1.99 and <= 2.01 | ratio f/f_DIVI | 2 | 1.99999 | 2.00001 | 2 | 1.99999 to 2.00001 | pass |
| divider_ratio_low | >= 1.99 and <= 2.01 | ratio f/f_DIVI | 2 | 1.99999 | 2 | 1.99999 |  | pass |
| boundary_step_ratio | <= 1.6 | ratio | 1.1479 | 1.23625 | 1.27529 | 1.20748 |  | pass |
| decode_truth | <= 0 | outputs | 0 | 0 | 0 | 0 |  | pass |
| tuning_pole | >= 10 | MHz | 34.775 | 36.1675 | 32.7909 | 36.2981 |  | pass |
| tail_headroom | >= 2.45 | mA |  |  |  | 2.80012 |  | pass |
| device_stress | <= 1.65 | V | 1.2234 | 1.1005 | 1.341 | 1.1133 |  | pass |
| slow_node_error | <= 5 | mV | 0.47729 | 0.75023 | 1.18 | 0.421462 |  | pass |
| kvco_settled | <= 0.5 | % | 0.268685 | 0.201408 | 0.23077 | 0.0712373 |  | pass |
| held_decode_levels | <= 0.05 | V | 0.00143865 | 0.00294809 | 0.00151149 | 0.00284345 |  | pass |
| held_decode_frequency | <= 0.05 | % | 0.0055738 | 0.00990668 | 0.00856559 | 0.0143875 |  | pass |
| unit_off_on | <= 0.2 | ratio | 0.43084 | 0.411168 | 0.454582 | 0.408811 |  | fail, pending |
| unit_on_q | >= 40 | Q | 43.8114 | 27.3875 (not judged) | 60.8293 (not judged) | 33.3043 (not judged) |  | pass |
| varactor_slope | >= 0.18 | 1/V | 0.400519 | 0.368502 | 0.432994 | 0.400249 |  | pass |
| settled_from_enable | <= 0.5 | MHz | 0.0481707 | 0.089978 | 0.217275 | 0.117082 |  | pass |
| settled_from_enable_60ns | <= 1 | MHz | 0.0336864 | 0.235636 | 0.252673 | 0.299285 |  | not listed |
| precharge_mismatch | <= 5 | mV |  |  |  |  | 3.0003 | pass |
| gate_swing_ratio | >= 0.8 | ratio |  |  |  | 0.881947 |  | pass |
| search_margin_low | >= 0 | MHz | -0.17 |  |  |  |  | fail, pending |
| search_margin_high | >= 0 | MHz | 0.332 |  |  |  |  | pass |
| search_time | <= 16 | us | 13.35 |  |  |  |  | pass |

Phase noise is an ESTIMATE, not a simulated spectrum: white noise through
the ISFs at the tank and tail nodes (each device's density from .noise at
12 frozen points), flicker both through each source's ISF dc term and by
pushing each bias node after its last filter, the row taking white plus the
worse flicker part. Its parts at tt (dBc/Hz at 1 MHz, VTUNE 0.2 / 0.6 /
1.0 V, same run):

| code | white | ISF flicker | pushing flicker | row's figure |
|---|---|---|---|---|
| 0 | -125.77 / -125.77 / -125.70 | -131.36 / -131.77 / -131.20 | -124.22 / -124.19 / -123.70 | -121.91 / -121.90 / -121.57 |
| 63 | -121.82 / -121.86 / -121.74 | -123.75 / -123.88 / -123.60 | -115.94 / -116.03 / -115.82 | -114.94 / -115.02 / -114.83 |

At code 63 the pushing part is set by the VBN node (-117.34 dBc/Hz of
the -116.03 at 0.6 V: 23.8 nV/sqrt(Hz) on VBN at 85 MHz/V), since the core
of design review D4 (ICORE 600 uA); the row figure moved from -116.91 to
-115.02 dBc/Hz at 0.6 V against the run of bcd98d8 (doc/failures.md item
47).

Every point has a figure at the first estimate: the phase is read on
crossings placed on the cubic through four samples, each injection's settle
is fitted (doc/failures.md, item 30), and the runs are integrated
trapezoidally at 10 and 7.5 ps (item 38); each push is read after five
time constants of its filter, the tail gate and VOB with their far side
held, and VGT's noise counted once (item 45, design review D5). Other
figures of that run: the device stress row's worst is 1.341 V at fast (383
devices); the start-up slow node's error is at most 1.18 mV. The crossings of the
specification's ranges are in runs/crossings.md (`make crossings` at commit
5b21ef4, outside CI): every block's shortest bench runs at all four; the
divider, dead at ss devices with bcs passives before commit 6f2a644,
divides there (doc/failures.md, item 33); the bank's element bench misses
off/on for the smallest slice (as at the four corners) and on-Q 40, a
figure the plan sets at tt alone, at three of the four (33.2 to 36.5), both
in signoff/pending.

## Two commands

On a fresh machine, from a clone, each does all its set-up (the Python
environment in build/venv, the drawn blocks' GDS and extracted netlists):

    make typical    # the main job at tt: the whole circuit at codes 0, 32
                    # and 63 from enable, a line as each code ends
    make test       # the tests: pytest and, beside it, `signoff run` whole
                    # on each configuration in signoff/ (prints
                    # signoff/pending); this is what CI runs

`make typical` took 14.7 minutes of wall time and 17.1 CPU-minutes (user
and system, /usr/bin/time around make, the kvco bench included) on this
machine with other jobs running: about 5 minutes a code (the run of 6dc3208
below printed its last code after 13.5 minutes). `make test` took
31.2 minutes on 8 cores in the clean-clone CI run of 8889a8b (224.9
CPU-minutes, nothing else running); 33.6 minutes and 241.0 CPU-minutes in
that of 6cad8d3, and 25.3 minutes and 183.1 CPU-minutes in that of 74a6e3f,
whose decks were the same as 6cad8d3's: over the budget's 180 CPU-minutes
in all three, over its 30 minutes in the first two (signoff/pending,
ci_budget; the CPU of each bench, and what was done to keep CI within its
budget, are in runs/cpu.md and doc/cpu.md).

### The main job

`make typical` runs `signoff sim signoff/nyatank.toml typical kvco --corner
tt` (benches/typical.sp and the kvco bench beside it) and, while it runs,
nyatank/typical.py prints a line with units as each code ends (signoff
prints a bench's figures only when all its runs have ended), then the main
job's Kvco beside the kvco bench's. Each code starts from enable (EN edge
at 2 ns, the tank from seeded noise, no kick); VTUNE is 0.55 V, 0.65 V from
100 ns and 0.55 V again from 135 ns, each reading the 20 periods before 100,
135 and 170 ns; Kvco is f(0.65 V) less the mean of the two readings at 0.55
V, over 0.1 V, which cancels a drift linear in time. The reading fails
where the off-bias rail VOB was still settling enough to move Kvco by over
1 % (its bow between the readings, times its pushing read in the same run;
design review D3).

Run on commit 6dc3208 (2026-12-25; extracted core and bank, other blocks
schematic; figures computed from the run's files by nyatank/typical.py),
with the off-bias rail pre-charged at enable (design review D3):

| code | f at VTUNE 0.55 / 0.65 V (MHz) | Kvco (MHz/V) | the kvco bench's Kvco (MHz/V) | VOB's error in Kvco (%) | supply current (mA) |
|---|---|---|---|---|---|
| 0 | 2273.0 / 2277.3 | 42.67 | 42.68 | 0.03 | 7.52 |
| 32 | 2692.3 / 2696.5 | 41.41 | (not a kvco code) | 0.04 | 7.52 |
| 63 | 3096.7 / 3101.1 | 44.14 | 43.63 | 0.79 | 7.50 |

The main job's Kvco agrees with the kvco bench's within 2 % at both codes
(-0.03 and +1.18 %; `typical compare`). In the run before the pre-charge
(the tree after 9e2d85e) VOB was 845, 830 and 823 mV in the three readings
at code 63 (819 mV settled), VOB's error in Kvco 2.0 %, and the main job
refused code 63.

## What it needs

- `signoff`, the project's sign-off command (on this machine's PATH). It judges
  every row of the specification over the corners. **Only a last line
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` (exit 0) means all that
  failed is on the pending list (signoff/pending, printed whole by the tests);
  `SIGNOFF FAIL` is a failure.
- ngspice 45 (the benches); Magic, Netgen and KLayout (`signoff extract`
  and the drawn blocks' DRC and LVS); the IHP SG13G2 kit under `$PDK_ROOT`
  (ihp-sg13g2), with its sg13g2 standard cells.
- Icarus Verilog (iverilog, vvp) for the logic's benches and the decode's
  truth table; OpenROAD, Yosys and OpenROAD-flow-scripts ($FLOW_HOME, the
  ihp-sg13g2 platform) for flow/run.sh.
- Debian's make and python3-venv (installed by `make` when run as root);
  the Python packages of requirements.txt (gdstk, NumPy, Matplotlib,
  Pillow, pytest) go into build/venv.

Other targets: `make gds` and `make extract` (the drawn blocks and their
extracted netlists, which both commands make first), `make layout-png`,
`make walk` (the 64-code walk on transistors against the model,
runs/walk.md), `make curves` (the model's 64-code curves at the four
corners, tests/cases/curves_*.csv, and VHOLD from them, runs/vhold.md),
`make datasheet`, `make crossings` (the specification's
range crossings, outside CI, runs/crossings.md), `make cpu` (the tests with
each bench's CPU, runs/cpu.md), `make results` (the tables above from the
last run, runs/results.md), `make pytest` (the unit tests alone).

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
- `rtl/`: nyatank_decode.sv (the decode's logic view), nyatank_ctrl.sv
  (the code register) and nyatank_search.sv (the band-select search, which
  holds the code register; the block a synthesizer instantiates), with their
  Icarus benches (nyatank/logic.py; the search's against a VCO stub from the
  curve files, nyatank/search.py); `flow/run.sh`: the stock OpenROAD flow on
  the search with its code register, both clocks (REFCLK, CK4).
- `nyatank/`: Python product code: `measure.py` (frequency, Kvco, step, duty,
  t90, only from a sustained oscillation), `isf.py`, `push.py` and `pn.py` (the
  phase-noise estimate), `stress.py` (device voltage stress), `sizing.py`,
  `codemap.py`, `cpuwatch.py`, `results.py`, `datasheet.py` and `plots.py`
  (the datasheet), `typical.py` (the main job) and the benches' post scripts.
  Tests in `tests/`.
- `signoff/nyatank.toml`: benches, cells, faults and spice settings; it
  includes `signoff/nyatank.limits.toml`, the specification's locked limits.
  `signoff/core.toml` and `signoff/capbank.toml`: the drawn blocks, each with
  DRC, LVS and one row.
- `doc/`: the datasheet (doc/datasheet.md and its plots doc/plot_*.png,
  generated by `make datasheet` from the CI run of 8889a8b and runs/walk.md),
  design notes, design failures (doc/failures.md), the review table
  (doc/design_review.rst), layout PNGs. `runs/`: recorded results.
- CI's CPU: runs/cpu.md (generated by nyatank/cpuwatch.py) and its prose,
  doc/cpu.md.
