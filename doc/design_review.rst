Design review
=============

The table holds every review finding on javboost: R1-R9 from the review of
the plan, R10-R14 from the review of the first cut, R15-R19 from the review
of the well rework plan, cases 2.1 and 2.2 from the second reading of the
plan, L1 from the logic bench, W-1 to W-8 from the review of the
well scheme of W1's third attempt, and S-1 to S-8 from the review of the
start and stop scheme of design note L8. The state is that of this commit. Severity
is high where a locked row or a device rating fails, medium where a budget or
the coverage of a row falls short and no row fails by itself, and low where
nothing has yet been shown to fail.

Whole-IP figures are from the last whole sign-off run (``signoff run
signoff/javboost.toml`` as .ci/run calls it, the drawn jb_pump extracted and
the other blocks as schematics), called the sign-off run below. Block
figures are from ``tools/blockrun`` on the named deck of benches/blocks/,
schematic netlists. Open rows stand in
signoff/pending with their reason.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - R1
     - Ramp and 20 uA at ss: MS5's high rail is VOUT, so it gets no gate
       drive and stage 5 loses a threshold.
     - high
     - Bootstrap node N6 on CKB, charged from N5, as MP5's high rail.
     - pump_ramp.sp (vgs_ms1..5); rows ramp_3us, vout_20u_slow
     - Met. MS5 has 1.34 V of gate drive at ss against 2.35-2.48 V for
       MS1-MS4 (pump_ramp.sp, ss). Ramp 2.759 us at ss, 6.465 V (-40 C) and
       6.463 V (125 C) at 20 uA (sign-off run).
   * - R2
     - Regulation at ff, ramp at ss: the output diode's body has no legal
       tie (past its Vbs rating, forward, or 1.3 V of body effect).
     - high
     - Isolated p-well PWO over a deep n-well at VOUT, pulled only down to
       N5 (design note O3).
     - stress bench; rows rating_ff, ramp_3us
     - Open. Ramp met at every corner (sign-off run). PWO sits 0.39 V
       forward against N5 at ss in output.sp (design note O3), and
       rating_ff is open with the pump's wells.
   * - R3
     - Ramp at ss: the plan's budget left out the output diode, the load
       drop and the nodes' own capacitance.
     - high
     - 3.6 pF stages and start-up diodes at W = 4 (design note A6).
     - rows ramp_3us, model_ramp_agree
     - Row met: 2.759 us at ss (sign-off run). The plan's 2.2 us schematic
       budget is missed by 0.26 us, 0.15 us of it from the wide n-well
       selectors (design note W1). model_ramp_agree is met at tt and ff
       and open at ss (design note M3).
   * - R4
     - First crossing into regulation: a speed-up capacitor of tens of fF
       leaves the tap 0.2-1 us behind VOUT, so the window holds no skip
       cycle.
     - high
     - Capacitive divider on both arms in the ratio of the resistor units,
       53/12 units (design note D1).
     - divider.sp (lag_ns, ratio_flat_pct); rows ripple, main_all
     - Met. The tap leads a 5 V/us ramp by 9.4 ns at tt, 9.5 ns at ff and
       10.2 ns at ss, 0.2 ns past the 10 ns budget; the ratio is 4.3 % high
       at 40 MHz (divider.sp, tt, ss, ff). Ripple 69.4-144.6 mV and mean
       6.471-6.497 V at every corner (sign-off run).
   * - R5
     - Every corner and cycle: with CKA equal to CKB each switch conducts
       backwards.
     - high
     - Ratioed pairs, dead time 0.2-1 ns, clocks parked with CKA unequal to
       CKB.
     - clkgen.sp (dead time); pump_ramp.sp (rev_pct_1..5); ramp and ripple
       rows
     - Open. Dead time 0.37-0.67 ns (clkgen.sp, tt, ss, ff). Reverse charge
       is 5.3-16.4 % of forward against 5 % (pump_ramp.sp, all corners,
       design note A5). Ramp and ripple rows met (sign-off run).
   * - R6
     - Start-up, bursts, disable and power-down at 125 C: forward well
       junctions and a power-down path through the chain.
     - high
     - Well selectors, start-up diodes, the EN input switch, the kit's
       junction diodes at drawn area in javboost.sp.
     - stress bench (well_fwd_v); rows powerdown_125c, rating_ff,
       well_forward
     - Open. Power-down 0.018-0.128 uA at 125 C with the junction diodes in
       (sign-off run). Well forward bias 1.09 V at ff (stress bench, sign-off
       run); rows rating_ff and well_forward in signoff/pending.
   * - R7
     - powerdown_125c at ff: a kit buffer toggling on the measured supply
       adds 0.7-0.95 uA.
     - medium
     - The bench's CLK and EN buffers run from their own supply VBUF; the
       figure is i(vdd) alone.
     - benches/fixture.inc; row powerdown_125c
     - Met: 0.128 uA at ff 125 C (sign-off run).
   * - R8
     - Disable at ss, ratings at ff: the discharge switch's level shifter
       has no rail.
     - high
     - Thick-oxide inverters on VDD drive the discharge switch (jb_output).
     - rows disable_2us, rating_ff
     - Met. Below 0.5 V in 0.159-0.238 us; the discharge switch reaches
       0.63 of its rating (sign-off run, stress bench at ff).
   * - R9
     - Regulation at ff and at ss -40 C: C4 passes the MIM rating, and a
       series pair's midpoint floats.
     - high
     - C4, C5, C6 and the divider's upper capacitor as series pairs with a
       res_xhigh_po path at each midpoint.
     - stress bench; row rating_ff; the ss crossing (R14)
     - Met at ff: worst MIM 4.1 V (C3, 0.82 of 5.0 V), series pairs C4
       2.6 V, C5 3.1 V, C6 3.4 V per MIM (an earlier sign-off run, stress
       bench, schematic). At the crossings every device stays within 0.81
       of its rating (stress bench, schematic, doc/crossings.md).
   * - R10
     - Regulation at ff, every edge: each p-well is coupled up while its
       lower node falls (0.59-0.62 V forward, PWO 0.48 V).
     - high
     - P-well selectors with Ron*C well under the edge (pump rework).
     - rows well_forward, rating_ff
     - Open: the pump's wells are being reworked (signoff/pending
       rating_ff, well_forward).
   * - R11
     - Regulation at ff, rising edges: the n-wells lag N(k+1), whose p+
       forwards by 0.49-0.85 V.
     - high
     - No p+ at a pump node in a swinging n-well, or an n-well that follows
       its node's edges (pump rework).
     - rows well_forward, rating_ff
     - Open: pump rework (signoff/pending rating_ff, well_forward).
   * - R12
     - First 0.5 us after each EN rise: the selectors' dead band forwards
       p+ by 1.0-1.11 V, and N2-N5 dip to -0.7 to -0.9 V.
     - high
     - Nodes and wells brought up from VIN before the first clock edge
       (pump rework).
     - row well_forward over ramp and restart
     - Open: pump rework (signoff/pending rating_ff, well_forward).
   * - R13
     - tt and ss: forward bias as bad as at ff (1.24-1.26 V in the pump
       block bench) is gated at ff only; the stress bench saves every node.
     - medium
     - Row well_forward at tt, ss and ff; the stress bench saves only the
       nodes of rated devices.
     - row well_forward
     - Done: the row runs at tt, ss and ff (1.19 / 1.19 / 1.09 V, sign-off
       run) and stays open with the wells (signoff/pending well_forward).
   * - R14
     - ss 1.62 V -40 C with passives high, ff 1.62 V 125 C: the ratings are
       not run at the crossings.
     - medium
     - Each block's shortest bench and the stress bench at the crossings,
       outside CI, with the results recorded.
     - ``make crossings``
     - Run (doc/crossings.md, schematic). Every device within 0.81 of its
       rating, the IP regulates at all three, and the ramp crosses in
       1.2-2.1 us. Not met there, as at the CI corners: the well forward
       bias (W1), the comparator's hysteresis at ss (P6), PWO at ss (O3) and
       the divider's lead with low resistors (D4). The driver edge at ss
       with passives high was mended (C4).
   * - R15
     - EN rises with GCLK held low: CKB still rises, and its first fall
       takes N2 and N4 to -0.9 and -1.1 V at ff.
     - high
     - A diode-connected g5v0d10v5 from VIN to each of N2-N6 (pump rework).
     - row well_forward over start and restart
     - Open: pump rework (signoff/pending rating_ff, well_forward).
   * - R16
     - powerdown_125c at ff: a synchroniser on the free-running CLK draws
       about 1 uA a flop.
     - high
     - Nothing in the logic toggles with CLK while EN is low; any fix of L1
       is static while EN is low.
     - row powerdown_125c
     - Open, for the logic work. The present jb_ctrl has no flop on CLK
       and the row is met (0.128 uA at ff, sign-off run).
   * - R17
     - Ramp at every corner: the stage-gain equation alone gives 1.84,
       1.16 and 0.83 us against 2.46, 1.46 and 1.06 us at ss, tt and ff.
     - high
     - The model steps the start-up diodes and the pairs' turn-on, and fits
       a transfer efficiency and reverse-charge fraction per corner.
     - row model_ramp_agree
     - Met at tt (2.1 %) and ff (1.0 %), model bench on the extracted core.
       Open at ss, where the model stays below 6.3 V (design notes M2, M3;
       signoff/pending).
   * - R18
     - PWk's target moves at both edges, so no node for the deep n-well
       removes the coupling.
     - high
     - Deep n-well on N(k-1)'s phase, the p-well held by a selector of
       about 2 um gated by the rising node (pump rework).
     - row well_forward
     - Open: pump rework (signoff/pending rating_ff, well_forward).
   * - R19
     - ss, each fall of N(k+1): an n-well tied to N(k+1) forwards MPk's
       drain by about 0.5 V; a new well has no substrate junction.
     - high
     - An early phase from jb_clkgen turns MSk off before the edge; every
       well's substrate junction is instanced at drawn area.
     - row well_forward; pump_ramp.sp (rev_pct_1..5)
     - Open: pump rework (signoff/pending rating_ff, well_forward).
   * - 2.1
     - Restart 1 us after a disable: N6 keeps its charge and drives MS5
       and MP5 past their 5.5 V gate rating.
     - high
     - MX6 pulls N6 to VSS with the other nodes while EN is low, sized for
       N5's dV/dt.
     - stress bench (regulation, disable, re-enable); row
       restart_device_rating
     - Met. MS5, MP5 and MN5 reach 0.45, 0.49 and 0.66 of their ratings,
       the worst device 0.82 (sign-off run, stress bench at ff).
   * - 2.2
     - Start-up and every edge: the selectors' dead band forwards
       junctions, and the MOSFET models carry no vertical bipolar.
     - high
     - The stress bench counts every junction's forward bias against
       0.3 V; wider n-well selectors (design note W1).
     - rows rating_ff, well_forward
     - Open. 1.09 V forward at ff (1.19 V at tt and ss), rating_ratio 3.65 (sign-off run, stress bench
       at ff); design note W1.
   * - L1
     - An EN edge while CLK is high cuts a short GCLK phase, because EN is
       an AND ahead of the clock gate. On jb_clkgen (clkgen_runt.sp, tt /
       ss / ff) that phase gives CKA pulses of 0.055 / 0.058 / 0.094 ns
       and partial pulses up to 0.89 / 0.76 / 0.90 V, shorter than the
       dead time: the pairs are left mid-rail.
     - medium
     - GCLK on whole phases only, with nothing clocked while EN is low.
       Three schemes were built and none adopted (design note L8,
       review S-1 to S-8); not built.
     - logic/tb_jb_ctrl.sv counts such phases (51 of its 104 EN edges);
       benches/blocks/clkgen_runt.sp
     - Open (signoff/pending, logic-whole-phases).

