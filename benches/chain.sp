* chain: the main function of the whole circuit from rest. EN rises at 2 ns
* through its kit buffer with the code pins at 31 and VTUNE at 0.6 V; no kick,
* the tank starts from the circuit's own operating point and a seeded noise
* current (trrandom, as in startup.sp: 1.4 uA sigma every 47 ps, the density
* of the 2 uA every 23 ps it had before, with half the breakpoints); at 35 ns the
* code pins step to 32 (every bit flips, 100 ps edges behind 1 kOhm) while it
* runs; after the bank has settled (5 tau of its slowest switch node, 20 ns)
* the ratio f_tank / f_DIVI is read over the last 20 divider periods, both
* sustained. The divider's latches start from a defined state (M1).
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 12 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): the figure is a
* ratio of two frequencies read in one window; at every corner it read 2 at
* 12 ps as at 8 ps (extracted core and bank, other blocks schematic), for two thirds of the time points (doc/failures.md item 44).
.include ip_harness.spice
.include ip_codes.spice
.param vdd=1.2 t_en=2n code=31 code2=32 t_code=35n
.ic v(divq_p)=1.2 v(divq_n)=0.8
VRN RN 0 trrandom(2 47p 0 1 0)
RRN RN 0 1k
BNOISE xdut.xana.tank_p xdut.xana.tank_n I={1.4u}*v(RN)
.control
set wr_singlescale
set wr_vecnames
save xdut.xana.tank_p xdut.xana.tank_n divi_p divi_n
foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
  altermod xdut.xana.xvar.$v:dsubw vj=0.3357
end
option method=trap
tran 12p 75n
wrdata chain.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n) v(divi_p) v(divi_n)
.endc
