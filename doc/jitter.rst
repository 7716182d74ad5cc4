Jitter estimate
===============

In the MDLL the ring's own phase noise builds up only between injections.
Every N-th rising edge is replaced by the reference edge, which leaves r of
the ring's error behind, and the loop trims the ring's frequency with a
bandwidth near 10 MHz. The output jitter is therefore set by the noise that
the ring gathers over one reference period, by noise that moves the
frequency of every gate at once, and by the noise of the injected edge and
of the detector. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the jitter row is a model estimate from ``.noise``
and the ring's impulse sensitivity function (ISF), never from a transient
run. The reference is taken as noiseless.

The method follows A. Hajimiri and T. H. Lee, "A General Theory of Phase
Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits,
vol. 33, no. 2, 1998, with the ISF measured on the free-running ring and the
noise sources taken from ``.noise`` at the bias points of the cycle. The
transfers come from the Model section of the architecture and from the
z-domain loop model.

The ring has five gates: the MUX (twice a light gate), D1's two light gates
and D2's two gates, of which the second is three light gates wide and drives
CLKOUT. Every gate hangs on the line bias's tail and load lines, and so do
the detector's two copies of the MUX and of D1's first gate.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Enters as
     - Transfer to the output
   * - ring gates (MUX, D1's two gates, D2's two gates with the loads on CLKOUT)
     - device noise current on each gate's output nodes, weighted by the ISF
     - ring phase, H_ring
   * - line bias (line_bias and the bandgap)
     - noise on the tail and load lines, common to every gate
     - ring frequency, H_ring
   * - line bias at the detector
     - the same noise on the delay of the detector's dummy path (MUX and D1's first gate), as if the other path did not share it
     - timing at the detector, sampled once a reference period, H_det
   * - filter (R1, the isolation gate and its level shifter)
     - voltage noise on VCTRL
     - ring frequency, H_ring
   * - pump (with the bias)
     - current noise into VCTRL, for 65 ps a period while UP and DN1 overlap, leakage and the TRIM bleed otherwise
     - charge at the detector, H_det
   * - detector gates
     - on each input a dummy MUX, a copy of D1's first gate and a latch, the latch sized as that gate
     - timing at the detector, H_det
   * - injected edge
     - the MUX's own noise on the edge that it passes from CLKIN
     - added at the output
   * - divider
     - none, because SEL only opens the MUX and has slack on both sides
     -
   * - reference
     - noiseless
     -

The line noise on the detector is counted as its own source. The dummy
paths for CLKIN and CLKOUT are copies of the same gates on the same lines,
so in the circuit most of it cancels, and taking one path in full makes the
figure an upper bound. It is added in power to the other sources, although it
comes from the same devices as the line bias's share in the ring. Even with
the worst correlation between the two the total moves by less than 0.04 ps at
every corner.

Impulse sensitivity
-------------------

The kick deck holds two copies of the line deck, each with its own bandgap,
line bias, the loads on CLKOUT and the detector's dummy MUX copies on the
lines, behind their own source resistors. The dummy copies take fixed CML
levels on their inputs, because the line deck's pair load already stands in
for them on CLKOUT. One copy takes the kicks and the other runs quiet. Both
are started by the same CLKIN edge and both share the time steps, so the lag
of the kicked ring's CLKOUT crossings behind the quiet ring's reads zero
until the first kick. The ring is set to the band of the search and to the
VCTRL at which it runs at 3.2 GHz, found by secant steps on line points.

- Each gate's kicked node (one side of its output) takes 8 triangular
  current pulses of 0.5 fC and 8 ps base, about 8 % of a light gate's swing
  charge and 3 % of D2's second gate. All 40 kicks are 2.625 periods
  apart, so each gate's kicks land 1/8 of a period further along the cycle
  each time, and the gates take their kicks in turn.
- The shift of a kick is the change of the mean lag over all CLKOUT
  crossings from 1.5 periods after the kick to the next kick. The kick's
  phase is counted from the quiet ring's last rising crossing.
- The ISF of a node is fitted as a Fourier series to the third harmonic,
  which leaves one kick to spare. The run prints the rms of the kicks'
  departure from the series as the fit residual, on the ISF's scale.
  The complement node's ISF is the same half a period on.
- A node's capacitance is the kick's charge over the median step that it
  makes across its own 8 ps, since the kicked ring lags the quiet one by the
  earlier kicks' shifts.
