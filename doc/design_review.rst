Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding
below was worked as a concrete case, and the plan was changed for each one. The last column names the test or run
that covers the finding. Where that test belongs to a part that is not built yet, the row says so, and the part is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The reference stops in ready. The loss-of-reference flag would cross into the stopped ``ref_clk`` domain, so
       ``cp_hold`` and ``gate_en`` never change, vctrl falls and the ring slows with ``clk_out`` enabled.
     - serious
     - The ``fb_clk`` detector asserts ``cp_hold`` and drops ``gate_en`` itself after 3 ``fb_clk`` cycles without a
       reference edge.
     - Logic bench cases ``lor_settle``, ``lor_band_search``, ``lor_acquire``, ``lor_trim`` and ``lor_ready`` stop
       ``ref_clk`` and check ``cp_hold`` and ``gate_en``. The gate bench drops ``gate_en`` asynchronously at every
       corner.
   * - DR-2
     - DC-coupled receivers pass the driver's duty through the coil to the taps (53.6% at typical for 55% in).
     - serious
     - Tap receivers are AC-coupled and self-biased. The taps bench is driven from the real cml2cmos output.
     - Taps bench, row ``duty`` at every corner with 10 mismatch samples.
   * - DR-3
     - The coil return's series capacitance and the MIM corners move the 800 MHz code to the ends of the bank, so
       the search rails at the fast corner.
     - serious
     - Typical is centred on code 16 with the return included, MIM is at most 55% of the tank, and the trim margin
       is a binding row.
     - Taps bench, rows ``trim_margin`` and ``detector_offset`` at every corner.
   * - DR-4
     - The replica node lags and its sharp edge against the line's sine adds up to 15 codes of detector offset.
     - serious
     - Both detector inputs see the same edge rate and source resistance.
     - Taps bench compares the settled code with the swept zero-phase code at every corner.
   * - DR-5
     - Near vctrl of 1.0 V the ring's gain is 1.8 to 3.3 GHz/V, so a loop sized for 1.5 GHz/V keeps about 50 degrees.
     - serious
     - Low-threshold PMOS in the ring, band search picks the band nearest 800 MHz, and the loop is designed for the
       measured gain range.
     - Ring bench prints the gain of every band at its lock point at every corner. Model bench row
       ``phase_margin`` at every corner from the measured block figures.
   * - DR-6
     - Four kit flip-flops on each tap make the loop run about 2,150 devices and 70 to 140 minutes a corner.
     - serious
     - Each tap drives one ``sky130_fd_sc_hd__clkbuf_4`` carrying 30 fF. The loop bench makes a 2 us settling run at
       50 steps a cycle and a ten-cycle lock run, now at 100 steps a cycle.
     - Loop bench prints ``settle_minutes``, ``trim_minutes`` and ``lock_minutes`` at every corner.
   * - DR-7
     - An enable retimed on the falling edge reaches the clock-gate latch within picoseconds of its window at slow.
     - serious
     - The enable is retimed by two rising-edge flip-flops, so it moves while the latch is opaque.
     - Gate bench prints the enable's margin beside the shortest pulse at every corner.
   * - DR-8
     - In a configuration of kind models the drawn tap array would never see DRC or LVS.
     - serious
     - The tap array gets its layout key and a configuration of kind analog with its own locked limits.
     - ``signoff/tap_array.toml``: DRC, LVS and the row ``trim_margin`` on the extracted array alone, in CI. The
       models configuration simulates the extracted array in the taps, loop and model benches.
   * - DR-9
     - A reference gap in band search or trim corrupts counts and code bits, and acquire has no time limit.
     - moderate
     - A loss of reference or a count out of range restarts from settle, and acquire repeats the band search once
       before ``band_fail``.
     - Logic bench cases ``lor_band_search``, ``lor_trim`` and ``fastest_band_short``.
   * - DR-10
     - With only ``cp_preset`` asserted the pump fights the preset divider and moves each band's measured frequency.
     - moderate
     - ``cp_hold`` is asserted with ``cp_preset`` from reset until acquire.
     - The charge pump's design-aid deck shows vctrl held at the preset with the PFD active. Logic bench case
       ``hold_with_preset``.
   * - DR-11
     - A 200 ohm final inverter draws about 1.7 mW into the tuned tank and loads it to a Q near 3.
     - moderate
     - The final stage is about 500 ohm.
     - Lock run prints ``driver_power_mw`` (stretch row ``driver_power``).
   * - DR-12
     - The power table left out the regulator pass device.
     - moderate
     - Added, about 1.1 mW.
     - Lock run prints ``power_mw`` from every supply pin of the IP (row ``power_analog``).

