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
transfers come from the Model section of the architecture.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Enters as
     - Transfer to the output
   * - ring gates (MUX, D1, D2 with the loads on CLKOUT)
     - device noise current on each gate's output nodes, weighted by the ISF
     - ring phase, H_ring
   * - line bias (line_bias and the bandgap)
     - noise on the tail and load lines, common to every gate
     - ring frequency, H_ring
   * - filter (R1, the isolation gate and its level shifter)
     - voltage noise on VCTRL
     - ring frequency, H_ring
   * - pump (with the bias)
     - current noise into VCTRL, for 65 ps a period while UP and DN1 overlap, leakage and the TRIM bleed otherwise
     - charge at the detector, H_det
   * - detector gates
     - four gate edges (dummy MUX and flip-flop on each input), sized as the ring's delay gates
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

Impulse sensitivity
-------------------

The kick deck holds two copies of the line deck, each with its own bandgap,
line bias and the loads on CLKOUT, behind their own source resistors. One
copy takes the kicks and the other runs quiet. Both are started by the same
CLKIN edge and both share the time steps, so the lag of the kicked ring's
CLKOUT crossings behind the quiet ring's reads zero until the first kick. The
ring is set to the band of the search and to the VCTRL at which it runs at
3.2 GHz, found by secant steps on line points.

- Each gate's kicked node (one side of its output) takes 16 triangular
  current pulses of 2 fC and 8 ps base, about 4 % of the node's swing charge.
  The kicks are three periods apart, each 1/16 of a period further along the
  cycle, and the next gate starts one period later.
- The shift of a kick is the change of the mean lag over all CLKOUT
  crossings from 1.5 periods after the kick to the next kick. The kick's
  phase is counted from the quiet ring's last rising crossing.
- The ISF of a node is fitted as a Fourier series to the fourth harmonic.
  The complement node's ISF is the same half a period on.
- The slow part of each kick's shift, through the load line's recovery, is
  checked once the last kick has settled.
- Two probe currents at the end of the run, 1 uA into the tail line and then
  2 uA into the load line of the kicked ring, give the ring's fractional
  frequency change per volt on each line, fitted cycle by cycle.

The kicked nodes, the input pairs that switch each gate and the instances
whose noise lands on each gate are kept in one table (``GATES`` in
``mdllclock/jitter.py``), which is the only place to change when the ring's
cells change.

Device noise
------------

The noise deck holds one copy of the ring with SEL high, so the MUX takes
CLKIN and the ring opens. A DC of +0.3 V, 0 V or -0.3 V on CLKIN through its
50 ohm source puts every gate in one of its states or holds all of them
balanced. In each state ``.noise`` runs without KLU on each gate's node, its
complement and their difference, with a current probe on the node, so every
noise generator is read as a current into the node.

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
  between the two lines kept.

The pump deck holds the bias, the level shifters, the pump and the filter.
The pump drives an ideal source at the lock value of VCTRL, and its
short-circuit current noise is read through a current-controlled source,
with UP and DN1 both on VCTRL and both on the dump. The filter sits apart with
VCTRL held by a noiseless 1 Tohm resistor, and its voltage noise on VCTRL
moves the ring's frequency through the measured df/dV.

Loop
----

The model is sampled once per reference period, with the ring's free-running
phase taken at the reference edges including its aliases. With the integral
share K, the proportional share Kp and the residual r, the error of the
ring's N-th edge before injection follows

- from the ring's phase: H_ring(z) = (z - 1)^2 / P(z),
- from a timing error at the detector: H_det(z) = -(Kp (z - 1) + K z) / P(z),

with P(z) = z^2 + (K + Kp - r - 1) z + r - Kp and z = exp(j 2 pi f / f_ref).
With no loop gain H_ring falls back to (1 - 1/z) / (1 - r/z). The rms jitter
is the square root of twice the integral of the two-sided timing spectrum
from 10 kHz to 200 MHz, which is the whole band of the sampled model.

The loop's parameters are inputs of the integration. Until the model
supplies them we take r = -0.5, K = 0.167 and Kp = 0.08 K, the hand figures
of the architecture, and every printed figure says so.

Results at tt_27C
-----------------

