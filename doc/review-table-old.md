# Review table

The project's table of the design review's findings (R1 to R10, M1 to M7):
what each found, the test or run that covers it, and its status. "Bench"
means a deck in benches/ run by `signoff run signoff/nyatank.toml` at every
corner unless named; figures are from the schematic.

| item | finding | covered by | status |
|---|---|---|---|
| R1 | The DC-coupled NP stack does not fit 1.08 V at slow_cold. | benches/headroom.sp (each stack term, tail current, at every corner); startup and range rows at slow_cold; doc/design-notes.md (the choice, with figures) | Done: NMOS pair capacitively cross-coupled. Tail current at slow_cold, oscillating: 70.7% of 3.5 mA in the first cut; after VBN was raised and the tail widened, 2.92 mA (83%), project row tail_headroom (full run at b7368fc). Start-up and range rows met at slow_cold. |
| R2 | A code walk of 8 ns a code neither settles nor measures. | benches/band_walk.sp (14 codes, prints the switch nodes' time constants; its post script fails the walk if a hold is under 5 tau_slowest + 20 periods); benches/chain.sp (31 to 32 while running, every corner) | Built. The full run at b7368fc found tau_slowest 7.8 ns (band unit 1's node) against 30 ns holds: the holds are now 50 ns, and the clean-clone CI run at 349e07c read 8.1 ns (5 tau + 20 periods = 48.7 ns). Walk: 0 non-rising steps; chain ratio 2 at tt, slow_cold, fast. |
| R3 | The bank could not be biased from its controls. | decode gives every control in both polarities (spice/decode.spice); benches/decode_truth.sp (64 codes, both polarities, on transistors); benches/unit_cv.sp prints each switch node's DC in both states | Done: 0 errors at tt, slow_cold and fast (decode block bench); switch nodes at VSS on, VDD off at every corner run. |
| R4 | Bias currents flowed the wrong way. | spice/bias.spice (PMOS turn-round); the current row; benches/headroom.sp (tail current) | Done. |
| R5 | Phase-noise formula 3 dB off; budget far from its own check. | nyatank/isf.py with 2 q_max^2 dw^2 and one-sided densities; tests/test_isf.py: ideal tank against Leeson F = 1 written in the test, within 0.5 dB (it gave -0.007 dB); linearity check printed (injection halved) | Done for the estimator; the IP's figures are in the pn rows. |
| R6 | The overlap margin was claimed, not there. | kvco bench prints an estimated span (0.8 V x Kvco at 0.6 V) at each code, step bench the steps; the model's overlap row | Open: the model bench is not built (signoff/pending). From the transistors (full run at b7368fc): span estimates 33.3 to 36.2 MHz at tt, 40.2 to 41.8 at slow_cold, 31.1 to 36.5 at fast, against steps of 11.9 to 14.3 MHz (span/step 2.2 or more at each corner run); tank common mode 0.70 V at tt, 0.51 to 0.56 at slow_cold, 0.82 to 0.84 at fast (R9). |
| R7 | Switch off/on ratio and residual. | benches/unit_cv.sp (on and off C, on-Q, off/on for band units 1 and 7, the largest and smallest slices, the LSB units) | Open: off/on 0.10 to 0.16 for every size but the smallest slice (7,0): 0.38 to 0.42 over the corners, its 2 fF wire estimate and junctions being a third of its MIM (project row unit_off_on, pending). On-Q 43.5 at tt after the switches were widened 1.2x (27 to 33 at the slow corners). |
| R8 | A core that does not oscillate could still pass. | nyatank/measure.py: sustained-oscillation rule for every frequency figure, t90 after >= 40 dB of growth; tests: ring-down and noise-only traces must fail | Done. |
| R9 | The varactor's window moves with the tank's common mode. | kvco bench prints the tank common mode and span estimate at each code, every corner; benches/varactor_cv.sp (C-V at CM 0.6, 0.7, 0.8 V) | Built; the span held at each corner is to be read from the runs; the overlap row is pending (model). |
| R10 | The varactor units' transmission gates nearly off at slow_cold. | spice/varbank.spice (long-channel gates); benches/tuning_port.sp (pole, gate resistance, parked-to-tuning settling) | Done where it runs: pole 32.8 to 36.3 MHz, gate resistance at most 1.66 kOhm, parked-to-tuning settling 6.5 to 9.1 ns at tt, slow_cold, fast (project row tuning_pole). Not at slow: the kit's varactor model stops at 105 C (signoff/pending). |
| M1 | A mismatch-free divider has a symmetric state with no way out. | every whole-IP deck gives .ic on divq_p/divq_n | Done. |
| M2 | o21ai and nand3 exist only in _1. | spice/decode.spice: gates drive inner nodes, sized inverters drive the loads | Done. |
| M3 | w at band ends, not centres. | nyatank/sizing.py sizes w at band centres | Done. |
| M4 | Kvco corner term and step product. | kvco and step rows at every corner | Built; figures in the runs. |
| M5 | Master-slave output duty does not follow its input. | divider bench (duty at its output, code 63, every corner; 20 mismatch samples) | Built. |
| M6 | The varactor table is per test structure. | benches/varactor_cv.sp; sizing from a bench (nyatank/sizing.py constants name the run) | Done: slope 0.40 of C per volt at CM 0.7 V (tt). |
| M7 | The code register lives in the soft control block. | rtl/nyatank_ctrl.sv and its reset test | Open: logic not built (signoff/pending). |
