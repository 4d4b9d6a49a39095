# nyatank: design notes

Figures here come from the schematic (first-cut transistors, estimated wire
loads), each naming its run. "Scratch run" means a plain ngspice deck run by
hand while sizing, not a bench in signoff/nyatank.toml; such figures are
design inputs, and the benches report them again.

## Core: capacitively coupled NMOS pair (design review R1)

The DC-coupled NP stack does not fit. Scratch run (half core balanced at DC,
1.75 mA a side, PMOS 150/0.13 um, NMOS 60/0.13 um, ideal tail current):

| corner | L (um) | tank CM (V) | tail node (V) |
|---|---|---|---|
| slow_cold (ss, 1.08 V, -40 C) | 0.13 | 0.40 | -0.26 |
| slow_cold | 0.5 | 0.29 | -0.29 |
| slow_cold | 1.0 | 0.16 | -0.44 |
| tt | 0.13 | 0.60 | 0.00 |
| fast (ff, 1.32 V, -40 C) | 0.13 | 0.76 | 0.16 |

A negative tail node means the ideal current source had to pull it below
ground: the stack needs more than the supply. Longer channels lower Vt but
raise the overdrive at this current, so V_SG,p + V_GS,n grows; even at tt the
tail has no headroom. The DC-coupled option therefore fails the 70% test at
slow_cold, and the core is built the other way the plan allows:

- the PMOS pair stays DC cross-coupled and sets the tank's common mode at
  VDD - V_SG,p;
- the NMOS pair is cross-coupled through cap_cmim (14 x 14 um) with its gates
  biased through rppd (10 kOhm) from VBN = VDD - I R (a 100 uA mirror leg
  through 3.3 kOhm), which takes V_GS,n out of the stack.

Scratch run of that core with the coil and an ideal tank capacitor, oscillating
(averages over 30 to 40 ns):

| corner | tank CM (V) | tail node (V) | VDD current incl. 100 uA reference (mA) |
|---|---|---|---|
| tt | 0.70 | 0.25 | 3.65 |
| slow_cold | 0.54 | 0.11 | 2.87 |
| slow (ss, 1.08 V, 105 C) | 0.58 | 0.14 | 2.67 |
| fast | 0.85 | 0.38 | 3.99 |

At slow_cold the tail carries about 2.8 mA, 79% of its 3.5 mA (the 70% test
holds). The core adds about 0.29 pF to the tank (from the frequency shift
against the ideal tank), inside the 0.60 pF budget. The headroom bench
(benches/headroom.sp) prints each stack term and the tail current at every
corner.

## Tank capacitance: the plan's fixed budget came out low

The plan budgeted 1.97 pF of fixed capacitance at code 63. The first
schematic oscillated at 4.92 GHz at code 63 and 0.6 V (0.87 pF in all), so two
anti-parallel fixed MIMs (about 20 x 20 um each, sized by nyatank/sizing.py
from the measured remainder) bring the top code to its target. This is the
"spare" the plan left open, now used on purpose.

## Bank sizing: switch-node parasitics and bias resistors

nyatank/sizing.py sizes each switched element from its wanted on-less-off
capacitance with the switch node's parasitic in the sum (switch junctions
0.51 fF/um, 2 fF wire estimate, the bias resistor's own capacitance). The
first cut with rppd bias resistors sized for a 4 ns node time constant gave
the smallest slices 400 um of rppd (19 fF of its own, scratch AC run) against
a 6 fF MIM: the in-band step at band 1 came out 7.3 MHz against 13.1 (see
doc/failures.md). The bias resistors are now rhigh (a fifth of the length
for the same resistance) and at most 60 kOhm.

Scratch tank runs (core, coil, capbank, varbank, bias; controls from DC
sources; tt; VTUNE 0.55 and 0.65 V) after that change:

| code | f at 0.6 V (MHz) | Kvco (MHz/V) |
|---|---|---|
| 0 | 2297.8 | 40.3 |
| 9 | 2416.2 | 40.9 |
| 18 | 2535.1 | 41.5 |
| 27 | 2653.7 | 42.0 |
| 36 | 2773.2 | 42.7 |
| 45 | 2891.8 | 43.2 |
| 54 | 3010.9 | 43.7 |
| 63 | 3129.5 | 44.2 |

Band-boundary steps 13.9 to 16.2 MHz against in-band steps near 12.9 to
13.3 MHz: band unit k's switched capacitance is slightly large, most at unit
1, which points at the varactor unit's tuning-less-parked estimate
(VAR_PARK_DELTA). Left as is in this cut (the boundary max/min is inside 1.6).

## Varactor

sg13_hv_svaricap, w = 9.74 um, l = 0.8 um, Nx = 1, one gate against the well
(scratch AC run at tt, 2.5 GHz): 14.6 fF at V_GW = -2 V, 31.8 fF at 0 V,
38.7 fF at +1 V; the steepest part is near V_GW = -0.2 V. With the tank's
swing, two w = 9.74 um Nx = 10 devices on the tank gave Kvco 84 MHz/V near
2.94 GHz (scratch tank run), an effective slope of about 0.42 of its
capacitance per volt, well above the plan's 0.18/V (0.15/V would have stopped
the sizing). The benches/varactor_cv.sp bench prints the C-V and the
effective slope at each corner.

## Headroom bench, first cut

benches/headroom.sp (code 0, VTUNE 0.6 V, whole tank, schematic), before the
tail was widened and VBN raised (XRB 6 -> 4.5 um, tail 140 -> 210 um):

| corner | V_SG,p DC / osc (V) | V_GS,n DC / osc (V) | V_DS,tail DC / osc (V) | tail current DC / osc (mA) | tank CM osc (V) |
|---|---|---|---|---|---|
| tt | 0.581 / 0.493 | 0.644 / 0.606 | 0.227 / 0.265 | 3.24 / 3.35 | 0.707 |
| slow_cold | 0.638 / 0.573 | 0.674 / 0.648 | 0.092 / 0.118 | 2.15 / 2.47 | 0.507 |
| fast | 0.561 / 0.474 | 0.646 / 0.610 | 0.339 / 0.376 | 3.85 / 3.91 | 0.846 |

At slow_cold the tail carried 61% of 3.5 mA at DC and 70.7% oscillating, at
the edge of the plan's 70%; hence the change. The project row tail_headroom
(signoff/nyatank.toml) now holds the oscillating tail current at slow_cold to
at least 2.45 mA; its figure is in the README's table.

## Junction areas

A scratch deck with sg13_lv_nmos w = 60 um, ng = 12, and w = 1 um, ng = 1,
as/ad/ps/pd left at 0 (as in every block), listed by `show` at tt: as 12.9 and
0.34 pm^2, ad 11.4 and 0.34 pm^2, ps 75.2 and 2.68 um, pd 64.6 and 2.68 um:
the kit's model computes them, per finger count, when they are not given.

## rppd noise in .noise

A scratch deck: rppd w = 0.5 um, l = 20 um (10.30 kOhm by .op, res_typ) from
a node to ground, .noise of that node at 1 MHz, 27 C: 13.064 nV/sqrt(Hz),
against sqrt(4kTR) = 13.064 nV/sqrt(Hz). The kit's poly resistor makes its
thermal noise, so the phase-noise estimator's frozen-point .noise counts the
core's gate-bias resistors.
