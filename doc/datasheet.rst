ostinato-strobe datasheet
=========================

ostinato-strobe generates the 800 MHz clock of a DDR PHY on SKY130 and delivers it to 16 DQ and DQS sampler taps.
A supply-regulated ring PLL multiplies the 50 MHz reference by 16. The ring runs from ``vreg``, which a two-stage
regulator makes follow the loop filter voltage, so the ring's supply is its tuning input and the main supply reaches it
only through the regulator's rejection. One clock line of top metal runs past the taps, and a 10 nH coil at its far end
returns to a decoupled mid-rail node.

Resonant termination
--------------------

At 800 MHz the 16 taps, their wire and the trim bank form a tank of about 4.0 pF with the 10 nH coil: the extracted
line resonates at 794.1 MHz at code 16 at tt (taps bench), which with 10 nH is 4.0 pF. Charging that capacitance rail
to rail, as a CMOS clock tree does, would cost C·V²·f = 4.0 pF · (1.8 V)² · 800 MHz = 10.4 mW in the line driver
alone. The coil returns that charge every cycle, so the driver only replaces the tank's loss. The loop bench measures
the line driver's supply at 1.08 mW in lock at tt (lock run from the line's running points, transistors, extracted tap
array, CI run of commit b03dd56), a tenth of the CV²f figure. A DDR PHY clock runs at one fixed frequency, so it needs
only a narrow band, and the trim bank recentres the tank over the process corners.

The model bench measures the tank at the line's running bias: the coil return sits where the running driver's mean
current is zero, found from two short runs of the driven line, and the MOS pair's capacitance is averaged over the
line's running swing from five operating points. The unloaded Q counts the coil, the receivers, the trim bank and the
fixed capacitors. The loaded Q adds the line driver's output admittance averaged over its two edges with the on device
in triode at its rail, the most that the driver can load the tank. The kit's MOS models are quasi-static, so the MOS
pair's channel loss is not simulated. It is estimated from each device's channel resistance, 1/gds at Vds = 0 from the
kit's operating point, a twelfth of which is in series with its gate capacitance, and it leaves out the well and
substrate resistance under a depleted device.

.. list-table:: Tank at code 16 (model bench, CI run of commit b03dd56, channel loss an estimate)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - coil return's running level, V
     - 0.81
     - 1.01
     - 0.81
   * - resonance, MHz
     - 789.3
     - 779.5
     - 813.8
   * - unloaded Q
     - 7.2
     - 4.8
     - 12.0
   * - loaded Q
     - 3.9
     - 3.4
     - 4.0
   * - driver's output resistance in triode, ohm
     - 383
     - 523
     - 276
   * - Q of the MOS pair's channel loss alone (estimate)
     - 30
     - 25
     - 53
   * - zero-phase code: model bench, loop bench's line run, taps bench's settled code
     - 11.7, 14.6, 15
     - 9.1, 9.0, 7
     - 22.4, 26.9, 28

The loaded Q of about 4 makes the resonance about 200 MHz wide. The model bench's tank run takes the receivers at their
self-biased point, which may be why its zero-phase codes lie 2 to 4 codes from the line runs on transistors at tt and
fast; no run has confirmed it.

The line rings up and down over about Q cycles, so it is enabled at the start of trim and is not gated in operation. The
glitch-free gate acts on ``clk_out``, the core clock of the PHY. A 5-bit binary MIM trim bank, set by a bang-bang
detector against a replica of the line's phase at resonance, recentres the tank. On a line this short the tap skew is
set by the wire and the receivers' matching, not by the resonance: detuning over the whole bank moves every tap
together and changes the spread between taps by under 0.5 ps.

Operation
---------

After ``rst_n`` is released the control logic brings the IP up by itself in the ``ref_clk`` domain. The times below
are in reference cycles of 20 ns and follow from the RTL. Acquire takes as long as the loop needs to lock, at least
the 128 cycles of the lock window. Every output is registered from the state, so each follows a state change by one
cycle.

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - Action
     - Outputs
     - Line
     - Cycles
     - Time
   * - reset
     - reset synchronisers release in each domain
     - ``cp_preset`` and ``cp_hold`` asserted, band 4, trim 16, gate off
     - off
     - 3
     - 0.06 us
   * - settle
     - regulator and preset settle
     - as in reset
     - off
     - 100
     - 2.0 us
   * - band search
     - each band from 0 (slowest) counts ``fb_clk`` over 32 cycles after a 6-cycle wait, at the preset, and the
       choice takes 2 cycles
     - as in reset, band stepped
     - off
     - 306
     - 6.12 us
   * - acquire
     - pump released, lock declared after 128 cycles in a row that each count exactly one ``fb_clk`` edge
     - ``cp_preset`` and ``cp_hold`` low
     - off, on after holdover
     - 128 to 400
     - 2.6 to 8.0 us
   * - trim
     - 16 cycles of ring-up, then 5 binary steps from the MSB of 8 waiting and 8 sampled cycles
     - as in acquire
     - on
     - 96
     - 1.9 us
   * - ready
     - codes frozen, ``clk_out`` follows the CONTROL register's enable
     - ``ready`` and ``gate_en`` asserted
     - on
     -
     -
   * - holdover
     - codes kept, the pump held, ``fb_clk`` counted once the reference is back
     - ``cp_hold`` asserted, ``cp_preset`` while the count is out of range, gate off
     - on
     -
     -
   * - failed
     - ``band_fail`` set, waits for a restart
     - as in reset
     - off
     -
     -

The shortest start by the table is 633 cycles, 12.7 us, against the specification's 30 us. Settle counts from the
time the reference watch sees the reference, and lock is declared two cycles after the window ends, so the harness
runs take 648 to 651 cycles. The model bench closes the logic around the model's plant at each corner and measures the
time from the release of reset to ``ready`` (see Lock time).

The line is off from reset until the first trim, because a band search steps the ring through frequencies far from
800 MHz. It comes on one cycle after trim begins and stays on through ready, holdover and the acquire that follows
holdover, where the codes are kept. It goes off again whenever the sequencer returns to settle, and in failed. The
detector's level enters through a two-flop synchroniser on ``ref_clk``, so the first trim sample is the level at the
reference edge 22 cycles (440 ns) after ``line_en`` rises, and each later step samples 320 ns after the one before.

Lock detection keeps the running difference of ``fb_clk`` and reference edges from the start of acquire. The
feedback watch samples the Gray count of ``fb_clk`` edges on the reference's falling edge, 10 ns from the edges of a
locked loop, so a locked loop counts exactly one edge a cycle even under reference jitter. Lock needs 128 cycles in a
row without a slip. A loop short of 800 MHz by a fraction e slips one edge every 1/e cycles, so lock is declared only
within 1/128 (0.78%) of 800 MHz. In ready lock is lost when the difference moves more than 2 edges from where the
window began.

