# nyatank

nyatank is a wide-band LC VCO hard block for the local-oscillator synthesizer
of an industrial transceiver, in IHP SG13G2 on 1.2 V sg13_lv devices. One VCO
covers 2.4 to 3.0 GHz at every corner through a 6-bit capacitor bank, and
holds Kvco and the frequency step each within 1.6:1 over the band by
switched-capacitor compensation: a MOS-varactor bank switched by the band
(MSB) code raises the tuning slope at the low bands, and a gain-interval bank
on the LSBs reuses band capacitors to even out the step. Supply 1.08 to
1.32 V, -40 to 105 C. This is the first cut: every block is hand-written
SPICE with first-cut transistors; the layout, the 64-code model and the logic
are not built yet (see signoff/pending).

```
 CODE<5:3> --> decode (sg13g2 cells) -- BON/BOFF 1..7 --> capbank: 7 band units ---+
 CODE<2:0> -->  thermometer, NOR     -- LON/LOFF 0..2 -->  + 3 LSB units           |
                slices, both         -- SON/SOFF kj  -->  + 21 slices (reuse)      |
                polarities           -- VON/VOFF 1..7 --> varbank: main + 7 units -+ TANK_P/N
 VTUNE ----------------------------------------------------^                       +- coil (1.2 nH, Q 10)
 IBIAS, EN --> bias -- ICORE --> core: NP pair (NMOS cap-coupled) + NMOS tail ----+
                    -- IBUF  --> buffer (CML) <-------------------------------------+
                    -- IDIV  --> divider (CML master-slave /2) --> DIVI_P/N, DIVQ_P/N (50 fF each)
```

## Results

