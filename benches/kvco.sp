* kvco: Kvco of the whole IP at VTUNE = 0.6 V over the eight codes
* 0 9 18 27 36 45 54 63: (f(0.65) - f(0.55)) / 0.1 V, both read in ONE run
* with the same largest time step (5 ps), so the solver's step sequence does
* not enter the difference (design review P5). The code is held (ip_held).
* Each run starts enabled from a kick at 0.55 V (centred on the tank's common
* mode; its amplitude settles within 1 % in about 10 ns, but its frequency
* rises for 5 tau of the bank's slowest switch node, 7.9 ns: read before
* 15 ns it was 99 and 123 ppm low at codes 0 and 63, tt, and Kvco 5 and 8 %
* high; read before 40 ns at slow, code 63, it still moved 0.43 % of Kvco in
* 5 ns); 20 periods are read before 50 ns; VTUNE steps to 0.65 V at 50 ns
* (500 ps edge behind the 1 kOhm source) and 20 periods are read from 25 ns
* after the step, 5 tau of the tuning port at its slowest corner (design
* review L5: tuning_port's lowest pole is 32.8 MHz or more at every corner,
* tau 4.9 ns or less). At codes 0 and 63 the run goes on 10 ns more and Kvco
* is read again from a later upper window, and from a lower window 5 ns
* earlier: the post script prints the larger difference from the first
* reading, which shows that both windows were settled (project row: within
* 0.5 %).
* nyatank.post also prints, for each code, the tank's common mode, the span
* over 0.2 to 1.0 V estimated as 0.8 V x Kvco(0.6 V) (design review R6, R9).
* After every reset the varactors' well diode gets the kit's fix (vj = 0.3357
* V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
* parameter in size to allow 125degC").
* Trapezoidal integration at 8 ps largest steps (`option method=trap` after
* each reset, which brings back the configuration's gear): f within 0.15 % of
* a gear run at 2 ps, where gear at 5 ps reads 0.26 % low, for about 25 % less
* CPU (step deck at tt, codes 0 1 62 63; doc/failures.md item 36).
.include ip_held.spice
.include ip_codes.spice
.param vdd=1.2
.ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8
.control
set wr_singlescale
set wr_vecnames
save xdut.tank_p xdut.tank_n
foreach code 0 9 18 27 36 45 54 63
  alterparam code=$code
  alterparam vtune=0.55
  alterparam vtune2=0.65
  alterparam t_vt=50n
  reset
  foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7
    altermod xdut.xvar.$v:dsubw vj=0.3357
  end
  option method=trap
  if ($code = 0) or ($code = 63)
    tran 8p 95n
  else
    tran 8p 85n
  end
  wrdata kvco_code{$code}.txt v(xdut.tank_p) v(xdut.tank_n)
end
.endc