Review of the first cut
-----------------------

The first transistor cut was read as at a design review, with short runs of single blocks, and the revised plan was
reviewed again by a reviewer who had no part in it. The cases below changed the plan, the locked limits or both.
DR-13 to DR-17 are also the cases of a second reading of the plan, each run here on the shortest bench that shows it.
DR-29 and DR-30 were found by the benches of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The replica's own RC lag was said to put the detector's null about 11 codes off resonance. The taps bench
       measured a lag of 54, 78 and 31 ps at tt, slow and fast, largely cancelled by the far receiver's slower
       response to the line's sine and by an arbiter sampled before it had decided, so the offset at steady state was
       2.10, 1.85 and 2.08 codes, not 11, and still over the budget at tt and fast.
     - serious
     - The detector's capture clock is delayed past the arbiter's decision, and the replica capacitor is cut to
       2.6 fF. Offsets of 0.79, 1.13 and 0.08 codes. The zero-phase code is found from the tank's own phase, without
       the replica.
     - Taps bench row ``detector_offset`` at every corner.
   * - DR-14
     - After a long loss of reference vctrl leaks down, the ring and ``fb_clk`` stop, and a detector clocked by
       ``fb_clk`` never sees the reference return.
     - serious
     - The return of the reference is judged in the ``ref_clk`` domain, and holdover returns through ``cp_preset``
       until ``fb_clk`` is counted in range.
     - Logic bench case ``holdover_ring_stops`` (the ring stops in the gap, and ready follows without a reset).
   * - DR-15
     - A one-bit reference toggle sampled on ``fb_clk`` aliases for ring frequencies of about 343 to 480 MHz, so band
       search trips loss of reference forever.
     - serious
     - A 4-bit Gray count of reference edges, any change a live reference.
     - Logic bench case ``slow_band_near_400``.
   * - DR-16
     - Count windows of 32 ± 1 restarted each time pass a loop 2.5% off frequency.
     - serious
     - The running difference of feedback and reference edges from the start of acquire.
     - Logic bench cases ``fastest_band_short`` and ``loop_short_0_5``, and the planted fault
       ``logic_window_restart``.
   * - DR-17
     - The first-cut preset followed vdd (1.000 V at slow, 1.100 V at fast), and at fast the slowest band ran at
       830 MHz at the preset, so band search could set ``band_fail`` on a good part.
     - serious
     - The preset is derived from the pump's own reference, 1.039 to 1.059 V over every corner and supply.
     - Ring bench rows ``preset_slowest`` and ``preset_fastest`` at every corner.
   * - DR-18
     - Receiver mismatch gives 9 to 32 ps of tap skew, mostly from the minimum-area second and third stages.
     - serious
     - All three stages were enlarged (first stage 8 and 19.2 um, second 5 um at L = 0.25 and 9 um, third 1.68 and
       4 um) with a 9 by 9 um coupling capacitor and 30 um of feedback poly, so each receiver loaded the line with 35
       to 39 fF within its 41 fF share. On falling edges these receivers spread 4.45 to 10.96 ps at slow once their
       bias had settled, mostly from the first stage's 8 by 0.15 um nmos. The tap receivers now have first stages of
       two 7 um fingers at L = 0.25 and two 16.8 um fingers, second stages of twice the first cut's width in two
       fingers, and output stages of 5.6 um at L = 0.25 and 8 um, for about 28 fF more load each.
     - Taps bench row ``skew_mismatch``, the worse of the rising and falling edges, 10 samples at every corner.
   * - DR-19
     - The regulator's output noise (15 to 32 nV/√Hz) and the 10.1 kohm filter resistor spend most of the 12 ps
       jitter budget at slow.
     - serious
     - The regulator's input pair and folding sources were enlarged, for 3.6 to 6.3 nV/√Hz from 1 to 25 MHz, and the
       filter resistor went to 9 kohm. DR-30 later raised it to 14.2 kohm, and the jitter at slow is about 6 ps.
     - Model bench row ``jitter`` at slow, with one figure for each source, and the stretch row at every corner.
   * - DR-20
     - The trim search ran with the ring free at the preset, about 12 codes from the 800 MHz resonance.
     - serious
     - The trim search runs at the ring's measured 800 MHz point under ``cp_hold``.
     - Loop bench prints ``trim_code`` and ``trim_clock_mhz``.
   * - DR-21
     - The far and replica receivers were independent copies with about 1 code of offset σ each.
     - serious
     - Both detector receivers have the same sizes, the first cut's tap receiver, the replica with the drawn far
       receiver's wiring as its load, the replica stage is 1:4 so that its node stays fast against the coupling
       capacitor, and the far input carries more load than the replica side (now a 2.4 by 2.4 um MIM, about 13 fF).
     - Taps bench samples take duty and skew at the code that the detector settles on with its own mismatch. Row
       ``detector_offset`` at every corner, and the detector bench's row ``detector_sense``.
   * - DR-22
     - With 10.1 kohm, 30 pF and 1.8 pF the phase margin was 44 to 55° over the gain range.
     - serious
     - First 9 kohm, 52 pF and 1.46 pF, C1/C2 of 35, a crossover of 1.4 to 1.8 MHz and 61 to 63° over the corners.
       DR-30 then moved it to 14.2 kohm, 52 pF and 0.52 pF: a crossover of 2.2 to 2.8 MHz and 62 to 70°.
     - Model bench row ``phase_margin`` at every corner, and the bandwidth row.
   * - DR-23
     - A dump node at 0.66 vdd gave a static offset that moved with the lock point (−29 to +135 ps at slow).
     - serious
     - A unity-gain follower holds the dump node at vctrl. The pfd and pump's static offset is −10.6 to +12.6 ps.
     - Rows ``settling`` and ``lock`` at every corner, and the pump's design-aid deck ``bench/charge_pump_offset.sp``.
   * - DR-24
     - The lock run restarted from the settling run's node voltages at a finer step, which alone moved the ring by
       0.11%, so its phase error read 81 to 109 ps.
     - serious
     - The lock run finds its own 800 MHz point by a short run at the same step and starts the reference 200 ps from
       the divider's edge.
     - Rows ``lock``, ``lock_count`` and ``lock_correction`` on the lock run at every corner.
   * - DR-25
     - A trim search at the logic's pace on the whole IP would take 27 to 39 minutes a corner, and the first cut's CI
       took about 400 core-minutes.
     - serious
     - The loop bench steps the bank at the tank's pace (20 ns a step). The taps bench's samples run only what their
       rows judge. With the drawn array CI measured about 200 core-minutes, and the lock run went from 200 to 100
       steps a cycle, which moved lock by 0.03 to 1.2 ps and skew by at most 0.05 ps (design failure notes, CI).
     - Loop bench prints the minutes of each run. The CPU minutes of every bench are reported with the CI run.
   * - DR-26
     - A binary count sampled across clock domains behaves as a Gray count in RTL, so such a planted fault is never
       caught.
     - serious
     - The logic fault is a functional slip, the lock detector's anchor renewed at the end of every 32-cycle window.
     - The logic ``[[fault]]`` entry.
   * - DR-27
     - The lock window alone passes a loop up to 0.8% off frequency, which then locks and loses lock in turn.
     - moderate
     - A loss of lock soon after ready counts as an acquire time-out (see DR-29 for how soon).
     - Logic bench case ``loop_rails_short``.
   * - DR-28
     - At fast the bank shrinks with the tank, so the centre code must be re-balanced whenever the receivers change.
     - moderate
     - Re-centred on the extracted array with each resize of the receivers, now a MOS pair of 41 fingers and a
       fixed MIM of 7.5 by 14.3 um. The zero tank phase lies at codes 12.8, 7.0, 25.6 and 30.4 at tt, slow, fast and
       cold, and the detector settles at 14, 5, 28 and 25 (taps bench, nominal runs).
     - Taps bench row ``trim_margin`` at every corner, and the same row on the extracted array alone in
       ``signoff/tap_array.toml``.
   * - DR-29
     - A loss of lock within 400 cycles of ready was the only acquire time-out from ready, but a loop railed 0.4%
       short of 800 MHz stayed in ready for about 820 cycles at a time, and locked and lost lock forever.
     - serious
     - A loss of lock counts as an acquire time-out until ready has held for 65,535 cycles (1.3 ms).
     - Logic bench case ``loop_rails_slightly_short``.
   * - DR-30
     - The lock rows judge the last five of ten reference cycles after a 200 ps start. A loop with the
       specification's 2 MHz bandwidth removes only about 20% of the error a cycle, so the error at the sixth cycle is
       near 60 ps, above the 50 ps limit (58.8 ps at tt on transistors, 56 ps from the model).
     - serious
     - The binding lock rows come before the stretch bandwidth row. The zero resistor went from 9 to 14.2 kohm and C2
       from 1.46 to 0.52 pF, so the crossover is 2.2 to 2.8 MHz and the model gives 20, 10 and 32 ps at tt, slow and
       fast. The closed-loop bandwidth is then 3.2 to 5.3 MHz, and the stretch row ``loop_bandwidth`` is missed.
     - Rows ``lock_typical`` and ``lock`` on the lock run at every corner, and the bandwidth row.