An acquire that has not locked within 400 cycles repeats the band search once and then ends in ``band_fail``. A loss
of lock in trim, or in ready before ready has held for 65,535 cycles (1.3 ms), counts in the same way, so a loop a few
tenths of a percent short locks, slips out of lock in ready, repeats the band search and ends in ``band_fail``. After
65,535 cycles of ready a loss of lock returns to acquire with the codes kept. A band search that finds no band within
half a band spacing of 800 MHz sets ``band_fail`` at its end, without entering acquire, and a trim that ends at either
end of the bank sets ``trim_fail``. A loss of reference, or a count out of range, during band search, acquire or trim
returns the sequencer to settle with the codes it has.

In ready a loss of reference, a feedback count out of range or a stopped ``fb_clk`` leads to holdover, and so does a
stopped ``fb_clk`` in trim. The feedback watch flags a stop after 2 unchanged samples in trim and ready, at the third
reference edge after the last ``fb_clk`` edge, and after 3 elsewhere, since the slowest bands give only one edge in
two cycles. The missing edges also make the lock detector lose lock, at the earliest in the cycle in which the stop
is flagged, and the sequencer judges the stop first, so a stopped ring never counts toward the acquire time-out. A
short reference gap never starts a new band search either, and a gap of 3 or 5 reference edges returns to ready in
5.8 or 5.7 us (logic bench). The reference watch runs on ``fb_clk``, so when the reference stops it asserts
``cp_hold`` and drops ``gate_en`` by itself within 6 ``fb_clk`` edges, even with the ``ref_clk`` domain stopped.
Holdover keeps the codes with the pump held. Once the reference has been seen for 16 cycles the sequencer counts
``fb_clk`` over 32 cycles and returns to acquire if the count is within the capture range. Otherwise, as after a
holdover long enough for vctrl to leak down and the ring to stop, it presets vctrl and counts again.

Pins
----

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
     - preset vctrl to about 1.05 V, and steer both pump currents into the dump node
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
     - cascoded 11 to 15 uA sources from the sum of a threshold reference and a beta multiplier, each across units of
       the filter's own high-poly, so that the pump current times the filter resistor holds within 2% over the
       corners, PMOS steering switches onto vctrl and onto a dump node that a unity-gain buffer holds at vctrl, the
       hold applied in each switch's last drive gate so that both currents go to dump, and a preset driver that sets
       vctrl to about 1.05 V from the pump's own reference
   * - ``loop_filter``
     - 6.1 kohm high-poly resistor, 55 pF NMOS capacitor, 1.0 pF MIM
   * - ``regulator``
     - folded-cascode OTA from a constant-gm bias started by a switch, low-threshold PMOS cascodes biased from vss,
       a filtered follower bias, lead-lag compensation, PMOS pass device and MIM and MOS decoupling
   * - ``ring``
     - three differential stages of low-threshold inverters with cross-coupled keepers, binary MIM bands on every node,
       each open band plate held at vss by a high-poly resistor across its switch (3 ns with its plate)
   * - ``cml2cmos``
     - two mirror-loaded pairs with swapped inputs, an edge-averaging latch and a clock driver
   * - ``divider``
     - four TSPC divide-by-two stages and an output buffer
   * - ``line_driver``
     - enable gate, predriver, eight-finger output stage of 374 ohm down and 392 ohm up in triode at tt, two-finger
       (1:4) replica into 2.17 kohm of high-poly, about seven times the tank's 321 ohm at resonance, returned to a
       node of its own, decoupled by a 4.1 pF MIM
   * - ``tap_array``
     - 1.2 mm line in 17 met5 segments, 17 AC-coupled self-biased receivers, trim bank and tank capacitance at the
       coil end, coil return capacitor and divider
   * - ``detector``
     - replica receiver, NAND arbiter and a ``dfxtp_1`` capture clocked by the replica edge through ten inverters
   * - ``output_gate``
     - two ``dfxtp_1`` retiming flip-flops and a ``dlclkp_1`` clock gate
   * - ``coil``
     - 10 nH with a met5 series resistor for Q = 10 and 0.2 pF at each port

Registers
---------

The register port is synchronous to ``ref_clk``. A write takes effect on the ``ref_clk`` edge that samples
``reg_write`` high, and ``reg_read_data`` holds the addressed register one cycle after the address. The force bits
and the forced codes are read when the sequencer leaves settle. With the band forced the sequencer goes from settle
straight to acquire, and with the trim forced it leaves trim for ready after the ring-up wait. A later change of a
force bit, or of a forced code whose force bit is set, returns the sequencer to settle and clears ``band_fail``,
``trim_fail`` and the band search's retry, as a restart does, so forced and searched codes are never mixed. A forced
code written while its force bit is clear is stored and has no effect. A write of 1 to the restart bit returns the
sequencer to settle and clears ``band_fail`` and ``trim_fail``.

.. list-table:: Register map (``ref_clk`` domain)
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

Tap receivers and detector
--------------------------

Each tap has an AC-coupled, self-biased receiver of three inverters between the line and its sampler group's
``clkbuf_4``: a 9 by 9 um MIM from the line node to the first stage's gate, 25 um of xhigh poly (about 175 kohm) in
two halves from the first stage's output back to its gate, and three stages of these sizes.

.. list-table:: Tap receiver devices (w and l in um)
   :header-rows: 1

   * - Stage
     - nmos
     - pmos
     - Edge of the tap that it pulls
   * - first, gate to ``amp``
     - two fingers of 7 / 0.25
     - two fingers of 16.8 / 0.15
     - nmos the falling edge, pmos the rising edge
   * - second, ``amp`` to ``mid``
     - two fingers of 5 / 0.25
     - two fingers of 9 / 0.15
     - nmos the rising edge, pmos the falling edge
   * - output, ``mid`` to the tap
     - 5.6 / 0.25
     - 8 / 0.15
     - nmos the falling edge, pmos the rising edge

The self-bias holds the first stage at its own trip point, but it follows only the mean of that stage's output. A
device's threshold mismatch therefore delays the tap edge that it pulls, and at slow the first stage moves its edges
by about 0.4 ps per mV, the second by 0.13 to 0.16 and the output stage by about 0.06 (design failure notes, Falling
tap edges set by the first stage's nmos). The devices are sized for an estimated delay σ of 1.0 to 1.3 ps on each
edge at slow, where the first cut's 8 by 0.15 um nmos gave 2.0 ps on the falling edge. Each receiver loads the line
with about 28 fF more than the first cut's 35 to 39 fF, over its 41 fF share of the tank, and the MOS pair carries 12
fingers less. The feedback poly is shorter than the first cut's 30 um, so that the larger gate does not slow the
bias. The far receiver, which feeds the detector, keeps the first cut's sizes: a
first stage of 8 and 19.2 um, a second of 5 um at L = 0.25 and 9 um, an output stage of 1.68 and 4 um and 30 um of
feedback poly. The skew budget and the sizing steps are in the design review (DR-18) and the design failure notes.

With ``line_en`` low a transmission gate of two 1 um devices between the halves of each feedback resistor opens, and a
minimum pmos parks the first stage's gate at vdd. The first stage's nmos then holds its output low, the tap rests low
and no stage conducts. Nothing is added in the signal path. A header in the first stage's pull-up, the first enable
tried, carries the stage's peak current and cost 1.6% of duty and 1.8 codes of detector offset at slow (design failure
notes). The tap array and the detector each drive their switches from a local inverter of ``line_en``.

