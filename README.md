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
   CML-to-CMOS ─► logic at 100 MHz
```

## Results

The closed loop on transistors locks at the typical corner, in 19 reference
periods to a period error of 2.87 ps, at 69.9 mW. At the slow and the fast
corner it does not hold lock: the three-stage ring's slow RC stages still
remember its last edge when the reference edge passes, so the injection
over-corrects (CR-1 of the review of the loop at the corners), and at
ss_125C the error drifts out of 5 ps while at ff_m40C a period-two
alternation grows. A 20 ps reference phase step after 42 periods slips a
cycle at tt_27C and ff_m40C and leaves a period-two orbit of about +-90 ps
at ss_125C. The injection bench, which runs the ring and the real divider
open loop at a free-running period within 0.5 ps of 312.5 ps, finds this
ring missing every second injection, so its residual r is not measured. A
ring of five light gates settled the phase step within one period in the
closed loop, but held a static period error of 12 to 23 ps, because the
detector's dummy MUX does not copy its light MUX, and it was not kept
(``doc/failures.rst``).

The figures below come from the `signoff run signoff/mdll.toml` that
`.ci/run` made on a clean clone of commit cd74b05 (29 min 40 s of wall time
on 8 cores, SIGNOFF OPEN), on the schematic at the corners of the
specification. Nothing is drawn or extracted yet, and no
figure comes from the z-domain model, which is not built.

| Row | Limit | tt_27C | ss_125C | ff_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| line_low | at most 2.3 GHz | 1.522 | 1.125 | 2.170 | blocks | met |
| line_high | at least 3.3 GHz | 4.759 | 3.563 | 6.512 | blocks | met |
| band_overlap | at least 15 % | 45.9 | 42.3 | 45.2 | blocks | met |
| driver_delay (stretch) | at most 40 ps | 17.2 | 21.2 | 13.8 | blocks | met |
| standby_power (stretch) | at most 1 mW | 6.66 | 5.62 | 7.95 | blocks | missed |
| boost_release (project) | at most 5 mV | 0.001 | 0.76 | 0.73 | release | met |
| startup_settle (project) | at most 100 ns | 0 | 0 | 0 | startup | met |
| startup_ring (project) | at least 100 mV | 374 | 329 | 361 | startup | met |
| ring_residual (project) | -0.3 to 0.3 | not measured | not measured | not measured | inject | missed, injections missed |
| lock_typical | at most 40 cycles | 19 | | | loop | met |
| lock_corners | at most 40 cycles | 19 | not locked | not locked | loop | missed at ss_125C and ff_m40C |
| lock_start | at least 20 ps | 163.2 | 146.6 | 113.6 | loop | met |
| period_error | at most 4 ps | 2.87 | not measured | not measured | loop | met at tt_27C on the schematic |
| spur | at most -35 dBc | -40.8 | not measured | not measured | loop | met at tt_27C |
| power | at most 80 mW | 69.9 | | | loop | met |
| jitter, relock, cold_lock, cold_lock_2g4, bandwidth, agreement | see the specification | no figure | no figure | no figure | model | not built |
| trim_mismatch | at most 2 ps | no figure | | | offset | not built |
| logic_bench, logic_cases, logic_reset | see the specification | no figure | | | logic | built, not yet a bench of the sign-off configuration; `make logic` gives 0 failures in 17 cases and 0 unknown outputs around the model |
| route_violations, setup and hold slack | see the specification | no figure | | | flow | not built |

The loop bench picks its codes from its own block runs at each corner, closes
the loop from VCTRL preset to vfast, releases boost after 16 reference periods,
steps the reference's phase by 20 ps after 42 periods and runs 72 periods in
all, under trap at a 5 ps step. It judges lock over the periods before the
step and calls a growing period-two alternation not locked:

| Loop bench step | tt_27C | ss_125C | ff_m40C |
|---|---|---|---|
| band from the binary search at VCTRL 1.3 V | 13 | 27 | 4 |
| TRIM code that stops VCTRL's drift | 3 | 9 | 4 |
| static offset of detector and pump before trim (ps) | 18.52 | 12.71 | 21.13 |
| peak period error over the held periods (ps) | 4.10 | not locked | not locked |
| CPU time of the closed-loop run (s) | 1031 | 903 | 1412 |

At ss_125C the error passes through zero by period 25 and drifts to -6.5 ps
with a growing alternation by period 41. At ff_m40C it settles to about -1
to -4 ps from period 14, alternating with a growing amplitude. The untrimmed
offset is scaled to ps with the nominal 0.6 pF and 400 uA at every corner.
The trim sweep clocks the detector with CLKOUT shaped as the first ring's at
each corner.

The lock transients (`doc/plots/lock_tt_27C.png`, `lock_ss_125C.png`,
`lock_ff_m40C.png`) and the tuning curves at tt_27C
(`doc/plots/tuning_tt_27C.png`), all schematic, were drawn by
`mdllclock/plots.py` from the waveforms and the tuning table of the
development sign-off run on commit e7ff462, whose loop and line figures are
those of the CI run to the digit.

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

`make loop` runs the loop bench at tt_27C (about 22 minutes of CPU) and
draws `doc/plots/lock_tt_27C.png` from it whatever the rows say. Its last
lines say whether the loop locked and which rows the sign-off command found
met and open, and it exits non-zero when the loop did not lock.
`signoff sim signoff/mdll.toml inject --corner tt_27C` runs the injection
bench alone. `make lock-plots` draws the lock
transient of every corner from the last whole sign-off run. `make line` sweeps the line at
tt_27C and plots its tuning curves, and `make signoff` runs the whole
sign-off. The block testbenches in `benches/` run from the repository root
after `make kit`, as `SPICE_USERINIT_DIR=build/spice ngspice -b
benches/line_step_tb.sp` (some take a corner header from `build/corners/`
first on the command line). Some testbenches have their own runner:

    make logic                                        # logic reset test and cocotb bench around the model
    python3 -m mdllclock.logic synth                  # logic through Yosys, refused on any latch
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
| `rtl/` | the logic in SystemVerilog (top `mdll_logic`) and its reset testbench |
| `benches/` | ngspice bench bodies, bench-only loads and behavioural stand-ins |
| `mdllclock/` | the bench runner and the measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the measurement code, with their cases |
| `doc/` | datasheet, block ports, design review, logic rules, failures, crossings, sizing tables |