Figures from the schematic (first-cut transistors, estimated wire loads), from
the full run `signoff run signoff/nyatank.toml` at commit b7368fc (2026-12-23), its spec/ folders; the
slow column from `signoff run signoff/slow_standin.toml` of the same commit.
At the slow corner (ss, 1.08 V, 105 C) the kit's varactor model stops ngspice,
so the locked rows there are open (signoff/pending); "stand-in" is the
stand-in configuration, whose varactor well diode is mended (docs/failures.md,
item 12). Phase noise is an ISF estimate, not a simulated spectrum (white noise
plus flicker through the dc term of the ISF; the bound for any sign of each
source's modulation is 19 to 22 dB higher: -98.1 to -106.0 dBc/Hz).

| row (limit) | tt | slow_cold | fast | slow |
|---|---|---|---|---|
| f, code 0 at 0.2 V (<= 2.4 GHz) | 2.284 | 2.205 | 2.367 | stand-in 2.205 |
| f, code 63 at 1.0 V (>= 3.0 GHz) | 3.143 | 3.075 | 3.215 | stand-in 3.070 |
| Kvco max/min at 0.6 V, eight codes (<= 1.6; stretch 1.35) | 1.087 | 1.040 | 1.173 | open |
| step max/min at 0.6 V, eight codes (<= 1.6) | 1.163 | 1.159 | 1.168 | open |
| band-boundary step max/min, 7->8 ... 55->56 (project row, <= 1.6) | 1.148 | 1.082 | 1.206 | open |
| phase noise at 1 MHz, code 0, VTUNE 0.2/0.6/1.0 V (<= -105; stretch -112 at tt) | -124.9 / -124.8 / -124.7 | -125.3 / -125.3 / no figure (a) | -125.6 / no figure (a) / -125.4 | open |
| phase noise at 1 MHz, code 63 (<= -105; stretch -112 at tt) | -119.0 / -118.9 / -118.8 | -121.3 / -121.4 / -121.3 | -118.2 / -118.0 / -118.0 | open |
| start-up t90, code 0, VTUNE 0.2 / 1.0 V (<= 50 ns) | 20.8 / 20.6 | 23.6 / 22.2 | 14.8 / 14.4 | open |
| start-up t90, code 63 (<= 50 ns) | 11.5 / 11.3 | 12.2 / 12.0 | 9.4 / 9.3 | open |
| divider duty at code 63, 1.0 V, 50 fF (47 to 53%) | 50.00 | 50.00 | 50.00 | stand-in 50.00 |
| divider duty, 20 mismatch samples at tt, 3 sigma (47 to 53%) | 49.64 to 50.37 | | | |
| divider ratio f_tank/f_DIVI at code 63 / code 0 (project rows, 1.99 to 2.01) | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | stand-in 2.000 / 2.000 |
| supply current, worst of codes 0 and 63, VTUNE 0.2 / 1.0 V (<= 10 mA at tt) | 6.64 / 6.64 | | | |
| function: f_tank/f_DIVI after 31 -> 32 while running (1.99 to 2.01) | 2.000 (f_tank 2.719 GHz) | 2.000 | 2.000 | open |
| band walk, non-rising steps over 14 codes (0, tt) | 0 | | | |
| decode truth table, errors over 64 codes (project row, 0) | 0 | 0 | 0 | 0 |
| tail current at slow_cold, oscillating (project row, >= 2.45 mA) | | 2.92 | | |
| tuning port pole (project row, >= 10 MHz) | 34.7 MHz | 36.3 MHz | 32.8 MHz | open |
| switched unit off/on, worst size (project row, <= 0.20) | 0.40 (b) | 0.38 | 0.42 | 0.38 |
| switched unit on-Q at 2.28 GHz, worst size (project row, >= 40 at tt) | 43.5 | 32.9 | 60.4 | 27.1 |
| overlap (model), model agreement | not built | | | |

(a) the estimator could not read one of ngspice's printed operating points
(ngspice's notes on stderr landed inside it); nyatank/isf.py now reads stdout
alone, and the clean-clone CI run at commit 349e07c gave -125.3 (slow_cold,
1.0 V) and -125.6 dBc/Hz (fast, 0.6 V) there. (b) the smallest slice (7,0); every other size is 0.16 or less.

The main job (`make typical`: `signoff sim signoff/typical.toml typical
--corner tt`, tt, schematic, at commit 78ea724, which made each code start from
enable): each code starts from enable (EN edge, no kick) and oscillates;
frequency rises with code and with VTUNE:

| code | f at VTUNE 0.55 / 0.65 V (MHz) | Kvco (MHz/V) | supply current (mA) |
|---|---|---|---|
| 0 | 2295.7 / 2299.8 | 41.5 | 6.63 |
| 32 | 2717.1 / 2721.4 | 42.9 | 6.62 |
| 63 | 3124.1 / 3128.6 | 45.5 | 6.59 |

## What it needs

- `signoff`, the project's sign-off command (on this machine's PATH). It judges
  every row of the specification over the corners. **Only a last line
  `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means all that failed is on the
  pending list (signoff/pending); `SIGNOFF FAIL` is a failure.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- Debian's make and python3-venv (installed by the commands below when run as
  root); Python packages from requirements.txt go into build/venv.

## Two commands

On a fresh machine, from a clone, each does all its set-up:

    make typical    # the main job at the typical corner: the whole circuit at
                    # codes 0, 32 and 63, printing frequencies, Kvco and current
    make test       # the tests: pytest, then `signoff run` whole on each
                    # configuration in signoff/ (prints signoff/pending)

`.ci/run` installs what it uses and calls `make test`.

## Layout of the project

- `spice/`: one block a file (core, capbank, varbank, decode, buffer, divider,
  bias), the coil model, the top `nyatank.spice`, and `sizes.spice`, the size
  table generated by `nyatank/sizing.py` (`make sizes`).
- `benches/`: plain ngspice decks; `ip_harness.spice` and `ip_codes.spice` feed
  the whole IP through real source impedances.
- `nyatank/`: Python product code: `measure.py` (frequency, Kvco, step, duty,
  t90, only from a sustained oscillation), `isf.py` and `pn.py` (the
  phase-noise estimate), `sizing.py`, `codemap.py`, and the benches' post
  scripts. Tests in `tests/`.
- `signoff/nyatank.toml`: benches, cells and spice settings; it includes
  `signoff/nyatank.limits.toml`, the specification's locked limits.
- `docs/`: design notes, the review table, design failures;
  `doc/design_review.rst`: cases from the second review of the plan.

## CPU time of each bench

Seconds from each run's deck to its last log line in the full run named
above (8 runs at a time on 8 cores, one thread each, so close to its CPU
time), in minutes. At the slow corner every whole-IP run stops within seconds
(the varactor model); its stand-in takes 1.1 minutes. The whole run took 37
minutes on 8 cores (2238 s wall, 15173 s CPU), over CI's 30-minute aim; the
whole of `.ci/run` on a clean clone with an empty HOME took 40 minutes at
commit 349e07c (2390 s wall, 13892 s CPU) and 37 minutes at commit 288d560
(2199 s wall, 12442 s CPU; the nyatank run alone 1834 s), and 35 minutes at
commit 274329a (2118 s wall, 11814 s CPU), each ending SIGNOFF OPEN for
nyatank and PASS for slow_standin and typical.

| bench | tt | slow_cold |
|---|---|---|
| range | 1.1 | 1.0 |
| kvco | 8.2 | 7.8 |
| step | 8.3 | 8.6 |
| step_boundary | 7.1 | 7.1 |
| startup (each VTUNE point) | 5.3 / 5.6 | 5.4 / 5.3 |
| divider (and each of 20 mismatch samples at tt) | 0.7 (0.6 to 0.8) | 0.7 |
| divider_low | 0.6 | 0.9 |
| current (each VTUNE point, tt only) | 0.9 / 1.0 | |
| chain | 3.3 | 3.4 |
| band_walk (tt only) | 8.9 with 30 ns holds; 12.7 with the 50 ns holds now in the deck (clean-clone CI run at 349e07c): over the 10-minute aim | |
| pn_code0 (each VTUNE point) | 5.3 to 5.6 | 5.9 to 6.2 |
| pn_code63 (each VTUNE point) | 4.6 to 5.1 | 4.6 to 4.9 |
| decode_truth | 0.4 | 0.4 |
| headroom (slow_cold only) | | 0.4 |
| tuning_port | 0.9 | 1.8 |
| unit_cv, varactor_cv | under 0.1 | under 0.1 |
| typical (signoff/typical.toml, tt only; from enable) | 6.3 (a `signoff sim` beside a CI run) | |