When ``line_en`` rises the receivers return to their bias point. The taps bench starts the driver, array, coil and
detector from their operating point with the line off at code 16, at 25 ps a step, and prints ``receiver_wake_ns``,
the end of the last cycle in which any of the 18 gates' mean over the cycle lies more than 10 mV from its settled
level. The gates end on one slow exponential tail, so each settled level is extrapolated from three 80 ns windows with
one ratio fitted over the line's receivers. From 480 ns the deck repeats the fit every 40 ns and stops once two fits
40 ns apart agree within 0.05 mV on every line receiver, or at 1.2 us. The sequencer waits 320 ns for ring-up, and
the logic takes the first trim sample 440 ns after it enables the line, since ``det_early`` passes its two-flop
synchroniser on ``ref_clk``.

.. list-table:: Receivers' wake-up from ``line_en`` (taps bench, nominal run, extracted array, CI run of commit 98e56d3)
   :header-rows: 1

   * - Corner
     - tt
     - slow
     - fast
     - cold
   * - ``receiver_wake_ns``
     - 372.5 ns
     - 408.8 ns
     - 263.8 ns
     - 335.0 ns
   * - run stopped at
     - 1082.5 ns
     - 882.5 ns
     - 802.5 ns
     - 1202.5 ns

The bias has settled before the first trim sample at every corner, and at every corner but fast it settles after the
320 ns ring-up wait. At cold the run ran to its end at 1.2 us before two fits agreed within 0.05 mV. The tail follows the coil return and the
replica's return, which settle from the parked line's level.

The detector's replica receiver has the far receiver's devices, its enable included. Its input is the line driver's
1:4 replica stage, and its wire load is the drawn far receiver's, the couplings between its nets included. The far
input carries a 2.4 by 2.4 um MIM (about 13 fF) more than the replica side, so that the two edges meet near zero tank
phase (DR-21). That balance holds at tt and slow but not at fast and cold (Open items). A NAND arbiter decides which edge came first, and a ``dfxtp_1`` clocked by the
replica edge through ten inverters captures the decision as ``det_early``. The detector bench drives the detector
alone, the replica input with an 800 MHz sine about 0.88 V behind 200 ohm and the far input with 80 ps edges behind
1 kohm, and reads ``det_early`` with the far edge about 300 ps ahead of the replica edge and then 300 ps behind it
(row ``detector_sense``).

Detector over the range
~~~~~~~~~~~~~~~~~~~~~~~

Sign-off holds the rows at the three signed corners. ``make range-sweep`` runs the taps bench with its 10 mismatch
samples at every corner of ``bench/range.toml`` (the kit's five process corners, both temperature ends and both supply
ends) and tabulates the settled code, the zero-phase code and the detector's offset of the nominal run, and the range
of the far tap's duty and the worst skew over the samples. Its run on commit b03dd56 took 208.8 CPU-minutes with the
two unfinished corners. At ff and fs, −40 °C, 1.89 V a mismatch sample's operating point failed and its transient had
run for 17 to 29 CPU-minutes when the sweep was stopped, and at ff, 105 °C, 1.71 V the nominal run stopped with a
time step too small at the replica stage's drain, so those rows are incomplete.

.. list-table:: Range sweep (taps bench, extracted array, commit b03dd56)
   :header-rows: 1

   * - Corner
     - Trim code
     - Zero-phase code
     - Detector offset, codes
     - Duty over the samples, %
     - Worst skew with mismatch, ps
   * - tt, −40 °C, 1.71 V
     - 24
     - 24.75
     - 0.75
     - 49.20 to 50.02
     - 7.51
   * - tt, −40 °C, 1.89 V
     - 19
     - 19.22
     - 0.22
     - 49.57 to 50.18
     - 4.57
   * - tt, 105 °C, 1.71 V
     - 12
     - 11.14
     - 0.86
     - 49.47 to 54.71
     - 4.60
   * - tt, 105 °C, 1.89 V
     - 11
     - 7.87
     - 3.13
     - 49.52 to 50.22
     - 2.92
   * - ss, −40 °C, 1.71 V
     - 25
     - 29.81
     - 4.81
     - 49.31 to 50.55
     - 11.01
   * - ss, −40 °C, 1.89 V
     - 19
     - 19.53
     - 0.53
     - 49.44 to 50.23
     - 6.25
   * - ss, 105 °C, 1.71 V
     - 13
     - 13.74
     - 0.74
     - 49.02 to 49.99
     - 6.92
   * - ss, 105 °C, 1.89 V
     - 12
     - 10.24
     - 1.76
     - 49.20 to 50.01
     - 3.98
   * - ff, −40 °C, 1.71 V
     - 24
     - 22.98
     - 1.02
     - 49.15 to 53.27
     - 5.81
   * - ff, −40 °C, 1.89 V
     - not finished
     -
     -
     -
     -
   * - ff, 105 °C, 1.71 V
     - no nominal run
     -
     -
     - 49.82 to 50.48
     - 3.46
   * - ff, 105 °C, 1.89 V
     - 10
     - 7.41
     - 2.59
     - 49.90 to 54.15
     - 2.79
   * - sf, −40 °C, 1.71 V
     - 28
     - above the bank
     -
     - 48.87 to 49.65
     - 8.31
   * - sf, −40 °C, 1.89 V
     - 19
     - 19.27
     - 0.27
     - 49.38 to 49.93
     - 5.00
   * - sf, 105 °C, 1.71 V
     - 10
     - 9.68
     - 0.32
     - 49.25 to 50.02
     - 4.90
   * - sf, 105 °C, 1.89 V
     - 7
     - 7.32
     - 0.32
     - 49.38 to 50.02
     - 3.17
   * - fs, −40 °C, 1.71 V
     - 24
     - 24.10
     - 0.10
     - 48.96 to 55.29
     - 11.81
   * - fs, −40 °C, 1.89 V
     - not finished
     -
     -
     -
     -
   * - fs, 105 °C, 1.71 V
     - 15
     - 13.05
     - 1.95
     - 49.56 to 50.37
     - 4.20
   * - fs, 105 °C, 1.89 V
     - 12
     - 9.41
     - 2.59
     - 49.62 to 50.33
     - 3.00

The detector's offset exceeds 2 codes at four of the 16 corners that gave one, three of them at 105 °C with a 1.89 V
supply, and reaches 4.8 codes at ss, −40 °C, 1.71 V, where the line's swing is smallest. At four corners one mismatch
sample's far tap read 53.3 to 55.3% duty. In the one read through (tt, 105 °C, 1.71 V, sample 6) the search settled
on code 7, 4 codes below the nominal zero-phase code and 19° from resonance. At ss, sf and fs, −40 °C, 1.71 V the
worst skew with mismatch is 11.0, 8.3 and 11.8 ps. The far receiver's delay grows as the line's swing falls, and the
replica's fixed edge does not follow it (design failure notes), so the detector's balance and the receivers' matching
hold only near the signed corners until the two paths are matched by construction.