Cases of the second reading
---------------------------

Case 2.1 was found by reading: in the plan N6 has no discharge path but the
midpoint resistors of its series MIM pair, so it stays charged while N5 and
VOUT fall. The stress bench then ran only ramp, regulation and disable, so it
could not show the restart. It now runs ramp, 2 us of regulation, 1 us of
disable and a re-enable with 2 us more, and javboost/measure.py rates every
g5v0d10v5 device and MIM over that whole run.

Case 2.2 holds because ngspice's MOSFET models carry the well junctions but
not the vertical bipolar they form, so the ramp rows alone do not show the
loss. The first rating_ratio was 4.85, with a junction forward by 1.45 V
(stress bench, ff, schematic). While tracing it, the output diode's selector was found to have the
same dead band over its whole range; PWO is now pulled only down to N5
(design note O3).

Review of the well scheme
-------------------------

The scheme of W1's third attempt (design note W1) was given, with the
specification and the three netlists only, to a reviewer that had no part in
it: each p-well tied to its own deep n-well at Nk and held at min(N(k-1), Nk)
by 2 um selectors, MPk's n-well at its own source N(k+1), diode-connected
NMOS from VIN to N2-N6, and no other change. The reviewer worked start-up
from 0 V, regulation edges, a skip-mode park, disable and a re-enable 1 us
later, by hand and on a bench of its own (the three netlists, 20 pF and
10 uA, an ideal skip loop, the well junctions as diodes at estimated areas)
at ss 1.62 V -40 C and ff 1.98 V 125 C; tt was not run. The scheme was not
adopted (W1, attempt 3), so every W case below stays open, and its fix is a
direction for the next attempt, not built.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - W-1
     - Every falling edge of N(k-1) (CKA rise for PW1 against VIN, CKA fall
       for PW6 against N5): PWk is held to Nk by about 35 fF of well
       junction and to N(k-1) by 5-10 fF, and MWAk conducts only once
       Nk - N(k-1) exceeds Vt, so the well trails the falling node. 0.55-0.62 V
       in regulation at ss and ff, PW6 0.63-0.86 V, 0.83 V during the ramp.
     - high
     - Wider selectors do not help (the dead zone is Vt). Deep n-wells on
       max(VDD, VOUT) without MWBk gave 0.30-0.33 V in regulation but
       0.6-0.8 V in the ramp. Proposed: selectors driven from a boosted
       phase that leads each pump edge by about 1 ns.
     - rows well_forward, rating_ff
     - Open (W1).
   * - W-2
     - N(k+1)'s falling edge: Gk stays above N(k+1) because MPk cannot take
       it down in time (G1 1.20 V at ss, 1.14 V at ff; G2-G4 0.66-0.74 V;
       G5 0.48-0.56 V over N6).
     - high
     - A 100 fF MIM from N(k+1) to Gk cut it to 0.16-0.22 V but slowed the
       ss ramp from 2.24 to 2.94 us: rejected. MPk at 2 um took it to
       0.53-0.90 V (W1, attempt 3). Left: an early phase that takes Gk low
       before N(k+1) falls.
     - rows well_forward, rating_ff
     - Open (W1).
   * - W-3
     - Start-up and re-enable: N5 to -0.50 V (ss) and -0.59 V (ff) at the
       first CKA fall, N2 and N4 to -0.18 to -0.44 V at the first CKB fall,
       onto the substrate n+ and the deep n-wells.
     - high
     - Proposed: precharge VOUT from VIN and hold both clocks low until the
       precharge is done, then start with CKA rising. Not built.
     - rows well_forward, rating_ff
     - Open (W1, design note K4).
   * - W-4
     - Skip-mode park: the midpoint resistors of C6 (20 Mohm to CKB) drain
       N6 with about 7 us, so after a 3 us park at ss N6 (5.58 V) sits
       under N5 (5.95 V) and G5 stands 0.81 V over N6, 1.2 V at the first
       edge of the burst.
     - high
     - No DC path from N6 (the midpoint biased from a node at its own
       level), or a refresh of N6 during the park. Not built.
     - rows well_forward, rating_ff; the stress bench has no long park
     - Open. The first cut has the same C6 and midpoint resistors.
   * - W-5
     - Disable: G1, G3, G5 float at 0.6-1.0 V once the nodes reach 0, so Gk
       stands 0.57-0.68 V over N(k+1) through power-down at ss; 1.13 V at
       the disable edge at ff.
     - high
     - Gk pull-downs on ENB, W/L 0.42/2 like the p-well pull-downs: 0.19 V
       or less in the reviewer's run. Not built.
     - rows well_forward, rating_ff
     - Open.
   * - W-6
     - The deep n-well at Nk adds 32-54 fF to each node and 35 fF between
       N(k-1) and Nk; N6's swing falls from 1.72 to 1.54 V and the ss
       crossing from 1.89 to 2.24 us.
     - medium
     - Keep N6 and MP5 out of a deep n-well tied to N6.
     - row ramp_3us
     - Not adopted with the scheme.
   * - W-7
     - PWO over N5 at every CKA fall, 0.42-0.49 V: the same dead zone as
       W-1, since MW1 needs VOUT - N5 > Vt.
     - high
     - As W-1.
     - rows well_forward, rating_ff; output.sp (pwo_fwd_v)
     - Open (design note O3).
   * - W-8
     - Ratings: the new ties put nothing at risk (3.7 V gate to drain, 8 V
       deep n-well to substrate), but the precharge diodes MU5/MU6, drawn
       with their source at N5/N6, see 6.0-6.2 V from gate to source.
     - low
     - Swap their drain and source, so that the gate-to-drain rating
       applies.
     - row restart_device_rating
     - Not adopted with the scheme.


