* ip_harness: the whole IP (nyatank: the transistor decode and the analog
* part) with its bench-side sources (ip_sources.spice), for the benches that
* keep the transistor decode (chain, band_walk, current, stress, typical,
* held_check). The tank is v(xdut.xana.tank_p), v(xdut.xana.tank_n).
* The deck sets the parameters and its analysis; the divider's latches get a
* defined start (design review M1) from the deck's .ic.
.include ../spice/nyatank.spice
.include ip_sources.spice
XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank
