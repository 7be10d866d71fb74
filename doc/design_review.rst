=========================
fujclamp design review
=========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. The table below gives each finding, the fix
taken, and the test or run of this project that covers it. A run named
``signoff`` is ``signoff run signoff/fujclamp.toml`` (CI runs it whole).
Until the cells were drawn its figures came from the schematic, and the
entries written then give schematic figures. Since then it simulates the
five drawn cells from their extraction; R11, R13, R14 and R15 give such
figures, marked extracted.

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
     - The overshoot bench prints rail_peak_v (named rail_max_v until the
       hold came), switch_pulse_ma and the largest switch and buffer
       device voltages next to switch_late_ua.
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
     - The planted switch fault is w=12u for w=115u since the switch
       unit became 115 um at L 0.7 um (it was w=10u for w=100u), in the
       unit's schematic and its layout script.
     - Faults switch_width (spec:peak_rail) and switch_width_model
       (spec:model_peak) in ``signoff``. With the fault the extracted
       peak rail is 11.1 V at every corner, where the reverse units'
       junctions break down in the kit's model, and at tt the model
       bench's fitted switch conductance falls from 1.20 to 0.114 S and
       its peak rail rises to 28.4 V (extracted and model, ``signoff sim``
       on a patched copy).
   * - R5
     - serious
     - A layout fault that opens one side of the substrate ring leaves every
       N+ within 20 um of a tie and the ring one net.
     - The planted layout fault draws the switch unit without its
       substrate ring, since a ring without contacts still passes the
       kit's LU.b (R13).
     - Fault switch_ring (drc) in the switch unit's configuration, and the
       project's rule script, whose tie needs a contact and Metal1.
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
     - The idle bench printed n1_v, n2_v (now drain_v alone), switch_na
       and ground_na. At the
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

3 Review of the first circuit and of the plan for the stable trigger
====================================================================

The first whole circuit was read as netlists and waveforms, and the plan's
changed sections were then read by one reviewer who had only the
requirements and the plan. A run named ``signoff`` is
``signoff run signoff/fujclamp.toml``. ``make crossings`` runs every bench
at ss with bcs passives at -20 C and 70 C, ff with wcs passives at -20 C and
70 C, and ff at 3.0 V and 70 C.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R10
     - serious
     - On the powered overshoot the first circuit fired, pulled the rail
       to 2.6 V, let go and fired again about 110 times in the 400 ns
       pulse, while overshoot_release passed.
     - A hold timer (circuits/fujclamp_hold.sp) and a NOR in the buffer's
       second stage keep the fired clamp on until the hold node has
       decayed.
     - The locked row overshoot_stable (gate_swings, 0 at every corner in
       ``signoff`` and at the crossed corners). The overshoot bench also
       prints rail_min_v, rail_max_v and gate_after_pulse_us. The planted
       fault hold_unwired brings the swings back and is caught.
   * - R11
     - serious
     - Once cells have layout keys, a fault that patches only a cell's
       schematic no longer reaches the simulation.
     - Faults are planted in the top or in both the cell and its layout
       script.
     - In ``signoff``: hold_unwired and detector_swapped patch the top and
       are caught (overshoot_stable, quiescent). reset_gate_on_rail and
       hold_to_rail patch the cell's schematic and its layout script, and
       their build step remakes the GDS and the folded extraction in the
       copy; both are caught (turnon_release, quiescent). The
       schematic-only form of the detector fault stays planted as
       detector_swapped_in_cell, a listed miss, because signoff refuses
       the unchanged extraction against the patched schematic.
   * - R12
     - serious
     - A hold that lasts until the detector has recovered ends at once,
       because the detector node moves only millivolts before the clamp
       fires.
     - The hold is timed by its own node, set on firing and decaying to
       ground, not by the detector node.
     - overshoot_stable and overshoot_release at every corner in
       ``signoff``. ramp_20us at every corner in ``signoff`` and at the
       five crossed corners in ``make crossings``.
   * - R13
     - serious
     - A switch unit drawn with an uncontacted ring passes DRC.
     - The layout fault leaves out the ring.
     - The fault switch_ring in ``signoff run
       signoff/fujclamp_switch_unit.toml``, whose build step remakes the
       unit's GDS, is caught by the kit's DRC (LU.b). The project's own
       rule script counts only contacted ties, and its tests include an
       uncontacted tie beside the N+.
   * - R14
     - moderate
     - A trigger that a powered overshoot does not fire passes the
       stability and release rows.
     - The clamp fires on the overshoot.
     - The own row overshoot_fires (100 mA or more), 478 to 694 mA in
       ``signoff``, extracted.
   * - R15
     - serious
     - Magic's extraction, one device a finger, makes the hbm bench about
       15 times slower.
     - Each drawn unit is signed off on the project's own folded
       extracted netlist.
     - scripts/fold_extracted.py, with its tests, makes build/folded/ for
       each cell; the switch unit folds from 20 devices to 1, the buffer
       from 64 to 8. An hbm run at tt took 43 s with the switch unit
       extracted, 51 s with four and 48 s with all five. ``signoff`` on the
       five extracted cells took 2 min 23 s on 6 cores.
   * - R16
     - serious
     - A timed hold alone released into a 3.3 V source that it still held
       at 1.9 V, and the clamp then chattered on the supply.
     - The hold node decays to ground, so the rail's recovery cannot
       restart it, and the detector reset keeps the detector node on the
       rail through the release.
     - overshoot_release at every corner in ``signoff``. The overshoot
       bench runs to 10 us and prints x_ratio_after_release, 0.94 at each
       corner against a trip near 0.55.

