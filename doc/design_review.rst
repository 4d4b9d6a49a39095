Design review: cases from a second review of the plan
=====================================================

Cases found by reading the plan and the specification. Each entry says, in
this project's words, what could go wrong, what now covers it, and its state.

1. Overlap can pass on a model whose span is wrong
--------------------------------------------------

The overlap row is judged on the model, and the model's agreement row is
checked at 0.6 V only in effect: a model that keeps the right centre
frequencies but twice the true span would report ample overlap while the
transistors' curves no longer meet. The Kvco and step rows are ratios, so a
common loss of slope does not show in them either.

State: not built yet (the model bench is in ``signoff/pending``). Its
description there carries the rule: the model bench also runs the eight
codes and their upper neighbours on transistors at 0.2 and 1.0 V at every
corner and reports the smaller of the model's and the transistors'
overlap. Meanwhile the kvco bench prints, at each of the eight codes and
every corner, an estimated span (0.8 V times Kvco at 0.6 V) and the step
bench the step, on transistors.

2. The divider can free-run and still show a good duty cycle
------------------------------------------------------------

A CML master-slave loop with a weak clock oscillates by itself. Its output
then has a steady amplitude and a duty near 50%, so a duty check alone
passes while the ratio is wrong. The divider's block bench confirmed the
free-running mode: with no clock it runs near 3 GHz at about 0.12 V
(schematic, tt), and it locks only above 0.2 to 0.3 V of clock drive.

State: fixed in the measurement. The divider bench reads f_tank/f_DIVI and
f_tank/f_DIVQ over the same window and prints the duty only when both lie in
1.99 to 2.01; otherwise it prints no duty and fails. The same ratio is
checked at code 0 and VTUNE = 0.2 V (the lowest swing). Both ratios are
goals of the project's configuration, at every corner.

3. The step row never measures a band-boundary step
---------------------------------------------------

The eight measured steps all lie inside a band, but a boundary step is a small
difference of large capacitances and carries the largest error: a band unit a
few percent off makes one boundary step about half its neighbours, which the
in-band steps do not see.

State: fixed with a bench of its own. ``benches/step_boundary.sp`` measures
the seven steps 7->8 to 55->56 on transistors at every corner; their max/min
is a goal held to the step row's 1.6, and a step of zero or less fails. They
are a separate bench, not part of the step bench's figure, because one run
per code on the whole IP would take the step bench past its ten-minute CPU
budget.
