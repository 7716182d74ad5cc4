Static offset after the trim search
===================================

The offset bench gives the row ``trim_mismatch``: the static offset of the
detector and pump that is left once the logic's trim search has set TRIM,
in each of ten mismatch samples at tt_27C. We measure the detector, pump
and samplers of one sample on transistors, and then run the RTL's own
trim search around the z-domain model with that sample's offsets in place
of the typical ones. The offset counts from the two outputs of the
detector's dummy MUX aligned, as the trim sweep of the loop bench counts
it.

Method
------

The sign-off command runs ``python3 -m mdllclock.offset`` once for each
sample with its own seed. Its header takes the kit's mismatch libraries
(``mos_tt_mismatch``, ``res_typ_mismatch``, ``cap_typ_mismatch``,
``hbt_typ_mismatch``) and ``.option seed`` set to the sample's number, so
ngspice draws the sample's mismatch when it reads the netlist. The runs
below hold the trim sweep's locked body unchanged (detector, pump, filter,
bias, level shifters and the line bias of the dummy MUX at band 13), so
they draw the same mismatch. The ramp run at TRIM 16 must print the same
initial transient solution as the aim run, node for node, or the sample
fails.

.. list-table::
   :header-rows: 1

   * - Run
     - Transient
     - Read
   * - aim
     - 8.8 ns at TRIM 16 with SWAP = 0, CLKIN 0, 8 and 16 ps late at the
       detector's inputs on the second to fourth edges
     - the error at the dummy outputs on each of those edges
   * - ramp_16
     - 24.4 ns at TRIM 16 with SWAP = 0
     - VCTRL 0.2 ns before each CLKIN edge from 6 ns on, the error at the
       dummy outputs and EARLY 0.75 ns after each edge from 3.5 ns on
   * - ramp_48
     - 24.4 ns at TRIM 48 with SWAP = 1, with the CLKIN edges of ramp_16
     - as in ramp_16

Every run starts with ``cal_on`` and ``pump_on`` high and ``boost_on``
low, from a 600 ns pseudo-transient in 1 ns steps under trap. Its
transient is the deck's own analysis, which pauses 2 ps in and goes on
at chgtol 1e-15 instead of the start's 1e-16, as the loop deck does. The
first CLKIN edge of a run is never read, because the dummy MUX's CLKIN
path starts about 9 ps late on it.

- **Aim.** The dummy MUX's skew spread from -3 to +20 ps over the samples,
  and the error at its outputs moved 1.0 to 1.6 ps for each ps at its
  inputs over that span. The three errors of the aim run give, by the
  piece of their line that holds zero, the input error at which the dummy
  outputs align and the gain there.
- **Ramp.** In each ramp run the nine read edges step the error at the
  dummy outputs by about 1 ps, from the ring 4 ps early to 4 ps late.
- **Offset at a code.** VCTRL's least-squares slope over its eight
  samples becomes seconds with the nominal C1 + C2 and I_CP, as in the
  trim sweep. The errors of the seven edges between the samples are taken
  off with the slope's own weights. The offset over TRIM is the straight
  line through the two codes.
- **Flip points.** EARLY's flip is the midpoint between the last read on
  one side and the first on the other. With SWAP = 0 EARLY must be high
  below the flip and low above it, with SWAP = 1 the other way round, and
  it must flip exactly once over the ramp.
- **Trim search.** The RTL runs under cocotb in Icarus around the typical
  N = 8 model (``model/typical.json``). Each TRIM code bleeds the current
  that puts the model's lock point at minus the code's offset, with no
  other leak, and EARLY comes from the sample's flip points. The bench
  enables the logic and takes the code that it applies when it leaves the
  trim search. A search that ends on a rail fails the sample.

The bench prints ``untrimmed_ps``, the offset at TRIM 32, and ``trim``,
the code applied, as information, and ``trimmed_ps``, the magnitude of the
offset at that code, as the row's figure. A sample whose offsets or flip
points can't be had prints ``trimmed_ps not measured`` with the reason and
exits with an error.

Why the drift is taken on the ramp
----------------------------------