4 Review of the changed trigger
===============================

The trigger with the hold (commit 1cf97ee) was reviewed by a reviewer who
had only the requirements, the plan and the circuit, and who ran 38
simulations of their own decks and benches. The decks were rerun here on
the final circuit, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - serious
     - A supply step of 100 ns through 20 Ohm at the fast corner fired the
       clamp, which held the rail at 1.72 V. The detector node relaxed to
       that held rail, below the trip of the 3.6 V supply, so every
       release fired the clamp again, 65 times in 30 us and without end.
       14 Ohm at fast and 50 Ohm at tt did the same.
     - The detector reset, a PMOS across the detector's rhigh driven by
       the hold sense through a delay referred to the rail, keeps the
       detector node on the rail while the hold is set and for 120 to
       280 ns after release with 750 kOhm, 7 to 16 ns with 150 kOhm.
     - The turnon bench and its own row turnon_release, one firing at every
       corner in ``signoff`` and ``make crossings``, and the planted fault
       reset_gate_on_rail. The review's turn-on decks (100 ns to 10 us, 5
       to 100 Ohm, 100 pF at fast and slow, 10 nF at fast) and its
       brown-outs at fast each fired at most once a recovery and ended off
       with the 750 kOhm reset. With 150 kOhm the 10 nF case fires after
       every hold, and so do the 100 pF turn-ons in 100 ns through 50 and
       100 Ohm (D1). The brown-outs and the slower turn-ons were not
       rerun.
   * - T2
     - moderate
     - An overshoot longer than the hold, or a second one during it, was
       released inside the pulse and the clamp fired again, with two or
       three gate crossings in a 2 us overshoot.
     - Not mended as asked. An overshoot that outlasts the hold is now
       released once and not clamped again, because the detector reset
       keeps the detector node on the rail. Clamping a long overshoot needs
       a level trigger, which is a later mode. The release into such an
       overshoot also showed a half-on state, mended by a regenerative
       release (doc/failures.md, entry 11).
     - The overshoot bench's 2 us copy in ``signoff``: held 0.69 us (fast)
       to 1.77 us (slow), one release, then 8.0 V. The datasheet states the
       limit.

5 Second review of the trigger
==============================