- Each gate's delay runs from its input pair's zero crossing to its
  output's, the mean of both edges, on the quiet ring's mean cycle. The five
  delays must add up to half a period, which checks every node and input
  pair of the table.
- The slow part of each kick's shift, through the load line's recovery, is
  checked once the last kick has settled.
- Two probe currents at the end of the run, 1 uA into the tail line and then
  2 uA into the load line of the kicked ring, give the ring's fractional
  frequency change per volt on each line, fitted cycle by cycle. Each
  probe is held for 4 ns. A refit of the 80-kick run at tt_27C (c5960db,
  schematic) on the first 2 ns of each hold alone moved the tail line's
  figure from -0.39 to -0.21 per volt, so the holds were kept.
- The deck runs 48.8 ns at steps of at most 2.08 ps (1/150 of a period).
  Both rings take the same steps, so the lag between them carries little
  of the step's own error.

The kicked nodes, the input pairs that switch each gate and the instances
whose noise lands on each gate are kept in one table (``GATES`` in
``mdllclock/jitter.py``), which is the only place to change when the ring's
cells change. Its node names follow the subcircuit hierarchy, so D1's first
gate is kicked at ``xring.xd1.mid_p``. A test reads the ring and delay cells
and fails when a gate of the ring is missing from the table.

Device noise
------------

The noise deck holds one copy of the ring with SEL high, so the MUX takes
CLKIN and the ring opens. A DC of +0.3 V or -0.3 V on CLKIN through its
50 ohm source puts every gate in one of its two states. In each state
``.noise`` runs without KLU on each gate's node, its complement and their
difference, with a current probe on the node, so every noise generator is
read as a current into the node.

- The third state has the gate balanced. The whole ring cannot be held so,
  because five gates in a row blow the slow drift of a pseudo-transient
  start up into a full swing, which ended latched or in NaN, and Newton's
  method found no operating point at ff_m40C. Each gate is therefore
  balanced in an operating point of its own. CLKIN holds
  the gates before it switched, the gate that drives it has its outputs
  shorted by 1 ohm (the MUX takes 0 V on CLKIN instead), and 30 uA drawn
  from the output of the gate after it switches the rest of the ring. The
  gate's own outputs must then lie within 10 mV of each other, and the tail
  and load lines within 5 mV of one level in all seven operating points, or
  the run fails.
- Only the generators of the gate's own instances count at a gate. The
  difference output gives the correlation of a generator between the two
  nodes, so a tail's noise (same sign on both sides) and a base resistance's
  noise (opposite signs) each meet the ISF with the right sign.
- Through the cycle each generator's amplitude moves between the three
  states as the gate's input pair splits its current, tanh(v_in / 2 V_T),
  with v_in from the quiet ring's waveform.
- A generator's mean over the cycle gives its noise at the offset itself,
  which carries the flicker. Its variance over the cycle gives the white
  noise folded down from the harmonics, taken at the noise frequency nearest
  3.2 GHz.
- The line bias's generators are read at a noiseless sum of the tail and load
  line voltages, weighted by the ring's measured sensitivity to each line, so
  the output is the ring's fractional frequency noise with the correlation
  between the two lines kept. The same sum, times the dummy path's delay,
  gives the line's share at the detector, with its aliases folded at the
  reference rate.

The pump deck holds the bias, the level shifters, the pump and the filter.
The pump drives an ideal source at the lock value of VCTRL, and its
short-circuit current noise is read through a current-controlled source,
with UP and DN1 both on VCTRL and both on the dump. The filter sits apart with
VCTRL held by a noiseless 1 Tohm resistor, and its voltage noise on VCTRL
moves the ring's frequency through the measured df/dV. The pump deck runs at
a gmin of 1e-12 S. At the noise decks' 1e-10 S the dump state at tt_27C read
about 7000 times the noise found 1 mV either side of that VCTRL, on the same
operating point. A dump state that reads more noise than the VCTRL state
fails the run.

Loop
----

The model is sampled once per reference period, with the ring's free-running
phase taken at the reference edges including its aliases. With the integral
share K, the proportional share Kp, the residual r and the share
a = 1 - exp(-Tref/tau_p) of the pole between VCTRL and the ring, the error
of the ring's N-th edge before injection follows

- from the ring's phase: H_ring(z) = (1 - 1/z) / D(z),
- from a timing error at the detector: H_det(z) = -G(z) / D(z),

