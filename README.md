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

The ring is three elements of light npn13G2 CML gates with no load
capacitors: the injection MUX (twice a light gate, its select taken through
one light gate) and two delay cells of two light gates each. Each gate
settles long before the reference edge comes round, so the injection leaves
little of the ring's last edge behind. The detector's dummy MUX is a copy of
the ring's MUX and of D1's first gate on the ring's own tail and load lines,
so the detector sees the injected edge and the ring's own edge through the
same paths as the ring.

On transistors (schematic, clean-clone sign-off run on ec015fc) the closed
loop locks at tt_27C in 9 reference periods, at
ss_125C in 13 and at ff_m40C in 8. At the TRIM code that the logic's trim
search ends on it holds a period error of 1.27, 2.04 and 1.71 ps. The
injection residual r is -0.57, -0.44 and -0.74 (the blocks bench's kicked
run) against the project row's +-0.3.

The detector's samplers give EARLY and INWIN to the logic once a reference
period. The divider's DIV_N falls 18 to 32 ps after the N-th falling edge of
CLKOUT, the sampler gates arm from a latch that the detector's window sets,
and the window takes CLKOUT from its own buffer, so the compared copies of
CLKOUT and CLKIN carry equal loads. The blocks bench sweeps the reference's
phase across the window with the real divider at each SWAP. The SWAP mean of
EARLY's flips lies within 3 ps of the lead at which the injected period error
is zero at every corner, and the trim search takes out the samplers' own
offset, which reverses with SWAP. The flip itself reaches -9.3 ps at
ss_125C with SWAP = 1.

Every figure below comes from the `signoff run` that `.ci/run` made on a
clean clone of commit ec015fc, on the schematic at the corners of the
specification, except the agreement figure, which comes from the loop
bench under `make agreement` at ss_125C on 50ddb30. Nothing is drawn or
extracted yet. The bandwidth, relock, cold lock and jitter rows come from
the z-domain model that the blocks bench fits at each corner (model).

| Row | Limit | tt_27C | ss_125C | ff_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| line_low | at most 2.3 GHz | 1.682 | 1.285 | 2.159 | blocks | met |
| line_high | at least 3.3 GHz | 4.934 | 3.635 | 6.583 | blocks | met |
| band_overlap | at least 15 % | 43.7 | 44.5 | 37.5 | blocks | met |
| driver_delay (stretch) | at most 40 ps | 18.1 | 22.3 | 14.8 | blocks | met |
| standby_power (stretch) | at most 1 mW | 6.66 | 5.62 | 7.95 | blocks | missed |
| sampler_flip (project) | -5 to 5 ps | 1.64 | -9.25 | 5.01 | blocks | missed at ss_125C and ff_m40C |
| inwin_inner (project) | at least 10 ps | 12.37 | 20.69 | 8.61 | blocks | missed at ff_m40C |
| inwin_outer (project) | at most 40 ps | 19.91 | 30.98 | 12.63 | blocks | met |
| ring_residual (project) | -0.3 to 0.3 | -0.57 | -0.44 | -0.74 | blocks | missed |
| lock_typical | at most 40 cycles | 9 | | | loop | met |
| lock_corners | at most 40 cycles | 9 | 13 | 8 | loop | met |
| lock_start | at least 20 ps | 86.1 | 81.2 | 22.9 | loop | met |
| period_error | at most 4 ps | 1.27 | 2.04 | 1.71 | loop | met on the schematic, at the trim search's code |
| trim_period_error (project) | at most 4 ps | 1.27 | 2.04 | 1.71 | loop | met |
| spur | at most -35 dBc | -47.9 | -43.7 | -45.2 | loop | met, at the trim search's code |
| power | at most 80 mW | 68.1 | | | loop | met |
| logic_bench, logic_cases, logic_reset | see the specification | 0 failures in 17 cases, 0 unknown outputs | | | logic | met |
| trim_mismatch | at most 2 ps | not measured | | | offset | missed: one of ten samples gave 1.30 ps, seven read EARLY not flipping in the bench's window or railed, two ran out of time |
| bandwidth | 6 to 15 MHz at both ends of the fine range | 7.31, 5.58 | 7.00, 5.89 | 6.23, 5.69 | blocks (model) | missed at every corner at 1.8 V |
| relock | at most 20 cycles | 28 | 34 | 18 | blocks (model) | missed at tt_27C and ss_125C |
| cold_lock, cold_lock_2g4 | at most 3 us | 2.17, 2.17 | 2.17, 2.17 | 2.17, 2.17 | blocks (model) | met |
| jitter | at most 6 ps (stretch 4.5) | 3.77 | 2.61 | 5.19 | blocks (model) | met; the stretch is missed at ff_m40C |
| agreement | at most 20 % | not measured | 27.85 | not run | make agreement (model and schematic) | missed, outside the sign-off run |
| route_violations, setup and hold slack | see the specification | no figure | | | flow | not built |

