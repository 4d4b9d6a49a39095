* band_walk: the whole circuit walked through the codes on both sides of
* every band boundary, 7 8 15 16 23 24 31 32 39 40 47 48 55 56,
* at VTUNE = 0.6 V in one run (design review R2). The first code starts from a
* kick and is read after 20 ns; each later code is held 50 ns: 5 tau of the
* slowest switch node (7.8 ns in the first full run at tt: band unit 1's node,
* with its bias resistor and the switch's junctions) plus 20 periods, which are
* read at the end of its hold. nyatank.post fails the run if the hold is
* shorter than 5 tau_slowest plus 20 periods of the lowest frequency.
* nyatank.post prints the count of steps where the frequency did not rise, and
* the time constants of four switch nodes (band unit 1, LSB unit 2, slices
* (2,0) and (7,0)) at the 7 -> 8 change, the slowest as tau_slowest_ns.
* Code pins from sources with 100 ps edges behind 1 kOhm.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 8 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): f within 0.15 % of
* a gear run at 2 ps, where gear at 5 ps reads 0.26 % low, for about 25 % less
* CPU (step deck at tt, codes 0 1 62 63; doc/failures.md item 36).
.include ip_harness.spice
.param vdd=1.2
.ic v(xdut.xana.tank_p)={vdd-0.3} v(xdut.xana.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
VC0 CS0 0 PWL(0 {vdd*1} 20.0n {vdd*1} 20.1n {vdd*0} 70.0n {vdd*0} 70.1n {vdd*1} 120.0n {vdd*1} 120.1n {vdd*0} 170.0n {vdd*0} 170.1n {vdd*1} 220.0n {vdd*1} 220.1n {vdd*0} 270.0n {vdd*0} 270.1n {vdd*1} 320.0n {vdd*1} 320.1n {vdd*0} 370.0n {vdd*0} 370.1n {vdd*1} 420.0n {vdd*1} 420.1n {vdd*0} 470.0n {vdd*0} 470.1n {vdd*1} 520.0n {vdd*1} 520.1n {vdd*0} 570.0n {vdd*0} 570.1n {vdd*1} 620.0n {vdd*1} 620.1n {vdd*0})
VC1 CS1 0 PWL(0 {vdd*1} 20.0n {vdd*1} 20.1n {vdd*0} 70.0n {vdd*0} 70.1n {vdd*1} 120.0n {vdd*1} 120.1n {vdd*0} 170.0n {vdd*0} 170.1n {vdd*1} 220.0n {vdd*1} 220.1n {vdd*0} 270.0n {vdd*0} 270.1n {vdd*1} 320.0n {vdd*1} 320.1n {vdd*0} 370.0n {vdd*0} 370.1n {vdd*1} 420.0n {vdd*1} 420.1n {vdd*0} 470.0n {vdd*0} 470.1n {vdd*1} 520.0n {vdd*1} 520.1n {vdd*0} 570.0n {vdd*0} 570.1n {vdd*1} 620.0n {vdd*1} 620.1n {vdd*0})
VC2 CS2 0 PWL(0 {vdd*1} 20.0n {vdd*1} 20.1n {vdd*0} 70.0n {vdd*0} 70.1n {vdd*1} 120.0n {vdd*1} 120.1n {vdd*0} 170.0n {vdd*0} 170.1n {vdd*1} 220.0n {vdd*1} 220.1n {vdd*0} 270.0n {vdd*0} 270.1n {vdd*1} 320.0n {vdd*1} 320.1n {vdd*0} 370.0n {vdd*0} 370.1n {vdd*1} 420.0n {vdd*1} 420.1n {vdd*0} 470.0n {vdd*0} 470.1n {vdd*1} 520.0n {vdd*1} 520.1n {vdd*0} 570.0n {vdd*0} 570.1n {vdd*1} 620.0n {vdd*1} 620.1n {vdd*0})
VC3 CS3 0 PWL(0 {vdd*0} 20.0n {vdd*0} 20.1n {vdd*1} 70.0n {vdd*1} 70.1n {vdd*1} 120.0n {vdd*1} 120.1n {vdd*0} 170.0n {vdd*0} 170.1n {vdd*0} 220.0n {vdd*0} 220.1n {vdd*1} 270.0n {vdd*1} 270.1n {vdd*1} 320.0n {vdd*1} 320.1n {vdd*0} 370.0n {vdd*0} 370.1n {vdd*0} 420.0n {vdd*0} 420.1n {vdd*1} 470.0n {vdd*1} 470.1n {vdd*1} 520.0n {vdd*1} 520.1n {vdd*0} 570.0n {vdd*0} 570.1n {vdd*0} 620.0n {vdd*0} 620.1n {vdd*1})
VC4 CS4 0 PWL(0 {vdd*0} 20.0n {vdd*0} 20.1n {vdd*0} 70.0n {vdd*0} 70.1n {vdd*0} 120.0n {vdd*0} 120.1n {vdd*1} 170.0n {vdd*1} 170.1n {vdd*1} 220.0n {vdd*1} 220.1n {vdd*1} 270.0n {vdd*1} 270.1n {vdd*1} 320.0n {vdd*1} 320.1n {vdd*0} 370.0n {vdd*0} 370.1n {vdd*0} 420.0n {vdd*0} 420.1n {vdd*0} 470.0n {vdd*0} 470.1n {vdd*0} 520.0n {vdd*0} 520.1n {vdd*1} 570.0n {vdd*1} 570.1n {vdd*1} 620.0n {vdd*1} 620.1n {vdd*1})
VC5 CS5 0 PWL(0 {vdd*0} 20.0n {vdd*0} 20.1n {vdd*0} 70.0n {vdd*0} 70.1n {vdd*0} 120.0n {vdd*0} 120.1n {vdd*0} 170.0n {vdd*0} 170.1n {vdd*0} 220.0n {vdd*0} 220.1n {vdd*0} 270.0n {vdd*0} 270.1n {vdd*0} 320.0n {vdd*0} 320.1n {vdd*1} 370.0n {vdd*1} 370.1n {vdd*1} 420.0n {vdd*1} 420.1n {vdd*1} 470.0n {vdd*1} 470.1n {vdd*1} 520.0n {vdd*1} 520.1n {vdd*1} 570.0n {vdd*1} 570.1n {vdd*1} 620.0n {vdd*1} 620.1n {vdd*1})
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n xdut.xana.xcap.u1_a xdut.xana.xcap.l2_a xdut.xana.xcap.s20_a xdut.xana.xcap.s70_a
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
option method=trap
tran 8p 670n
wrdata band_walk.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(xdut.xana.xcap.u1_a) v(xdut.xana.xcap.l2_a) v(xdut.xana.xcap.s20_a) v(xdut.xana.xcap.s70_a)
.endc
