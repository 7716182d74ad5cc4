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
ngspice draws the sample's mismatch when it reads the netlist. Both runs
below hold the trim sweep's locked body unchanged (detector, pump, filter,
bias, level shifters and the line bias of the dummy MUX at band 13), so
they draw the same mismatch. The ramp run's first start must print the
same initial transient solution as the aim run, node for node, or the
sample fails.

.. list-table::
   :header-rows: 1

   * - Run
     - Transients
     - Read
   * - aim
     - one of 9 ns at TRIM 16 with SWAP = 0, CLKIN 0, 8 and 16 ps late at
       the detector's inputs on the second to fourth edges
     - the error at the dummy outputs on each of those edges
   * - ramp
     - one of 24.4 ns at TRIM 16 with SWAP = 0, and one at TRIM 48 with
       SWAP = 1
     - VCTRL 0.2 ns before each CLKIN edge from 6 ns on, the error at the
       dummy outputs and EARLY 0.75 ns after each edge from 3.5 ns on

Every run starts with ``cal_on`` and ``pump_on`` high and ``boost_on``
low, from a 600 ns pseudo-transient in 1 ns steps. The first CLKIN edge
of a run is never read, because the dummy MUX's CLKIN path starts about
9 ps late on it.

- **Aim.** The dummy MUX's skew spread from -3 to +20 ps over the samples,
  and the error at its outputs moved 1.0 to 1.6 ps for each ps at its
  inputs over that span. The three errors of the aim run give, by the
  piece of their line that holds zero, the input error at which the dummy
  outputs align and the gain there.
- **Ramp.** In each ramp transient the nine read edges step the error at
  the dummy outputs by about 1 ps, from the ring 4 ps early to 4 ps late.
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

Figures
-------

The sign-off run below is ``signoff sim signoff/mdll.toml offset --corner
tt_27C --samples 10 -j 2`` on commit 7ae9f70, two samples side by side, on
a machine that other ngspice runs shared. No sample gave a figure, so the
row is not met. The dummy skew is the error at the dummy outputs with the
clocks aligned at the detector's inputs (aim run), and the offsets are in
ps from the dummy outputs aligned.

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
     - +1.64
     - +1.56
     - +21.80
     - 11.68
     - low from -3.60 to +3.43
     - not measured
     - 243
   * - 2
     - +14.93
     - +5.51
     - +25.07
     - 15.29
     - low from -3.76 to +3.91
     - not measured
     - 254
   * - 3
     - +16.88
     - +3.15
     - +23.85
     - 13.50
     - low from -3.78 to +4.24
     - not measured
     - 317
   * - 4
     - +9.81
     - -2.99
     - +17.39
     - 7.20
     - low from -3.07 to +2.90
     - not measured
     - 325
   * - 5
     - +10.36
     - -1.90
     - +19.12
     - 8.61
     - low from -3.79 to +3.55
     - not measured
     - 292
   * - 6
     - -2.85
     - not measured
     - not measured
     - not measured
     - high from -4.06 to +3.70, low on the last edge
     - not measured
     - 282
   * - 7
     - +5.82
     - +6.07
     - +27.53
     - 16.80
     - high from -3.82 to +3.38
     - not measured
     - 300
   * - 8
     - +6.84
     - -6.37
     - +14.06
     - 3.85
     - low from -4.08 to +3.87
     - not measured
     - 294
   * - 9
     - +19.60
     - +3.09
     - +22.56
     - 12.83
     - low from -3.77 to +3.49
     - not measured
     - 255
   * - 10
     - +11.11
     - +7.65
     - +28.19
     - 17.92
     - high from -3.47 to +2.90
     - not measured
     - 249

Seed 6 failed the ramp's check, because on its last edge the error at the
dummy outputs fell back by 1.25 ps as EARLY went low. A sample took 243 to
325 s of CPU, of which the aim run took 42 to 65 s and the ramp run 200 to
273 s. The run took 47 CPU minutes and 24 minutes in all.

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

The samplers, not the detector and pump, keep the row from being met.
In every seed the offset falls 0.61 to 0.67 ps a code, and the line
through the two codes crosses zero between codes 4 and 26, inside the
range. The line itself was not checked at a third code.

- **Hysteresis.** With SWAP = 0 and seed 1, EARLY went high between -3.86
  and -5.79 ps on a falling ramp and low again between -2.02 and -0.22 ps
  on a rising one, about 3.7 ps of hysteresis around -3 ps (development
  run on seed 1). Seed 7 read high
  from -13 to +4 ps both ways. A band that wide explains why every seed
  of the sign-off run held one reading over its ramp of 4 ps either side
  of zero, seven low and three high.
- **Start.** With ``cal_on`` rising 0.5 ns into the run, EARLY read low
  at -4.9 ps, where it read high at -5.1 ps with ``cal_on`` high from the
  start (seed 1, development runs). Every run therefore starts with
  ``cal_on`` already high, as it is during the trim search. The npn's
  self-heating (about 5 ns a device) may lie behind this and the
  hysteresis, but the two were not told apart.
- **SWAP = 1.** The sampler gate that SWAP = 1 sets from the dummy MUX's
  CLKOUT path is armed by SEL and DIV_N while that path still carries the
  previous CLKOUT pulse, which falls about 40 ps later and only 75 mV
  below its threshold with the ring's own edges. The gate is left half
  set near its threshold. Without mismatch EARLY then read high from
  -2.7 to +8.9 ps, and with seed 1 low from -7 to +25 ps, after which
  MISSED took over (development runs).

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
