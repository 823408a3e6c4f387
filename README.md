# ostinato-strobe

ostinato-strobe is the 800 MHz clock IP for the DDR PHY of a SKY130 memory controller. A supply-regulated ring PLL
multiplies a 50 MHz reference by 16 and drives one clock line past the 16 DQ and DQS sampler taps. A 10 nH coil at the
far end of the line resonates with the taps, wire and trim bank, so the line driver supplies only the tank's loss
instead of the full CV²f charge. The IP runs from 1.8 V ±5% over −40 to 105 °C.

```
ref_clk ─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► regulator ─vreg─► ring ─► cml2cmos ─clk─┬─► output_gate ─► clk_out
            ▲                                                               band[2:0]               ├─► divider ÷16 ─fb_clk─┐
            └───────────────────────────────────────────────────────────────────────────────────────┼───────────────────────┘
                                                                                                    └─► line_driver ═ line ═ tap_array ═ coil
                                                                                                          replica │  taps 0..15, far, trim[4:0]
                                                                                                                  ▼
                                                                                                   detector ◄── far  ─► det_early

ref_clk, fb_clk, det_early ─► ostinato_logic (rtl/) ─► band[2:0], trim[4:0], cp_preset, cp_hold, line_en, gate_en
                                     ▲ │
                      register port ─┘ └─► ready, locked, lor, band_fail, trim_fail, state[2:0]
```

The control logic brings the IP up by itself: it presets vctrl, picks the ring band nearest 800 MHz, waits for lock,
enables the line, trims the tank to resonance from the detector, and then enables `clk_out`. It holds the pump when the
reference stops and reacquires when it returns.

## Results

The figures come from the CI run of commit 98e56d3 (`.ci/run` in a clean clone, four signed corners: tt; slow, ss at
1.71 V and 105 °C; fast, ff at 1.89 V and −40 °C; cold, ss at 1.71 V and −40 °C), written by `doc/results.py` from its
values file and, for `ripple_jitter`, which that file leaves out because the cold run gave no figure, from the supply
bench's command logs of the same run. Both skew rows are the worse of the rising and the falling edges' spread. The taps and loop benches simulate the extracted tap array, and
every other block is simulated from its schematic. "Model bench" figures come from the phase-domain model fed by block runs on transistors at the corner, and
the jitter is an estimate from simulated sensitivities and device noise. "Lock run" figures are the whole IP on
transistors for ten reference cycles; the settling run has a behavioural ring and divider fitted at the corner. The
flow's figures are the routed logic from the kit's stock OpenROAD flow. The datasheet gives the runs behind each
figure, the jitter by source, the supply ripple, the layout, the CPU minutes of each bench and what is not built yet.

