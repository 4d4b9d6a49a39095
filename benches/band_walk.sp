* band_walk: the whole circuit across every band boundary, 7 -> 8, 15 -> 16,
* ... 55 -> 56, at VTUNE = 0.6 V (design review R2), with the transistor
* decode: one run a boundary (seven runs, one ngspice process). Each run
* starts at code 8k-1 from a kick and reads it over 9 to 20 ns; at 20 ns the
* code pins step to 8k (ip_codes.spice: 100 ps edges behind 1 kOhm), which is
* held 50 ns: 5 tau of the slowest switch node (7.9 ns in the CI runs at tt:
* band unit 1's node, with its bias resistor and the switch's junctions) plus
* 20 periods, which are read at the end of its hold. nyatank.post fails the
* run if the hold is shorter than 5 tau_slowest plus 20 periods of the lowest
* frequency, and prints the count of steps where the frequency did not rise
* over the fourteen codes in order (the seven boundary steps inside the runs,
* and the six in-band steps 8k -> 8k+7 between them), and the time constants
* of four switch nodes (band unit 1, LSB unit 2, slices (2,0) and (7,0)) at
* the 7 -> 8 change, the slowest as tau_slowest_ns.
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the row's figure
* is the sign of 9.5 to 11 MHz steps; against 8 ps (tt, the same deck;
* extracted core and bank, other blocks schematic) f
* reads 0.15 to 0.24 % lower, every step within 0.11 MHz, the slowest
* switch node's tau 7.87 against 7.86 ns, for two thirds of the time points
* (doc/failures.md item 44).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 vtune=0.6 code=7 code2=8 t_code=20n
.ic v(xdut.xana.tank_p)={vdd-0.3} v(xdut.xana.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n xdut.xana.xcap.u1_a xdut.xana.xcap.l2_a xdut.xana.xcap.s20_a xdut.xana.xcap.s70_a
foreach c1 7 15 23 31 39 47 55
  let c2 = $c1 + 1
  alterparam code=$c1
  alterparam code2=$&c2
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xana.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  tran 12p 70n
  wrdata band_walk_code{$c1}.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(xdut.xana.xcap.u1_a) v(xdut.xana.xcap.l2_a) v(xdut.xana.xcap.s20_a) v(xdut.xana.xcap.s70_a)
end
.endc
