Design review
=============

The plan of txclk was reviewed before design work by reviewers who had no part in it and who worked from the
specification and the plan alone. They worked concrete cases by hand, and every finding below was accepted and fixed in
the plan. A second reading of the plan and specification found five more cases (S1 to S5), a review of the first closed
loop found ten more (L1 to L10), a review of the landed design nine more (R1 to R9), and a third review of the landed
design five more (T1 to T5). The table gives each failing case, its severity, the fix, and the test or run that
covers it. A case whose test or run does not exist yet is listed in ``signoff/pending`` under the key named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - A ring with NMOS source-follower loads runs at 2.6 to 3.1 GHz at ss_hot and 4.9 to 5.8 GHz at ff_cold, so a
       trim of 12% either way cannot reach 4.0 GHz.
     - blocks the loop
     - 7-bit trim (two switched-MIM coarse bits, five varactor fine bits) from 0.65 to 1.5 times the typical
       frequency, in steps of 1% or less.
     - ilfd bench at every corner prints the calibrated code and its distance from codes 0 and 127. The loop and
       cycles benches calibrate the trim at their corner.
   * - O2
     - The VCO range measured unloaded passes, while the buffer input, the injection network and wiring pull the
       loaded range down to 11.5 to 12.1 GHz at ss_hot.
     - misses range_high
     - The vco bench loads the tank with the outbuf, the ilfd and the top-level wire loads.
     - vco bench deck (benches/vco.sp), range_low and range_high rows.
   * - O3
     - At ss_hot the injection depth falls and the lock range shrinks to 2.7 to 2.9% each way, under the 3.08% that
       calibration needs. The VCO-off trim also misses the injected lock centre by a few percent.
     - misses the ilfd rows
     - Lock range of 4.5% each way at ss_hot with the VCO's own swing. The ilfd bench drives the ring from a source
       fitted to the tank at each corner.
     - ilfd bench, which prints the offset between the free-running frequency and the injected lock centre.
   * - O4
     - At vin = 2.375 V the ripple trough leaves 0.525 V across a pass device sized for 0.45 V of dropout. It enters
       triode and the PSRR at 10 MHz falls to about 18 dB, giving 1.5 ps of supply-induced jitter.
     - misses supply_jitter
     - Pass device saturated with 0.1 V to spare at the trough (about 0.2 V dropout at 20 mA). PSRR is measured at the
       ss_hot trough.
     - ldo bench (psrr_10mhz_db at ss_hot) and model.sij_ps at every corner, with the regulator's rejection at the 2.325
       V trough at ss_hot. sij_ps misses 1.0 ps at ff_cold, because the VCO pushes by about -300 MHz/V (listed under
       txclk:spec:supply_jitter and vco-pushing).
   * - O5
     - A lowered local rail for the ILFD loads still leaves a load gate 1.58 V or more above a grounded bulk at
       ff_cold.
     - misses lv_rating
     - Each load sits in an isolated p-well tied to its source. The lowered rail is dropped.
     - cycles.lv_stress_v at every corner, over every sg13_lv device of the transistor netlist. In the drawn ILFD
       (signoff/ilfd.toml) each load sits in its own p-well over nBuLay inside an NWell ring on vdd18. Magic extracts
       it as an sg13_lv_nmos whose bulk is its well, and LVS matches that bulk to the load's source. The wells'
       junctions enter the simulated extraction as capacitors (pending row ilfd-layout).
   * - M1
     - vin rises 100 us after reset. A fixed wait ends with no fb, every trim window counts 0, the trim ends at code 31,
       and the loop never locks until the next reset.
     - blocks the loop
     - Start on pgood. A window under half its target means no fb. A restart begins at the trim search, with a retry
       limit and a failure flag.
     - Logic bench (cocotb on Icarus around the loop model): case vin_late, pgood 100 us after reset, locks in the same
       time from pgood as the normal case, and case fb_absent stops with the no_fb flag set.
   * - M2
     - A count is 0.5% (60 MHz at the VCO), so a loop slipping cycles 50 MHz off target never differs by two counts and
       is declared locked.
     - blocks the loop
     - Lock on phase (the PFD lock window quiet for 256 reference cycles). The vwin comparators flag loss of lock and
       end-band failure after the preset is released.
     - Logic bench: cases slipping (the loop just off target) and out_of_reach never assert lock and end with the fail
       flag set.
   * - M3
     - Sixteen 800 ns windows for lock detection take 12.8 us, and the total reaches about 26 us against 20 us.
     - misses lock_time
     - Phase-based lock detection in 0.5 us. Counts serve only loss of lock.
     - Logic bench prints each case's lock time, and model.lock_time_us at every corner adds the regulator's cold start
       on transistors to the logic's calibration around the model.
   * - M4
     - At ss_hot with a 510.4 MHz reference the trim lands on a high code, and the second count at code + 3 wraps to
       code 0, so every probe reads unlocked.
     - blocks at ss_hot
     - The second count moves toward the middle of the code range. An end code still off target is a failure.
     - Logic bench: cases trim_top and trim_bottom lock, and trim_beyond_top ends with the fail flag set.
   * - M5
     - Counts carry one count of quantisation, so exact equality fails half the time for a locked probe. In lock the fb
       and ref edges coincide and the synchroniser can sample the counter mid-step.
     - blocks the loop
     - Every comparison tolerates one count. The fb-domain divider runs on the falling edge of fb.
     - Logic bench: case in_phase, with a trim that leaves half a count and fb edges on the reference edges, locks and
       holds lock for 6 us.
   * - B1
     - A band step of 120 MHz plus one count can leave the target 180 MHz from the chosen band's centre, beyond the 96
       MHz that the pump window pulls, so lock fails between bands.
     - blocks the loop
     - After the count search the loop is closed and the band is stepped by the vwin flags, at most twice.
     - Logic bench: case between_bands. The settle bench runs at every corner.
   * - B2
     - The whole transistor loop is at least 480,000 steps at 3 to 6 ms each, 24 to 48 minutes, past signoff's default
       limit of 30 minutes.
     - blocks sign-off
     - The cost was measured at 29 to 34 ms a time point for about 500 MOS devices (cycles bench, step_cost_ms at each
       corner), five times the estimate. The loop filter's C1 was raised to 200 pF so that a 0.245 us run settles in the
       model, the loop runs on the KLU solver at about 14 ms a point, and the loop bench's minutes are 80. The settling
       and ten-cycle runs stand in at the other corners.
     - loop bench at tt, which prints its CPU time, and the cycles bench at every corner.
   * - B3
     - Lock time recomputed with the first plan's windows is 27.1 us.
     - misses lock_time
     - Phase lock detection, 400 ns band windows and the vwin band step, for a total of 15.9 us.
     - model.lock_time_us at every corner (model bench).
   * - B4
     - With 16 bands over 11.0 to 13.1 GHz the band overlap falls from 34% at typical to 27.5% at ss_hot, and to 19%
       with a 10% smaller varactor swing.
     - margin on band_overlap
     - Typical loaded range narrowed to 11.2 to 12.9 GHz, with overlap near 40% at typical.
     - vco bench at every corner (band_overlap row).
   * - B5
     - The ILFD needs 2.08% (output range), 1.0% (a trim step) and 0.5% (a count), 3.58% of a 4% lock range, and bias
       currents fall 10.9% at ss_hot.
     - margin on the ilfd rows
     - Lock range 4.5% each way at ss_hot. The trim search ends on the nearer of its last two codes.
     - ilfd bench and its mismatch rows.
   * - S1
     - The band_overlap row passes at 25% over the 0.30 to 0.85 V window, which puts adjacent bands 0.41 V apart in
       vctrl. The inner window (0.38 to 0.77 V) is only 0.39 V wide, so a target needing 0.78 V in one band and 0.37 V
       in the next raises a vwin flag in both and restarts three times. A lock accepted at 0.76 V restarts after 10 mV
       of drift.
     - blocks the loop
     - The inner window chooses a band only. The logic judges loss of lock and end-band failure against outer flags
       (vwin_outer_low, vwin_outer_high) and keeps the band when neither neighbour is inside. The outer comparators near
       0.30 and 0.85 V sit in vwin, with their levels held to vhi by an rppd ladder, and reach the top level's ports.
     - Logic bench: cases target_078 and drift_in_lock (vctrl reaches 0.784 V in lock). vwin bench (schematic, hand-run
       with signoff sim, no row): the outer thresholds lie within 2.5 mV of 0.30 and 0.85 V at tt, ss_hot and ff_cold,
       and the inner ones did not move (doc/notes/vwin-outer-comparators.md).
   * - S2
     - The trim search visits codes that run the ring near 6.2 GHz at a fast corner, while div2 is held only to 4.3 GHz
       and cml2cmos to 500 MHz, so an overdriven divider can drop cycles and steer the search to code 127.
     - blocks calibration at a fast corner
     - The trim search counts the coarse codes from the slow end and skips a fine trial that lies further above target
       than the count deficit allows, so the ring stays near its target. A trial that counts less than the code below it
       has overrun the dividers and is taken as above target. No faster divider is built.
     - Logic bench: cases dividers_ff_cold (highest ring visited 4.292 GHz against the dividers' 6.0 GHz) and
       dividers_ss_hot with a 510.4 MHz reference (4.147 GHz against 4.3 GHz, 3.6% margin), both passing on the tables
       of the drawn ILFD's extraction (make tables on the blocks as committed). On the schematic ILFD's tables the
       coarse search counted code 96 at 4.351 GHz at ss_hot and the case failed; the drawn ring runs it at 3.555 GHz.
       No faster divider or other coarse order is built, so the margin rests on the drawn ring.
   * - S3
     - At ss_hot with a 510.4 MHz reference the first band probe can sit 5.6% below target, outside the lock range. The
       logic learns that the count is invalid but not which way to go, and the plan defines no next step.
     - blocks calibration at ss_hot
     - After an unlocked probe the logic recounts the calibrated trim and walks up to four codes down and four up, each
       step sized from the slope that the trim search measured (about three counts), and two neighbouring codes that
       count alike hold the VCO.
     - Logic bench: cases first_probe_unlocked and first_probe_narrow. The lock test's second code is now the
       nearest fine trial that counted 4 to 12 counts from target on the VCO's side, taken from the ring's own counts,
       so with the plan's 4.5% lock range the side probes read locked and the loop locks (logic bench,
       schematic tables of the merged blocks, doc/notes/logic-lock-test-step.md). On the tables of the drawn ILFD
       first_probe_unlocked locks, and with the walk first_probe_narrow locks with the 4.5% range too and has left the
       listed misses (logic bench, doc/notes/logic-lock-test-step.md). The drawn ILFD's lock range is at least 7.47%.
   * - S4
     - Codes calibrated at -40 C are not shown to hold lock at 125 C. The ring's drift over 165 C can exceed the lock
       range, and the restart interrupts the transmit clock for over 10 us.
     - loses lock in service
     - ib_ilfd takes two thirds of its 20 uA (at 27 C) from a copy of the bandgap core's PTAT branch. Trimmed at -40 C
       and held at 125 C the ring drifts -5.4% at tt (-16.3% before), and every point from 11.16 to 12.86 GHz locks both
       ways with tt, ss and ff models (doc/notes/ilfd-temperature-hold.md).
     - benches/ilfd_hold.sp (bench ilfd_hold, no row) with tt, ss and ff models, schematic.
   * - S5
     - A 400 ns window holds 100 counts of fb/2 (1% a count). Three trim codes move a free-running ring by about 2%, so
       true counts of 100.5 and 102.4 read as 101 and 102 and a free-running ring passes as locked.
     - wrong band at calibration
     - The lock test's second code lies eight fine codes toward the middle of the fine range and never crosses a coarse
       boundary, which moves a free-running ring by 3.2% or more at every corner on the fitted ring tables.
     - Logic bench, whose cases count a free-running ring at both codes.
   * - L1
     - The loop bench preset the filter to 0.497 V from 2.5 ns open-loop runs, while the loop locks near 0.485 V. With
       R1 C1 = 1.2 us a preset error holds the phase near dV T / (R1 Icp), about 24 ps for 10 mV.
     - misses lock_tt
     - The lock point is found in the loop's own deck, with the pump's output held at the calibrated vctrl for 30 ns
       and then 20 mV above, vdd18 held at the regulator's operating-point voltage, and each frequency read once the
       ILFD has locked and vctrl has followed through R3 and C3. The first frequency is carried to its end value from
       three windows, because the VCO still drifts while the oscillators' bias settles, and the oscillators' start
       transient, as the held rail supplied it, is fed to the rail in the loop run. The oscillators, bias block, bipolars' thermal nodes, dividers and rail
       load are preset to their running state, the phase detector is preset clear and the pump's dump node to vctrl, and
       the dividers' first edge always gets a reference edge of its own. The PFD and pump's own offset with real edges
       and the bias block puts the feedback edge 4.87, 0.64 and 7.87 ps ahead of the reference at tt, ss_hot and ff_cold
       (pump bench, make pump-offset, doc/notes/pfd-pump-offset.md). The settle bench finds its lock point in its own
       deck and presets the PFD, pump and bias from an in-phase run.
     - loop bench at tt, which prints the lock point. lock_tt is met with 21.19 ps in the CI run of f76f142
       (doc/notes/loop-static-offset.md, ten recorded attempts).
   * - L2
     - model_error_pct restarted the model at 50 ns from the transistors' state and divided by 200 ps where a larger
       step was applied.
     - hides a model error
     - The model starts at the first reference edge on the grid from the transistors' filter state and the VCO's offset
       there, and the largest difference is divided by the step that was applied.
     - loop bench at tt (model_error_pct, met with 9.6% in the eighth attempt), and the settle bench at every corner,
       compared from the first stepped edge with the run's filter state and VCO offset and divided by the applied step.
   * - L3
     - The cycles bench anchored its grid on a 12 ns run and settled ten cycles while the dividers' couplings take 40 to
       60 ns, so at tt one judged cycle held 25 VCO cycles.
     - misses lock_corners_count
     - The divider preamplifiers and the converter's input are held balanced in the operating point, and the oscillators
       and phase detector start in their running state. The dividers' start-up edge gets its own reference edge without
       the 50 ps offset. The count is the VCO's phase advance over each reference cycle, interpolated between its edges
       and rounded.
     - cycles bench at every corner: count_error 0 and correction_sign 1 at tt, ss_hot and ff_cold (schematic).
   * - L4
     - The model bench used each band's mean gain over 0.30 to 0.85 V, while the local gain at the lock point differs by
       up to two to one.
     - misses loop_bandwidth
     - The bench applies the calibration's rules for 11.75, 12.0 and 12.25 GHz, takes the local gain at each lock vctrl
       with vctrl held through the loop filter, picks the pump code from it and prints both figures at each lock point.
       The filter's values come from the corner's own lpf netlist. The whole deck's running-state gain is about 0.77 of
       the 2.5 ns runs' gain at tt, listed as model-bench-kvco.
     - model bench at every corner.
   * - L5
     - The ILFD trimmed at -40 C and held at 125 C loses lock at 12.25 GHz.
     - loses lock in service
     - Fixed by a PTAT share in ib_ilfd (see S4).
     - benches/ilfd_hold.sp at tt, ss and ff models.
   * - L6
     - The trim search can probe ring frequencies beyond what the dividers count at ff_cold.
     - blocks calibration at a fast corner
     - The trim search keeps the ring near its target (see S2).
     - Logic bench: cases dividers_ff_cold and dividers_ss_hot, with the dividers dropping cycles above a set frequency.
   * - L7
     - The fine trim DAC's filter (97.5 kOhm and 2 pF, 195 ns) leaves a third of a large step when a count window opens.
     - wrong trim code
     - The DAC drives vfine through a quarter of its former load (24.4 kOhm) with four times the current, beside its
       0.25 pF filter capacitor. With the drawn ILFD's varactors and well junction on vfine it settles with 44 to
       81 ns at every corner, and the logic waits for an 81 ns DAC until its error, averaged over the next 400 ns
       window, is a quarter code or less.
     - Hand-run DAC steps into the drawn ILFD's extraction at tt, ss_hot and ff_cold, and the logic bench, whose DAC
       model settles with 81 ns, with tests/test_logic_waits.py checking the logic's wait table against that model
       (doc/notes/logic-trim-half-counts.md).
   * - L8
     - The kit NAND that resets the PFD puts 1.564 V across its upper NMOS at ff_cold.
     - misses lv_rating
     - The PFD is built from its own NAND latches, every stack node driven in both states, with the kit's delay cells
       kept in the lock window (doc/notes/pfd-own-flip-flops.md). The PFD bench gives 1.41 V at ff_cold over offsets
       from -800 to +800 ps, where the kit flip-flops reached 1.66 V.
     - cycles bench at every corner (lv_stress_v): 1.327, 1.258 and 1.388 V at tt, ss_hot and ff_cold (schematic), and
       the PFD bench (benches/pfd.sp, no row).
   * - L9
     - The whole loop costs 20 to 38 ms a time point, and CI ran past an hour.
     - blocks sign-off
     - The loop bench runs its lock point and its transient with the KLU solver (15 to 17 ms a point at tt) and runs
       0.225 us. The calibration's lock-voltage search starts from the band search's own run at vmid, the pump's
       mismatch samples run the calibrated code alone, and every bench's minutes are half as much again as its
       measured time.
     - The README records the loop's CPU time and the time of the whole CI run. The CI run of f76f142 spent 80
       minutes on txclk's spec check, over the hour aimed at. The CI run of b901a50, with the fault stage taking its
       calibration runs from the clean tree's and the pump, ilfd, cycles and settle benches cut, took 31.7 minutes on
       8 cores, its spec stage 30.6 and the loop's transient 9.78 ms a point on that machine. With the ILFD extracted
       in every bench that holds it, the CI run of 186013e took 37.0 minutes, its spec stage 35.8 and the loop's
       transient 10.91 ms a point.
   * - L10
     - make loop stopped on a new machine because only .ci/run installed the Python packages.
     - blocks a new user
     - make builds a virtual environment in .venv from requirements.txt before any target that runs Python, and
       puts it first on the path of signoff's benches. .ci/run calls make test as it stands.
     - .ci/run on a clean clone.
   * - R1
     - The benches picked the pump code from Kvco (code 0 at every lock point and corner), while the logic picked
       it by band (code 1 in band 6 at tt, code 3 in band 13 at ff_cold), so every loop figure described a code
       that the chip never applies. With the logic's code 3 at ff_cold the model gave about 5.4 to 6.6 MHz against
       the 2.8 to 5.2 MHz row.
     - misses loop_bandwidth
     - One table of pump codes by band, written by ``model/pump_table.py`` into a SystemVerilog package that the
       logic imports and a CSV file that the benches and the logic bench's model read. Every band takes code 2,
       because the gain at a lock point in 11.75 to 12.25 GHz does not follow the band. The pump's fixed bank is
       80 uA instead of 140 uA, so code 2 gives 120 uA at tt (doc/notes/pump-range.md).
     - tests/test_pump_table.py evaluates the package's ``icp_for_band`` in Icarus for every band against the
       benches' code. Model bench at every corner (this branch, schematic, icp code 2 at every lock point):
       3.179 to 3.754 MHz and 69.50 to 71.16 deg at tt, 4.033 to 4.451 MHz and 64.45 to 65.96 deg
       at ss_hot, 3.579 to 3.860 MHz and 71.37 to 72.01 deg at ff_cold. Pump bench at tt (this branch,
       schematic, run outside signoff because the bench passed its 11 minutes there): ref_spur_dbc -83.68 dBc at
       code 2, net charge 1.68, 0.97, 0.62 and -0.47 fC a cycle at codes 0, 2, 3 and 7.
   * - R2
     - Kvco was read from 2.5 ns oscillator runs started from the operating point (564 to 626 MHz/V), while the
       loop bench's lock-point run gave 446 to 483 MHz/V, and the same number set the pump code, the settle bench's
       behavioural VCO, the spur and the jitter terms.
     - wrong loop figures
     - Kvco comes from 2.5 ns runs preset from the oscillators' running state in the calibration, the model,
       jitter, pump and settle benches. Those runs give 586 to 590 MHz/V at tt in band 6 over 0.489 to 0.529 V,
       against 564 MHz/V from the operating point over 0.482 to 0.507 V. The lock-point run reads low because its
       gain is taken 9 to 14 ns after a step of vctrl, while the varactors' AC-coupled gate node is still
       relaxing. A 42 ns run with the step gives 456 MHz/V 3 to 5 ns after the step and 533 MHz/V 27 to 29 ns
       after it (doc/notes/kvco-running-state.md).
     - Runs by hand at tt from the model bench's netlist (24 ns and 60 ns states, the step run), and the model
       bench's settled gains at every corner (this branch, schematic): 486 to 556 MHz/V at tt, 586 to 639 MHz/V
       at ss_hot and 535 to 564 MHz/V at ff_cold.
   * - R3
     - The logic bench and the lock-time run used ring and band tables written from the vco and ilfd benches of the
       signoff run of commit ac96064, so code 64 read 3.84 GHz at tt where the ring now runs at 4.29 GHz (2.73
       against 3.41 GHz at ss_hot).
     - misstates lock_time
     - The locktime bench makes its tables at its corner from the corner's netlists (tb/tables.py): the ring at ten
       codes and the VCO at the bands and vctrl points that the logic's searches reach for 11.75, 12.0 and
       12.25 GHz, each fitted at the rest. The committed tables of the logic bench come from the same runs (make
       tables) and carry the digest of the blocks they simulate (doc/notes/logic-tables-stale.md).
     - locktime bench at tt, ss_hot and ff_cold on this branch: lock_time_us 25.434, 31.439 and 23.901 us (schematic
       for the cold start and the tables, model around the logic). tests/test_logic_tables.py fails when blocks/
       differ from the committed tables' digest. The logic bench on the new tables gives failed_tests = 1
       (dividers_ss_hot, doc/notes/logic-divider-limit-ss-hot.md) and unknown_outputs = 0.
   * - R4
     - lock_tt was met by the loop bench's start. A current source replayed the oscillators' start into vdd18 during
       the judged run, and the lock point was carried from a 30 ns hold to an end value. Without them the same loop
       gave 29 to 32 ps, and the run lasts a fifth of R1 C1.
     - hides a miss of lock_tt
     - The judged run has no ideal source on a block's node after its first nanosecond. The filter, pump and PFD are
       preset to calibration's vctrl and the oscillators to their running state by initial conditions, the loop runs
       closed for 14 reference cycles, and then the reference steps 200 ps late for 0.225 us. The model takes
       calibration's Kvco and the Icp of its pump code, as the model bench does. The PFD and pump's own offset is
       rerun with the PFD of own flip-flops (-3.07 ps at tt, make pump-offset, doc/notes/pfd-pump-offset.md).
     - loop bench at tt (schematic, commit c829ac3): lock_tt met with 18.076 ps, still rising by 0.13 ps a cycle at
       the end of the run, and model_error_pct 16.13% (doc/notes/loop-static-offset.md, attempt 11). The rail's
       8 mV sag at the oscillators' start, through the VCO's pushing, leaves C1 4 mV low (pending vco-pushing).
       tests/test_loop_deck.py fails a loop deck with any other source acting after 1 ns.
   * - R5
     - In a cold start at tt with vdd present, vin rising in 100 ns and the VCO off, ib_vco and the VCO's tail gate
       reach 2.50 V and its replica switch holds 2.25 V for 3.5 us, because the reference diode sits on a switch
       gated from a tap of vdd18. With vin first, ib_cp and the trim DAC's reference node charge towards vin in the
       same way until vdd comes. The ldo bench's stress figure covers only the bias block's and regulator's own
       nodes, so rail_start_rating could not see any of them.
     - misses rail_start_rating
     - A small lv PMOS clamp on each of the three nodes, gated by the rail of its switch (vrep for ib_vco, vdd for
       ib_cp and dac_src), carries the reference current until the rail is up and is held off in operation
       (doc/notes/bias-start-paths.md). The coldstart bench runs the top level through a cold start with vin first
       and one with vdd first, with the logic's reset codes, and judges every sg13_lv device of the top level.
     - coldstart bench at every corner (lv_stress_v), which holds the ILFD ring and dividers balanced through each
       start and runs them in the last 16 ns of each run: 1.2869, 1.2236 and 1.5118 V at tt, ss_hot and ff_cold before
       the bandgap's new start-up (schematic). On the merged blocks (CI run of fecdb91) ff_cold gives 1.3753 V, and the
       vdd-first runs at tt and ss_hot stop at the VCO varactor model's gate-noise branch, so rail_start_rating is on
       the pending list (doc/notes/coldstart-running-chain.md). Before the clamps it gave 2.50 V at tt. The vco bench at tt gives the same 48
       frequencies before and after, and the bias bench at tt the same figures except at its 1.5 V output point,
       where ib_cp stands above vdd (schematic, this branch).
   * - R6
     - The jitter bench took the pump's noise at the model's 150 ps up and dn overlap, while the PFD holds both for
       315 to 600 ps, and it carried the ILFD, dividers, converter and PFD as an allowance of 0.3 ps rms on each
       feedback edge instead of their device noise.
     - misstates random_jitter
     - The bench runs the PFD and pump with edges in phase at its corner and weights the pump's four steering states
       by the time the PFD holds each. The ILFD takes the VCO's impulse-sensitivity method in its locked state: six
       2 fC kicks into a ring node give its phase areas, and ``.noise`` at 12 points of its cycle the sources. Each
       crossing that sets a feedback edge in the dividers, converter, PFD and pump drivers is timed in a run from
       clean edges, and ``.noise`` of the devices on the node, held at that instant, over the node's admittance and
       slope gives its timing noise (doc/model.md, doc/notes/jitter-feedback-path.md).
     - jitter bench at tt, ss_hot and ff_cold on commit 76ca6d0 (schematic): up and dn overlap 439, 620 and 322 ps;
       rj_ps 0.999, 1.174 and 0.812 ps rms, of which the feedback path carries 0.13, 0.22 and 0.09 ps; sij_ps 0.895,
       0.879 and 1.063 ps peak.
   * - R7
     - count_error rounded the VCO's phase advance over each reference cycle, so any VCO within 2% of 12 GHz read 24.
       The ten judged cycles advanced 24.010 to 24.022 VCO cycles each in the CI run of f76f142.
     - hides a divider fault
     - The cycles bench counts VCO cycles between consecutive feedback edges without rounding, and count_error is the
       whole cycles beyond half a cycle from 24. It starts as the loop bench does, settles 20 reference cycles in
       lock, and the reference leads by 50 ps from the first judged edge. It prints the judged cycles' mean
       frequency error beside the model's answer to that reference offset.
     - cycles bench at tt (schematic, commit c829ac3): 24.0000 to 24.0002 VCO cycles between feedback edges,
       count_error 0, the VCO 2.95 MHz over N fref in lock before the reference offset and 4.81 MHz over the judged cycles
       (4.36 MHz from the model's answer to the reference offset). tests/test_measure_phase.py fails a feedback train at 25/24 of
       the reference rate (doc/notes/cycles-count-rounding.md). ss_hot and ff_cold not run yet.
   * - R8
     - Lock time is 25 to 30 us: pgood comes 9 to 12 us after a cold start, because the bandgap core leaves its
       start-up kick after about 5 us and the regulator slews its rail slowly, and the logic then takes 16 to 19 us
       with 800 ns fine windows, DAC waits and a 1.2 us release.
     - misses lock_time
     - The bandgap's start-up presets the core amplifier's output and lets go once the core's own sense shows it
       running (ready after 0.32, 0.46 and 0.23 us), and the regulator's soft start is 1 us. The logic counts in 400 ns
       fine windows, waits for the DAC by its measured time constant, takes the lock test's second code from the
       ring's counts, releases the nearer of the last two bands and waits 0.77 us after release, from the loop's
       settling. The band search then counts a lock test's second code 64 ns after the trim moves, stops a probe
       that is clearly far from target after 200 ns, reuses counts that the trim search made, and counts the last
       probe twice only when one count can't tell the two nearest bands apart. A faster regulator start is not
       built.
     - locktime bench at every corner on tables from its own runs (schematic cold start and tables, model around the
       logic, commit 49cd18c): 17.454, 18.812 and 14.108 us at tt, ss_hot and ff_cold, with pgood at 8.230, 10.770
       and 6.421 us (19.134, 20.193 and 14.342 us with the former band search, 25.13, 31.91 and 23.12 us before
       that); the 16 us aim is not met at tt and ss_hot (doc/notes/bias-startup-preset.md,
       doc/notes/logic-lock-time.md).
   * - R9
     - The varactor gates' bias (vvar, 1.04 V), the replica switch's gate (vrep) and the band switches' rest level
       (vsw) are taps of a ladder from vdd18, so the VCO pushes by -296, -306 and -316 MHz/V at tt, ss_hot and
       ff_cold. With the regulator's 3.6 to 4.2% of the 10 MHz ripple on vin this gives 0.88 to 1.06 ps peak of
       supply-induced jitter, and the regulator's output noise carries most of the random jitter.
     - misses supply_jitter
     - vrep, vvar and vsw come from an rppd ladder fed by a self-cascoded 1:1 copy of ib through an hv PMOS mirror,
       so each is VBG times an rppd ratio. vvar passes two 200 kOhm, 8 pF sections (poles near 38 and 260 kHz),
       shorted while en is low. The bases stay on a divider of the rail, as their level does not push. The levels at
       tt are within 0.6 mV of the old ones (doc/notes/vco-pushing-bias.md).
     - vco bench at every corner (pushing_mhz_per_v, schematic): -11.4, -8.4 and -11.6 MHz/V at tt, ss_hot and
       ff_cold (ss_hot and ff_cold on commit f58ae7a, whose levels are the same), against -337.5, -301.2 and
       -292.6 MHz/V before. Jitter bench at every corner (schematic, with the
       estimate as of commit a615065): sij_ps 0.017, 0.012 and 0.051 ps and rj_ps 0.409, 0.441 and 0.236 ps at tt,
       ss_hot and ff_cold. The new level's own noise is not in that estimate (about 85 fs rms at tt by hand-run
       .noise, doc/notes/vco-pushing-bias.md).
   * - T1
     - When the trim search ends and the logic raises vco_en, the VCO tail's 3.5 to 5.6 mA step pulls vdd18 down by
       236 to 627 mV, pgood falls for 2.3 to 5.1 us, and the logic lowers vco_en and waits for pgood again with no
       retry counted and no flag, so the chip calibrates for ever. At turn-off the rail rises to 2.2 to 2.4 V.
     - blocks the cold start
     - The tail runs at all times and a third emitter on the pair's node takes its current from vdd18 while vco_en is
       low, so the rail's load moves by +0.072, -0.115 and +0.220 mA at vco_en at tt, ss_hot and ff_cold instead of
       +4.70, +3.81 and +5.61 mA (doc/notes/vco-tail-steering.md). A pgood fall in calibration or lock counts towards
       the retry limit and sets the rail flag, and a new attempt moves the last one's flags into a cause register.
     - Sequence bench (benches/sequence.py, whole top level on transistors, ILFD extracted): 60 ns after the vco_en rise vdd18 lies within 1.796 to 1.798 V, 1.806 to 1.818 V and 1.777 to 1.793 V at tt, ss_hot and ff_cold, and after the fall within 1.792 to 1.802 V, 1.793 to 1.804 V and 1.780 to 1.813 V, with no pgood fall and lv stress of 1.314, 1.242 and 1.376 V (CI run of 321a5ef), against 1.648 V and 2.033 V at tt with the tail switched at its source (hand-run of the bench). The
       sequence rows stay in signoff/pending because no affordable run shows the rail back within 5 mV. Locktime bench:
       the rail's transistor response to both vco_en edges keeps pgood high at every corner. Logic bench: cases
       rail_at_every_start (fail and rail after three restarts) and rail_in_lock (a clean restart). vco bench at every
       corner: range and overlap unchanged with the steered tail.
   * - T2
     - The reference stops while locked. The logic runs on the reference divided by four, so it freezes with lock high
       while dn drives vtune to its limit.
     - loses the clock in service
     - Not built yet: a reference-loss detector that runs on fb.
     - Listed as review-t2 in signoff/pending.
   * - T3
     - Nothing tracks temperature after calibration, the drawn ILFD's hold across -40 to 125 C has not been run, and
       retries are cleared only by reset or a host restart, so the fourth loss of lock since power-up stops the clock.
     - loses the clock in service
     - Not built yet: the hold bench of the drawn ILFD and of the lock vctrl, and retries cleared once lock has held.
     - Listed as txclk:spec:hold_ilfd, txclk:spec:hold_vctrl and review-t3-retries in signoff/pending.
   * - T4
     - The pump's replica matching loop has an unstable operating point: a 10 fC kick into rep starts a limit cycle
       near 120 MHz at tt.
     - loses lock in service
     - Not built yet: a compensated matching amplifier.
     - Listed as txclk:spec:pump_match_margin and pump-matching-loop in signoff/pending.
   * - T5
     - lock_time came from a rail start into a constant 13.6 mA sink and the logic with pgood held high, so it held
       neither the vco_en step nor a restart.
     - misses lock_time unseen
     - The locktime bench starts the rail into the oscillators' own load with vco_en low, set by the rail and measured
       in the same bench, runs the regulator on transistors through both of the logic's vco_en edges, and hands the
       logic the pgood that this gives. Into that load the old regulator reached pgood 12.3, 16.1 and 9.6 us after a
       cold start, and lock_time came to 20.5, 23.5 and 16.9 us. A start-up boost in the regulator (the amplifier's
       mirror starved while fb lies well below the soft-started reference) and a shorter calibration in the logic
       brought it back (doc/notes/ldo-fast-start.md, doc/notes/logic-lock-time.md).
     - Locktime bench at every corner: 13.37, 16.29 and 12.04 us at tt, ss_hot and ff_cold, with pgood 6.45, 8.95 and 4.82 us after the cold start, no pgood fall at either edge and no restart (CI run of 321a5ef, schematic, ILFD extracted). The logic's share, the worst of the three targets from pgood to lock, is 6.9, 7.3 and 7.2 us.
   * - pgood-before-vin
     - With vdd first, pgood is high from 0.50 us until 1.4 to 2.5 us while vin is absent, which walks the trim search
       into no_fb before the real start, and the flag stays set next to lock.
     - a false start
     - pgood's 3 pF filter capacitor returns to vdd, so good_n starts at vdd and pgood low whichever supply comes first.
       Flags of an earlier attempt are cleared when the next starts.
     - Coldstart bench at every corner: pgood rises once in each run, with vdd18 at 0.987 to 0.990 of its final level
       in the vdd-first runs (12.9, 16.7 and 10.4 us at tt, ss_hot and ff_cold, before the regulator's start-up boost),
       and the bench fails a pgood that rises before the rail. Logic bench: case vdd_first (lock alone in the flags).

The same review found four lesser points. The flow's fb clock is now constrained at 1.5 ns, above the fastest fb that
the coarse trim search can produce at any corner (doc/flow.md). The README names the whole CI run that its figures
come from. The lock-time table of doc/calibration.md is that of its note, from the locktime bench's own tables. The
loop model's default filter is the drawn one (blocks/lpf.sp), which tests/test_model.py checks.