The development run of ``make jitter`` on 4eb7ee0 (run folder
``build/jitter/tt_27C``, schematic) found band 13 and VCTRL 1.365 V for
3.2002 GHz, with a free-running period of 312.56 ps in the kick deck. The
jitter is 3.08 ps rms against the specification's 6 ps and its stretch of
4.5 ps, as a model estimate. The other corners were not run.

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter (ps)
     - share of the variance (%)
   * - line bias
     - 2.878
     - 87.2
   * - MUX gate
     - 0.673
     - 4.8
   * - D1 gate
     - 0.627
     - 4.1
   * - D2 gate with the loads on CLKOUT
     - 0.588
     - 3.6
   * - injected edge
     - 0.131
     - 0.2
   * - pump
     - 0.076
     - 0.1
   * - detector gates
     - 0.063
     - below 0.1
   * - filter
     - 0.012
     - below 0.1
   * - total
     - 3.082
     -

.. list-table::
   :header-rows: 1

   * - Kicked node
     - capacitance from the kick (fF)
     - swing per side (mV)
     - ISF rms
     - ISF mean
   * - MUX output (mux_p)
     - 266
     - 172
     - 0.605
     - +0.037
   * - D1 output (d1_p)
     - 241
     - 194
     - 0.560
     - +0.038
   * - D2 output (clkout_p)
     - 267
     - 180
     - 0.555
     - +0.037

The ISF is normalised to the node's swing charge, the capacitance times the
swing. The kick windows missed -0.016 ps of the settled shift, against
53.1 ps of shifts in all. The ring's frequency moves by -1.05 per volt of
its tail line and by -1.49 per volt of its load line (fractions of the
frequency), with a period residual of 59 fs in the fit.

The line bias sets the free-running ring's phase noise, -70.8 dBc/Hz at
1 MHz, where the gates' own devices give -85.3 dBc/Hz. Most of its share of
the jitter lies above 10 MHz, where the noise is mainly the channel noise of
the band DAC's reference diode and mirrors, the thermal noise of the swing
tap's resistor and that of the load replica. Below 1 MHz the flicker of the
replica's NMOS and of the DAC reference leads. Because the whole line moves
every gate at once, this noise acts as frequency noise and is cleared only
by the injection. A low-pass on the tail and load lines, or a DAC reference
at more current, would cut it. With r = 0 the same sources give 2.53 ps,
since r = -0.5 raises the transfer near 200 MHz to 2 / (1 + r) = 4.

The CPU times of the run, each as its ngspice run printed it on a machine
shared with other runs, were:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
   * - band search, 5 line points
     - 40
   * - line points at 0.8, 1.3 and 1.8 V, one secant step
     - 34
   * - kick deck, 48 kicks and two line probes, 61 ns at 1.56 ps steps
     - 200
   * - ring ``.noise``, 27 runs and the line sum
     - 37
   * - pump and filter ``.noise``
     - 14
   * - all
     - 326

Called from the blocks bench, which already has the band and the line
points, the estimate needs one secant step, the kick deck and the two noise
decks, about 260 s.

.. image:: plots/phase_noise_tt_27C.png

The plot shows the output phase noise by source at tt_27C, a model
estimate from ``.noise`` and the impulse sensitivity, not a transient run.
It is drawn by ``mdllclock/jitter.py`` (``make jitter``) from the run above.
The dashed line is the free-running ring with its gates, line bias and filter,
before the injection and the loop.

What is an estimate
-------------------

- The noise sources come from static operating points, with the ring's
  cycle mixed in through the input pair's split. The transitions of a real
  cycle and the cyclostationary noise of the line are not simulated.
- The output is the N-th edge before injection, the edge with the most
  accumulated noise, so the figure is on the high side for the other edges.
- The pump's on-time of 65 ps is the architecture's figure for UP and DN1 in
  lock, not measured here. The detector's gates are sized as the ring's
  delay gates, not taken from ``.noise`` of the detector.
- The MUX's noise on the injected edge is counted at the output in full,
  though the loop takes out part of its slow share.
- The line bias's share assumes that the ring's frequency follows the tail
  and load lines as it does at DC, up to the lines' own bandwidth as
  ``.noise`` gives it.
- r, K and Kp are not yet the model's figures at the corner.

Running it
----------

``make jitter`` runs the estimate at tt_27C on its own and draws the plot.
Started by the sign-off command, ``python3 -m mdllclock.jitter run`` takes
the corner from the environment. ``python3 -m mdllclock.jitter integrate
FOLDER --r R --gain K --proportional KP`` integrates the sources of an
earlier run with other loop parameters, and ``plot FOLDER PNG`` draws them.
