=========================
fujclamp design review
=========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. The table below gives each finding, the fix
taken, and the test or run of this project that covers it. A run named
``signoff`` is ``signoff run signoff/fujclamp.toml`` (CI runs it whole);
its figures so far come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The overshoot analysis started the sense node at 0 V. On a powered
       rail it sits at 3.3 V, so the clamp fires only near 3.3 V / r and
       holds the rail at 6.9 to 8 V for 400 ns.
     - Detector window redone from 3.3 V. inv1 is P-strong (r near 0.55).
       The overshoot rail is stated as a limitation and a level trigger is
       left to a later mode.
     - The overshoot bench prints rail_max_v, switch_pulse_ma and the
       largest switch and buffer device voltages next to switch_late_ua.
       In ``signoff`` the clamp fires (826 to 946 mA) and the rail peaks
       near 7.0 V at every corner.
   * - R2
     - serious
     - Turn-on was not budgeted. With no decoupling the rail rises about
       16 t\ :sup:`2` V (t in ns) until the switch takes the current, so a
       slow buffer lets the first peak pass 6.5 V.
     - inv3 P is 200 um so that the gate follows the rail from below 1 V.
     - The hbm bench prints first_peak_v and first_peak_ns at every
       corner (4.27 to 4.49 V near 0.45 ns in ``signoff``).
   * - R3
     - serious
     - The peak rows were to be judged with 100 pF on the rail, with a
       supply on the pin and a precharged source.
     - No supply and no decoupling beyond the clamp's own; an uncharged
       100 pF and 1.5 kOhm driven by a 0 to 1.5 kV ramp of 10 ns. The
       100 pF case is printed and gates nothing.
     - hbm bench, both cases; peak_a is 0.965 A at every corner.
   * - R4
     - serious
     - A switch fault of half the fingers still peaks below 6.5 V, and the
       model refits to it, so nothing fails.
     - The planted switch fault is w=10u for w=100u.
     - Not built yet: the fault comes with the model bench and is listed
       as fault_switch_width in signoff/pending.
   * - R5
     - serious
     - A layout fault that opens one side of the substrate ring leaves every
       N+ within 20 um of a tie and the ring one net.
     - The planted layout fault removes the ring contacts.
     - Not built yet: listed as fault_layout_ring in signoff/pending, with
       the switch unit layout.
   * - R6
     - moderate
     - Each string diode drops about 1.22 V at 1 A, not 1.0 V, because the
       kit's junction turns linear above 2.45 mA.
     - Simulation showed a larger problem: the kit's HV PMOS card carries a
       bulk network (rbulko, rwello grow with fingers per device), so the
       planned 20 fingers of 2.5 um in one device dropped 2.3 V at only
       10 mA. The unit is now 20 single-finger devices of 50 um at L 0.4,
       1.5 V at 1/4 A (doc/failures.md, entry 1).
     - hbm bench: 4.60 to 4.69 V peak rail without the PNP estimates in
       ``signoff``. The diode unit bench of the drawn cell comes with its
       layout.
   * - R7
     - moderate
     - Buffer devices at L 0.45 (N) and 0.4 (P) hold 3.6 V on their gates,
       above the kit's rating for those lengths.
     - Every buffer and switch device is at L 0.6 um (N) or 0.5 um (P).
       The diode units keep L 0.4 because gate, source and well are one
       node, so their gates see only the junction drop.
     - tests/test_circuits.py lists each rail-holding gate with its length
       and fails below the rating. The overshoot bench prints the largest
       switch Vds (5.8 to 6.1 V) and buffer voltage (6.6 V).
   * - R8
     - moderate
     - The detector numbers did not match the drawn circuit (trip ratio,
       and rhigh length from the kit's effective width).
     - rhigh 231.5 um at w 0.5 um is 750 kOhm at 27 C with the kit's
       card; with 2.0 pF of cap_cmim, tau is 1.5 us. inv1 (N 2/0.6,
       P 8/0.5) trips at 0.52 of a 3.3 V rail at tt in a DC sweep run
       outside CI.
     - gate_hold and ramp_20us rows in ``signoff``. The detector unit bench
       and the crossing runs (ramp_fast at ff with wcs passives) are not
       run yet and are listed in signoff/pending.
   * - R9
     - moderate
     - The leakage budget multiplied the switch leakage by the PNPs'
       (1 + beta)\ :sup:`2`.
     - Rebudgeted: the string conducts through its channels at nanoamps.
     - The idle bench prints n1_v, n2_v, switch_na and ground_na. At the
       fast corner in ``signoff`` the string drops 24 mV and 16 mV, the
       switch carries 2.5 nA, and 20.2 nA goes to VSS through the n-well
       junctions of the PNP estimates and the buffer, of a 23.3 nA total.

2 Second review cases
=====================

Two more cases were raised from the plan after the first review. Each was
simulated in the shortest form that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 53

   * - Case
     - Failing case
     - Outcome
     - Evidence
   * - S1
     - The string is simulated without n-well resistance, so peak_rail and
       the model can pass while the real rail exceeds 6.5 V.
     - already handled
     - The kit's HV PMOS card has its own bulk network (rbulko
       0.002 ng/w, rwello 0.001 ng/w, rjundo 5000 l/w), which the
       simulated junction current crosses. ``make well-network`` runs one
       diode unit at tt with the card as shipped and with that network
       zeroed: 0.256 A against 1.78 A at 1.5 V. The network is therefore in
       every peak figure, and the units were sized against it. The drawn
       unit must keep its n-well ties beside every drain, which is written
       into the layout_diode_unit row of signoff/pending.
   * - S2
     - The pnpMPA estimate counts each junction twice and carries part of
       the current past D2 and the switch, so peak_rail can pass only
       because of an estimated parasitic.
     - fixed
     - The hbm bench runs the clamp with the PNP estimates and without
       them, prints peak_v_pnp and peak_v_nopnp, and judges peak_v, the
       worse of the two. Without them the peak is higher at every corner
       (4.60 to 4.69 V against 3.66 to 3.69 V). The idle and ramp benches
       keep the estimates.
