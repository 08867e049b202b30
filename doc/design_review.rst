Design review: second reading of the plan
=========================================

Two cases were raised by a second reading of the plan (issue 4), found by
reading only. Each was checked with the shortest run that shows it; both
held for the plan. The project's review table, with the first review's
findings R1-R9, is docs/review.md.

Case 1: the bootstrap node N6 after a disable
---------------------------------------------

In the plan N6 (MS5's high rail) has no discharge path but the midpoint
resistors of its series MIM pair, so after a disable it keeps its charge
while N5 and VOUT fall, and a restart 1 us later drives MS5 and MP5 past
their 5.5 V gate rating. The stress bench ran only ramp, regulation and
disable, so it could not see it.

What is done: jb_pump pulls N6 to VSS with the other nodes while EN is low
(device MX6, sized for the same dV/dt as N5's pull-down so N6 follows N5
down); benches/stress.sp now runs ramp, 2 us of regulation, 1 us of disable
and a re-enable with 2 us more, at ff, and javboost/measure.py rates every
g5v0d10v5 device and MIM over that whole run. Status: fixed. Over that run (ff, schematic, whole sign-off run of .ci/run) MS5, MP5 and MN5 stay at 0.45, 0.49 and 0.66 of their voltage ratings (the project's row restart_device_rating: 0.82 for the worst device of the run), and N6 falls with N5; their body junctions share the open forward-bias finding of case 2.

Case 2: the dead band of the cross-coupled well selectors
---------------------------------------------------------

A selector of two cross-coupled devices switches its well to the higher (or
lower) of two nodes only once they differ by a threshold; while they move
together the well is left behind and a MOSFET junction charges it, forward.
ngspice's MOSFET models carry those junctions but not the vertical bipolar
they form, so the ramp rows alone do not show the loss.

What is done: the stress bench counts the worst forward bias of every
MOSFET body junction and every well diode against its 0.3 V limit inside
rating_ratio, so a well left behind fails the rating row. Seen at ff
(benches/stress.sp, schematic): first rating_ratio 4.85, a junction forward by 1.45 V: an n-well selector's p+ at N(k+1) ahead of its deep n-well, on every clock edge in regulation as well as at start-up. With wider n-well selectors, 3.71 and 1.11 V (0.49-0.88 V in regulation). Still open, and listed in signoff/pending under rating_ff and the project's row well_forward; the causes, attempts and what is left are design note W1. Found on the way: the output
diode's selector had the same dead band over its whole operating range (N5
swings only about a threshold either side of VOUT) and with a coupling
capacitor pumped its p-well 0.78 V above VOUT every cycle; it is now a
one-sided pull-down (docs/design-notes.md, O3).
