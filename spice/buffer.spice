* buffer: CML differential buffer between the tank and the divider's clock.
* Ports: INP INN (tank nodes TANK_P/TANK_N), OUTP OUTN (divider CKP/CKN),
* VDD VSS, IREF (50 uA sourced in by the bias block), EN (high = on).
*
* The tank is AC-coupled through cap_cmim to the pair's gates, which sit at
* their own bias VB through rppd. VB comes from a replica leg that tracks the
* pair's V_GS, so the tail keeps some V_DS at every corner (at balance,
* operating point: 0.17 V at tt, 0.10 V at slow_cold). The tail is
* an NMOS mirror from a local diode fed by IREF (20:1, 1.0 mA when
* saturated). EN low pulls the mirror gate to VSS and opens the replica leg:
* no current flows (6.5 nA in the schematic at tt).
* Budget: 1.2 mA (tail + replica leg ~22 uA; IREF itself is the bias block's
* leg). The schematic draws 0.92 mA at tt, 0.83 mA at slow, 0.97 mA at fast
* (benches/divider_block.sp, transient): the tail sits at V_DS ~0.17 V (tt).
* Tank load budget: <= 0.06 pF differential, > 5 kOhm loss; the schematic
* loads the tank with ~11 fF and ~17 to 21 kOhm differential (small-signal
* AC at tt, 2.3 to 3.2 GHz), ~9.4 fF and ~21 to 23 kOhm at 0.88 V peak
* (fundamental of a tt transient).
.subckt buffer INP INN OUTP OUTN VDD VSS IREF EN

* --- input coupling (tank side) ---
* 8u x 8u cap_cmim = 96 fF: against ~20 fF of pair gate it passes ~0.8 of
* the tank swing, and in series with the gate it loads the tank by only
* ~17 fF a side (~9 fF differential).
XCIP INP GP cap_cmim w=8u l=8u
XCIN INN GN cap_cmim w=8u l=8u
* rppd 0.5u x 19u = 9.8 kOhm a side to VB: ~20 kOhm differential, far above
* the 5 kOhm loss limit; with ~115 fF at the gate the high-pass corner is
* ~140 MHz, well under 2.2 GHz.
XRBP GP VB VSS rppd w=0.5u l=19u
XRBN GN VB VSS rppd w=0.5u l=19u
* estimated wire load: tank feed and MIM bottom plate, a side
CWIP INP VSS 3f
CWIN INN VSS 3f
* estimated wire load: gate net, a side
CWGP GP VSS 2f
CWGN GN VSS 2f

* --- gate bias VB (replica of the pair's V_GS plus ~0.2 V) ---
* PMOS switch: on when EN high (ENB low), opens the leg when disabled.
XPSW VR1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* rppd 0.5u x 30u = 15.4 kOhm (typ): sets ~22 uA in the leg at 1.2 V.
XR1 VR1 VB VSS rppd w=0.5u l=30u
* rppd 0.5u x 16u = 8.3 kOhm (typ): ~0.17 V above the replica's V_GS, the
* tail's V_DS at balance (VB = 0.86 V at tt, 0.84 V at slow_cold).
XR2 VB VR2 VSS rppd w=0.5u l=16u
* replica at the pair's density at balance (25 uA in 0.5u vs 500 uA in 10u).
XMR VR2 VR2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* VB decoupling: 10u x 10u = 150 fF holds VB against the 2f ripple of the
* gates' common mode; with ~6 kOhm at VB it settles in ~1 ns after EN.
XCVB VB VSS cap_cmim w=10u l=10u

* --- differential pair and loads ---
* 10u / 0.13u in 5 fingers: 1.0 mA switches fully with ~0.4 V differential
* at the gate (50 uA/um at balance, V_GS ~0.6 V at tt).
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=5
* rppd 2u x 4.4u = 604 Ohm (typ): ~0.55 V single-ended swing at 0.92 mA,
* enough to switch the divider's clock pairs fully (0.42 V was not: see
* divider.spice); output CM ~VDD - 0.28 V; with ~60 fF of clock gates,
* drains and wire the pole is ~4.4 GHz.
XRLP VDD OUTP VSS rppd w=2u l=4.4u
XRLN VDD OUTN VSS rppd w=2u l=4.4u
* estimated wire load: route to the divider's clock gates, a side
CWOP OUTP VSS 5f
CWON OUTN VSS 5f

* --- tail mirror ---
* IREF (sourced in by the bias block's PMOS mirror) is the mirror gate.
* diode 4u / 0.5u at 50 uA (12.5 uA/um): low overdrive (~0.18 V at tt), so
* the tail is near saturation at ~0.17 V (it loses ~8% at tt, more at the
* slow corners, see the currents above); L = 0.5u for output resistance.
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* tail 80u / 0.5u in 40 fingers = 20 x the diode: 1.0 mA when saturated.
XMT TAIL IREF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* mirror-gate decoupling: 5u x 5u = 37.5 fF against the tail's C_gd kick.
XCVM IREF VSS cap_cmim w=5u l=5u

* --- enable ---
* inverter: ENB = not EN (min-size, drives two small gates)
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-down of the mirror gate when disabled: 2u pulls 50 uA to < 50 mV.
XMPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends buffer