| Row (unit, limit) | tt | slow | fast | cold | Status | Bench and run |
|---|---|---|---|---|---|---|
| `tuning_low` (MHz, at most 640) | 253.2 | 203.3 | 327.3 | 128.6 | met | ring bench, transistors |
| `tuning_high` (MHz, at least 960) | 1726 | 1353 | 2225 | 1615 | met | ring bench, transistors |
| `band_overlap` (%, at least 10) | 92.26 | 90.67 | 93.57 | 95.91 | met | ring bench, transistors |
| `band_settling` (%, at most 0.05) | 0.001715 | 0.004371 | 0.0008584 | 0.008601 | met | ring bench, transistors |
| `ring_gain` (GHz/V, no limit) | 2.373 | 1.807 | 3.162 | 2.51 | reported | ring bench, transistors |
| `loop_bandwidth` (MHz, 1.5 to 2.5) | 2.114 | 1.908 | 2.312 | 3.268 | missed | model bench, model from block runs |
| `phase_margin` (deg, at least 55) | 60.69 | 61.22 | 59.72 | 60.61 | met | model bench, model from block runs |
| `lock_time` (us, at most 30) | 12.97 | 13.07 | 13.05 | 13.05 | met | model bench, logic harness on the model's plant |
| `jitter` (ps, at most 12) |  | 5.961 |  |  | met | model bench, estimate from simulated device noise |
| `jitter_every_corner` (ps, at most 12) | 5.036 | 5.961 | 4.182 | 16.17 | missed, stretch | model bench, estimate from simulated device noise |
| `ring_noise_check` (dB, at most 2) |  | 0.6153 |  |  | met | model bench, seeded ring transient and threshold runs against the estimate |
| `skew` (ps, at most 8) | 1.029 | 1.406 | 0.7611 | 0.6894 | met | loop bench, lock run on transistors, extracted tap array, worse of rising and falling edges |
| `skew_stretch` (ps, at most 4) | 1.029 | 1.406 | 0.7611 | 0.6894 | met, stretch | loop bench, lock run on transistors, extracted tap array, worse of rising and falling edges |
| `duty` (%, 47 to 53, 10 samples) | 50.62 to 51.22 | 49.81 to 50.87 | 50.74 to 51.11 | 50.99 to 52.13 | met | taps bench, transistors, extracted tap array, read before the receivers' bias has settled, so high by 0.6 to 1.1 points at tt and 1.0 to 1.3 at fast (make taps-settled) |
| `skew_mismatch` (ps, at most 8, 10 samples) | 1.756 to 3.858 | 2.788 to 5.579 | 1.212 to 2.512 | 5.932 to 10.63 | missed | taps bench, transistors, extracted tap array, worse of rising and falling edges |
| `line_resonance` (MHz, no limit) | 790.2 | 772.7 | 821.9 | 833.9 | reported | taps bench, transistors, extracted tap array |
| `line_trim_code` (code, no limit) | 14 | 5 | 28 | 25 | reported | taps bench, transistors, extracted tap array |
| `trim_margin` (codes, at least 2) | 14 | 5 | 3 | 6 | met | taps bench, transistors, extracted tap array |
| `detector_offset` (codes, at most 2) | 1.201 | 1.974 | 2.394 | 5.392 | missed | taps bench, transistors, extracted tap array |
| `ripple_jitter` (ps, at most 6) | 1.949 | 3.466 | 2.103 | no figure | not met, no figure at cold | supply bench, transistors (command logs at tt, slow, fast) |
| `gate_pulse` (%, at least 40) | 46.86 | 45.74 | 46.75 | 44.82 | met | gate bench, transistors |
| `power_analog` (mW, at most 20) | 16.38 |  |  |  | met | loop bench, lock run on transistors, extracted tap array |
| `power_line_off` (mW, at most 20) | 4.678 |  |  |  | met | loop bench, line-off operating point with the lock run's vdd pin, extracted tap array |
| `array_line_off` (mW, at most 0.1) | 0.0004575 |  |  |  | met | loop bench, line-off operating point, extracted tap array |
| `taps_line_off` (V, at most 0.1) | 1.809e-07 | 1.476e-06 | 3.207e-08 | 3.82e-10 | met | loop bench, line-off operating point, extracted tap array |
| `power_logic` (mW, at most 20) | 1.8 |  |  |  | met, stretch | flow, routed logic |
| `driver_power` (mW, at most 1) | 1.087 |  |  |  | missed, stretch | loop bench, lock run on transistors, extracted tap array |
| `array_power` (mW, at most 3.5) | 10.86 |  |  |  | missed, stretch | loop bench, lock run on transistors, extracted tap array |
| `spur` (dBc, at most -40) | -57.03 | -61.14 | -54.46 | -58.66 | met, stretch | loop bench, lock run on transistors, extracted tap array |
| `lock_typical` (ps, at most 50) | 38.89 |  |  |  | met | loop bench, lock run on transistors, extracted tap array |
| `lock` (ps, at most 50) | 38.89 | 44.77 | 38.88 | 20.47 | met | loop bench, lock run on transistors, extracted tap array |
| `lock_count` (cycles, at most 0) | 0 | 0 | 0 | 0 | met | loop bench, lock run on transistors, extracted tap array |
| `lock_correction` (sign, at least 1) | 1 | 1 | 1 | 1 | met | loop bench, lock run on transistors, extracted tap array |
| `loop_trim_margin` (codes, at least 2) | 15 | 5 | 3 | 8 | met | loop bench, lock run on transistors, extracted tap array |
| `loop_detector_offset` (codes, at most 2) | 1.949 | 2.224 | 1.747 | 3.424 | missed | loop bench, lock run on transistors, extracted tap array |
| `settling` (ps, at most 50) | 2.545 | 10.9 | 2.381 | 7.165 | met | loop bench, settling run (behavioural ring and divider) |
| `model_agreement` (%, at most 20) | 4.904 | 9.599 | 1.813 | 1.362 | met | loop bench, settling run against the model |
| `logic_bench` (checks, at most 0) | 0 |  |  |  | met | logic bench, RTL in Icarus |
| `logic_checks` (checks, at least 1) | 38 |  |  |  | met | logic bench, RTL in Icarus |
| `logic_reset` (outputs, at most 0) | 0 |  |  |  | met | logic bench, RTL in Icarus |
| `setup_slow` (ns, at least 0) | 2.307 |  |  |  | met | flow, routed logic |
| `hold_slow` (ns, at least 0) | 0.348 |  |  |  | met | flow, routed logic |
| `setup_fast` (ns, at least 0) | 4.281 |  |  |  | met | flow, routed logic |
| `hold_fast` (ns, at least 0) | 0.1557 |  |  |  | met | flow, routed logic |
| `route_violations` (markers, at most 0) | 0 |  |  |  | met | flow, routed logic |
| `preset_slowest` (MHz, at most 800) | 550.1 | 415.1 | 737.1 | 429.5 | met | ring bench, transistors |
| `preset_fastest` (MHz, at least 800) | 1147 | 909.7 | 1458 | 966.7 | met | ring bench, transistors |
| `divider_count` (cycles, at most 0) | 0 | 0 | 0 | 0 | met | divider bench, transistors |
| `pump_saturation` (mV, at least 50) | 74.29 | 55.97 | 82.96 | 56.92 | met | pump bench, transistors |
| `pump_switch_overdrive` (mV, at least 100) | 325 | 371.4 | 301.8 | 150.2 | met | pump bench, transistors |
| `detector_sense` (sign, at least 1) | 1 | 1 | 1 | 1 | met | detector bench, transistors |