The trigger with the detector reset (commit b2e9593) was reviewed again by
another reviewer with only the requirements, the plan and the circuit, who
ran 38 simulations. The decks were rerun here on the final circuit, outside
CI.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - moderate
     - A 1.5 kV discharge onto a powered rail from about 300 ns before a
       release to about 150 ns after it is not clamped. The hold runs out
       during the discharge, or the reset blinds the detector, and the rail
       reached 12 to 16 V (no breakdown in the models).
     - Not mended. It needs a level path that fires above the supply
       range, which is the level trigger of a later mode. The window
       follows only a powered event that fired the clamp.
     - The review's window deck on the final circuit at tt: 3.47 V at
       600 ns before the release, 11.6 to 12.7 V from 300 ns before to
       100 ns after. The run stopped at 3.67 us in the copy at 170 ns after
       ('timestep too small'). The datasheet states the window.
   * - U2
     - moderate
     - On an overshoot edge of 200 ns, or a level just above the trip, the
       firing pulse ended before the hold was set. The hold node reached
       1.75 V, the clamp let go at 327 ns and the rail sat at 8 V.
     - A second set path finishes the set while the second stage is low
       and the reset has not yet turned on (doc/failures.md, entry 12).
     - The review's edge deck (10 to 200 ns) at tt, slow and fast and its
       trip deck (6.1 to 6.6 V) at tt and fast: one firing, the whole pulse
       held. A 300 ns edge at fast does not fire, as the datasheet states.
   * - U3
     - minor
     - A single discharge into a powered rail peaks near 6.9 V at tt and
       7.5 V at fast after a turn-on.
     - Not mended, for the reason of U1. The datasheet states it.
     - The review's powered discharge deck on the final circuit: 6.81 V at
       tt and 7.06 V at fast, one firing and release.

6 Review of the drawn clamp
===========================

The landed clamp (five drawn cells, hold timer, model, datasheet) was read
as netlists and waveforms and run from a clean clone. Stress cases ran on
its schematic cells outside the project. ``signoff --only spec`` below is
``signoff run signoff/fujclamp.toml --only spec`` on the extracted cells,
the run that the datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R17
     - serious
     - A 1.5 kV discharge with VDD negative against VSS found no path: the
       string blocks, the switch's body diode leads only to n2, and the
       trigger's n-wells took the current. The rail reached about -40 V
       with the PNP estimates and -80 V without them.
     - Four drawn reverse units of three kit diodevss_2kv each, cathode
       and guard n-well on the rail, anode on a VSS bus of 0.2 Ohm
       (estimate). The unit has its own configuration and row.
     - The bench hbm_negative and the row negative_peak (-2.5 V or above,
       every corner): -1.224, -1.213 and -1.232 V at tt, slow and fast in
       ``signoff --only spec``. The planted fault reverse_unit_missing
       (units left out) gave -40.3 to -41.7 V with the estimates and -79.5
       to -81.1 V without them (doc/failures.md, entry 30).
   * - R18
     - serious
     - The leakage breakdown gave 18 of 22.2 nA to the string's n-wells.
       In ngspice 45 the kit's pnpMPA leaks with the square of its area
       parameter, so the 160 estimates of 17 um2 read 17 times high.
     - The estimate is one device a diode unit, the kit's pnpMPA card
       with its area terms taken at the unit's drawn areas (340 um2 of
       drains, 1536 um2 of n-well) and the device at area 1. Its forward
       current matches the 20 kit devices to four digits.
     - ``make pnp-scaling``: 106.1 pA at a=17p against 0.374 pA at a=1p
       (entry 36). The idle bench's breakdown at the fast corner gives
       1.03 nA for the eight n-wells, against 0.68 nA from dsub_2kv_mod
       and 0.033 nA from ddnwpsub on the same drawn wells.
   * - R19
     - moderate
     - With the true figures the clamp leaked about 5 nA at 3.6 V, 70 C,
       fast, no less than the kit's plain rail clamp.
     - The buffer's output PMOS from 200 to 120 um and the switch unit
       at L 0.7 um and 115 um (entry 38, with the two attempts dropped).
     - The idle bench's breakdown before and after (datasheet section 4):
       4.25 nA at the fast corner with the reverse units, against 5.24 nA
       for the kit's clamp on the same bench (``make kit-clamp``).
   * - R20
     - moderate
     - The planted fault detector_swapped_in_cell was aimed at quiescent,
       whose idle run stops with 'timestep too small' inside the cycling
       clamp, so signoff counted no catch.
     - The fault is aimed at turnon_release, whose 20 us run goes
       through the cycling.
     - The faults check of ``signoff run signoff/fujclamp.toml``. On a
       patched copy the turnon bench gave 218, 184 and 250 mA 9 to 19 us
       after the step at tt, slow and fast (entry 17).