Review of the second cut
------------------------

The second cut and the plan's revision were read by reviewers who had no part in them, with short single-block runs
and the loop's linear equations fed with the measured block figures. Each finding changed the plan, the locked limits
or both, and no row was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - The lock rows' 200 ps start needed a loop that removes three quarters of the error in five cycles, so the loop
       was widened to 3.2 to 5.3 MHz and its 14.2 kohm resistor became the largest jitter source (5.0 of 6.1 ps at
       slow).
     - serious
     - ``loop_bandwidth`` is binding again at 1.5 to 2.5 MHz at every corner, and the lock run starts about 100 ps
       from lock, which a 2 MHz loop holds to 18 to 34 ps over cycles 5 to 9 (calculated).
     - Rows ``loop_bandwidth``, ``phase_margin``, ``lock``, ``lock_typical``, ``settling`` and ``model_agreement`` at
       every corner, on the 6.1 kohm, 55 pF and 1.0 pF filter and the lock run from 100 ps. ``lock`` misses at slow
       and stands in ``signoff/pending`` with three attempts in the design failure notes (Closed loop).
   * - DR-32
     - With the line off the 17 self-biased receivers rest at their trip points and draw 11.4 mW at tt, more than
       running, and no tap rests at a logic level.
     - serious
     - With ``line_en`` low every receiver draws no class-A current and holds its tap low.
     - Rows ``array_line_off``, ``taps_line_off`` and ``power_line_off`` on the loop bench's line-off operating point
       (driver, extracted array, coil and detector with ``line_en`` low, and the lock run's ``vdd`` pin). Each
       receiver's feedback opens and its gate is parked at vdd, so the first stage's nmos holds its output low. The
       taps bench prints ``receiver_wake_ns``, the time from ``line_en`` to the receivers' bias point.
   * - DR-33
     - The loop bench's trim search starts the coil return, the replica and the receivers' gates at a static driver's
       operating point, and at slow it settled on code 1 where the taps bench settles on 8, with no row to judge it.
     - serious
     - The search starts from the running points of the loop bench's own short run of the enabled line.
     - Row ``loop_trim_margin`` at every corner, with the line's own zero-phase code printed beside the settled
       code.
   * - DR-34
     - In hold vctrl picks up 353 uV of a 50 mV, 1 MHz ripple on vdd through the regulator's input pair and the preset
       driver, so the supply bench reads 3.3 to 4.3 ps where the model estimates 0.4 to 0.5 ps.
     - serious
     - The regulator's biases are referred to vss, and the model takes the vdd-to-vctrl path from its own block runs.
     - Row ``ripple_jitter`` on the supply bench, with the model's estimate from its own hold run beside it in the
       datasheet's Supply ripple table.
   * - DR-35
     - The ring's share of the jitter at slow implies about -106 dBc/Hz at 1 MHz, a figure of merit at the theoretical
       limit of a CMOS ring, from an impulse sensitivity taken at one node.
     - serious
     - Kicks at every node, and a check of the estimate in a white and a 1/f part (DR-44).
     - Row ``ring_noise_check`` at slow, and ``make ring-noise`` for the long run.
   * - DR-36
     - A forced band written during band search takes effect at once while the search counts on, and the part can lose
       lock when the force is cleared.
     - moderate
     - Forced codes are read when leaving settle, and a change of a force returns to settle.
     - Logic bench cases ``force_in_band_search`` and ``force_in_ready`` force the band and the trim in band search
       and in ready, change the forced codes in ready and clear them, and check the codes in use, the path back
       through settle and the end in ready without ``band_fail``. Case ``register_force`` checks that codes forced in
       settle take effect when settle ends.
   * - DR-37
     - A reference gap of 3 to 5 edges in ready ends before the reference watch flags it, and its first feedback step
       sends a locked part through a new band search.
     - serious
     - In ready a bad step or a stopped ``fb_clk`` leads to holdover, and only a loss of lock counts toward the
       acquire time-out.
     - Logic bench cases ``gap_3_in_ready`` and ``gap_5_in_ready``, and ``gaps_after_retry``, which applies both gaps
       after a loss of lock in ready has used the retry. Every gap goes from ready through holdover, acquire and trim
       back to ready in 5.7 us, with the band kept and no ``band_fail``. With the previous RTL the 3-edge gap went
       through settle and a band search, and after the retry it ended in ``band_fail``.
   * - DR-38
     - No bench case reaches the band search's own ``band_fail``, the plant's detector is an ideal comparator, and
       three tests cannot fail.
     - moderate
     - A case with the bands scaled out of reach, a plant detector with the measured offset and noise, and the three
       tests against known answers.
     - Case ``band_search_fails`` scales the bands so that band 7 counts 24 at the preset, and ends in ``band_fail``
       306 cycles into band search without entering acquire. Case ``detector_noisy`` runs the plant's detector at the
       taps bench's offset with a seeded noise of 0.5 code rms (a stated value, not a measurement), and three samples
       disagree. The plant's PFD overlap is the model bench's ``pump_overlap_s``, and the plant files are written by
       ``tb/plant_files.py`` from a sign-off run that each file names. The reset case checks its first ``fb_clk``
       edge against the preset's closed-form response, the hold check in settle and band search checks the reference
       watch's own flag and the ``fb_clk`` count at the preset, and the ring's noise test asserts the closed form of a
       sinusoidal impulse sensitivity at two nodes.
   * - DR-39
     - The lock time is the sequencer's fixed schedule, about 636 of 648 reference cycles, so a badly damped loop
       gives the same figure.
     - moderate
     - The datasheet gives the schedule and the pull-in apart, with the settling time of the model's phase step beside
       the lock time.
     - The datasheet's Lock time section gives the schedule and the pull-in apart, and the model bench prints
       ``model_step_settling_us`` beside ``lock_time_us``.
   * - DR-40
     - The loaded Q is 3.8 at tt against the coil's 10, and the model bench's tank run holds the line at 1.79 V, so
       its zero codes are not the taps bench's.
     - moderate
     - The datasheet gives the unloaded and loaded Q apart, the tank run biases the line at its running coil-return
       voltage, and the MOS pair's channel loss is estimated.
     - Model bench tank figures (``tank_unloaded_q``, ``tank_q``, ``tank_channel_q``, ``tank_zero_code``) against the
       taps bench's, in the datasheet's Resonant termination section.
   * - DR-41
     - The tap array draws 6.6 mW running against its 2.5 mW budget, 66% in the first stages.
     - moderate
     - First and second stages resized at the same gate area for a lower W/L, within the skew budget.
     - Rows ``skew_mismatch``, ``duty`` and ``power_analog``. Open: five resizes at the same gate area brought the
       array to 3.0 to 4.7 mW but put the detector up to 12 codes from the zero-phase code at slow, or stopped the
       taps (design failure notes, Receivers at a lower W/L). The receivers keep their sizes, and the item stands in
       ``signoff/pending``.
   * - DR-42
     - Designing the 2 MHz loop on the largest gain of any band, with the pump current times the filter resistor
       spreading 1.56 times over the corners, puts the bandwidth at 2.63 MHz at slow.
     - serious
     - Design on the chosen band's gain with its neighbours as margin, and set the pump's reference by the filter's
       own high-poly.
     - Rows ``loop_bandwidth`` and ``phase_margin`` at every corner, and the datasheet's loop spread table with the
       neighbouring bands.
   * - DR-43
     - A row comparing the lock run with the model's step would fail on a correct loop, because the transistor loop
       settles to the pump's static offset.
     - serious
     - No such row. The lock run keeps its pull-in rows, and the agreement of transistors and model stays on the
       settling run.
     - Rows ``lock`` and ``model_agreement``.
   * - DR-44
     - A ±2 dB reading of the ring's phase noise at 1 MHz from one seeded transient needs about 10,000 cycles, and a 5
       us run fails one seed in five.
     - serious
     - The check is split into a white part against a 2 us seeded run and a 1/f part from the devices' threshold
       sensitivity, and the long run leaves CI.
     - Row ``ring_noise_check`` at slow (1000-cycle white run and the threshold sensitivity), and ``make ring-noise``
       for the 10,000-cycle run.
   * - DR-45
     - A whole-IP line-off transient, a whole-IP line run and a long noise run would add 45 to 70 CPU-minutes, past
       the 180 budget.
     - serious
     - The lock run stays at 100 steps a cycle, the line-off figures come from an operating point, the line's running
       points from a short deck, and the long noise run is a make target.
     - CPU minutes of every bench and the CI time, in the datasheet's CPU time of CI. The CI run of commit 1c6343a took
       27.6 minutes and 134.3 CPU-minutes with the line runs, the ring's noise check and the supply bench at 100 steps
       a cycle.
   * - DR-46
     - ``power_line_off`` cannot fail on the case it was added for, because the IP draws about 18.9 mW with the line
       off.
     - serious
     - Rows that fail on the case: the array's and detector's power with the line off, and every tap's level.
     - Rows ``array_line_off`` and ``taps_line_off`` on the loop bench's line-off operating point.

Review of the third cut
-----------------------

The third cut and the plan's revision were read by reviewers who had no part in them, working from the project's
runs and by hand calculation. A second reviewer read the revision itself (DR-56 to DR-60). Each finding changed the
plan, the locked limits or both, and no row was eased. DR-47, DR-48, DR-56, DR-57 and the receivers of DR-55 belong
to the sampled detector, the line at rest and the receivers that hold at the cold corner, which are not built yet,
and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-47
     - The detector's balance rests on three lags of tens of picoseconds that move differently with the corner (the
       replica node's lag, the far receiver's delay on the line's sine against the replica's edge, and the far side's
       extra load). The offset reads 2.24 codes at fast, 2.04 at slow on the loop bench's own line run and 4.81 at
       ss, −40 °C, 1.71 V.
     - serious
     - The far end is sampled against the coil return at the final stage's own switching instant, on both edges, by
       a clocked comparator, and the replica stage and both detector receivers go.
     - Not built. Rows ``detector_offset`` and ``loop_detector_offset`` at every corner stand in
       ``signoff/pending`` with their figures.
   * - DR-48
     - The parked driver pulls the coil return to 1.79 V with the line off. It falls back with a time constant of
       167 ns at tt, so the first trim decision, 440 ns after ``line_en``, comes out wrong and the search ends a code
       and a half from the zero.
     - serious
     - With the line off the final stage is off and the line rests at the coil return, held near its running level.
     - Not built. The taps bench's search from the line-off operating point at the sequencer's own sample times
       belongs to the same part as DR-47.
   * - DR-49
     - An open band switch leaves its capacitor's plate with no DC path, so the band drifts for microseconds (band 6
       at slow from 800.77 to 803.43 MHz over 1.5 µs) and the lock run's error stalls near −51 ps. The lock deck's
       restart moves vctrl but not vreg, and the model's comparison starts at a held edge.
     - serious
     - Every open plate has a DC path to vss, the lock deck restarts the regulator with the filter, and the model
       starts from the first pumped edge.
     - Row ``band_settling`` at every corner (ring bench), the ring tables from settled bands, and row ``lock`` at
       every corner.
   * - DR-50
     - A stopped ``fb_clk`` in ready raises ``lock_lost`` before the feedback watch flags the stop, so a locked part
       goes through a new band search.
     - serious
     - The feedback watch flags a stopped ``fb_clk`` after 2 unchanged samples in trim and ready, and ready and trim
       go to holdover.
     - Logic bench cases that stop ``fb_clk`` with the reference alive in ready and in trim, with and without
       reference jitter.
   * - DR-51
     - The lock window passes a loop 1.5% off frequency, so at 1.0% short ``clk_out`` is enabled at 792 MHz before the
       part fails.
     - moderate
     - Lock only within 0.8% of 800 MHz, with 300 ps rms of reference jitter still locking.
     - Logic bench cases at 1.0% and 0.5% off frequency and with 300 ps rms of seeded reference jitter over 2,000
       reference cycles in ready.
   * - DR-52
     - ``line_en`` never falls after the first trim, so a new band search clocks the taps at every band's frequency,
       and ``power_line_off`` leaves out the pump's preset driver.
     - moderate
     - The line is off from reset until the first trim, in settle and in failed, and on in trim, ready, holdover and
       the acquire after holdover. The line-off power includes the preset driver.
     - Logic bench checks of ``line_en`` against the state at every reference cycle, and row ``power_line_off``.
   * - DR-53
     - The pump's current sources sit inside triode at tt and slow, and its NMOS hold and dump switches have under 41
       mV of overdrive.
     - moderate
     - Every current source at least 50 mV into saturation and every switch with overdrive on both its devices at
       every corner.
     - The pump bench's least source margin and least switch overdrive at every corner, held by the project's rows
       ``pump_saturation`` and ``pump_switch_overdrive``. The first repair was withdrawn because its release of
       ``cp_hold`` put its own charge on the filter, and hold now acts in the switch drive (design failure notes,
       Charge pump's hold release).
   * - DR-54
     - The detector bench tests only ±300 ps, the logic bench's plant came from an older detector, three trim cases
       expect the reset code, the reset test samples two instants, and the taps bench's samples start the coil return
       at mid-rail.
     - moderate
     - The plant comes from a sign-off run of the current design, every trim case expects a moved code, and the reset
       test checks every output at every time step. The detector bench's bisection and the samples' own running
       points belong to the sampled detector.
     - The logic bench and its tests. The detector bench and the taps samples stand in ``signoff/pending``
       (``taps_settling`` and the detector's part).
   * - DR-55
     - None of the three signed corners is cold with a low supply, where the range sweep found 11.0 ps of skew with
       mismatch and a detector offset of 4.8 codes.
     - serious
     - A fourth signed corner, cold (ss, 1.71 V, −40 °C).
     - Every row at the cold corner. The receivers that hold there are not built, and ``skew_mismatch`` at cold stands
       in ``signoff/pending`` with its figure.
   * - DR-56
     - The sampled detector still balances lags that move with the corner: the odd harmonics, the final stage's
       gate-drain charge and an independent sample path, together over 13 ps at slow.
     - serious
     - The sample clock comes one taper stage earlier through a copy of the last predriver with the final stage's
       gate load, the gate-drain charge is cancelled, and the residue is budgeted at each corner.
     - Not built. The detector bench's ``alignment_ps`` at every corner belongs to the same part as DR-47.
   * - DR-57
     - Two separate edge decisions cannot cancel the drive's duty error, and all 8 samples of a trim step repeat the
       same edge's decision.
     - serious
     - The rising and the inverted falling samples are summed in charge before one comparison a cycle.
     - Not built. The taps bench's offset with the drive's duty moved by 2% belongs to the same part as DR-47.
   * - DR-58
     - A stopped ``fb_clk`` still races the loss of lock, because the Gray count changes at the same reference edge
       that samples it.
     - serious
     - The count is sampled on the reference's falling edge, 2 unchanged samples flag a stop in trim and ready (3 in
       band search), and a stop takes priority over a loss of lock.
     - The logic bench's stop cases in ready and in trim, with and without reference jitter.
   * - DR-59
     - A loop 0.3% short passes the lock window, loses lock a few hundred cycles into ready and relocks forever.
     - serious
     - A loss of lock in ready counts toward the acquire time-out until ready has held for 65,535 reference cycles.
     - Logic bench cases at 0.3% and 0.1% off frequency.
   * - DR-60
     - With a fourth corner CI comes to about 185 to 215 core-minutes.
     - serious
     - A CPU table by bench at four corners, with band settling on the ring alone and the taps bench's runs at −40 °C
       cut.
     - The CPU minutes of each bench in the datasheet's CPU time of CI.