Review of the start and stop scheme
-----------------------------------

Attempt 2 of design note L8 (run_clock = CLK AND (EN OR hold), a flop on
the rise and one on the fall, the kit's clock gate behind the second, and a
new output CKEN as jb_clkgen's enable) was given, with the specification
and the architecture only, to a reviewer that had no part in it. The
reviewer worked EN edges, pulses and gaps at five points of the CLK period,
CMP edges, start-up from 0 V at ss -40 C and ff 125 C, a re-enable 1 us
after a disable, power-down and metastability by hand, with the kit's
Liberty delays and the flow's STA logs; it simulated nothing. The scheme
was not adopted, so each case below is a condition on the next one.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - S-1
     - An EN pulse across a CLK fall, or an EN fall in a low phase, leaves
       a parked CKB and a whole GCLK phase with EN low: VIN is cut and the
       node pull-downs are on, so N2 falls to about -0.5 V (ss) to -1.2 V
       (ff) by hand estimate.
     - high
     - The pump's enable and CEN follow EN OR CKEN, so that the pump is
       enabled as long as it is clocked.
     - logic bench (EN pulses and gaps at every phase)
     - Open: scheme not adopted.
   * - S-2
     - The second stage, cleared only while CLK is high, has removal slack
       of -1.93 ns (ss) and -0.63 ns (ff) in the flow, and its clear races
       the latches at the rise; STA does not time that race.
     - high
     - Clear it only while EN and the hold are both low; otherwise let it
       fall on its clock.
     - flow rows (hold slack)
     - Open: scheme not adopted.
   * - S-3
     - Start-up: CKB parked about 11.5 ns before the first GCLK, with as
       little as 2 ns of precharge when EN rises just before a CLK fall; the
       start-up diodes are chained, so N2-N5 are near 0 V at the first CKB
       fall (N4 about -1 V at ff by hand).
     - high
     - The pump's (R15, W-3); from the logic, a guaranteed precharge and a
       short park.
     - row well_forward
     - Open, with R15.
   * - S-4
     - CKEN passes the second stage through a latch open in the low phase,
       so an unresolved state reaches jb_clkgen with no time to settle; the
       first stage has 0-12.5 ns, not at least 12.5 ns.
     - medium
     - CKEN from a latch open in the high phase.
     - none yet
     - Open: scheme not adopted.
   * - S-5
     - First GCLK 13-51 ns after EN; at the ramp bench 25 ns later than the
       landed design, so ramp_1p5us (tt, 1.481 us) would be missed by about
       6 ns.
     - medium
     - A start within one CLK period, or a faster pump.
     - row ramp_1p5us
     - Open: scheme not adopted.
   * - S-6
     - EN falling in skip mode: CEN switches the comparator off, CMP falls
       and the clock gate gives a phase that skip mode had withheld.
     - low
     - CEN = EN OR CKEN.
     - none yet
     - Open: scheme not adopted.
   * - S-7
     - EN cutting run_clock races the clears by 0.03-0.1 ns of cell delay.
     - low
     - Delay EN into the run gate by about 1 ns.
     - none yet
     - Open: scheme not adopted.
   * - S-8
     - CKEN falls 0.1 ns after GCLK at the end of the last phase at ff
       against a dead time of 0.2 ns or more; ports and documents change.
     - low
     - Show CKA = CKB = 0 with no CKB runt on the clkgen bench at ff; the
       architecture's port lists first.
     - none yet
     - Open: scheme not adopted.