7 Review of the plans beyond the specification
==============================================

The plan's section 11 and the 1.2 V version's plan were read by one
reviewer with the specification, the plans, the tool notes and measured
single-device figures.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R21
     - serious
     - An area-linear estimate written as a=1p with m=17 puts ngspice's
       gmin on every copy, 61 pA a drain at 3.6 V, so the idle bench would
       read about 15 nA.
     - One device a unit and no m. Its gmin passes 0.029 nA at the fast
       corner, against 0.57 nA for the 160 devices before.
     - ``make pnp-scaling``: 60.9 pA to ground at a=1p m=17 against
       3.58 pA at m=1 (entry 37). With gmin at 1e-15 the idle bench moved
       by 0.057 nA at the fast corner.
   * - R22
     - serious
     - At ss with bcs passives at 70 C the peak was 5.17 V, 0.13 V under
       the 5.3 V target, and the switch unit missed its own row there.
     - Levers that cost no peak first. The switch change was checked at
       that crossing before it was kept.
     - ``make crossings`` (datasheet section 7): at ss, bcs, 70 C the peak
       rail is 5.17 V and the switch unit at L 0.7 um and 115 um drops
       1.487 V at 1/20 A against its 1.5 V row, which the 100 um unit
       missed by 12 mV.
   * - R23
     - serious
     - A reverse unit of plain n+ extracts as dantenna, about 44 Ohm for
       5,000 um2 and a transient that crawls.
     - The kit's diodevss_2kv, read from the kit's own cell with its
       recognition layer. The build takes its devices from the kit's
       KLayout deck and its wiring capacitance from Magic (entries 31
       and 32).
     - signoff/fujclamp_reverse_unit.toml (DRC 0, LVS matched, forward
       voltage at 1/4 A). Timed on the extracted unit at tt: hbm 64 s,
       hbm_negative 19 s. The 1.2 V clamp reuses the unit: its
       negative_peak row in ``signoff run signoff/fujclamp_lv.toml`` gives
       -1.21 to -1.23 V over the three corners (schematic).
   * - L1
     - serious
     - 1.2 V version: the switch's gate drive is the diode's drop plus its
       drain voltage, so 1000 um leaves the plateau at 2.3 to 2.5 V.
     - The 1.2 V plan's switch of 1600 to 2000 um. The clamp is built
       with 1800 um (18 units of 100 um at L 0.13 um) and a buffer whose
       last stage is an 80 um P at L 0.18 um.
     - The rows clamp_typical and peak_rail of
       ``signoff run signoff/fujclamp_lv.toml`` on the schematic: 1.93 V
       at tt and 1.90 to 1.97 V over the three corners, against 2.5 V.
       ``make lv-switch-size``: at 0.97 A the switch's gate drive is 1.41
       to 1.50 V and its drain voltage 0.48 to 0.51 V with 18 units, the
       peak 1.92 to 2.10 V worst from 20 to 14 units, and each 100 um costs
       0.148 uA at the fast corner, below the plan's 2.2 nA per um.
       peak_rail on an extracted layout stays open in signoff/pending
       until the 1.2 V cells are drawn.

8 Review of the powered rail and the 1.2 V cells before they are drawn
=====================================================================