The trim sweep holds the error at the dummy outputs at the dummy MUX's
skew and turns the drift into seconds with the nominal pump current. In
two samples run both ways (seeds 1 and 2, development runs at tt_27C),
the trim sweep gave offsets 0.8 ps higher at a skew of 1.4 ps and 2.3 to
2.6 ps higher at a skew of 14.6 ps than the drift taken around -2.5 to
-4 ps. That fits a pump delivering 1.1 to 1.2 times the nominal charge
per ps of error. Near the trimmed code the loop locks near zero error, so
the ramp is centred there, and the gain then scales the small trimmed
offset by 1.1 to 1.2 instead of adding up to 3 ps to it. We expect the
loop bench's preset TRIM to carry the same kind of error, since its trim
sweep runs at the dummy MUX's skew, which was about 10 ps without mismatch
in the loop bench at tt_27C.

CPU
---

The trim sweep's deck at tt_27C took 365 s of CPU for its two codes with
the careful start in 50 ps steps, and 258 s with the start in 1 ns steps
(seed 1, development runs). The offsets agreed to 0.001 ps between the
two, and with the start in 250 ps steps. The bench therefore starts in
1 ns steps. It also measures the drift on the sampler's ramps instead of
in runs of their own, since a first form with the trim sweep's two runs
and a separate ramp run took 444 s for seed 1.

Nearly all of a sample's CPU goes to the transients, not to the start.
In copies of seed 1's decks on c5960db (development runs, schematic) the
600 ns start took 3,863 Newton iterations and 11 s. The aim run's 9 ns
transient took 12,436 iterations, and the ramp's transient at TRIM 16
took 33,751 over 8,091 accepted and 1,746 rejected time points. Time
points fall about every 3 ps wherever CLKOUT switches, so the cost per
ns hardly varies along a run.

The bench therefore runs each transient as its deck's own analysis,
because only then does the careful deck's pause 2 ps in lift chgtol to
1e-15. A tran command keeps the start's 1e-16 throughout, which is why
the two ramp transients are separate runs. The lift took a quarter of
the iterations off the ramp transient. The start stays in trap, since a
start in Gear reached the same solution to 30 uV in 23 % more
iterations. The aim run now stops 0.3 ns after its last edge instead of
0.5 ns.

The two forms ran side by side with ``signoff sim signoff/mdll.toml
offset --corner tt_27C --samples 2 -j 1``, on c5960db and on the code of
073599a, while about ten ngspice runs shared the 8-core machine. All
figures are schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Seed 1, c5960db
     - Seed 1, 073599a
     - Seed 2, c5960db
     - Seed 2, 073599a
   * - aim errors at 0, -8, -16 ps (ps)
     - -7.20, -17.07, -26.09
     - -7.16, -17.02, -26.13
     - -7.26, -16.49, -24.79
     - -7.29, -16.48, -24.81
   * - offset at TRIM 16 (ps)
     - +1.87
     - +1.93
     - -0.24
     - -0.19
   * - offset at TRIM 48 (ps)
     - +20.89
     - +20.94
     - +18.89
     - +18.96
   * - untrimmed_ps
     - 11.38
     - 11.43
     - 9.324
     - 9.386
   * - EARLY with SWAP = 0, ramp span (ps)
     - low, -3.58 to +5.29
     - low, -3.60 to +5.34
     - high, -3.67 to +5.51
     - high, -3.65 to +5.59
   * - CPU of the sample (s)
     - 286
     - 225
     - 315
     - 250

Both forms fail both samples on the same line, EARLY not flipping with
SWAP = 0, and the cut is a fifth of the CPU. The offsets rose by 0.05 to
0.07 ps and the errors at the dummy outputs moved by up to 0.08 ps. The
rise grows with chgtol (0.023 ps at 3e-16 and 0.048 ps at 5e-16 in the
TRIM 16 ramp of seed 1), so it is the transient's charge error rather
than noise. That ramp paused and resumed at 2 ps without the lift gave
the tran command's offset and errors to 0.001 ps. At chgtol 1e-16 a
tmax of 10 ps moved its offset by 0.0002 ps and its errors by up to
0.03 ps.