with G(z) = a / (1 - (1 - a)/z) (K/(z - 1) + Kp/z), D(z) = 1 - r/z + G(z)
and z = exp(j 2 pi f / f_ref). This is the loop of "The z-domain loop
model" near lock (section Loop runs). Without the pole (a = 1) it is the
architecture's second-order loop, H_ring(z) = (z - 1)^2 / P(z) and
H_det(z) = -(Kp (z - 1) + K z) / P(z) with
P(z) = z^2 + (K + Kp - r - 1) z + r - Kp. With no loop gain H_ring falls
back to (1 - 1/z) / (1 - r/z). A test steps the reference by 1 ps in the
time-domain model near lock, and its detector errors match H_ring's to
1e-4 of the step. Without the pole they are 8 % of the step off. The rms
jitter is the square root of twice the integral of the two-sided timing
spectrum from 10 kHz to 200 MHz, which is the whole band of the sampled
model.

The loop's parameters are inputs of the integration. ``model_loop(params,
band, trim)`` in ``mdllclock/jitter.py`` takes them from the model at a
corner (``Params`` at N = 8): r as fitted, and Ki (K here), Kp and a from
the model's linearisation at the ring's control voltage in the lock point of
the band and TRIM code. The blocks bench is to call

``jitter(corner, band, line=results, loop=model_loop(params, band, trim))``

with its line sweep, the band of its search, the fitted model and the TRIM
code that locks the model nearest zero error, and print ``jitter_ps`` as a
model figure. It does not do so yet. Every figure below therefore takes
r = -0.5, K = 0.167, Kp = 0.08 K and no pole, the hand figures of the
architecture, and says so. The typical set ``model/typical.json`` at
band 13 and TRIM 32 gives K = 0.181, Kp = 0.015 and a = 0.544, and
its effect on tt_27C is given below, as is the injection bench's
r = -0.534 at ss_125C (development run).

Results
-------

The development runs of ``python3 -m mdllclock.jitter run --corner NAME``
on f3fe809 (run folders ``build/jitter/NAME``, schematic, 40 kicks) give
the figures below, as model estimates from ``.noise`` and the impulse
sensitivity, against the specification's 6 ps and its stretch of 4.5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - band
     - VCTRL (V)
     - ring (GHz)
     - tail line (1/V)
     - load line (1/V)
     - free ring L(1 MHz) (dBc/Hz)
   * - tt_27C
     - 13
     - 1.4627
     - 3.2022
     - -0.393
     - -1.595
     - -69.8
   * - ss_125C
     - 26
     - 1.3879
     - 3.2008
     - +0.249
     - -0.853
     - -70.6
   * - ff_m40C
     - 5
     - 1.6765
     - 3.2021
     - -0.919
     - -2.118
     - -69.2

The line columns give the ring's fractional frequency change per volt on
each line. The rms jitter by source, in ps, with r = -0.5, K = 0.167,
Kp = 0.08 K and no pole, is:

.. list-table::
   :header-rows: 1

   * - Source
     - tt_27C
     - ss_125C
     - ff_m40C
   * - line bias
     - 3.414
     - 2.264
     - 3.547
   * - D1, first gate
     - 1.015
     - 0.903
     - 1.106
   * - D1, second gate
     - 0.861
     - 0.842
     - 0.978
   * - D2, first gate
     - 0.800
     - 0.802
     - 0.808
   * - MUX
     - 0.779
     - 0.712
     - 0.809
   * - D2, second gate with the loads on CLKOUT
     - 0.578
     - 0.467
     - 0.547
   * - injected edge
     - 0.152
     - 0.139
     - 0.158
   * - detector gates
     - 0.120
     - 0.107
     - 0.129
   * - pump
     - 0.088
     - 0.074
     - 0.079
   * - line bias at the detector
     - 0.031
     - 0.023
     - 0.042
   * - filter
     - 0.012
     - 0.014
     - 0.010
   * - total
     - 3.880
     - 2.838
     - 4.052

Every corner lies under the 6 ps limit and under the 4.5 ps stretch. With
the injection bench's r = -0.534 the ss_125C total is 2.910 ps, of which
the line bias gives 2.311 ps. With the loop of the typical set at band 13
and TRIM 32 (K = 0.181, Kp = 0.015, a = 0.544) the tt_27C total is
3.679 ps. Most of that change comes from the pole, which alone takes the
hand loop's 3.880 ps to 3.664 ps, because it lowers the loop's peaking
near fref/2, where the line bias is largest. These three figures come from
``python3 -m mdllclock.jitter integrate`` on the runs above.

