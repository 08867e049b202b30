Design review
=============

The table holds every review finding on javboost: R1-R9 from the review of
the plan, R10-R14 from the review of the first cut, R15-R19 from the review
of the well rework plan, cases 2.1 and 2.2 from the second reading of the
plan, L1 from the logic bench, W-1 to W-8 from the review of the
well scheme of W1's third attempt, S-1 to S-8 from the review of the
start and stop scheme of design note L8, and C-1 to C-9 and B-1 to B-10 from
the two reviews of the whole-phase clocking of design note L9. The state is
that of this commit. Severity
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
       MS1-MS4 (pump_ramp.sp, ss). Ramp 2.785 us at ss, 6.465 V (-40 C) and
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
     - Row met: 2.785 us at ss (sign-off run). The plan's 2.2 us schematic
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
     - Open. Power-down 0.014-0.139 uA at 125 C with the junction diodes in
       (sign-off run). Well forward bias 1.16 V at ff (stress bench, sign-off
       run); rows rating_ff and well_forward in signoff/pending.
   * - R7
     - powerdown_125c at ff: a kit buffer toggling on the measured supply
       adds 0.7-0.95 uA.
     - medium
     - The bench's CLK and EN buffers run from their own supply VBUF; the
       figure is i(vdd) alone.
     - benches/fixture.inc; row powerdown_125c
     - Met: 0.139 uA at ff 125 C (sign-off run).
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
     - Done: the row runs at tt, ss and ff (1.25 / 1.26 / 1.16 V, sign-off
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
     - Open: pump rework (signoff/pending rating_ff, well_forward). The
       whole-phase start of design note L9 holds CKB high 12.5-38 ns after
       EN (30 ns at the benches' EN), and the worst junction is now at that
       first CKB fall.
   * - R16
     - powerdown_125c at ff: a synchroniser on the free-running CLK draws
       about 1 uA a flop.
     - high
     - Nothing in the logic toggles with CLK while EN is low; any fix of L1
       is static while EN is low.
     - row powerdown_125c
     - Met: jb_ctrl's flop is clocked by the run clock, which is static
       while EN is low (sign-off run, row powerdown_125c).
   * - R17
     - Ramp at every corner: the stage-gain equation alone gives 1.84,
       1.16 and 0.83 us against 2.46, 1.46 and 1.06 us at ss, tt and ff.
     - high
     - The model steps the start-up diodes and the pairs' turn-on, and fits
       a transfer efficiency and reverse-charge fraction per corner.
     - row model_ramp_agree
     - Met at tt (2.3 %) and ff (3.1 %), model bench on the extracted core.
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
     - Open. 1.16 V forward at ff (1.25 and 1.26 V at tt and ss), rating_ratio 3.88 (sign-off run, stress bench
       at ff); design note W1.
   * - L1
     - An EN edge while CLK is high cuts a short GCLK phase, because EN is
       an AND ahead of the clock gate. On jb_clkgen (clkgen_runt.sp, tt /
       ss / ff) that phase gives CKA pulses of 0.055 / 0.058 / 0.094 ns
       and partial pulses up to 0.89 / 0.76 / 0.90 V, shorter than the
       dead time: the pairs are left mid-rail.
     - medium
     - GCLK on whole phases only, with nothing clocked while EN is low:
       EN synchronised behind a run clock that EN and the synchroniser
       gate (design note L9; three earlier schemes in L8, review S-1 to
       S-8, C-1 to C-9).
     - logic/tb_jb_ctrl.sv fails any unmasked short phase and a first
       phase after an enable (runt, start); benches/blocks/clkgen_whole.sp;
       tests/faults/logic_sync_bypass.patch
     - Fixed at the start: shortest CKA / CKB phase after an EN rise
       11.78 ns or more, no partial pulse (clkgen_whole, tt / ss / ff).
       At an EN fall jb_clkgen's own EN input still cuts CKA (0.018-0.14
       ns) while the pump is being disabled (C-2).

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

Review of the whole-phase clocking, first draft
-----------------------------------------------

The first draft of design note L9's scheme (en_q cleared by EN alone, no
delay on EN, no hold to the end of a phase) was given, with the
specification, the architecture, the review items L1, R15 and R16 and
jb_clkgen's netlist only, to a reviewer that had no part in it. It worked
EN edges at five points of the CLK period, EN pulses and gaps of 0.2-30 ns,
CMP edges, power-up with EN low and high, the flow's timing, power-down and
the ramp, by hand and with its own runs: ngspice (the kit's cell netlists
ahead of jb_clkgen, 18 runs at tt, ss and ff, and a bisection of EN against
the CLK fall for the flop's resolving time), OpenSTA and three stock-flow
runs, Icarus on the logic bench. The adopted scheme takes its fixes; the
state column says how.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - C-1
     - EN rising at five points of the period: first GCLK 12.8-38.0 ns
       after EN; every GCLK, CKA and CKB phase whole; en_q has 10.9 ns
       (ss) to 12.0 ns (ff) to settle before the clock gate reads it.
     - none
     - None needed.
     - benches/blocks/clkgen_whole.sp; logic bench (start)
     - Holds in the adopted scheme (clkgen_whole: shortest phase after an
       EN rise 11.78 ns, ss).
   * - C-2
     - EN falling: jb_clkgen's own EN input cuts CKA or CKB (runts down to
       0.21 ns, partial pulses up to 0.69 / 0.74 / 0.90 V at tt / ss / ff);
       jb_ctrl cannot stop jb_clkgen on a whole phase while jb_clkgen takes
       the pin EN.
     - medium
     - State the stop as cut by design (both phases park low and the
       pump's input opens at that edge), or give jb_clkgen an enable from
       the logic (the port change that S-8 and attempt 3 met).
     - clkgen_whole.sp (stop figures)
     - Recorded: design note L9, datasheet; GCLK itself runs the phase in
       progress to its end in the adopted scheme.
   * - C-3
     - EN gaps of 0.28-1 ns inside a GCLK high phase: jb_ctrl restarts
       whole, but jb_clkgen follows the pin (CKB pulses of 1.0-5.1 ns).
     - low
     - State a minimum EN high and low time of 25 ns.
     - logic bench (EN pulses and gaps of 0.3-30 ns at 13 phases)
     - Done: datasheet, pin EN.
   * - C-4
     - CMP edges: the and2b adds 0.1-0.34 ns to the loop; GATE setup slack
       10.9 ns, hold 1.07 ns at ss.
     - none
     - None needed.
     - logic bench; flow
     - Holds.
   * - C-5
     - Power-up with EN high: en_q unknown until the first run_clock fall;
       GCLK X from 12.5 to 25 ns in Icarus; the reset test had no EN-high
       case.
     - low
     - A reset case with EN high from time 0.
     - logic/tb_jb_ctrl_reset.sv (second instance, EN high from time 0)
     - Done: no unknown output on RTL or netlist.
   * - C-6
     - Removal check on RESET_B against an EN launched on CLK's fall:
       -0.369 ns at ss -40 C before layout; the flow's slow hold slack
       -0.138 ns.
     - high
     - Declare EN asynchronous and false-path it into the synchroniser.
     - flow rows
     - Done: flow/constraint.sdc; slow hold slack 0.69 ns (flow/run.sh).
   * - C-7
     - Power-down: only the and2's CLK pin toggles, about 0.015 uA by the
       Liberty; the logic draws 9.3 nA against 5.3 nA landed (ngspice, ff
       125 C).
     - none
     - None needed.
     - row powerdown_125c
     - Holds (sign-off run).
   * - C-8
     - The first GCLK comes 25 ns later at the ramp bench's EN phase; by
       hand the tt ramp would go from 1.481 to about 1.506 us, past the
       1.5 us stretch row.
     - medium
     - None in the logic.
     - ramp rows
     - Ramp at tt 1.485 us (signoff sim ramp, tt, extracted core): CKB
       stands high meanwhile and charges the even nodes.
   * - C-9a
     - Metastability: at ss -40 C the flop resolves with a time constant
       of about 1.4 ns (0.03 ns at tt and ff); about 1e-9 of asynchronous
       EN rises would leave en_q unresolved at the clock gate at ss cold.
     - low
     - Record it; a second flop would cost another 25 ns.
     - reviewer's ngspice bisection
     - Recorded here.
   * - C-9b
     - The logic bench counted every EN-cut phase as information, so a
       synchroniser bypass passed it; the planted fault's context no longer
       applied.
     - high
     - Fail every short phase that EN does not mask, check the first GCLK
       after an enable, and plant the bypass as a fault.
     - logic bench (runt, start); tests/faults/logic_sync_bypass.patch
     - Done: the bypass gives 404 failures, the landed design 616.
   * - C-9c
     - The SDC described EN as launched on CLK's fall, the benches drive it
       asynchronously.
     - medium
     - Constrain EN as asynchronous.
     - flow
     - Done with C-6.
   * - C-9d
     - The flow's routed block is not the simulated netlist: clock-tree
       synthesis builds a tree on run_clock.
     - low
     - Record it.
     - flow netlist
     - Recorded (design note L11); the flow also removed the EN delay
       cell, now kept by flow/dont_touch.tcl.

Review of the whole-phase clocking, adopted scheme
--------------------------------------------------

The scheme of design note L9 as built (en_q held to the end of the phase by
clear_b = EN OR run_clock, EN into the run gate through a delay cell) was
given, with the same documents only, to a second reviewer that had no part
in it or in the first review. It simulated the scheme's kit cells ahead of
jb_clkgen at tt, ss -40 C and ff -40 / 125 C (220 runs of EN edges, pulses
and gaps at five points of the period, sweeps of the residual window,
power-up ramps, power-down, one alternative), ran OpenSTA and the stock flow,
and Icarus for power-up and a planted fault.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - State
   * - B-1
     - An EN gap of 0.3-12 ns inside a CLK high phase: en_q never sees it,
       GCLK runs on, and jb_clkgen is re-enabled while GCLK is high: CKA
       phases of 1.45 ns, and 0.15-0.20 ns (partial, 0.7-0.9 V) when EN
       comes back 0.3 ns before the CLK fall.
     - medium
     - RESET_B = EN (the first draft, which cuts GCLK at EN's fall and
       restarts whole), or an enable of jb_clkgen from the logic (a port
       change), or a stated minimum EN low and high time of two CLK
       periods.
     - logic bench (EN gaps, GCLK whole); none at jb_clkgen for gaps
       under the stated minimum
     - Stated: EN high and low for at least 50 ns (datasheet, pin EN). The
       first draft cuts GCLK at every stop, which the logic bench's runt
       check fails, and jb_clkgen cuts CKA at EN's fall either way.
   * - B-2
     - EN falling 0.3 ns (tt, ff) to 0.7 ns (ss) before a CLK rise: a GCLK
       runt of 0.07-0.41 ns or a whole phase while EN is low; CKA and CKB
       stay quiet unless EN rises again within it.
     - low
     - The stated minimum EN low time.
     - logic bench (counted as masked)
     - Stated with B-1.
   * - B-3
     - Removal on RESET_B with EN launched on CLK's fall: -0.18 ns at ss
       -40 C before layout; the flow added a dlygate4sd3_1 to mend it.
     - medium
     - EN asynchronous: false path.
     - flow rows
     - Done (flow/constraint.sdc): hold slack 0.69 / 0.81 ns slow / fast,
       no cell added for it.
   * - B-4
     - The flow edits the circuit: a clock tree on run_clock (six clkbuf_8,
       a bufinv_8), which the benches do not simulate; dlygate4sd3_1 stops
       ngspice at ss.
     - medium
     - Freeze the netlist, or simulate the routed one.
     - flow netlist
     - Partly: the delay cell is kept (flow/dont_touch.tcl), no dlygate is
       used (design note L10); the clock tree stands, static while EN is
       low; the routed netlist is not simulated.
   * - B-5
     - OpenSTA breaks the loop en_q - run - run_clock at the run gate, so
       en_q's gating path is untimed.
     - low
     - By hand: en_q settles 1.3 ns after a CLK fall at ss, against
       12.5 ns.
     - none
     - Recorded here.
   * - B-6
     - Start latency: 12.5-38 ns, not 12.5-37.5; en_q can be clocked by a
       run_clock runt of 0.10-0.15 ns; every start phase whole; 11.7-12.3
       ns to resolve.
     - low
     - Correct the text.
     - clkgen_whole.sp
     - Done (design note L9).
   * - B-7
     - EN pulses of 1-5 ns become CKB pulses of their width through
       jb_clkgen's own EN; a stop cuts CKA.
     - low
     - Outside jb_ctrl; the stated minimum EN time.
     - clkgen_whole.sp (stop figures)
     - Stated with B-1.
   * - B-8
     - Power-up: with EN = 0 GCLK bumps to at most 0.49 V while VDD is
       0.6-0.9 V, CKA and CKB stay below 16 mV; with EN = 1 jb_clkgen
       gives 1.4-11 ns phases during the supply ramp.
     - low
     - State that EN is low until VDD is valid and one CLK cycle has run.
     - reset test (EN low, and EN high from time 0)
     - Stated (datasheet, pin EN).
   * - B-9
     - Power-down: 14.5 nA for jb_ctrl at ff 125 C (87.9 nA as routed);
       but a clear taking CLK instead of run_clock draws 0.52 uA and shows
       at no output.
     - low
     - Count internal toggles while EN is low.
     - logic bench (idle); tests/faults/logic_clear_on_clk.patch
     - Done: the fault gives 1950 failures; the design none.
   * - B-10
     - Races of clear_b against the sampling edge: harmless (D = 0 is the
       reset value); for an EN pulse ending in a high phase D leads the
       clock edge by 0.75 / 0.3 / 0.2 ns at ss / tt / ff; CMP falling 2 ns
       after EN gives no GCLK.
     - low
     - None needed.
     - logic bench
     - Holds.
