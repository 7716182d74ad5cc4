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

The closed loop on transistors locks at the typical corner. At the slow and the fast corner a period-two oscillation grows near lock, so the loop does not hold lock there. Runs on modified copies of the sign-off run's ss_125C loop deck (schematic, development runs not kept in the repository) trace this to the three-stage ring. Its near-sinusoidal stages still remember the ring's own last edge when the reference edge passes, so the injected cycle over-corrects the ring's error (a realignment factor near -1 at ss_125C), and the detector's kick on CLKOUT and the proportional kick through R1 take it past -1. The fix is a change to the ring, which is not made yet (failure notes). The figures below come from one `signoff run signoff/mdll.toml` on
this tree (the run `.ci/run` makes, on a clean clone of commit 132af3a), on
the schematic at the corners of the specification. Nothing is drawn or
extracted yet, and no figure comes from the z-domain model, which is not
built.

| Row | Limit | tt_27C | ss_125C | ff_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| line_low | at most 2.3 GHz | 1.521 | 1.122 | 2.168 | blocks | met |
| line_high | at least 3.3 GHz | 4.744 | 3.551 | 6.472 | blocks | met |
| band_overlap | at least 15 % | 45.9 | 42.4 | 45.2 | blocks | met |
| driver_delay (stretch) | at most 40 ps | 17.3 | 21.3 | 13.9 | blocks | met |
| boost_release (project) | at most 5 mV | 1.20 | 2.29 | 1.54 | release | met |
| lock_typical | at most 40 cycles | 19 | | | loop | met |
| lock_corners | at most 40 cycles | 19 | not locked | not locked | loop | missed at ss_125C and ff_m40C |
| lock_start | at least 20 ps | 158.0 | 141.5 | 99.8 | loop | met |
| period_error | at most 4 ps | 1.95 | not measured | not measured | loop | met at tt_27C on the schematic, not measured elsewhere |
| spur | at most -35 dBc | -44.1 | not measured | not measured | loop | met at tt_27C, not measured elsewhere |
| power | at most 80 mW | 76.9 | | | loop | met |
| jitter, relock, cold_lock, cold_lock_2g4, bandwidth, agreement | see the specification | no figure | no figure | no figure | model | not built |
| trim_mismatch | at most 2 ps | no figure | | | offset | not built |
| logic and flow rows | see the specification | no figure | | | logic, flow | not built |

The loop bench picks its codes from its own block runs at each corner, closes
the loop from VCTRL preset to vfast, releases boost after 16 reference periods
and runs 56 periods in all:

| Loop bench step | tt_27C | ss_125C | ff_m40C |
|---|---|---|---|
| band from the binary search at VCTRL 1.3 V | 13 | 27 | 4 |
| TRIM code that stops VCTRL's drift | 11 | 18 | 10 |
| static offset of detector and pump before trim (ps) | 13.73 | 7.60 | 16.78 |
| CPU time of the closed-loop run (s) | 981 | 831 | 1274 |

At ss_125C the loop settles near -4 ps by period 30 and then breaks into a period-two oscillation that grows about 1.6 times every two periods, to -68 ps at the end of the run. At ff_m40C it settles near -2 ps and then alternates between about -5.6 and +1.9 ps. The failure notes give the attempts at ss_125C and the runs that found the cause. The untrimmed offset is scaled to ps with the nominal 0.6 pF and
400 uA at every corner. The trim sweep clocks the detector with CLKOUT
shaped as the ring's own at each corner.

The lock transients (`doc/plots/lock_tt_27C.png`, `lock_ss_125C.png`,
`lock_ff_m40C.png`) and the tuning curves at tt_27C
(`doc/plots/tuning_tt_27C.png`), all schematic, were drawn by
`mdllclock/plots.py` from the waveforms and the tuning table of that run.

![Lock transient at tt_27C](doc/plots/lock_tt_27C.png)

![Lock transient at ss_125C](doc/plots/lock_ss_125C.png)

![Lock transient at ff_m40C](doc/plots/lock_ff_m40C.png)

![Tuning curves at tt_27C](doc/plots/tuning_tt_27C.png)

"Schematic" means the transistor netlist of `circuits/` with the kit's
junction areas and estimated wire loads. Each block's shortest bench was
also run at six crossings of process, passives, supply and temperature
(`doc/crossings.rst`). The open items are listed, each with its reason, in
`signoff/pending`, which CI prints.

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
    make tables                                       # CML gate delay and hv MOS gm/ID tables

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
| `doc/` | datasheet, block ports, design review, logic rules, failures, crossings, sizing tables |