At tt_27C the kicked nodes read as follows. The ISF is normalised to the
node's swing charge, the capacitance times the swing per side.

.. list-table::
   :header-rows: 1

   * - Kicked node
     - capacitance from the kick (fF)
     - swing per side (mV)
     - ISF rms
     - ISF mean
     - fit residual
     - delay (ps)
   * - MUX output (mux_p)
     - 35
     - 245
     - 0.310
     - +0.031
     - 0.026
     - 26.8
   * - D1, first gate (xd1.mid_p)
     - 22
     - 273
     - 0.420
     - +0.047
     - 0.032
     - 32.4
   * - D1, second gate (d1_p)
     - 21
     - 274
     - 0.356
     - +0.036
     - 0.022
     - 32.4
   * - D2, first gate (xd2.mid_p)
     - 22
     - 270
     - 0.331
     - +0.045
     - 0.007
     - 32.9
   * - D2, second gate (clkout_p)
     - 55
     - 285
     - 0.336
     - +0.042
     - 0.010
     - 31.8

At the other corners capacitance and swing differ from these by up to
11 %, the ISF rms lies between 0.27 and 0.47, and the fit residual
between 0.002 and 0.042. The kick windows missed at most 0.017 ps of the
settled shift, against 33 to 48 ps of shifts in all, and the line fits
left 25 to 59 fs of period residual.

The line bias dominates at every corner, with 77 % of the variance at
tt_27C and ff_m40C and 64 % at ss_125C. Without it the total would be
1.84, 1.71 and 1.96 ps. Nearly all of its share (99 % of the variance at
tt_27C) lies above 10 MHz, beyond the loop, where it acts as frequency
noise of every gate at once and only the injection clears it. It is white
noise, mostly MOS channel noise. The table below splits it by part of the
line bias, as shares of its variance in the 80-kick runs of 805ea32. The
parts were not regrouped for the runs above, whose largest generators at
tt_27C are the same.

.. list-table::
   :header-rows: 1

   * - Part of the line bias
     - tt_27C (%)
     - ss_125C (%)
     - ff_m40C (%)
   * - band DAC mirrors, DAC diode and the tail line's output mirror
     - 53
     - 47
     - 56
   * - load replica
     - 17
     - 12
     - 20
   * - reference mirror and the fine V-to-I
     - 14
     - 18
     - 10
   * - swing tap resistors
     - 9
     - 11
     - 8
   * - load amplifier
     - 7
     - 12
     - 6
   * - bandgap
     - 1
     - 1
     - 1

The largest single generators are the channel noise of the DAC's reference
diode (xdacref), of the replica's tail (xrepn), of the DAC floor (xbase) and
the DAC diode (xdac), and the thermal noise of the swing tap's upper
resistor (xtop). A low-pass on the tail and load lines, or a band DAC at
more current, would cut this share, and a low-pass on the load line must be
weighed against the speed at which the ring follows VCTRL. ss_125C, where
the ring is least sensitive to both lines, sees the least of it.

Against 80 kicks
~~~~~~~~~~~~~~~~

Until f3fe809 the kick deck held 80 kicks, 16 a gate three periods apart,
fitted to the fourth harmonic, over 92.5 ns at 1.56 ps steps. We ran it
again on c5960db at all three corners, beside the 40-kick runs and on the
same band and VCTRL, so the noise runs of both are the same. In ps, with
the hand loop:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C, 80 / 40 kicks
     - ss_125C, 80 / 40 kicks
     - ff_m40C, 80 / 40 kicks
   * - ring gates together
     - 1.852 / 1.831
     - 1.682 / 1.701
     - 1.945 / 1.946
   * - total
     - 3.893 / 3.880
     - 2.826 / 2.838
     - 4.059 / 4.052