The whole IP's power at tt, the goal `power_total_mw`, is 16.38 mW of analog blocks in lock (the IP's own supply pins,
with the bench's tap clock buffers and core clock buffer on a supply of their own) and 1.80 mW of routed logic,
18.18 mW against 20. The tap array draws 10.86 mW of it, against 7.00 mW before its receivers grew for skew on both
edges. With the line off, from reset until the first trim and in any later band search, the IP draws 4.68 mW with
the pump's preset driver, the tap array and detector 0.5 uW, and every tap rests below 2 uV. Rows not yet met, and
parts not yet built, are listed with their reasons in `signoff/pending`: `detector_offset` at fast and cold,
`loop_detector_offset` at slow and cold and `skew_mismatch` at cold wait for the sampled detector and the receivers
that hold at the cold corner; `loop_bandwidth` misses at cold (3.27 MHz) and `ripple_jitter` has no figure at cold,
each with three or more attempts recorded in the design failure notes. The charge pump's sources and switches keep
their headroom at every corner (pump bench), and `lock` is met at every corner with the repaired pump.

The tap array is drawn (`layout/tap_array.tcl`, 1971.1 by 67.1 um) with the receivers' enable, and passes DRC and LVS
in `signoff/tap_array.toml`. Its own row, `trim_margin` on the extracted array alone (array bench), is 15.0, 5.7, 4.9
and 5.6 codes at tt, slow, fast and cold (at least 2). The CI run of commit 98e56d3 (clean clone with `../shared`
beside it, empty HOME, eight-core machine on which the project's tests ran once beside it) took 62.8 minutes and
394.8 CPU-minutes, over the 150 that CI must stay under, which stands in `signoff/pending`. It ended SIGNOFF OPEN for
`signoff/ostinato.toml` (37 of 42 specification items met, every failed item on the pending list, its three planted
faults caught) and SIGNOFF PASS for `signoff/tap_array.toml`, and its 714 tests passed.

![Tuning curves](doc/tuning.png) ![Settling run](doc/lock.png) ![Phase noise by source](doc/phase_noise.png)

![Tap array layout](doc/tap_array.png)

## Set-up and use

Two commands do all the set-up on a fresh machine. The first checks ngspice, yosys, Magic, netgen, KLayout and
`signoff`, installs Icarus Verilog and Verilator from apt where they are missing and the Python packages with pip,
draws and extracts the tap array, and runs the main job, the loop bench at the typical corner: the model from the
blocks' own runs, the settling run, the trim search and the lock run, printing every figure (23 CPU-minutes in the CI run of commit 98e56d3). The second runs the logic's lint and the tests of the measurement
code and the model.

```
make loop
make test
```

`make model`, `make ring`, `make divider`, `make taps`, `make gate`, `make supply` and `make logic` run one bench at
the typical corner, `make flow` takes the logic through the stock OpenROAD flow into `build/flow` and prints its
figures, and `make signoff` runs the whole sign-off. `make layout` draws the tap array into `build/layout/`, `make
extract` writes the extracted netlist that the taps, loop and model benches and the array bench simulate, which
`make signoff` and CI need first, and `make layout-plot` redraws `doc/tap_array.png`. `make loop-transistors CORNER=slow` runs the whole IP on
transistors for 2 us from the preset at one corner (40 to 60 CPU-minutes), a longer sweep that CI does not run; its
last results are in the datasheet. `make ring-noise CORNER=slow` runs the ring alone for 10,000 seeded cycles and reads
its phase noise at 1 MHz against the model bench's estimate (about 29 CPU-minutes). `make taps-settled CORNER=slow` runs the taps bench at one corner and then reruns each mismatch sample with its duty and skew window at 190 to 247.5 ns, after the receivers' bias has settled (about 90 CPU-minutes), and `python3 bench/taps_resonance.py FOLDER LOW HIGH` reruns a taps bench's nominal deck with its clock at LOW MHz through the search and HIGH MHz for its step at code 16, and gives the zero of the tank phase between the two. `make range BENCH=taps
CORNER=ss_cold_low` runs one bench at a corner of the specification's range outside the signed four, from
`bench/range.toml`, and `make range-sweep` runs the taps bench with its mismatch samples at every corner of that file
and tabulates detector offset, duty and skew in `build/range-sweep/table.md` (about 10 CPU-minutes a corner). `signoff
sim bench/line_off.toml lineoff --corner C` runs the loop bench's line-off operating point alone, and `signoff sim
bench/settling.toml settling --corner C` runs the loop bench's settling run alone
with its waveforms written out. `python3 doc/results.py build/signoff/ostinato` writes the datasheet's table of
results from a sign-off run, and `python3 doc/plots.py build/signoff/ostinato "CI run of COMMIT"` redraws the plots in `doc/`, each naming its run.

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Magic, netgen, KLayout with its Python (`$PYTHON_EXE`, for
the layout plot), Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (platform `sky130hd`), and `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/ostinato.toml` runs
every bench at the typical, slow, fast and cold corners and judges each figure against the locked limits in
`signoff/ostinato.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which CI prints. The Python packages are NumPy,
SciPy, Matplotlib, pytest and cocotb, at the versions in the Makefile.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file, `ostinato.sp` at the top |
| `bench/` | ngspice benches, their measurement scripts and design-aid decks |
| `model/` | the phase-domain model, its block runs and the loop bench's transistor runs |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | the logic's stock OpenROAD flow, its constraints and the flow bench |
| `tb/` | the logic's cocotb bench around the model's plant, its reset test and lint |
| `layout/` | the tap array's Magic script, its extracted netlist's script and the layout plot |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | tests of the measurement code and the model, with `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design failure notes, plots |
