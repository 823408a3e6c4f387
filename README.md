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
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the sign-off run that made it. The loop
figures come from the `loop` bench, whose settling and lock runs are on transistors.

The figures are from the CI run of commit a6c9cd3 (`signoff run signoff/ostinato.toml`), on the schematic with no
mismatch unless a sample count is given. In that run the loop bench at the fast corner reached the end of its
settling run and was then stopped by its 60-minute time-out during the lock run, so its settling figure below was read
from that run's own `settle.txt`, and CI printed no lock-run figures for it. The time-out is now 100 minutes.

| Row (specification limit) | tt | slow | fast | Bench, run |
|---|---|---|---|---|
| Lowest frequency, MHz (at most 640) | 253.2 | 203.2 | 327.3 | ring |
| Highest frequency, MHz (at least 960) | 1739.6 | 1367.7 | 2238.2 | ring |
| Least band overlap, % (at least 10) | 91.9 | 90.1 | 93.2 | ring |
| Largest gain at a lock point, GHz/V (stretch) | 2.39 | 1.82 | 3.11 | ring |
| Phase error, last ten reference cycles, ps (at most 50) | 9.5 | 27.7 | 3.1 | loop, settling run on transistors |
| Tap skew after trim, ps (at most 8) | 0.20 | 0.38 | 0.37 * | loop, lock run on transistors |
| Power in lock, mW (at most 20, typical) | 8.65 | 7.00 | 10.32 * | loop, lock run on transistors |
| Line driver power, mW (stretch, at most 1) | 1.20 | 0.88 | 1.37 * | loop, lock run on transistors |
| Reference spur, dBc (stretch, at most −40) | −54.1 | −54.6 | −52.8 * | loop, lock run on transistors |
| Far-tap duty, % (47 to 53, 10 mismatch samples) | 49.2 to 50.6 | 48.5 to 50.7 | 49.3 to 50.3 | taps |
| Tap skew with mismatch, ps (stretch, at most 8, 10 samples) | 13.4 to 20.3 | 20.8 to 32.4 | 8.9 to 13.3 | taps |
| Trim margin, codes (at least 2) | 15 | 7 | 4 | taps |
| Detector offset, codes (stretch, at most 2) | 0.20 | 0.08 | 1.93 | taps |
| Line resonance at code 16, MHz (stretch) | 797.3 | 776.2 | 817.1 | taps |
| Shortest output pulse, % of period (at least 40) | 46.9 | 45.7 | 46.8 | gate |
| Enable margin to the clock-gate latch, ps | 397 | 308 | 456 | gate |

The fast figures marked * come from the same CI run's own lock deck (`lock.sp`, written before the time-out), run
once more by hand with ngspice after CI and measured by `bench/loop.py`'s own functions.

The loop bench chose band 4, 7 and 0 and locked at vctrl 1.062, 0.982 and 1.086 V at tt, slow and fast. Its settling
runs took 36.6, 34.4 and about 49 minutes, and its lock runs 11.0 and 10.1 minutes at tt and slow, with the taps, ring
and gate benches running beside them on eight cores. The whole CI run took 60 minutes, against an aim of 30, because each settling run is 2 us of the whole IP at 50 steps a
clock cycle.

The lock run restarts from the settling run's last node voltages and coil current. Its own phase error over its last
five reference cycles was 81.5 ps at tt, 98.1 ps at slow and 109.4 ps at fast, against 9.5, 27.7 and 3.1 ps at the end of the settling run,
so the restart disturbs the loop and the lock-run figures are taken while it recovers. That figure is printed as
`lock_run_phase_error_ps` and judges no row.

Not yet measured, because the part that makes the figure is not built: lock time from reset, integrated jitter, loop
bandwidth and phase margin (model), the model's agreement with the transistors, period jitter under supply ripple
(supply bench), the logic's bench and reset test, and the flow's slack, routing and power.

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first installs the Python packages and runs the closed loop on
transistors at the typical corner, printing its figures (about 50 minutes on one core). The second runs the tests of the
measurement code.

```
make loop
make test
```

`make ring`, `make taps` and `make gate` run the other benches at the typical corner, and `make signoff` runs the whole
sign-off. `python3 doc/plots.py build/signoff/ostinato` redraws the plots in `doc/` from a sign-off run.

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine (`signoff help`). `signoff run signoff/ostinato.toml` runs every bench at the typical, slow and fast corners
and judges each figure against the locked limits in `signoff/ostinato.limits.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file, `ostinato.sp` at the top |
| `bench/` | ngspice benches, their measurement scripts and design-aid decks |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests of the measurement code, with `cases/` |
| `doc/` | datasheet, design review, design failure notes, plots |
