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

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first installs the Python packages and runs the closed loop on
transistors at the typical corner, printing its figures (about an hour on one core). The second runs the tests of the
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
