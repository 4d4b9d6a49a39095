* buffer: CML differential buffer between the tank and the divider's clock.
* Ports: INP INN (tank nodes TANK_P/TANK_N), OUTP OUTN (divider CKP/CKN),
* VDD VSS, IREF (50 uA sourced in by the bias block), EN (high = on).
*
* The tank is AC-coupled through cap_cmim to the pair's gates, which sit at
* their own bias VB through rppd. VB comes from a replica leg that tracks the
* pair's V_GS, so the tail keeps some V_DS at every corner. The tail is an
* NMOS mirror, 20:1 from a local diode fed by IREF. EN low pulls the mirror
* gate to VSS and opens the replica leg.
* Measured by benches/divider_block.sp (buffer and divider alone, a 0.9 V
* differential 3.2 GHz sine for the tank, IREF from 50 and 100 uA bench
* current sources), run at the four corners by `signoff sim --schematic`
* from a scratch configuration that lists the deck (tree of 9e2d85e, this
* deck, 2026-12-25): tail 0.896 / 0.820 / 0.943 / 0.822 mA and VDD current
* (tail and replica leg) 0.916 / 0.834 / 0.970 / 0.834 mA at tt / slow /
* fast / slow_cold; clock 0.558 / 0.570 / 0.536 / 0.569 V differential peak.
* Budget: 1.2 mA (architecture section 3).
.subckt buffer INP INN OUTP OUTN VDD VSS IREF EN

* --- input coupling (tank side) ---
* cap_cmim 8u x 8u, 96 fF (1.5 fF/um2): against about 20 fF of pair gate it
* passes about 0.8 of the tank swing, and in series with the gate loads the
* tank by about 17 fF a side.
XCIP INP GP cap_cmim w=8u l=8u
XCIN INN GN cap_cmim w=8u l=8u
* rppd 0.5u x 19u, about 9.8 kOhm a side to VB (260 Ohm/sq): about 20 kOhm
* differential across the tank, over the 5 kOhm that the tank's loss budget
* allows the buffer; with about 115 fF at the gate the high-pass corner is
* about 140 MHz, under the 2.2 GHz band edge.
XRBP GP VB VSS rppd w=0.5u l=19u
XRBN GN VB VSS rppd w=0.5u l=19u
* estimated wire load: tank feed and MIM bottom plate, a side
CWIP INP VSS 3f
CWIN INN VSS 3f
* estimated wire load: gate net, a side
CWGP GP VSS 2f
CWGN GN VSS 2f

* --- gate bias VB (replica of the pair's V_GS plus about 0.17 V) ---
* PMOS 1u / 0.13u switch: on when EN is high (ENB low), opens the leg when
* disabled; small, it drops tens of mV at the leg's 20 uA.
XPSW VR1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* rppd 0.5u x 30u, about 15.4 kOhm: sets the leg's current, about 20 uA at
* 1.2 V (VDD current less the tail in the run above: 20 uA at tt).
XR1 VR1 VB VSS rppd w=0.5u l=30u
* rppd 0.5u x 16u, about 8.3 kOhm: VB sits about 0.17 V (8.3 kOhm x 20 uA)
* above the replica's V_GS, which leaves the tail that V_DS at balance.
XR2 VB VR2 VSS rppd w=0.5u l=16u
* replica 0.5u / 0.13u at about 20 uA: near the pair's density at balance
* (about 450 uA in 10u).
XMR VR2 VR2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* cap_cmim 10u x 10u, 150 fF: holds VB against the gates' common-mode ripple
* at 2f; with about 6 kOhm at VB (the two resistors in parallel) its time
* constant is about 1 ns.
XCVB VB VSS cap_cmim w=10u l=10u

* --- differential pair and loads ---
* 10u / 0.13u in 5 fingers, minimum L for speed: the tail switches fully
* with about 0.4 V differential at the gates (about 45 uA/um at balance).
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=5
XM2 OUTP GN TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=5
* rppd 2u x 4.4u, about 604 Ohm: 0.90 mA of tail gives the clock's 0.56 V
* differential peak at tt (run above), enough to switch the divider's clock
* pairs fully (doc/failures.md item 5); output common mode about VDD - 0.27 V;
* with about 60 fF of clock gates, drains and wire the pole is about 4.4 GHz.
XRLP VDD OUTP VSS rppd w=2u l=4.4u
XRLN VDD OUTN VSS rppd w=2u l=4.4u
* estimated wire load: route to the divider's clock gates, a side
CWOP OUTP VSS 5f
CWON OUTN VSS 5f

* --- tail mirror ---
* IREF (sourced in by the bias block's PMOS mirror) is the mirror gate.
* diode 4u / 0.5u in 2 fingers at 50 uA (12.5 uA/um): low overdrive, so the
* tail is near saturation at its 0.17 V of V_DS; L = 0.5u for output
* resistance. The tail still carries under its 1.0 mA: 0.90 mA at tt, 0.82
* at slow and slow_cold (run above).
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* tail 80u / 0.5u in 40 fingers, 20 x the diode: 1.0 mA when saturated.
XMT TAIL IREF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* cap_cmim 5u x 5u, 37.5 fF: decouples the mirror gate against the tail's
* C_gd kick.
XCVM IREF VSS cap_cmim w=5u l=5u

* --- enable ---
* inverter (PMOS 1u, NMOS 0.5u, L 0.13u), minimum size: ENB = not EN drives
* two small gates.
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* NMOS 2u / 0.13u: pulls the mirror gate down when disabled; 50 uA leaves it
* under 50 mV.
XMPD IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends buffer
