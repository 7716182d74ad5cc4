# alymdllclock

A reference-injecting multiplying DLL for IHP SG13G2. It multiplies a 400 MHz
differential reference (CLKIN) to 3.2 GHz (N = 8) or 2.4 GHz (N = 6) for the
core and SoC clock of a processor that changes power modes often. The ring is
npn13G2 CML at 2.5 V, and the logic runs from 1.2 V. Every N-th rising edge of
the ring is replaced by the reference edge, so the ring's accumulated jitter is
cleared once per reference period and the output is aligned to the reference.
A gated detector compares the edges only inside a window of half an output
period before injection, and a dual-path charge pump with a boosted second
discharge path closes the loop from the fast side.

```
 CLKIN ──┬──────────────────────────────┐
         │           SEL                ▼
         │   ┌──────────────────┐   ┌───────┐   ┌────┐   ┌────┐  CLKOUT
         │   │  ÷2 ─► ÷3/÷4     │──►│  MUX  ├──►│ D1 ├──►│ D2 ├──┬──► driver ─► clock load
         │   │  SEL, DIV_N      │   └───▲───┘   └─▲──┘   └─▲──┘  │
         │   └────────▲─────────┘       └─────────┼────────┼─────┤  one crossed pair
         │            └───────────────────────────┼────────┼─────┘
         ▼          UP, DN1, DN2             ┌────┴────────┴────┐
   ┌───────────┐ ─────────────► ┌──────┐     │ line bias        │
   │ detector  │                │ pump ├──┬─►│ BAND[4:0], VCTRL │
   │ window,PD │◄── CLKOUT,DIV_N└──────┘  │  └──────────────────┘
   │ samplers  │ TRIM[5:0] ──────►        └── filter (R1, C1, C2, isolation, presets)
   └─────┬─────┘
         ▼ EARLY, INWIN
   CML-to-CMOS ─► logic at 100 MHz (not built yet)
```

## Results

The closed loop on transistors locks at the typical and the fast corner. The
figures below come from one `signoff run signoff/mdll.toml` on this tree (the
run `.ci/run` makes, on a clean clone), on the schematic at the corners of the
specification. Nothing is drawn or extracted yet, and no figure comes from
the z-domain model, which is not built.

| Row | Limit | tt_27C | ss_125C | ff_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| line_low | at most 2.3 GHz | 1.686 | 1.242 | 2.399 | blocks | missed at ff_m40C |
| line_high | at least 3.3 GHz | 4.448 | 3.306 | 6.090 | blocks | met |
| band_overlap | at least 15 % | 57.4 | 57.5 | 56.6 | blocks | met |
| driver_delay (stretch) | at most 40 ps | 17.2 | 21.3 | 13.9 | blocks | met |
| boost_release (project) | at most 5 mV | 0.21 | 0.87 | 0.07 | release | met |
| lock_typical | at most 40 cycles | 29 | | | loop | met |
| lock_corners | at most 40 cycles | 29 | not measured | 27 | loop | missed at ss_125C |
| lock_start | at least 20 ps | 116.2 | 126.7 | 34.8 | loop | met |
| period_error | at most 4 ps | 1.63 | not measured | 2.72 | loop | met where locked, on the schematic |
| spur | at most -35 dBc | -45.6 | not measured | -41.2 | loop | met where locked |
| power | at most 80 mW | 75.3 | | | loop | met |
| jitter, relock, cold_lock, cold_lock_2g4, bandwidth, agreement | see the specification | no figure | no figure | no figure | model | not built |
| trim_mismatch | at most 2 ps | no figure | | | offset | not built |
| logic and flow rows | see the specification | no figure | | | logic, flow | not built |

The loop bench picks its codes from its own block runs at each corner, closes
the loop from VCTRL preset to vfast, releases boost after 16 reference periods
and runs 56 periods in all:

| Loop bench step | tt_27C | ss_125C | ff_m40C |
|---|---|---|---|
| band from the binary search at VCTRL 1.3 V | 14 | 31 | 3 |
| TRIM code that stops VCTRL's drift | 12 | 3 | 17 |
| static offset of detector and pump before trim (ps) | 7.53 | 9.02 | 7.25 |
| CPU time of the closed-loop run (s) | 1551 | 1307 | 1855 |

At ss_125C the loop starts 126.7 ps fast and corrects only about 0.5 ps a
period, because the detector's UP and DN1 come out nearly equal there for so
large an error (a development run with the detector's outputs saved). The
untrimmed offset is scaled to ps with the nominal 0.6 pF and 400 uA at every
corner. The whole loop bench takes 24 to 34 CPU minutes a corner, so at
ff_m40C it is over the 30 minutes past which the specification asks for its
two-run form, which is not built yet.

The lock transient at tt_27C (`doc/plots/lock_tt_27C.png`) and the tuning
curves at tt_27C (`doc/plots/tuning_tt_27C.png`), both schematic, were drawn
by `mdllclock/plots.py` from the waveform and the tuning table of that run.

![Lock transient at tt_27C](doc/plots/lock_tt_27C.png)

![Tuning curves at tt_27C](doc/plots/tuning_tt_27C.png)

"Schematic" means the transistor netlist of `circuits/` with the kit's
junction areas and estimated wire loads. The open items are listed, each with
its reason, in `signoff/pending`, which CI prints.

## Running it

The set-up comes first. The machine needs `signoff`, ngspice 45, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with pip, and make. The Python
packages, pinned in `requirements.txt`, are installed by the make targets
themselves.

The sign-off command `signoff` is a tool that this project needs. It runs the
project's benches at the corners of the specification and holds each figure to
its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

    make loop     # closed loop at tt_27C on transistors, and its lock plot
    make test     # the measurement code's tests

`make loop` runs the loop bench at tt_27C (about half an hour of CPU) and
draws `doc/plots/lock_tt_27C.png` from it. `make lock-plots` draws the lock
transient of every corner from the last whole sign-off run. `make line` sweeps the line at
tt_27C and plots its tuning curves, and `make signoff` runs the whole
sign-off. The block testbenches in `benches/` run from the repository root
after `make kit`, as `SPICE_USERINIT_DIR=build/spice ngspice -b
benches/line_step_tb.sp` (some take a corner header from `build/corners/`
first on the command line). Some testbenches have their own runner:

    python3 -m mdllclock.divider tt_27C               # divider lock timing and rate limits
    python3 -m mdllclock.behavioural build/beh tt_27C  # loop with behavioural stand-ins
    make crossings                                    # each block at the crossings, npn VCE
    make drift                                        # offset over temperature, TRIM frozen

CI runs `.ci/run`, which installs what it uses,
runs `make test`, runs `signoff run` on every configuration in `signoff/` and
prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the ring and the top level `mdll` |
| `benches/` | ngspice bench bodies, bench-only loads and behavioural stand-ins |
| `mdllclock/` | the bench runner and the measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code, with their cases |
| `doc/` | datasheet, block ports, design review, logic rules, failures |