The model takes r from the kicked run's two 10 ps kicks: -0.537, -0.384 and
-0.737 at tt_27C, ss_125C and ff_m40C.

The loop bench picks its band and a first TRIM code from its own block runs
at each corner, closes the loop from VCTRL preset to vfast (1.85 V), releases
boost after 16 reference periods and runs 43 periods in all, under trap at a
5 ps step. It judges lock over those periods and calls a growing period-two
alternation not locked. Under `make agreement` the same loop goes on to 72
periods with a 20 ps step of the reference's phase after 42, for the
agreement and the step's settling, which the sign-off run does not judge.
Period error and spur are judged at the TRIM code
that the logic's trim search ends on. The bench finds that code by replaying
the search of the RTL on EARLY's flips at SWAP = 0 and 1, from its own
sampler sweep at the band (EARLY alone, over 39 reference edges), and on the
loop's lock lead at the first code and
at a code 16 away, and then runs a short closed loop there (39 periods, no
phase step):

| Loop bench step | tt_27C | ss_125C | ff_m40C |
|---|---|---|---|
| band from the binary search at VCTRL 1.3 V | 13 | 26 | 5 |
| TRIM code from the static-offset sweep | 14 | 16 | 18 |
| period error at that code, information (ps) | 2.56 | 3.79 | 1.21 |
| TRIM code that the trim search ends on | 17 | 26 | 17 |
| static offset of detector and pump at TRIM 32 (ps) | 11.4 | 8.6 | 10.9 |
| peak period error over the held periods (ps) | 4.3 | 4.6 | 4.1 |

The jitter estimate from .noise and the ring's impulse sensitivity
(development runs of `python3 -m mdllclock.jitter run` on 805ea32, the ring
of light gates, outside the sign-off run, with the architecture's hand
figures for r and the loop gain) gives 3.90, 2.98 and 4.02 ps rms from 10 kHz
to 200 MHz at tt_27C, ss_125C and ff_m40C, three quarters of it from the line
bias. It is a model estimate, not a transient figure, and the reference is
taken as noiseless.

The lock transients (`doc/plots/lock_tt_27C.png`, `lock_ss_125C.png`,
`lock_ff_m40C.png`) were drawn by `mdllclock/plots.py` (`make lock-plots`)
from the waveforms of the clean-clone sign-off run on ec015fc (the full
loop at the static-offset sweep's code, 43 periods without the phase step), and the
tuning curves at tt_27C
(`doc/plots/tuning_tt_27C.png`) from the tuning table of the CI run on
36ef052, all schematic. The phase noise by source
(`doc/plots/phase_noise_tt_27C.png`) is the jitter estimate's, drawn by
`make jitter`.

![Lock transient at tt_27C](doc/plots/lock_tt_27C.png)

![Lock transient at ss_125C](doc/plots/lock_ss_125C.png)

![Lock transient at ff_m40C](doc/plots/lock_ff_m40C.png)

![Tuning curves at tt_27C](doc/plots/tuning_tt_27C.png)

![Phase noise by source at tt_27C](doc/plots/phase_noise_tt_27C.png)

"Schematic" means the transistor netlist of `circuits/` with the kit's
junction areas and estimated wire loads. Each block's shortest bench was
also run at six crossings of process, passives, supply and temperature
(`doc/crossings.rst`). The open items are listed, each with its reason, in
`signoff/pending`, which CI prints.

## Running it

The set-up comes first. The machine needs `signoff`, ngspice 45, the IHP
SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 and Yosys with `read_slang`
for the logic, Python 3 with pip, and make. The Python
packages, pinned in `requirements.txt`, are installed by the make targets
themselves.

The sign-off command `signoff` is a tool that this project needs. It runs the
project's benches at the corners of the specification and holds each figure to
its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

    make loop     # closed loop at tt_27C on transistors, and its lock plot
    make test     # the measurement code's tests

`make loop` runs the loop bench at tt_27C (about 112 minutes of CPU in the
clean-clone run on ec015fc, about an hour of wall time on 8 cores) and
draws `doc/plots/lock_tt_27C.png` from it whatever the rows say. Its last
lines say whether the loop locked and which rows the sign-off command found
met and open, and it exits non-zero when the loop did not lock.
`signoff sim signoff/mdll.toml blocks --corner tt_27C` runs the block
runs alone: the line sweep, the injected ring and its kicks, the sampler
sweep and the model. `make lock-plots` draws the lock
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
    make jitter                                       # jitter estimate and phase noise plot at tt_27C
    make agreement                                    # loop bench with the model's phase step, ss_125C

CI runs `.ci/run`, which installs what it uses,
runs `make test`, runs `signoff run` on every configuration in `signoff/` and
prints the open items. Its benches print about 47,000 s of ngspice CPU, so on
the 8-core machine the run takes at least about 100 minutes; the clean-clone
run on 96f0e11 ended SIGNOFF OPEN after 6513 s. The agreement figure's own block runs
and the loop's phase step run under `make agreement` alone.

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