Tap array layout
----------------

The tap array is the drawn block. ``layout/tap_array.tcl`` draws it with Magic's kit device generators and plain
painted wiring, and ``make layout`` writes ``build/layout/tap_array.gds``. The block is 1971.1 by 67.1 um
(0.132 mm²). The line runs along the bottom edge on met5, 20 um wide, over a met3 shield on ``vss``, in 17 met5
resistor segments (36.91 um at each end and 73.82 um between taps, with a 1.18 um node of plain met5 for each via), so
the taps sit at the 75 um pitch. Each receiver lies under its node with its 9 by 9 um coupling capacitor centred on
the node and the inverters beside it, and the far receiver sits on ``line_end``. Each receiver holds its enable
devices: the pmos that parks the gate, next to the plate's tab, and the feedback switch pair between the two resistor
halves, under their far ends. ``line_en`` and ``line_off`` run the length of the array on two met3 tracks over the
``vdd`` rail, and the ``line_en`` inverter sits between the first receiver's rails. The 16 tap receivers are one cell
and the far receiver another, with their rails and tracks at the same heights. The tap receivers' two-finger
devices have the drain on the middle strip, and a met1 spine joins the gate contacts at both ends of their fingers.
The far receiver's drawing is the first cut's. The coil end holds the trim bank with
its switches, the fixed MIM, the MOS pair and the coil return (30 devices of 25 fingers) with its divider. A ``vdd``
strap on met1, met3, met4 and met5 and a ``vss`` strap on all five metals run the whole length above the receivers,
1.56 and 1.63 ohm from end to end, tied to every receiver. Every port is labelled on metal in the top cell.

.. figure:: tap_array.png

   The whole block, the driver end and the coil end, drawn by ``layout/plot.py`` from the GDS that ``make layout``
   writes.

``signoff/tap_array.toml`` holds the drawn array with its own row. Its array bench drives the extracted array alone
through a 508 ohm kit resistor from a source with 120 ps edges at 800 MHz, with the coil's pi model at ``line_end``
and the other benches' tap loads, and searches the code of zero tank phase. In the CI run named under Results that
code was 16.26, 7.67 and 26.29 at tt, slow and fast, so ``trim_margin`` is 14.7, 7.7 and 4.7 codes (at least 2). DRC passes the kit's KLayout deck and Magic's full
rules with no waiver, and LVS matches 267 devices and 28 ports. Antenna and density rules are not run. Magic extracts
capacitance only. Two things in its netlist would make the simulations wrong or slow, so ``make extract`` writes the
netlist that both configurations simulate with ``layout/extracted.py``: the body of each met5 segment is a net of its
own that reaches no device, so its capacitance (0.57 pF to the shield) is split between the segment's two ends, and
the 1167 fingers become 222 devices with ``m`` and the kit's ``mult`` set, so that a merged device carries the
mismatch of its whole area. Gate and wire resistance are not extracted. The far receiver's
single-finger first-stage PMOS (19.2 um) has an estimated 2 kohm of gate poly (one end contacted, a third of the
strip's resistance) against about 30 fF, which no simulation here includes. The detector is not drawn, and its replica
receiver carries the drawn far receiver's extracted wiring as its wire load: 9.8 fF from its gate to the supplies
and the enable tracks and 10.1 fF to its input, 14.2 and 10.4 fF on its stage nets, 5.8 fF on its output, about 2 fF
on each end of the feedback switch, and the couplings between neighbouring nets (1.6 to 1.9 fF).

The drawing adds about 1.0 pF to the tank that the schematic does not carry, summed from the extracted netlist: the
line's nets carry 0.73 pF to the shield and straps, 0.17 pF to the receivers' gates (the coupling capacitors'
fringes, about 9 fF each) and 0.08 pF to the bank's bottom plates, and each receiver's gate has another 9 fF to the
supplies, in series with its coupling capacitor. The schematic alone, with no wire load, resonates 84 to 150 MHz
above 800 MHz at code 16, so its zero tank phase lies above the bank at tt, slow and fast and the detector runs to
code 31. The bank was centred on the extracted array.

.. list-table:: Resonance and trim code, schematic line against extracted line (taps bench, nominal run of each corner)
   :header-rows: 1

   * - Corner
     - resonance at code 16, schematic
     - resonance at code 16, extracted
     - shift
     - settled code, schematic
     - settled code, extracted
     - zero-phase code, extracted
   * - tt
     - 911.1 MHz
     - 790.2 MHz
     - −120.9 MHz
     - 31
     - 14
     - 12.8
   * - slow
     - 883.5 MHz
     - 772.7 MHz
     - −110.8 MHz
     - 31
     - 5
     - 7.0
   * - fast
     - 949.5 MHz
     - 821.9 MHz
     - −127.6 MHz
     - 31
     - 28
     - 25.6

The schematic's resonance is the frequency at which its tank phase at code 16 crosses zero. ``python3
bench/taps_resonance.py`` reran the nominal deck of ``signoff sim signoff/ostinato.toml taps --schematic --samples 0``
at each corner with the clock through the search at 905, 875 and 942 MHz, where the search's first step reads the
tank phase at code 16 (+6.1, +5.5 and +11.8°), and moved to 920, 890 and 958 MHz for the bench's step at code 16 after
the search (−9.0, −4.2 and −13.5°), and took the zero on a straight line between the two readings. The settled codes
on the schematic are those of the same bench at 800 MHz. The extracted figures are the taps bench's own, which takes
the resonance on a line through the tank phase at 800 MHz and at 770 or 830 MHz, near the zero on the extracted
line. All of them come from runs on commit 113b45f, whose extracted figures the CI run named under Results repeats.
The shift is the one that "A Passive Resonant Clocking Network for Distribution of a 2.5-GHz Clock in a Flash ADC"
reports in its section on measured results, where the layout's capacitance was left out of the simulation.

Logic implementation
--------------------

The control logic goes through the kit's stock OpenROAD flow on ``sky130_fd_sc_hd`` (``flow/``, the ``flow`` bench of
``signoff/ostinato.toml``, also ``make flow``). The constraints clock ``ref_clk`` at 50 MHz and ``fb_clk`` at
140 MHz, the fastest band's divided frequency at the fast corner (2241 MHz from the ring bench, divided by 16), with the
two clocks asynchronous to each other, a 5% derate on cells and nets, and the register port's inputs and outputs
budgeted at 30% of the ``ref_clk`` period from the built clock tree's mean arrival. The flow repairs and times two
corners, the kit's nearest Liberty views outside the specification's range: ``ss_100C_1v60`` for slow and
``ff_n40C_1v95`` for fast. No view of the kit goes above 100 °C, so the slow corner is 5 °C short of the
specification's 105 °C, and its 1.60 V supply, 0.11 V under the specification's 1.71 V, makes it the slower view all
the same. The power is OpenSTA's estimate on the routed netlist with the typical view, every input switching 0.1 times a
``fb_clk`` period and each clock at its own rate.

