# well_forward, attempt 1: coupling MIMs on the wells

Tried: a 1 pF MIM from each n-well NWk to N(k+1) and a 0.3 pF MIM from each
p-well PWk to N(k-1), so that each well follows both edges of its node while
the selectors set its DC level, with diode-connected NMOS from VIN to N2-N5.

Figure: none. The transient stopped at the first clock edge (about 111 ns,
benches/blocks/pump_ramp.sp, tt, schematic), with the n-well coupling alone
too. The p-well coupling is also of the wrong phase under load: at the start
of a transfer Nk sits below N(k-1)'s high level, so the coupled p-well
overshoots Nk.

Dropped. Design note W1 in doc/design-notes.md holds the account.
