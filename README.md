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

The figures below come from one `signoff run signoff/mdll.toml` on this
tree (the run `.ci/run` makes), on the schematic at the corners of the
specification. Nothing is drawn or extracted yet, and no figure comes from
the z-domain model, which is not built.

| Row | Limit | tt_27C | ss_125C | ff_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| line_low | at most 2.3 GHz | 1.696 | 1.249 | 2.423 | blocks | missed at ff_m40C |
| line_high | at least 3.3 GHz | 4.532 | 3.357 | 6.253 | blocks | met |
| band_overlap | at least 15 % | 57.4 | 57.2 | 52.1 | blocks | met |
| driver_delay (stretch) | at most 40 ps | 17.2 | 21.2 | 13.8 | blocks | met |
| lock_typical, lock_corners, lock_start, period_error, spur, power | see the specification | no figure | no figure | no figure | loop | open |
| jitter, relock, cold_lock, cold_lock_2g4, bandwidth, agreement | see the specification | no figure | no figure | no figure | model | not built |
| trim_mismatch | at most 2 ps | no figure | | | offset | not built |
| logic and flow rows | see the specification | no figure | | | logic, flow | not built |

The closed loop on transistors does not run yet. Its deck, which holds every
block as transistors, finds no starting point in ngspice, so the loop bench
stops after its band search and trim sweep. Those two steps do run at every
corner, from the line and from the detector and pump with the bias and
level cells:

| Loop bench step | tt_27C | ss_125C | ff_m40C |
|---|---|---|---|
| band from the binary search at VCTRL 1.3 V | 13 | 30 | 3 |
| TRIM code that stops VCTRL's drift | 21 | 48 | 21 |
| static offset of detector and pump before trim (ps) | 4.06 | -4.95 | 5.35 |

The tuning curves at tt_27C (`doc/plots/tuning_tt_27C.png`, schematic) were
drawn by `mdllclock/plots.py` from the blocks bench's tuning table of the
same run, as `make line` draws them. The lock transient plot waits for the
loop to run.

![Tuning curves at tt_27C](doc/plots/tuning_tt_27C.png)

"Schematic" means the transistor netlist of `circuits/` with the kit's
junction areas and estimated wire loads. The open items are listed, each with
its reason, in `signoff/pending`, which CI prints.

## Running it

The sign-off command `signoff` is a tool that this project needs. It runs the
project's benches at the corners of the specification and holds each figure to
its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

On a fresh machine with `signoff`, ngspice and the IHP SG13G2 PDK under
`$PDK_ROOT`:

    make loop     # closed loop at tt_27C on transistors, and its lock plot
    make test     # the measurement code's tests

Both install the Python packages they need. `make loop` runs the loop bench
at tt_27C. Until the whole transistor deck starts, it ends after the band
search and trim sweep, and the plot step fails for want of a waveform.
`make line` sweeps the line at tt_27C and plots its tuning curves, and
`make signoff` runs the whole sign-off. The block testbenches in `benches/`
run from the repository root after `make kit`, as
`SPICE_USERINIT_DIR=build/spice ngspice -b benches/line_step_tb.sp` (some take a
corner header from `build/corners/` first on the command line).
CI runs `.ci/run`, which installs what it uses, runs `make test`, runs
`signoff run` on every configuration in `signoff/` and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the ring and the top level `mdll` |
| `benches/` | ngspice bench bodies, bench-only loads and behavioural stand-ins |
| `mdllclock/` | the bench runner and the measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code, with their cases |
| `doc/` | datasheet, block ports, design review, logic rules, failures |
