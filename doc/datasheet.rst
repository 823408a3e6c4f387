ostinato-strobe datasheet
=========================

ostinato-strobe generates the 800 MHz clock of a DDR PHY on SKY130 and delivers it to 16 DQ and DQS sampler taps.
A supply-regulated ring PLL multiplies the 50 MHz reference by 16. The ring runs from ``vreg``, which a two-stage
regulator makes follow the loop filter voltage, so the ring's supply is its tuning input and the main supply reaches it
only through the regulator's rejection. One clock line of top metal runs past the taps, and a 10 nH coil at its far end
returns to a decoupled mid-rail node.

Resonant termination
--------------------

At 800 MHz the 16 taps, their wire and the trim bank add up to about 4 pF. Charging that capacitance rail to rail would
cost C·V²·f, about 10 mW at 1.8 V, in the line driver alone. The coil resonates out this capacitance, so the driver only
replaces the tank's loss, about 1 mW through a driver of about 500 ohm. The resonance is 80 MHz wide at a Q of 10,
which a DDR PHY clock can use because it runs at one fixed frequency. The line rings up and down over about Q cycles,
so it is enabled once after lock, and the glitch-free gate acts on ``clk_out`` instead. A 5-bit binary MIM trim bank,
set by a bang-bang detector against a replica of the line's phase at resonance, recentres the tank over corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_clk``
     - in
     - 50 MHz reference, CMOS
   * - ``clk_out``
     - out
     - gated 800 MHz core clock, drives a ``sky130_fd_sc_hd__clkbuf_16``
   * - ``tap0`` to ``tap15``
     - out
     - sampler-group clocks, tap 0 next to the driver, each drives a ``sky130_fd_sc_hd__clkbuf_4``
   * - ``fb_clk``
     - out
     - divided clock for the control logic
   * - ``det_early``
     - out
     - resonance detector, high when the far tap leads the replica (tank below resonance, add capacitance)
   * - ``band0`` to ``band2``
     - in
     - ring band, 0 slowest and 7 fastest
   * - ``trim0`` to ``trim4``
     - in
     - trim code, higher codes add capacitance
   * - ``cp_preset``, ``cp_hold``
     - in
     - preset vctrl to about 1.05 V, and open both pump switches
   * - ``line_en``, ``gate_en``
     - in
     - line driver enable, and output gate enable (retimed inside)
   * - ``vdd``, ``vdd_line``, ``vss``
     - supply
     - 1.8 V core supply, line driver supply, ground

The control logic (``rtl/ostinato_logic.sv``) drives ``band``, ``trim``, ``cp_preset``, ``cp_hold``, ``line_en`` and
``gate_en`` from ``ref_clk``, ``fb_clk`` and ``det_early``, and adds these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rst_n``
     - in
     - asynchronous reset, released through a two-flop synchroniser in each clock domain
   * - ``reg_address[3:0]``, ``reg_write_data[7:0]``, ``reg_write``
     - in
     - register write, in the ``ref_clk`` domain
   * - ``reg_read_data[7:0]``
     - out
     - register read, registered one ``ref_clk`` cycle after the address
   * - ``ready``, ``locked``, ``lor``, ``band_fail``, ``trim_fail``, ``state[2:0]``
     - out
     - the status register's bits, also as pins

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - ``pfd``
     - two ``dfrtp_1`` flip-flops, NAND reset through a kit delay cell, about 400 ps reset pulse at tt
   * - ``charge_pump``
     - cascoded 10 uA sources from a beta-multiplier reference, steering switches into a dump node that a unity-gain
       buffer holds at vctrl, series hold switches, and a preset driver that sets vctrl to about 1.05 V from the
       pump's own reference
   * - ``loop_filter``
     - 14.2 kohm high-poly resistor, 52 pF NMOS capacitor, 0.52 pF MIM
   * - ``regulator``
     - folded-cascode OTA from a constant-gm bias with a filtered follower bias, lead-lag compensation, PMOS pass
       device and MIM and MOS decoupling
   * - ``ring``
     - three differential stages of low-threshold inverters with cross-coupled keepers, binary MIM bands on every node
   * - ``cml2cmos``
     - two mirror-loaded pairs with swapped inputs, an edge-averaging latch and a clock driver
   * - ``divider``
     - four TSPC divide-by-two stages and an output buffer
   * - ``line_driver``
     - enable gate, predriver, eight-finger output stage of about 500 ohm, one-finger replica into a poly load
   * - ``tap_array``
     - 1.2 mm line in 17 met5 segments, 17 AC-coupled self-biased receivers, trim bank and tank capacitance at the
       coil end, coil return capacitor and divider
   * - ``detector``
     - replica receiver, NAND arbiter and a ``dfxtp_1`` capture clocked by the replica edge through ten inverters
   * - ``output_gate``
     - two ``dfxtp_1`` retiming flip-flops and a ``dlclkp_1`` clock gate
   * - ``coil``
     - 10 nH with a met5 series resistor for Q = 10 and 0.2 pF at each port

Control logic
-------------

The sequencer runs in the ``ref_clk`` domain. From reset it holds ``cp_preset`` and ``cp_hold`` while vctrl settles
(100 reference cycles). Band search then tries each band from the slowest at the preset, counting ``fb_clk`` edges
over 32 reference cycles, and keeps the band whose count is nearest 32; it sets ``band_fail`` unless that count lies
within half the spacing to its neighbour. Acquire releases the pump and waits for lock: the running difference of
feedback and reference edges must stay within the lock window. An acquire that has not locked within 400 cycles is
retried once from settle and then ends in ``band_fail``, and a loss of lock counts as such a time-out until ready has
held for 65,535 cycles (1.3 ms), so a loop railed just short of 800 MHz ends in ``band_fail`` instead of locking and
losing lock forever. After lock the sequencer enables the line, waits for it to ring up, and sets the trim code by
binary search from the MSB, each bit kept on at least 5 of 8 ``det_early`` samples. It then enables the output gate
and asserts ``ready``, with ``trim_fail`` set when the search ended at either end of the bank.

The reference watch counts ``ref_clk`` edges in a 4-bit Gray count and samples it through a two-flop synchroniser in
the ``fb_clk`` domain. When the sample has not changed for three ``fb_clk`` cycles it asserts ``cp_hold`` and drops
``gate_en`` by itself, at the latest at the sixth ``fb_clk`` edge after the first missing reference edge, since the
``ref_clk`` domain may have stopped. The sequencer goes to holdover. When the reference is back it counts ``fb_clk``
over 32 reference cycles and returns to acquire if the count is within the capture range; otherwise, as after a
holdover long enough for vctrl to leak down and the ring to stop, it presets vctrl and counts again. The feedback
watch counts ``fb_clk`` edges in a Gray count in the ``ref_clk`` domain, so a stopped ring is seen on the reference
clock.

.. list-table:: Registers (``ref_clk`` domain)
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x0
     - CONTROL
     - [0] restart, [1] ``clk_out`` enable, [2] force band, [3] force trim
     - 0x02
   * - 0x1
     - FORCED
     - [7:5] forced band, [4:0] forced trim code
     - 0x90
   * - 0x2
     - CODES
     - [7:5] band, [4:0] trim code (read only)
     - 0x00
   * - 0x3
     - STATUS
     - [0] locked, [1] loss of reference (sticky, write 1 to clear), [2] ready, [3] band_fail, [4] trim_fail,
       [7:5] state: 0 reset, 1 settle, 2 band search, 3 acquire, 4 trim, 5 ready, 6 holdover, 7 failed (read only)
     - 0x00

@@RESULTS@@
