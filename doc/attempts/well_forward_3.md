# well_forward, attempt 3: quasi-DC wells

Tried: each p-well tied to its own deep n-well and held at the low level of
N(k-1) by MWAk alone; MPk's n-well tied to its own source N(k+1);
diode-connected NMOS from VIN to N2-N6; p-well selectors at 2 um; PWO's
selector cross-coupled at 4 um. A first form kept the cross-coupled p-well
selector with the deep n-well at Nk.

Figures (benches/blocks/pump_ramp.sp, schematic): at ss 1.25 V worst, Gk's
p+ over N(k+1) at each falling edge of N(k+1) (0.7-1.19 V), p-wells
0.40-0.42 V in the last 600 ns; with MPk at 2 um 1.14 V worst and
0.53-0.90 V late; ss ramp 2.22-2.26 us. At tt the bench stopped at 123 ns
with N5 at -0.60 V (design note K4). The first form gave 1.29 V at tt and
stopped at ss at 148.7 ns.

Not adopted. A fresh review of the scheme (doc/design_review.rst, W-1 to
W-8) found the same faults by its own runs. Design note W1 in
doc/design-notes.md.