Seed 3 of c5960db, a development run of the bench in a copy of its
sign-off folder, read EARLY as in the run on 073599a below. Its flip
with SWAP = 0 lay at -0.33 ps against -0.46 ps, because its ramp sat
0.13 ps later, and its offsets were 0.04 ps lower. In seed 1 all three
starts printed the same solution on both commits, node for node, so the
figures moved in the transients alone. The c5960db decks of seeds 1 and
2 took 280 and 268 s in an earlier run with fewer runs beside them, so a
sample's CPU moves with the machine's load.

We tried these as well and did not keep them (seed 1, development runs):

- A start of 400 ns left the line bias and the detector's nodes 10 mV
  from the 600 ns start, and one of 300 ns left the trim sum 66 mV off.
- Starts in 2 ns and 5 ns steps reached the 1 ns start's solution to
  10 uV, but took only 16 and 25 % fewer iterations, about 2 s a start.
- A tmax of 10 ps rejected more points at chgtol 1e-16 and saved nothing.
  With chgtol 1e-15 it saved 16 % of the ramp's iterations, but the
  errors at the dummy outputs moved by up to 0.2 ps.
- reltol 2e-4 after the pause saved a further 10 % of the iterations and
  raised the offset by another 0.02 ps.
- A start shared by the aim run and ramp_16 would save one start, about
  11 s. ngspice's snsave and snload carried a small RC deck's state
  across two runs, but snload ended in a segmentation fault on this deck
  with the state that the aim run saved at its pause.

Figures
-------

The sign-off run below is ``signoff sim signoff/mdll.toml offset --corner
tt_27C --samples 10 -j 2`` on commit 073599a, two samples side by side, on
a machine that about ten ngspice runs shared. All figures are schematic.
No sample gave a figure, so the row is not met. The dummy skew is the
error at the dummy outputs with the clocks aligned at the detector's
inputs (aim run), and the offsets are in ps from the dummy outputs
aligned.

.. list-table::
   :header-rows: 1

   * - Seed
     - Dummy skew
     - Offset at TRIM 16
     - Offset at TRIM 48
     - untrimmed_ps
     - EARLY with SWAP = 0 over the ramp
     - trimmed_ps
     - CPU (s)
   * - 1
     - -7.16
     - +1.93
     - +20.94
     - 11.43
     - low from -3.60 to +5.34
     - not measured
     - 213
   * - 2
     - -7.29
     - -0.19
     - +18.96
     - 9.386
     - high from -3.65 to +5.59
     - not measured
     - 233
   * - 3
     - -2.71
     - +21.11
     - +40.15
     - 30.63
     - high from -4.12 to -1.02, low from +0.09 to +4.49
     - not measured
     - 282
   * - 4
     - -15.02
     - +8.74
     - +28.70
     - 18.72
     - high from -2.41 to +7.38
     - not measured
     - 293
   * - 5
     - -1.93
     - -5.45
     - +13.81
     - 4.179
     - low from -3.97 to +4.25
     - not measured
     - 216
   * - 6
     - -3.30
     - -4.30
     - +16.08
     - 5.888
     - high from -3.99 to +4.26
     - not measured
     - 226
   * - 7
     - -3.76
     - +0.65
     - +22.76
     - 11.71
     - high from -4.01 to +4.43
     - not measured
     - 244
   * - 8
     - -9.39
     - +2.46
     - +21.34
     - 11.90
     - low from -3.06 to +7.39
     - not measured
     - 261
   * - 9
     - +7.95
     - +2.40
     - +22.65
     - 12.53
     - low from -3.92 to +3.69
     - not measured
     - 259
   * - 10
     - +1.11
     - +1.36
     - +20.79
     - 11.08
     - high from -4.02 to +4.06
     - not measured
     - 255

Seed 3's EARLY flipped at -0.46 ps with SWAP = 0, but read high from
-4.18 to +4.45 ps with SWAP = 1, and the sample failed there. Every
other seed failed with SWAP = 0. A sample took 213 to 293 s of CPU, of
which the aim run took 37 to 54 s and each ramp run 72 to 134 s. The run
took 41 CPU minutes and 23 minutes in all. Seeds 1 and 2 gave the same
figures and lines as in the side-by-side runs above.