Both clamps were run with a discharge into the powered rail and read as
netlists and waveforms, and the plans for the trigger change and the
1.2 V cells were read against the specification and the circuits. The
runs named below are ``signoff sim`` of the named bench at tt, slow and
fast on 2026-12-25 (3.3 V clamp on its extracted cells, 1.2 V clamp on
its schematic), and the rows are those of ``signoff run`` on each
configuration, which CI runs whole.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R24
     - serious
     - A 1.5 kV discharge into the rail held at its supply peaked at 6.81
       to 7.09 V (3.3 V) and 2.54 to 2.96 V (1.2 V), because inv1 tripped
       only near twice the supply.
     - inv1 trips at a fixed lag of the rail above X: a P about 800
       times its N in the 3.3 V buffer, with the N's gate on the rail
       (entry 50), and a P-strong stage in the 1.2 V buffer.
     - The powered bench and its rows powered_peak (6.5 V and 2.5 V) and
       powered_single in both configurations: 4.92 to 5.40 V and 2.11 to
       2.21 V, first 0.1 A in the switch 2.53 to 2.65 ns and 1.45 to
       1.59 ns (datasheet sections 6.4 and 11.8).
   * - R25
     - serious
     - A path that bypasses the detector fires on the clamp's own
       release and then at every hold expiry.
     - No bypass path. The trip acts on X, which the detector reset
       still holds on the rail through the release. The 1.2 V first
       stage is also held off while the reset is on, because its smaller
       lag fired on the rail's jump into a 3.0 V overshoot (entry 51).
     - The rows turnon_firings, overshoot_firings and
       overshoot_long_firings (at most one firing from the event to the
       run's end, 5 to 19 us) in both configurations, met at every corner
       of both clamps and at the 3.3 V clamp's crossed corners. At the
       1.2 V clamp's crossed corners the turn-on fired once and the long
       overshoot let go once.
   * - R26
     - serious
     - A firing that does not set the hold lets the switch go with 0.9 A
       still flowing.
     - Every firing passes through the one detector path, which sets the
       hold as before.
     - powered_single: one firing, one release and HB below half the rail
       at every corner in both configurations.
   * - R27
     - moderate
     - The 1.2 V faults patch only circuits/ and stop reaching the
       simulation once the 1.2 V cells carry layout keys.
     - Open until the 1.2 V cells are drawn. The hold fault patch was
       regenerated for the changed hold and is still caught
       (overshoot_release, 40.9 mA at slow).
     - The faults check of ``signoff run signoff/fujclamp_lv.toml``. The
       drawn cells are not built yet, so the case itself is not run.
   * - R28
     - moderate
     - A budget taken on 50 pF alone and 5 Ohm allowed 6 ns, and a clamp
       passing it would still reach 7.6 to 8.1 V from 10 Ohm.
     - The powered bench holds the rail through 10 Ohm with 50 pF.
     - The powered bench prints conduct_ns, the time to the first 0.1 A
       in the switch: 2.53 to 2.65 ns against the 3.4 ns budget (3.3 V)
       and 1.45 to 1.59 ns against 1.7 ns (1.2 V).
   * - R29
     - moderate
     - The 1.2 V 20 us ramp at ff, 70 C and wcs passives was tight, and
       a weaker trigger could lose it.
     - The crossed corners were run on the changed trigger in both
       versions. The 3.3 V clamp lost this very case with the first
       absolute trip (3.7 mA) and was mended (entry 50).
     - ``make crossings`` and ``make crossings-lv`` (datasheet sections 7
       and 11.5) and ``make ramp-time`` for both clamps (sections 6.1 and
       11.8).
   * - R30
     - moderate
     - The datasheet cites a process document for the 1.2 V ratings that
       was not read in the project.
     - Open until the 1.2 V cells are drawn, with the ratings' sources.
     - Not yet answered: datasheet section 11.1 still takes those figures
       from the plan.
   * - R31
     - serious
     - An absolute trip set low fires on a fast supply step, and the hold
       stretches it into a microsecond of short circuit.
     - The trip stays near one threshold above X.
     - The step bench and its row step_quiet (a 15% step in 10 ns from the
       top of the supply range) in both configurations, and
       ``make step-fire``: the smallest firing step is 0.74 to 0.95 V
       (3.3 V) and 0.51 to 0.63 V (1.2 V) (datasheet sections 6.5 and
       11.8).
   * - L2
     - moderate
     - The 1.2 V clamp let go twice on an overshoot longer than its hold.
     - HL's P sits in series with a P gated by B, so HL can rise only
       while the NOR holds B low and a rail jump cannot lift it.
     - overshoot_long_firings and the overshoot bench's long_swings: one
       release at every corner and crossed corner (1.2 V schematic).
   * - D1
     - moderate
     - At ff with wcs passives a 6.7 us ramp or 0.73 V step fires the
       clamp. With 10 nF, or 100 pF behind 50 or 100 Ohm, it fires after
       every hold.
     - Not mended.
     - Extracted review decks, not rerun.

A second discharge around the release (section 12.1 of the plan) is held
by the row second_peak in both configurations, which stays open with
its best figure after the attempts recorded in doc/failures.md, entry 52.
