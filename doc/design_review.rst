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
     - Logic bench stopping ``ref_clk`` in every state: not built yet (the logic is pending). The gate bench drops
       ``gate_en`` asynchronously at every corner.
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
     - Ring bench prints the gain of every band at its lock point at every corner. The phase margin from measured
       figures belongs to the model bench, which is not built yet.
   * - DR-6
     - Four kit flip-flops on each tap make the loop run about 2,150 devices and 70 to 140 minutes a corner.
     - serious
     - Each tap drives one ``sky130_fd_sc_hd__clkbuf_4`` carrying 30 fF. The loop bench makes a 2 us settling run at
       50 steps a cycle and a ten-cycle lock run at 200 steps a cycle.
     - Loop bench prints ``settle_minutes`` and ``lock_minutes`` at every corner.
   * - DR-7
     - An enable retimed on the falling edge reaches the clock-gate latch within picoseconds of its window at slow.
     - serious
     - The enable is retimed by two rising-edge flip-flops, so it moves while the latch is opaque.
     - Gate bench prints the enable's margin beside the shortest pulse at every corner.
   * - DR-8
     - In a configuration of kind models the drawn tap array would never see DRC or LVS.
     - serious
     - The tap array gets its layout key and a configuration of kind analog with its own locked limits.
     - Not built yet: the tap array is not drawn, and its analog configuration is pending.
   * - DR-9
     - A reference gap in band search or trim corrupts counts and code bits, and acquire has no time limit.
     - moderate
     - A loss of reference or a count out of range restarts from settle, and acquire repeats the band search once
       before ``band_fail``.
     - Logic bench cases for a gap in band search, a gap in trim and an unreachable band: not built yet.
   * - DR-10
     - With only ``cp_preset`` asserted the pump fights the preset divider and moves each band's measured frequency.
     - moderate
     - ``cp_hold`` is asserted with ``cp_preset`` from reset until acquire.
     - The charge pump's design-aid deck shows vctrl held at the preset with the PFD active. The loop bench holds
       both during its band search. The logic bench check is not built yet.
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