The dummy skew now spans -15 to +8 ps, against the -3 to +20 ps that set
the aim's inputs. In eight seeds the outputs align beyond the aim's 0 ps
input, so the aim extends its first piece there, and the ramps of seeds
4 and 8 ran from -2.4 and -3.1 ps up to +7.4 ps instead of 4 ps either
side.

The ten-sample run on 7ae9f70 that this note gave before took 243 to
325 s a sample. Its figures differ from these, and the MUX, detector and
bias netlists and the locked decks' body changed between the two
commits.

An earlier run (commit 48d1695) aimed its ramps with a fixed gain of 1.2,
so that they sat 1 to 5 ps early where the skew was large. Three seeds
flipped within their ramps there.

.. list-table::
   :header-rows: 1

   * - Seed
     - Flip with SWAP = 0
     - Flip with SWAP = 1
     - TRIM applied
     - trimmed_ps
   * - 2
     - -1.80
     - -0.71
     - 9
     - 1.276
   * - 8
     - -2.16
     - -2.51
     - 29
     - 1.916
   * - 9
     - -4.28
     - -1.86
     - 17
     - 3.019

Seeds 2 and 8 held the row and seed 9 did not, because both of its flips
lay on the early side and the mean of the two searches kept about 3 ps of
it. The other seven read one way over a ramp, six with SWAP = 0 and
seed 3 with SWAP = 1.

The samplers
------------

The samplers keep the row from being met in every seed. The offset
rises 0.59 to 0.69 ps a code, and in nine seeds the line through the two
codes crosses zero between codes 2 and 25, inside the range. In seed 3
it crosses at code -19.5, so TRIM 0 still leaves about +11.6 ps, and
that seed would miss the row with a perfect sampler. The line itself was
not checked at a third code.

- **Hysteresis.** With SWAP = 0 and seed 1, EARLY went high between -3.86
  and -5.79 ps on a falling ramp and low again between -2.02 and -0.22 ps
  on a rising one, about 3.7 ps of hysteresis around -3 ps (development
  run on seed 1). Seed 7 read high
  from -13 to +4 ps both ways. A band that wide
  explains why nine seeds of the sign-off run held one reading over
  their ramps of 4 ps either side of zero, four low and five high.
- **Start.** With ``cal_on`` rising 0.5 ns into the run, EARLY read low
  at -4.9 ps, where it read high at -5.1 ps with ``cal_on`` high from the
  start (seed 1, development runs). Every run therefore starts with
  ``cal_on`` already high, as it is during the trim search. The npn's
  self-heating (about 5 ns a device) may lie behind this and the
  hysteresis, but the two were not told apart.
- **SWAP = 1.** The sampler gate that SWAP = 1 sets from the dummy MUX's
  CLKOUT path was armed by SEL and DIV_N while that path still carried the
  previous CLKOUT pulse, and it was left half set near its threshold.
  Without mismatch EARLY then read high from -2.7 to +8.9 ps, and with
  seed 1 low from -7 to +25 ps, after which MISSED took over (development
  runs on 073599a). The gates now arm from a latch that the window sets,
  after the CLKOUT copy has fallen. The figures of this note are from the
  detector before that change.

These belong to the pdc cell, and they were reported rather than changed
here. The pdc testbench drives CLKOUT as a square clock with 25 ps edges,
and its window sweep runs with SWAP = 0 only.

Not covered
-----------

- The drift is taken with ``boost_on`` low, as in lock, while the trim
  search runs with it high. A leak of the DN2 tail during the search is
  not in the figure.
- The model's loop is the typical one. Only the sample's offsets, its
  flip points and its TRIM slope come from the transistors, so a sample's
  own loop gain and the pump's gain do not enter the search.
- A flip point comes from one rising ramp, so the sampler's hysteresis is
  not in the search. Once the sampler's hysteresis is well under 1 ps,
  that is enough. Until then a falling and a rising ramp and a plant with
  two thresholds would be needed to follow the search.
- Only tt_27C is run, as the row asks.