The ISF of a CML gate is a narrow pulse at each edge of its output, and
neither 8 nor 16 kicks a gate resolve it. Refitted to the fourth harmonic
as before, the 80 kicks at tt_27C leave a residual of 0.049 to 0.066 on the ISF's
scale. So each gate's own figure moves with the kicks' phases, by up to
16 % (D2's first gate at ff_m40C, 0.808 against 0.961 ps), and the ISF
mean reads 0.020 to 0.055 with 40 kicks against 0.003 to 0.035 with 80.
The five gates together moved by 1.1 % or less, and the totals by less
than 0.5 %, because the gates' errors partly cancel and the line bias,
which does not use the ISF, carries 64 to 77 % of the variance. The
capacitance read from the kicks' steps is 2 to 9 % lower with 40 kicks,
which raises the normalised ISF in the table above by as much but does
not enter the noise. The line figures agree within 2.2 %.

The step was checked on its own at tt_27C, with the kick decks of
8767229 at 2.08 ps steps and of the same tree with 1.56 ps steps. Both
stopped at reading their data, 0.4 ps short of the stop time that the
reader asked for (fixed in f3fe809), so a script outside the tree took
their data through the estimate's own functions with the noise runs of the
80-kick run. The 1.56 ps deck gave
every gate within 4.5 % and the total within 0.01 % of the 2.08 ps deck,
for 230 s of CPU against 179 s.

CPU
~~~

The CPU times of the f3fe809 runs, each as its ngspice run printed it,
were (s). The machine ran 9 to 11 ngspice processes on 8 cores at the
time, ours and other work's.

.. list-table::
   :header-rows: 1

   * - Run
     - tt_27C
     - ss_125C
     - ff_m40C
   * - band search, 5 line points
     - 46
     - 48
     - 58
   * - line points at 0.8, 1.3 and 1.8 V
     - 25
     - 23
     - 23
   * - one secant step
     - 6
     - 9
     - 9
   * - kick deck, 40 kicks and two line probes, 48.8 ns at 2.08 ps steps
     - 202
     - 191
     - 263
   * - ring ``.noise``, switched states and the line sum, 31 runs
     - 70
     - 58
     - 70
   * - ring ``.noise``, each gate balanced, 15 runs
     - 48
     - 38
     - 48
   * - pump and filter ``.noise``
     - 16
     - 13
     - 27
   * - all
     - 412
     - 379
     - 497

Called from the blocks bench, which already has the band and the line
points, the estimate needs one secant step, the kick deck and the two noise
decks, 342, 309 and 417 s at tt_27C, ss_125C and ff_m40C. The 80-kick runs
of c5960db beside them took 469, 473 and 564 s for the kick deck and
582, 590 and 717 s for the same part.

.. image:: plots/phase_noise_tt_27C.png

The plot shows the output phase noise by source at tt_27C, a model
estimate from ``.noise`` and the impulse sensitivity, not a transient run.
It is drawn by ``python3 -m mdllclock.jitter plot``, the second step of
``make jitter``, from the tt_27C run of f3fe809 above, with the hand loop and
the five gates summed into one curve. The dashed line is the
free-running ring with its gates, line bias and filter, before the injection
and the loop.

What is an estimate
-------------------

- The noise sources come from static operating points, with the ring's
  cycle mixed in through the input pair's split. The transitions of a real
  cycle and the cyclostationary noise of the line are not simulated.
- The output is the N-th edge before injection, the edge with the most
  accumulated noise, so the figure is on the high side for the other edges.
- The pump's on-time of 65 ps is the architecture's figure for UP and DN1 in
  lock, not measured here. The detector's gates are sized as the ring's
  MUX and D1's first gate, not taken from ``.noise`` of the detector.
- The line's share at the detector is a bound with one dummy path
  uncancelled, sized by the ring's own sensitivity to the lines.
- In its balanced state a gate sees its driver's outputs shorted, which
  leaves out the base current noise that the driver's output impedance
  would turn into a voltage at the pair.
- The MUX's noise on the injected edge is counted at the output in full,
  though the loop takes out part of its slow share.
- The line bias's share assumes that the ring's frequency follows the tail
  and load lines as it does at DC, up to the lines' own bandwidth as
  ``.noise`` gives it.
- The figures above take the architecture's hand loop. The blocks bench
  does not yet call the estimate with the model fitted at its corner.
- Each gate's ISF rests on 8 kicks, so its own share can be 16 % off
  (Against 80 kicks). The sum over the gates holds to about 1 %.

Running it
----------

``make jitter`` runs the estimate at tt_27C on its own and draws the plot.
``python3 -m mdllclock.jitter run --corner NAME`` runs it at another corner
from ``make kit``, and started by the sign-off command without a corner it
takes the corner from the environment. ``python3 -m mdllclock.jitter
integrate FOLDER --r R --gain K --proportional KP --pole A`` integrates the
sources of an earlier run with other loop parameters and lists the largest generators
of the line bias, and ``plot FOLDER PNG`` draws them.
