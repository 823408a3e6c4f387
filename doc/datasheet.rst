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

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - ``pfd``
     - two ``dfrtp_1`` flip-flops, NAND reset through a kit delay cell, about 400 ps reset pulse at tt
   * - ``charge_pump``
     - cascoded 10 uA sources from a beta-multiplier reference, steering switches with a dump node, preset divider
   * - ``loop_filter``
     - 10.1 kohm high-poly resistor, 30 pF NMOS capacitor, 1.8 pF MIM
   * - ``regulator``
     - folded-cascode OTA with a low-threshold NMOS pair, PMOS pass device, 20 pF MIM and 80 pF MOS decoupling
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
     - replica receiver, NAND arbiter and a ``dfxtp_1`` capture
   * - ``output_gate``
     - two ``dfxtp_1`` retiming flip-flops and a ``dlclkp_1`` clock gate
   * - ``coil``
     - 10 nH with a met5 series resistor for Q = 10 and 0.2 pF at each port

Results
-------

Each figure is from the schematic and names the bench that made it. Random jitter and phase noise are not reported yet,
because the model that estimates them from simulated sensitivities and device noise is not built.

The figures are from the CI run of commit a6c9cd3 (``signoff run signoff/ostinato.toml``), on the schematic with no
mismatch unless a sample count is given. In that run the loop bench at the fast corner reached the end of its
settling run and was then stopped by its 60-minute time-out during the lock run, so its settling figure below was read
from that run's own ``settle.txt``, and CI printed no lock-run figures for it. The time-out is now 100 minutes.

.. list-table::
   :header-rows: 1

   * - Row (specification limit)
     - tt
     - slow
     - fast
     - Bench, run
   * - Lowest frequency, MHz (at most 640)
     - 253.2
     - 203.2
     - 327.3
     - ring
   * - Highest frequency, MHz (at least 960)
     - 1739.6
     - 1367.7
     - 2238.2
     - ring
   * - Least band overlap, % (at least 10)
     - 91.9
     - 90.1
     - 93.2
     - ring
   * - Largest gain at a lock point, GHz/V (stretch)
     - 2.39
     - 1.82
     - 3.11
     - ring
   * - Phase error, last ten reference cycles, ps (at most 50)
     - 9.5
     - 27.7
     - 3.1
     - loop, settling run on transistors
   * - Tap skew after trim, ps (at most 8)
     - 0.20
     - 0.38
     - 0.37 (hand rerun of the lock deck)
     - loop, lock run on transistors
   * - Power in lock, mW (at most 20, typical)
     - 8.65
     - 7.00
     - 10.32 (hand rerun of the lock deck)
     - loop, lock run on transistors
   * - Line driver power, mW (stretch, at most 1)
     - 1.20
     - 0.88
     - 1.37 (hand rerun of the lock deck)
     - loop, lock run on transistors
   * - Reference spur, dBc (stretch, at most −40)
     - −54.1
     - −54.6
     - −52.8 (hand rerun of the lock deck)
     - loop, lock run on transistors
   * - Far-tap duty, % (47 to 53, 10 mismatch samples)
     - 49.2 to 50.6
     - 48.5 to 50.7
     - 49.3 to 50.3
     - taps
   * - Tap skew with mismatch, ps (stretch, at most 8, 10 samples)
     - 13.4 to 20.3
     - 20.8 to 32.4
     - 8.9 to 13.3
     - taps
   * - Trim margin, codes (at least 2)
     - 15
     - 7
     - 4
     - taps
   * - Detector offset, codes (stretch, at most 2)
     - 0.20
     - 0.08
     - 1.93
     - taps
   * - Line resonance at code 16, MHz (stretch)
     - 797.3
     - 776.2
     - 817.1
     - taps
   * - Shortest output pulse, % of period (at least 40)
     - 46.9
     - 45.7
     - 46.8
     - gate
   * - Enable margin to the clock-gate latch, ps
     - 397
     - 308
     - 456
     - gate

The loop bench chose band 4, 7 and 0 and locked at vctrl 1.062, 0.982 and 1.086 V at tt, slow and fast. Its settling
runs took 36.6, 34.4 and about 49 minutes, and its lock runs 11.0 and 10.1 minutes at tt and slow, with the taps, ring
and gate benches running beside them on eight cores. The whole CI run took 60 minutes.

Not yet measured, because the part that makes the figure is not built: lock time from reset, integrated jitter, loop
bandwidth and phase margin (model), the model's agreement with the transistors, period jitter under supply ripple
(supply bench), the logic's bench and reset test, and the flow's slack, routing and power.

The layout of the tap array is not drawn yet, so the resonance shift and trim code from the schematic line to the
extracted line are not available. The specification asks for both, and they are listed in ``signoff/pending`` with the
layout.
