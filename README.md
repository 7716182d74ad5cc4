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

RESULTS_TABLE

Every figure names the run that made it. "Schematic" means the transistor
netlist of `circuits/` with the kit's junction areas and estimated wire loads.
Nothing here is drawn or extracted yet.

## Running it

The sign-off command `signoff` is a tool that this project needs. It runs the
project's benches at the corners of the specification and holds each figure to
its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

On a fresh machine with `signoff`, ngspice and the IHP SG13G2 PDK under
`$PDK_ROOT`:

    make loop     # closed loop at tt_27C on transistors, and its lock plot
    make test     # the measurement code's tests

Both install the Python packages they need. `make line` sweeps the line at
tt_27C and plots its tuning curves, and `make signoff` runs the whole sign-off.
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
