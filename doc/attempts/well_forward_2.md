# well_forward, attempt 2: wide n-well selectors

Tried: the N(k+1)-side n-well selector MWDk from 0.42 to 16 um, which
conducts in both phases so the deep n-well follows N(k+1) through the
channel, and MWCk from 0.42 to 2 um.

Figure: worst forward bias 1.45 -> 1.11 V, rating_ratio 4.85 -> 3.71
(stress bench, ff, schematic); in regulation the p+ of N(k+1) over NWk fell
from 1.19-1.37 V to 0.49-0.88 V. The ss ramp slowed from 2.31 to 2.46 us
(ramp bench, schematic). On the drawn core the stress bench gives 1.08 V at
ff (extracted core).

Kept: this is the design as it stands. Design note W1 in doc/design-notes.md.