.. list-table:: Routed logic (make flow, stock flow, commit 3162021)
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells, tap cells, fill cells
     - 1,827, 615, 5,529
   * - die, core utilisation
     - 240 by 240 um, 38%
   * - worst setup and hold slack, slow (``ss_100C_1v60``)
     - 2.307 ns, 0.348 ns
   * - worst setup and hold slack, fast (``ff_n40C_1v95``)
     - 4.281 ns, 0.156 ns
   * - detailed-route violations
     - 0
   * - power at tt
     - 1.80 mW

Results
-------

The table is written by ``doc/results.py`` from the values file of the CI run of commit 98e56d3 (``.ci/run`` in a
clean clone, ``signoff run`` of each configuration). That file holds no ``ripple_jitter`` figures, because the
supply bench's cold run gave none, so the script reads that row from the same run's supply command logs, 1.95, 3.47
and 2.10 ps at tt, slow and fast (Supply ripple). The taps and loop benches simulate the extracted
tap array, and every other block is simulated from its schematic. The supply bench is regulator, ring, cml2cmos,
divider, line driver, pump and filter on transistors, and the flow bench is the routed logic. The model bench's
figures come from the phase-domain model, fed by block runs on transistors at each corner. The loop bench's settling
run has pfd, pump, filter and regulator on transistors with a behavioural ring and divider fitted to the ring's own
runs at the corner; its trim search and lock run are the whole IP on transistors. The taps bench's duty and skew rows
run 10 fixed-seed mismatch samples at each corner, and both skew rows are the worse of the rising and the falling
edges' spread. A row marked "no figure" at a corner had its bench stop there.
Rows that stay open are listed with their reasons in ``signoff/pending``.

The drawn array's own row, ``trim_margin`` on the extracted array alone in the array bench of
``signoff/tap_array.toml``, reads 15.0, 5.7, 4.9 and 5.6 codes at tt, slow, fast and cold (the same CI run, SIGNOFF
PASS). The specification's power row covers the whole IP, so the goal ``power_total_mw`` adds the analog power in
lock (lock run) to the routed logic's (flow bench): 16.38 + 1.80 = 18.18 mW at tt against 20 mW.

The power rows count the IP's own supply pins (``vdd``, ``vdd_line`` for the line driver, ``vdd_array`` for the tap
array and the detector). In the loop bench the 16 tap clock buffers with their 30 fF, the core clock's ``clkbuf_16``
and the logic's flop on ``det_early`` draw from a bench supply of their own, and their 2.35 mW at tt is printed apart
as ``load_power_mw``. In lock at tt the ``vdd`` pin draws 4.44 mW, the line driver 1.09 mW and the tap array with the
detector 10.86 mW, three times the stretch row ``array_power`` (3.5 mW, see Open items). The first cut's receivers
drew 7.00 mW; the tap receivers' first stages grew for skew on both edges, and their class-A current with them.

With the line off, from reset until the first trim, in settle and band search and in failed, the driver holds the
line high and every receiver is off with its tap low, so the driver, tap array and detector are static. Their
currents come from an operating point of these blocks as the top level connects them, with the coil, the clock path
and the next stages, ``line_en`` low, the clock held at a level and the trim at its reset code 16.
``power_line_off_mw`` adds the lock run's ``vdd`` pin, whose blocks all keep running with the line off, to the
driver's and the array's power at that point, and the pump's preset driver, which is on from reset through band
search, from an operating point of two held pumps on supplies of their own, one with the preset on and one with it
off. The output gate is counted as running, so the figure is slightly above the state from reset to the end of
acquire. The driver's 0.050 mW at tt is the coil return's lower divider resistor, which the line, held high, feeds
through the coil.

.. list-table:: Line off (loop bench at each corner, commit 0744067, extracted array)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
   * - ``power_line_off_mw``, whole IP
     - 4.57
     - 3.91
     - 5.51
     - 3.27
   * - ``preset_driver_power_mw``
     - 0.215
     - 0.194
     - 0.250
     - 0.193
   * - ``array_power_line_off_mw``, tap array and detector
     - 0.00040
     - 0.00079
     - 0.00041
     - 0.00031
   * - ``driver_power_line_off_mw``
     - 0.050
     - 0.039
     - 0.065
     - 0.045
   * - ``tap_off_level_v``, highest tap
     - 2.1e-7
     - 2.2e-6
     - 3.1e-8
     - 9.7e-10

.. include:: results.rst

Loop
~~~~

The loop is designed on the gain of the band that band search picks at each corner, with the bands either side as
margin, because a search one band off would lock there. The pump's reference is the sum of a threshold reference and a
beta multiplier, each a voltage across units of the filter resistor's own high-poly, so the pump current times the
filter resistor stays at 77 to 78 mV over the corners where a reference of its own resistor type spread it 1.56 times.
What is left of the bandwidth's spread is the ring's gain, which C1 and C2 hardly change. The regulator's input adds
about 0.25 pF to vctrl beside C2, which the filter's own fit leaves out, so the model bench measures it and the model
holds it. The table gives the spread by its parts (model bench, from block runs on transistors, CI run of commit
1c6343a).

.. list-table:: Loop spread by its parts
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - chosen band
     - 4
     - 6
     - 1
   * - gain of the chosen band, GHz/V
     - 1.705
     - 1.570
     - 1.842
   * - gains of the slower and faster bands, GHz/V
     - 1.567, 1.881
     - 1.394, 1.807
     - 1.725, 1.973
   * - pump current up and down, uA
     - 12.80, 12.87
     - 10.77, 10.83
     - 15.37, 15.40
   * - filter resistor, kohm
     - 6.06
     - 7.13
     - 5.09
   * - pump current times resistor, mV
     - 77.8
     - 77.0
     - 78.3
   * - C1 and C2 from the filter's fit, and the regulator's input on vctrl, pF
     - 54.9, 0.99, 0.25
     - 54.3, 1.12, 0.25
     - 55.4, 0.88, 0.26
   * - crossover, MHz
     - 1.37
     - 1.24
     - 1.50
   * - closed-loop bandwidth, MHz (1.5 to 2.5)
     - 2.09
     - 1.89
     - 2.30
   * - phase margin, deg (at least 55)
     - 60.6
     - 61.1
     - 59.6
   * - bandwidth on the slower and faster bands, MHz
     - 1.92, 2.30
     - 1.68, 2.18
     - 2.16, 2.45
   * - margin on the slower and faster bands, deg
     - 59.9, 61.2
     - 60.3, 61.8
     - 59.1, 60.2

.. figure:: tuning.png

   Tuning curves of the eight bands at each corner (ring bench, schematic, measured points only), drawn by
   ``doc/plots.py`` from the CI run of commit 1c6343a.

The settling run starts from the preset codes and voltages with a 1 ns phase error, and from the preset's frequency
in the chosen band, 780.7, 776.8 and 790.0 MHz. It ran 100 reference cycles at each corner, and the error over the
last ten was 10.4, 10.9 and 8.2 ps. The model's step response from the same start differs from it by at most 4.3, 5.7
and 1.5% of the step. The model of the settling run holds two figures that the loop bench measures at the corner: the
first pump pulse after the release of ``cp_preset`` and ``cp_hold`` delivers only about half of the model's charge,
because the release disturbs the down sink's source node for about 20 ns, and the regulator's input loads vctrl. A
settling run with the regulator's nodes written out (``signoff sim bench/settling.toml settling``) showed that the
regulator follows its fitted response within 2 mV, so it does not slew (design failure notes, Model).

.. figure:: lock.png

   The settling run at tt (loop bench: pfd, pump, filter and regulator on transistors, behavioural ring and divider),
   drawn by ``doc/plots.py`` from the CI run of commit 1c6343a.

Before the trim search the loop bench runs the line alone (cml2cmos, divider, line driver, tap array, coil, detector
and output gate, clocked with the ring's own levels and edges) in runs of 8 cycles, each started from better points,
until the coil return, the replica's return and every receiver's gate hold their running points, and then for a few
codes near the zero of the tank's phase. The trim search of the whole IP and the lock run's line start from those
points. In the loop bench runs of commit 0744067 the search settled at codes 15, 7, 27 and 24 at tt, slow, fast and
cold, so ``loop_trim_margin`` is 15, 7, 4 and 7 codes, against the line run's own zero-phase codes of 14.57, 9.06,
26.85 and 26.84. ``loop_detector_offset``, the distance between the two, is 0.43, 2.06, 0.15 and 2.84 codes, over 2 at
slow and cold (Open items).

The lock run restarts every node of the pump, filter and regulator at the 800 MHz point by its own slope against
vctrl, from two warm-start operating points 2 mV apart, so that vreg starts where the regulator holds it. The first
reference edge falls while ``cp_hold`` is still on, so the model's trajectory beside the run starts from the run's own
error at the first edge that the pump acts on (``lock_model_error_ps``). In the CI run of commit 6320551 the run
started −99.3, −99.3, −99.1 and −100.1 ps from lock at the held edge and −100.4, −99.5, −100.3 and −99.8 ps at the
first pumped edge. Over its last five of ten reference cycles its largest error was 40.0, 45.4, 38.5 and 20.4 ps at
tt, slow, fast and cold, with no miscounted cycle, a pump charge of −5.9, −5.3, −5.8 and −4.2 fC against the starting
error and an output of 799.71, 799.70, 799.73 and 799.76 MHz. The model from the same pumped edges gives 34.8, 41.0,
28.7 and 18.0 ps, so the run trails it by 2.4 to 9.8 ps, and at tt the pump delivered 0.94 to 0.97 of the model's
charge a cycle. With the pump's hold in its switch drive the first pumped edge starts where the held one did, while
the pump whose series hold switches released their own charge onto the filter read 57.8 and 79.0 ps at tt and slow
(design failure notes, Charge pump's hold release). The lock run of the CI run of commit 98e56d3 (schematic with the
extracted tap array of the resized receivers), whose ring sweep is shorter, read 38.9, 44.8, 38.9 and 20.5 ps.

The line driver's supply draws 1.09 mW at tt in the lock run (CI run of commit 98e56d3), over the stretch row's 1 mW. Before the lock run's line
started from its running points it read 0.77 mW, the figure of a line still ringing up from its operating point with
the coil return far from its running level. The taps bench, whose pulse-fed cml2cmos drives the driver harder, reads
1.09 mW (CI run of commit b03dd56).

The lock run takes 100 steps a clock cycle. Its short run finds the ring's 800 MHz point at the same step, so the step
only places the edges. Against 200 steps a cycle (the CI run of commit 30190f5) lock moved by 0.03, 0.49 and 1.16 ps
at tt, slow and fast, skew by 0.05 ps at most and the spur by 0.25 dB at most, and the lock run took 61% of the time
(design failure notes, CI).

.. list-table:: Loop bench CPU minutes in the CI run of commit b03dd56 (each run's own rusage)
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - block runs for the model, with the pump's recovery and the vctrl load
     - 1.6
     - 1.4
     - 2.7
   * - settling run
     - 1.08
     - 1.17
     - 1.09
   * - trim search, with its warm start, 800 MHz point and line runs
     - 3.91
     - 4.05
     - 5.70
   * - lock run, with its short run
     - 6.01
     - 5.61
     - 5.90
   * - line-off operating point
     - 0.06
     - 0.04
     - 0.07
   * - whole bench
     - 12.7
     - 12.3
     - 15.4

Jitter and phase noise
~~~~~~~~~~~~~~~~~~~~~~

The integrated jitter from 10 kHz to 25 MHz is an estimate from simulated sensitivities and device noise: each source's
noise density, from ngspice noise analyses of its block at the lock point (or, for the ring, its impulse sensitivity
from 20 charge kicks at each of its six nodes in one transient and its devices' noise), is shaped by its own transfer
to the output in the model. No noiseless transient is read as random jitter. The reference's density is an assumed
−145 dBc/Hz floor at 50 MHz, not a measured source.

.. list-table:: Jitter by source, ps rms (model bench, estimate, CI run of commit 1c6343a)
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
   * - filter resistor
     - 4.03
     - 4.73
     - 3.38
   * - regulator output
     - 2.00
     - 2.38
     - 1.69
   * - ring
     - 1.47
     - 1.82
     - 1.19
   * - charge pump
     - 1.30
     - 1.63
     - 1.06
   * - reference (assumed floor)
     - 0.45
     - 0.43
     - 0.48
   * - divider
     - 0.23
     - 0.29
     - 0.21
   * - pfd
     - 0.15
     - 0.22
     - 0.15
   * - total
     - 4.94
     - 5.86
     - 4.14

.. figure:: phase_noise.png

   Phase noise of the output by source at slow, an estimate of the model bench, drawn by ``doc/plots.py`` from the CI
   run of commit 1c6343a.

The free-running ring's phase noise is estimated from its impulse sensitivity and the white and 1/f noise of its 24
core devices from ``.noise`` at 24 bias points of its cycle. The figure of merit takes the power that the ring draws
from vreg at the lock point and the frequency of the kick run. The regulator's output noise from 1 to 25 MHz is 4.7,
5.8 and 3.6 nV/√Hz.

.. list-table:: Free-running ring (model bench, estimate, CI run of commit 1c6343a)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - phase noise at 1 MHz, dBc/Hz
     - −107.1
     - −105.9
     - −108.3
   * - white part at 1 MHz, dBc/Hz
     - −109.1
     - −107.4
     - −110.8
   * - 1/f part at 1 MHz, dBc/Hz
     - −111.4
     - −111.3
     - −111.9
   * - frequency of the kick run, MHz
     - 801.5
     - 803.0
     - 800.5
   * - power from vreg, mW
     - 1.46
     - 1.22
     - 1.73
   * - figure of merit, dB
     - −163.5
     - −163.1
     - −164.0

At slow the model bench checks the estimate in two parts (row ``ring_noise_check``, at most 2 dB). For the white part
the ring runs alone on its regulator for 1000 cycles with a seeded white current into each node, sized from the same
``.noise`` runs and following the cycle by the ring's node voltages. The sources carry four times the devices' noise,
which puts the integrator's own 35 fs of period jitter 27 dB down, and the result is scaled back. Its period jitter
gives −106.7 dBc/Hz at 1 MHz against the estimate's −107.4 (+0.72 dB). For the 1/f part the gate of each device is
shifted by 5 mV in turn, which moves the ring's frequency by 5 to 212 MHz/V, and each sensitivity times that device's
1/f noise referred to its gate gives −111.8 against −111.3 dBc/Hz (−0.50 dB). Both checks take their sources from
``.noise``, so neither tests the kit's noise model itself. ``make ring-noise CORNER=slow`` runs the ring alone for
10,000 cycles with every device's white and 1/f noise. Its one run, made before the regulator's biases were referred
to vss and taking 28.7 CPU-minutes, read −106.2 dBc/Hz at 1 MHz from 0.6 to 1.6 MHz, 0.3 dB under the estimate, with a
spread of about ±1.3 dB from its 12 spectral bins. The ring's figure of merit near −163 dB therefore stands on the
kit's ``.noise`` densities. The period jitter under supply ripple is given under Supply ripple.

Supply ripple
~~~~~~~~~~~~~

The supply bench runs the regulator, ring and cml2cmos with the divider (and its two load flops) and the parked line
driver as loads, and the pump and filter in hold, so that vctrl's own pickup of the ripple counts. vdd comes from a
source of 0.5 ohm and 1 nH with a 50 mV, 1 MHz sine. A short run at the final step finds the ring's own 800 MHz point
in the band that band search chooses, and the ripple run settles for 40 ns and then measures every clock period over
one whole ripple cycle at 80 steps a clock cycle. Against 100 steps the period jitter rose by 0.012, 0.070 and
0.079 ps at tt, slow and fast (supply bench, schematic, against the CI run of commit 6320551), and against 200 steps
at tt 100 steps had moved it by 0.016 ps and the tone by 0.003 ps. The output gate is left off ``clk``, which at tt
moved the figure by −0.03 ps.

The regulator's follower bias filter settles with a time constant near 470 ns, far longer than the 40 ns before the
window, and a restart from one time point catches it on vdd's swing at the ring's rate through the bond wire. The
bench therefore runs the regulator alone under the same ripple for three ripple cycles, with the ring's current table
as its load and vctrl held, and starts each regulator node at the ripple's crest value that its three crest samples
approach. The bench's settling check fits the periods with the ripple's first three harmonics and a trend, and the
trend across the window must stay within 0.15 ps. In the CI run of commit 6320551 the period jitter was 1.94, 3.38 and
2.02 ps at tt, slow and fast, with trends of +0.006, −0.0004 and −0.005 ps, and in that of commit 063aee8, at 80
steps a cycle, 1.95, 3.47 and 2.10 ps (supply bench, schematic). At cold the run gives no figure, because
the regulator drops out at the ripple's trough and the clock runs at 791.8 MHz under the ripple, outside the bench's
0.2% of 800 MHz. At that corner the bench stops before the ripple run, since the regulator's own ripple run already
holds vreg's mean 2.45 mV below its crest, which the band's table turns into 0.76% of the clock (0.02% or less at tt,
slow and fast). The repaired pump picks up 116 to 195 uV of the ripple on vctrl in hold against 60 to 73 uV before
(model bench), and the figures lie above the 1.65, 3.05 and 1.80 ps that the bench read on the third cut's pump
(supply bench runs of commit 6c32549). The table below is from an earlier CI run.

The regulator's PMOS cascodes take their gates from the bias cell's nref in wells of their own, and the bias cell is
started by a switch instead of a leak from vdd, so no node that faces vctrl through the input pair's overlap follows
vdd. In hold vctrl now picks up 60 to 73 uV of the ripple, against 302 to 388 uV before. The model takes the ripple on
vreg from its own hold run of the held pump, filter and regulator on a rippled vdd.

.. list-table:: Period jitter under a 50 mV, 1 MHz ripple on vdd (CI run of commit 1c6343a)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - period jitter, peak to peak (supply bench, transistors), ps
     - 1.71
     - 3.08
     - 1.73
   * - its part at the ripple's frequency, peak to peak, ps
     - 0.69
     - 0.65
     - 0.83
   * - ripple on vreg, uV
     - 164
     - 166
     - 97
   * - ripple on vctrl in hold, uV
     - 60
     - 73
     - 72
   * - model's estimate from its hold run, ps
     - 0.80
     - 0.75
     - 0.66
   * - model's estimate from the regulator's rejection alone, ps
     - 0.55
     - 0.47
     - 0.24

The limit is 6 ps at every corner. The model's estimate from its hold run lies within 0.2 ps of the transistor
figure's part at the ripple's frequency. The rest of the transistor figure, 1.07, 2.67 and 1.12 ps, is the divider's
16-cycle pattern on the clock edges, which the model does not hold.

Lock time
~~~~~~~~~

From the release of reset to ``ready`` the logic, closed around the model's plant at each corner's figures, takes
12.96, 13.02 and 12.99 us (model bench, logic harness, CI run of commit b03dd56). Nearly all of it is the sequencer's
fixed schedule, counted in reference cycles from the state entries of a harness run at each corner:

.. list-table:: Parts of the lock time, reference cycles
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - reset synchronisers and reset state
     - 3
     - 3
     - 3
   * - settle, 100 cycles from the time the reference watch sees the reference
     - 112
     - 114
     - 111
   * - band search, 8 bands of 38 cycles and the choice
     - 306
     - 306
     - 306
   * - acquire, the 128-cycle lock window and 2 cycles of latency
     - 130
     - 130
     - 132
   * - trim, 16 cycles of ring-up and 5 steps of 16
     - 96
     - 96
     - 96

The loop's pull-in lies inside the lock window, and lock was declared at the end of the first window at tt and slow
and 2 cycles later at fast, so the lock time says little about the loop's damping. The model bench gives that as the
settling time of a phase step: from a 100 ps error in lock, the model's error stays within 5 ps after 0.84, 0.94 and
0.74 us (``model_step_settling_us``), with the static offset of the pump's mismatch during the pfd's overlap taken off.

Whole IP on transistors
~~~~~~~~~~~~~~~~~~~~~~~

``make loop-transistors CORNER=...`` keeps the first cut's settling run of the whole IP on transistors, a longer run that
CI does not make: its own band search, then 2 us (100 reference cycles) from the preset codes and voltages with the
divider about 1 ns late, at 50 steps a clock cycle. Its last runs, with the filter of commit 9be2f32, each a
``signoff sim`` of that target at one corner with other runs sharing the cores:

.. list-table:: Settling run of the whole IP on transistors (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band chosen
     - 4
     - 6
     - 1
   * - starting error, ps
     - −1176
     - −1106
     - −995
   * - largest error over the last ten of 100 cycles, ps
     - 126.9
     - 98.8
     - 38.9
   * - spread of the error over those ten cycles, ps
     - 30.3
     - 28.2
     - 3.9
   * - vctrl at the end, V
     - 1.062
     - 1.061
     - 1.052
   * - CPU minutes of the settling run
     - 46.7
     - 43.8
     - 60.8

At tt and slow the run had not settled in its 2 us: the band's preset frequency was 786.6 and 789.4 MHz, and the
wider loop's slow tail from its zero near 200 kHz still held about 100 ps, as the loop bench's settling run also does
after 100 cycles (about 105 and 110 ps at tt and slow) before it goes on to 150. The fast run ended within 50 ps with
a spread under 10 ps. The rows judge the loop bench's runs, not these, and the target has not been run again on
the 2 MHz loop.


CPU time of CI
~~~~~~~~~~~~~~

CI aims at 30 minutes and must stay within 150 core-minutes on this machine, because it stops at 120 minutes, a
machine may have only two cores, and another machine of the same kind ran the same CI in twice the CPU time. With the
fourth corner it does not. The CI run of commit 98e56d3 (``.ci/run`` in a clean clone with ``../shared`` beside it
and an empty HOME, on the eight-core machine, with the project's tests run once beside it) took 62.8 minutes of wall
time and 394.8 CPU-minutes (user 391.7, sys 3.1). The CI run of commit 063aee8, before the tap receivers grew, took
60.7 minutes and 350.4 CPU-minutes, that of commit 6320551 46.2 minutes and 266.2, and that of commit f1ffe4c, before
the pump bench and the supply bench's periodic start, 33.3 minutes and 188.0.

The machine's pace moves by up to 1.7 times from one hour to the next, so CPU minutes alone do not compare two runs.
The cuts made before the run of 063aee8 were judged by ngspice's own iteration counts at four corners, each with every
row figure within 2% of its limit (design failure notes: Smaller benches' CPU, Supply bench's CPU, Loop bench CPU,
Taps bench CPU). The ring sweep that the model, loop and supply benches share takes 34% fewer iterations, the supply
bench's ripple run about 18% fewer at 80 steps a cycle with a 40 ns lead, and the loop bench's operating points start
from the run before, about 2% of its iterations. At cold the supply bench stops once the regulator alone shows the
dropout. No cut was found in the taps bench: its wake-up run follows the coil return's slow tail, now for 800 to
1200 ns, and every change to a sample's time points moved its skew by more than 2% of the row.

.. list-table:: CPU minutes (CI run of commit 98e56d3; decks: ngspice's analysis time, commands: their own print)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - cold
     - total
   * - ring, tuning deck and band settling on the regulator, ring and buffer alone
     - 6.67
     - 4.43
     - 6.47
     - 5.35
     - 22.9
   * - divider
     - 0.73
     - 0.77
     - 1.10
     - 0.52
     - 3.1
   * - detector
     - 0.41
     - 0.47
     - 0.47
     - 0.47
     - 1.8
   * - gate
     - 3.09
     - 2.15
     - 2.60
     - 2.10
     - 9.9
   * - pump
     - 1.90
     - 1.72
     - 1.78
     - 1.50
     - 6.9
   * - taps, nominal run with its wake-up run and 10 mismatch samples
     - 28.98
     - 23.90
     - 31.30
     - 32.36
     - 116.6
   * - supply (cold: stopped after the block runs)
     - 12.97
     - 11.32
     - 13.58
     - 2.53
     - 40.4
   * - model, with the ring's noise check at slow
     - 5.31
     - 10.48
     - 7.36
     - 5.62
     - 28.8
   * - loop
     - 23.15
     - 26.31
     - 30.37
     - 23.82
     - 103.7
   * - planted fault filter_resistor_tenth, the model bench again
     - 3.47
     - 6.84
     - 5.61
     - 3.91
     - 19.8
   * - planted fault detector_inputs_swapped, the detector bench again
     - 0.32
     - 0.27
     - 0.28
     - 0.25
     - 1.1

The command benches print their own CPU minutes, the sum of their ngspice runs. Each deck ends with ngspice's
``rusage time``, and ``doc/cpu.py`` tabulates a sign-off run from both. The flow and logic benches took 5.9 and 4.0
CPU-minutes, and the logic fault's run 3.8. The benches and the three faults add up to 368.7 CPU-minutes. In the same
run the taps bench's nominal runs took 14 to 22 minutes of wall time and the loop bench's 23 to 30, from their
folders' file times.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``filter_resistor_tenth.patch``
     - the loop filter's zero resistor drawn at a tenth of its length (about 0.95 kohm), which leaves 10.5, 10.9 and
       10.0 degrees of margin in the CI run of commit 1c6343a
     - model bench, row ``phase_margin``
   * - ``logic_window_restart.patch``
     - the lock detector's anchor renewed at the end of every 32-cycle window, in lock too, so a loop 0.1 to 0.5%
       short never loses lock and never reaches ``band_fail``
     - logic bench, row ``logic_bench``
   * - ``detector_inputs_swapped.patch``
     - the detector's far and replica inputs exchanged at the arbiter, so it reads a leading far edge as late
     - detector bench, row ``detector_sense``
   * - ``taps_numbered_from_coil.patch``
     - the tap ports labelled from the coil end instead of the driver end
     - LVS of ``signoff/tap_array.toml``

Open items
----------

Every row that is not met and every part that is not built stands in ``signoff/pending`` with its reason, and CI
prints the list. In the CI run of commit 98e56d3 these binding rows miss: ``detector_offset`` at fast and cold and
``loop_detector_offset`` at slow and cold, because the detector's two paths are not matched by construction, which
the sampled detector is to cure. ``skew_mismatch`` misses at cold, where the receivers have the least overdrive (5.93 to 10.63 ps over the ten
samples on both edges), and holds at tt, slow and fast.
``loop_bandwidth`` misses at cold, because the ring's gain there is 2.47 GHz/V. A pump reference with 87 to 92% of
its current from the beta multiplier met it at every corner on the repaired pump, with ``lock`` met at tt, slow and
cold, but ``lock`` read 54.2 ps at fast against 50, so it is kept apart from the design (design failure notes, Loop
bandwidth at the cold corner with hold in the switch drive). ``ripple_jitter`` has no figure at cold, where the
regulator's standard pass device drops out at the ripple's trough and the clock runs 1% slow, and four regulator
attempts are recorded. The pump's headroom (DR-53) is met at every corner, but its ripple on vctrl in hold rose to
116 to 195 uV against the plan's 100 uV.

The stretch rows ``array_power`` (10.86 mW at tt against 3.5), ``driver_power`` (1.09 mW against 1) and
``jitter_every_corner`` at cold (16.2 ps against 12, mostly the regulator's noise through the cold ring's gain) miss.
The line still parks high with ``line_en`` low, so the coil return must recover when the line wakes (DR-48), and the
taps bench reads duty and skew while the receivers' own bias still settles, so the far tap's duty reads high, by
0.6 to 1.1 points at tt and 1.0 to 1.3 at fast against a window after the bias has settled (``make taps-settled``).
At sf, −40 °C and 1.71 V the tank's zero-phase code lay above the bank in the range sweep of the first cut's
receivers, which has not been run on the resized ones. CI at four corners takes more than its 150 CPU-minutes (CPU time of CI).
