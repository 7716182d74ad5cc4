The z-domain loop model
=======================

We model the loop once per reference period, as the architecture's Model
section sets out. ``model/loop.py`` runs it (``Params`` at one corner and
one N, ``Controls`` for one reference period, ``Loop.step``), and
``model/fit.py`` builds ``Params`` from a corner's block-run files. The
typical sets ``model/typical.json`` (N = 8) and ``model/typical_n6.json``
(N = 6) are for the logic bench. The blocks bench measures every parameter
at its corner, fits the model at N = 8 and N = 6, and prints the
bandwidth, relock and cold lock rows from it at every corner of the
sign-off run (below). The loop bench fits it in the same way from its own
runs and compares its response to a reference phase step with the
transistors' (The agreement figure, below).

Equations as implemented
------------------------

One step is one reference period k under the logic's controls of that
period. Times are in seconds, e > 0 when the ring's own N-th rising edge
comes after CLKIN, and a positive charge raises VCTRL.

.. list-table::
   :header-rows: 1

   * - Quantity
     - As implemented
   * - ring period
     - T[k] = T(band, v_ring[k]) + wake offset. T(band, v) is a
       shape-preserving cubic (Fritsch-Carlson) through every line point of
       the band, continued along its end tangents beyond the outer points.
   * - detector error
     - e[k] = r·e[k-1] + N·T[k] - Tref after an injected period, with
       e[k-1] held within ±30 ps in the residual (the span over which the
       blocks bench's kicked run measures r). After a missed period, or with ``inject``
       low, the ring is not retimed and e[k] = e[k-1] + N·T[k] - Tref.
   * - charge
     - q[k] = Q_pd(e[k]) + (I_trim(TRIM) + I_leak)·Tref, with Q_pd linear
       between the table's errors and taken from the boost column while
       ``boost_on`` is set
   * - filter
     - v[k+1] = v[k] + q[k]/(C1 + C2)
   * - ring's control
     - v_ring[k+1] = v_ring[k] + a·(v[k+1] + R1·q_p[k]/Tref - v_ring[k]),
       a = 1 - exp(-Tref/tau_p), q_p = kick_share·Q_pd(e[k])
   * - samplers
     - EARLY = s·e[k] < -o_s(SWAP) and INWIN = low(SWAP) < e[k] <
       high(SWAP), with s = -1 while SWAP = 1, so that EARLY as the logic
       reads it flips at -o_s(0) and at +o_s(1). EARLY is the bit as the
       PDC puts it out (the logic inverts it under SWAP), and it is None
       while ``cal_on`` is low.
   * - period error
     - -e[k] - (residual of e[k-1])/(N - 1). The ring's own N-th period is
       T[k], so the cycle ending on the injected edge is short by e[k], and
       the other N - 1 share the residual of the last injection. A period
       without an injected edge gives inf, as the loop bench's measurement
       does.

The model goes beyond these equations in a few places.

- The residual's hold at 30 ps keeps a loop with r below -1 in a bounded
  period-two orbit of about \|r\|·30 ps. It also keeps a ring that waited
  a whole nanosecond for CLKIN, whose stages have settled, from being
  thrown back by r times that wait. The first ring of the review of the
  loop at the corners left 25 ps at 50 ps early and 37 ps at 132 ps early,
  so the hold understates large residuals. A residual table from the
  kicked run would replace it.
- From ``missed_limit_s`` on the injection is missed. EARLY reads slow and
  the error carries on whole into the next period. In that period MISSED
  forces EARLY slow again and holds UP on, so the detector's charge is at
  least the table's charge at the missed limit. An edge later than
  Tref/2 + Tref/(2N) is compared with the next CLKIN edge instead, Tref
  earlier in error. A band search from a band far too slow therefore reads
  slow on every decision, with SWAP or without.
- Errors earlier than Tref/2 + Tref/(2N) - Tref (a ring about twice too
  fast) are held at that limit, because the architecture does not define
  the detector there.
- ``divider_on`` low holds SEL high, which leaves no window, no detector
  charge, no EARLY decision and no period error. ``line_on`` low stops the
  ring. When the ring runs again it restarts in phase from CLKIN, and its
  period carries the wake table's offset from the time ``line_on`` rose.
- ``pump_on`` low lets no charge reach VCTRL, TRIM included. ``isolate``
  takes VCTRL off the pump, and VCTRL then moves by
  standby_leak·Tref/(C1 + C2) a period. ``preset_mid`` and ``preset_fast``
  hold VCTRL at vmid and vfast. The pole node follows VCTRL in every mode,
  and VCTRL is held between 0 and 2.5 V.

Loop runs
---------

``run_lock`` runs the loop bench's start (boost for 16 periods, then off),
and ``lock_point`` gives the loop in lock at a band and TRIM.
``step_response`` steps the reference's phase from a given loop and
returns 30 period errors. ``agreement`` divides the largest
model-to-transistor difference over those periods by the step and by the
model's peak response, and returns the larger share. ``relock_cycles``
droops VCTRL over the standby, wakes the ring with the wake table and
counts periods until the period error stays within 5 ps.

``bandwidth_hz`` linearises the loop at an operating point, with
Ki = N·\|dT/dV\|·g/(C1 + C2) and Kp = N·\|dT/dV\|·R1·kick_share·g/Tref. Here
g is the detector table's slope over ±5 ps and dT/dV the line curve's
slope. The closed loop from the reference's phase to the ring's own phase
is H = G/(1 - r/z + G) with G = a/(1 - (1 - a)/z)·(Ki/(z - 1) + Kp/z), and
the function returns its -3 dB point on the unit circle up to fref/2. It
refuses a loop whose characteristic polynomial
(z - r)(z - 1 + a)(z - 1) + a(Ki + Kp)z² - a·Kp·z has a root on or outside
the unit circle. Without the pole (a = 1) that polynomial is z times the
architecture's z² + (Ki + Kp - r - 1)z - (Kp - r).

The sampled loop's -3 dB point lies above the hand figure K·fref/2π. For
K = 1/6, r = 0 and no proportional path it is 11.6 MHz against 10.6 MHz.
The architecture's Verification table defines the bandwidth row on the
high-pass from ring phase noise to output phase instead, whose corner in
that case is 9.8 MHz. Which of the two the row takes is still to be
settled.

Parameters and where they come from
-----------------------------------

``model/fit.py`` reads the files below from one corner's blocks run
folder, and its docstring defines each format. A missing file, a garbled
line or a missing key raises ``FitError``. The blocks bench
(``mdllclock/blockruns.py``) writes every file from its own runs at the
corner, after its line sweep, gain sweep and standby run. Every run takes
the band of the bench's search on the line and the lock voltage, the VCTRL
at which the band's line points (sweep and gain points) put the ring at
312.5 ps.

.. list-table::
   :header-rows: 1

   * - File
     - Model figures
     - Made by
   * - ``tuning.csv``, ``gain.csv``
     - T(band, v)
     - the line sweep over every band, and the gain sweep 50 mV either
       side of both ends of the fine range in the band of the search
   * - ``pd_transfer.csv``
     - Q_pd without and with boost, the missed limit
     - the detector run (below), less the pump's own DC at TRIM 32 times
       Tref
   * - ``trim.csv``
     - I_trim(TRIM)
     - the pump run's DC into VCTRL at codes 0, 16, 32, 48 and 63 less the
       DC at code 32, linear between those codes
   * - ``wake.csv``
     - the ring's period offset after ``line_on``
     - the wake run
   * - ``loop_scalars.txt``
     - r
     - a free-running and a kicked injected run of the injection decks at
       the corner (below)
   * -
     - C1, C2, R1
     - the pump run's step of VCTRL, with the line bias's pole capacitor
       added to C2
   * -
     - tau_p
     - the pole run, shortened by the filter's share of C1 + C2
   * -
     - kick_share
     - (C1/(C1 + C2))² from the C1 and C2 above
   * -
     - leakage, standby leakage, vmid, vfast
     - the pump run (DC at TRIM 32, and in standby)
   * -
     - o_s and INWIN's edges at each SWAP
     - the sampler sweep

The runs are these.

- **Detector run.** The detector, pump and filter of the trim sweep, with
  the line bias of the dummy MUX at the band and lock voltage, and VCTRL
  held at the lock voltage by a source whose current is integrated over
  each reference period. CLKIN is the bench's 400 MHz clock. CLKOUT has the
  ring's levels and edge, and the ring restarts from each injected CLKIN
  edge and runs N equal periods to its own N-th rising edge, placed at the
  period's error. SEL rises 30 ps after the N-th falling edge of CLKOUT
  and falls 63.75 ps after the later rising edge, and DIV_N is low from
  SEL's rise to 30 ps after the next falling edge, as in the trim sweep.
  The ring counts as injected while SEL rises before CLKIN, and otherwise
  it runs on from its own edge, so that a missed row is one in which the
  ring is not retimed. One run steps through the errors in two passes, one
  reference period an error. The first pass, with ``boost_on`` and
  ``cal_on`` low, runs up through -1000, -100, -40, -20, -10, -5, 0,
  5, 10, 20, 40, 100, 150 and 1000 ps. The second sets both, as the
  logic's trim search does, and runs down from +40 ps through 14 errors
  between ±40 ps and then -60, -100 and -1000 ps, reading EARLY in every
  period. An error takes a second period before the measured one where
  the bench ring misses, because MISSED's UP acts in the period after a
  missed one, and where it steps more than 150 ps from the error before,
  because a single period after a step of several hundred ps still
  carried 1 to 5 fC of the error before. The charge of a period is taken
  over one reference period centred halfway between CLKIN's edge and the
  ring's own edge. Each column of ``pd_transfer.csv`` is linear between
  its own pass's errors, on every error of either pass. DN2 acts on a fast
  ring only, so the boost column repeats the charge without boost above
  +40 ps. EARLY is printed in the second pass, as the bench ring's SEL and
  DIV_N give it, but the model takes its samplers from the sampler sweep.
- **Sampler sweep.** The injected deck (ring, divider,
  detector and their loads, VCTRL held by an ideal source) at the band of
  the search and the VCTRL of the injection residual's runs, with
  ``cal_on`` high, once at each SWAP, the two side by side and beside the
  other runs. The reference's phase jumps in the middle of every low half
  period, so that each reference period meets the ring's own N-th edge at
  a new error: 33 periods up from about -60 to +50 ps, finer near zero,
  and 16 down from about +8 to -25 ps. The error of each period is the
  ring's own rising CLKOUT edge less CLKIN's, both at the detector's
  inputs, and EARLY and INWIN are read just before CLKIN falls, where the
  converter takes them. In order of error, EARLY as the logic reads it
  must change exactly once on each leg and INWIN must be high over one
  interval of the up leg that holds EARLY's flip. The model's error is
  the period error, so every lead counts from the lead at which the
  injection leaves the ring's period unchanged. The up leg gives it from a
  straight line through each period's error (the period after the ring's
  own edge less the mean of the seven before it, as the loop bench takes
  the period error) against the lead, over leads within 20 ps, and the
  model takes the mean of the two SWAP runs. o_s(0) is minus the mean of
  the two flips at SWAP = 0 and o_s(1) the mean at SWAP = 1, both from that
  lead, and INWIN's edges come from the up leg. The bench prints the project rows
  ``early_flip_ps`` (the flip of largest magnitude over both legs and both
  SWAP), ``inwin_inner_ps`` and ``inwin_outer_ps`` (the nearer and the
  farther of INWIN's edges from the up leg's flip, least and largest over
  both SWAP), and the divider's DIV_N and SEL timing from the same runs.
- **Pump run.** Pump, filter, bias and level cell, with the detector's
  outputs at rest and VCTRL held at the lock voltage. A transient after
  the pseudo-transient start gives each DC as the mean over 20 to 30 ns,
  because the start's own operating point carried capacitor current into
  VCTRL. At TRIM 32 VCTRL then steps by 10 mV, and the charge that follows
  gives C1 + C2 (its mean 1.2 to 6 ns after the step) and the decay of
  the rest gives C1 and R1·C1. The pump's output behind the isolation
  gate charges in this decay too and lands mostly in C1. Standby takes
  ``pump_on`` low and ``isolate`` high, at a gmin of 1e-15 S.
- **Pole run.** The line bias on a 10 mV step of VCTRL. vfine's rise gives
  the pole's time constant against a held VCTRL, and the charge into the
  line bias gives the pole's capacitor. The model's C1 + C2 holds that
  capacitor, since the loop's charge spreads onto it within a period or
  two, and its pole is the line bias's time constant times
  (C1 + C2)/(C1 + C2 + C_pole) of the filter alone. With these two the
  model's VCTRL is the loop's total charge over the total capacitance and
  the ring's control follows it as the real vfine does.
- **Wake run.** The ring and line bias of the line sweep start in standby
  (``line_on`` low). ``line_on`` rises at 3.75 ns, the MUX passes the next
  CLKIN edge with SEL still high, and SEL then falls so that the ring runs
  free for 50 ns. Each ring period less the mean period over the last
  10 ns, against the time of its middle since ``line_on`` rose, is the
  wake table.
- **Injection residual.** The free-running and injected decks (ring,
  divider, detector and their loads, VCTRL held by an ideal source), at
  the band of the search and the lock voltage. The free-running run comes
  first, because the sampler sweep takes its VCTRL too. Its deck carries
  other loads than the line deck, so one free-running run at the lock
  voltage and a Newton step along the line's slope give the VCTRL of the
  injected run, which no second free-running run checks. The injected run
  settles from reference edge 5 to 7 and then takes six kicks three
  periods apart, +5 ps at edge 8, -10, +20, -20, +10 and -5 ps, to edge
  26. The bench prints the project row ``ring_residual``, the kick's r of
  largest magnitude over all six, with the clock's swing, the MUX
  mismatch and SEL's shift from the settled periods. The model takes r
  from the two 10 ps kicks, the one of larger magnitude, as its
  small-signal figure.

Rows from the fitted model
--------------------------

The bench prints these rows from the fitted model (model).

- ``bandwidth_mhz`` twice, at VCTRL 0.8 V and 1.8 V in the band of the
  search. The sign-off command judges every value printed under a name, so
  the row holds only if both ends of the fine range meet it.
- ``relock_cycles`` after 10 µs of standby, from the lock point of the
  TRIM code that locks nearest zero error. VCTRL droops with the standby
  leakage, the ring wakes with the wake table, and the code's bleed acts
  from the first period on.
- ``cold_lock_us`` and ``cold_lock_2g4_us`` from the logic bench's cases
  ``cold_lock_n8`` and ``cold_lock_n6``. The RTL runs in Icarus under
  cocotb and drives the model fitted at this corner, from ``enable``
  through the band search and trim to a lock with the period error within
  5 ps. The fits go into the corner's folder as ``model_n8.json`` and
  ``model_n6.json``, and the cases run in its ``logic`` folder. A case
  that notes no lock time gives no figure, and the reason names the
  logic's state, band and TRIM at the end of the case.

A row that can't be had is printed as ``NAME not measured:`` with the
reason, never as a number. A run that fails leaves all four rows
unmeasured, because the model can't be fitted without it. The lock count
and period error of ``run_lock`` from that TRIM with VCTRL at vfast are
printed as information.

The model at N = 6 is fitted from the same files. Its line is the same
sweep, so the logic's search finds the 2.4 GHz band on it, and the bench
prints the band that the search on the line ends on and its lock
voltage. The detector transfer, the samplers and r are measured with the
ring at 3.2 GHz only, and the bench prints this as a model assumption.
The missed limit at N = 6 is therefore the table's +150 ps, where the
bench ring at 2.4 GHz would still be injected up to about 178 ps.

What the block runs gave
------------------------

The blocks bench ran once at each corner on commit 3d43435, the three
corners side by side (``signoff sim signoff/mdll.toml blocks --corner
CORNER``, schematic). The rows in the last part of the table are model
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_125C
     - ff_m40C
   * - band of the search, lock voltage (V)
     - 13, 1.465
     - 26, 1.387
     - 5, 1.676
   * - charge into VCTRL at 0 ps, slope over ±5 ps, boost off
     - 3.7 fC, 0.58 fC/ps
     - 7.6 fC, 0.63 fC/ps
     - 5.3 fC, 0.48 fC/ps
   * - the same with ``boost_on`` and ``cal_on`` set
     - 6.2 fC, 0.80 fC/ps
     - 5.3 fC, 0.63 fC/ps
     - 3.0 fC, 1.13 fC/ps
   * - charge at -40 and -100 ps with boost, without boost (fC)
     - -23.3, -87.0; -23.8, -56.6
     - -18.6, -58.3; -18.7, -48.7
     - -27.2, -135.3; -23.5, -61.6
   * - detector's MISSED first set at, bench ring missed from
     - +40 ps, +150 ps
     - +40 ps, +150 ps
     - +40 ps, +150 ps
   * - pump DC at TRIM 32, bleed from code 0 to 63 (µA)
     - -0.080, -4.17 to +4.07
     - -0.359, -3.74 to +3.66
     - -0.008, -4.71 to +4.58
   * - C1, C2 of the filter, R1
     - 690 fF, 65 fF, 289 Ω
     - 715 fF, 70 fF, 357 Ω
     - 660 fF, 52 fF, 226 Ω
   * - pole capacitor, pole against a held VCTRL, as loaded
     - 312 fF, 3.72 ns, 2.64 ns
     - 341 fF, 4.03 ns, 2.81 ns
     - 283 fF, 2.96 ns, 2.12 ns
   * - o_s with SWAP = 0
     - +2.5 ps
     - +7.5 ps
     - -26 ps
   * - standby leakage into VCTRL
     - -0.2 pA
     - +169 pA
     - -0.2 pA
   * - wake offset at first, largest in the first 20 ns
     - +175 ps, 210 ps
     - +298 ps, 305 ps
     - +86 ps, 124 ps
   * - free-running period at the lock voltage in the inject deck, VCTRL
       of the injected run
     - 313.94 ps, 1.507 V
     - 316.48 ps, 1.509 V
     - 312.35 ps, 1.672 V
   * - r at the kicks of +10 and -10 ps
     - -0.445, -0.729
     - -0.337, -0.405
     - -0.618, -0.530
   * - 2.4 GHz band of the search on the line, lock voltage (V)
     - 6, 1.390
     - 14, 1.404
     - 1, 1.341
   * - ``bandwidth_mhz`` at 0.8 V, 1.8 V (model)
     - 6.56, 5.02
     - 6.85, 5.76
     - 5.78, 5.28
   * - ``relock_cycles`` (model)
     - 28
     - 33
     - 16
   * - ``cold_lock_us``, ``cold_lock_2g4_us`` (model)
     - 2.17, 2.17
     - not measured
     - not measured

The bandwidth misses its 6 MHz at 1.8 V at every corner and at both ends
at ff_m40C, and the relock misses its 20 periods at tt_27C and ss_125C.
The model locks from preset codes (TRIM 20, 8 and 18, VCTRL at vfast)
within 21, 21 and 8 periods.

At ss_125C the trim search's half with SWAP = 1 runs down to TRIM 0 at
both N and the logic ends in ``failed``. The trim bleed at code 0 does not
move the lock point as far as EARLY's flip at +7.5 ps. At ff_m40C o_s is
-26 ps. There the trim search ends at TRIM 0 in the same way at N = 8,
and at N = 6 the band search ends on band 0 and fails, because EARLY reads
early up to +26 ps. At tt_27C a development run with an earlier grid of
the pass with boost (4 ps steps) read the flip between -8 and -4 ps
(o_s +6 ps), and its cold lock failed in the trim search in the same
way, so the cold lock at tt_27C hangs on o_s to within the grid's step.

The table shows a few more things about the loop.

- Without boost the charge near zero error is not monotonic (-5.5 fC at
  -20 ps and -7.0 fC at -10 ps at tt_27C). A development run at tt_27C
  and ss_125C with two periods at each error from -20 to +20 ps gave
  first and second periods up to 6 fC apart, and second periods that
  scatter as much, so a second period does not settle the table there.
  The slope over ±5 ps, which sets the model's gain, is uncertain by
  about a third.
- With boost the charge grows past about -60 ps, DN2's dead zone, and is
  near linear from there to -1000 ps.
- The detector sets MISSED from +40 ps, while the bench ring is injected
  up to 126 ps. MISSED's UP is in the charge of those rows, and the
  table's missed column follows the ring.
- The ring wakes 86 to 300 ps slow a period and rings for about 20 ns,
  which sets the relock count.

CPU of the model runs
---------------------

Before these runs were cut, the detector run took 1019 to 1181 s a corner
and the injection residual 840 to 1229 s, which put the blocks bench at
50 to 60 CPU minutes a corner. We cut both.

- The detector run went from 94 reference periods to 40. The separate
  EARLY pass is gone, since EARLY is read in the pass with boost, which
  also sets ``cal_on``. That pass stops at +40 ps, and the pass without
  boost keeps -1000, -100 and +100 ps as its only points beyond ±40 ps
  besides the missed ones. Each error takes one period, except after a
  long step and where the ring misses.
- The injection residual takes one free-running run and a Newton step
  instead of a regula falsi of three or more runs.

The model still gets what it needs from the table: the slope over ±5 ps
without boost, the missed side at +150 and +1000 ps with MISSED's UP, the
DN2 dead zone between -40 and -100 ps with boost, and EARLY in 5 to 10 ps
steps over ±40 ps. r comes from kicks of 10 ps, the size of the loop's
errors near lock, and the row ``ring_residual`` takes the same run's kicks
of 5, 10 and 20 ps each way.

The CPU times below are those that each run printed in the runs of the
table above, with up to a dozen ngspice runs of other work beside them on
the 8-core machine. The cold lock's time counts Icarus and cocotb.

.. list-table::
   :header-rows: 1

   * - Run (CPU s)
     - tt_27C
     - ss_125C
     - ff_m40C
   * - line sweep with its reruns, gain sweep, standby run
     - 689, 40, 342
     - 631, 33, 338
     - 972, 39, 345
   * - detector run, 40 periods
     - 584
     - 501
     - 667
   * - pump run, pole run, wake run
     - 32, 6, 34
     - 42, 5, 52
     - 40, 4, 58
   * - injection residual (free-running run, injected run)
     - 69, 260
     - 100, 254
     - 115, 244
   * - cold lock, both N
     - 1
     - 1
     - 1
   * - model runs
     - 986
     - 955
     - 1129
   * - whole blocks bench
     - 2057 (34.3 min)
     - 1957 (32.6 min)
     - 2485 (41.4 min)

The model runs came to 955 to 986 s at tt_27C and ss_125C and to 1129 s at
ff_m40C, where the line sweep and the detector run cost 14 to 40 % more
CPU than at tt_27C. That is over the 900 s a corner sought, most of all at
ff_m40C. The whole blocks bench took 41 CPU minutes at ff_m40C, about as
long as the loop bench there (42 minutes in its development runs). The
same deck's CPU moves with the machine's load: a development run of the
injected run at tt_27C, with the same VCTRL and kicks, took 197 s against
260 s here, and a detector run of an earlier grid of 47 periods 539 s.
A coarser start for the detector run (its 600 ns start takes 50 ps steps)
failed with 250 ps steps at tt_27C with a timestep too small in a
development run, though it got through at ss_125C and ff_m40C. Kicks one
period earlier in the injected run are not tried yet.

The agreement figure
--------------------

The loop bench measures ``agreement_pct`` against the model fitted at its
own corner, from block runs that it makes itself. Those runs add 1000 to
1900 s of CPU a corner, which would push the sign-off run past an hour, so
they run under ``make agreement`` (``MDLL_AGREEMENT=1``, ss_125C unless
``AGREEMENT_CORNER`` names another), and the sign-off run prints the
figure as not measured. After the band search
and the trim sweep, the closed loop and a second thread run side by side.
The second thread sweeps the locked band's line at the seven VCTRL points
that the blocks bench takes in that band (0.75 to 1.85 V, run
``model_line``), writes ``tuning.csv`` and ``gain.csv`` with that band
alone, and calls the blocks bench's model runs (``model_runs``), which
make the detector, pump, pole, wake and injection runs and fit the model.
The fit takes the bands that ``tuning.csv`` holds. Only the typical sets
need every band, for the logic's band search.

The model starts from the transistors' state at the phase step:

- the band and TRIM of the loop bench,
- the detector error of the last held period, from the 10 held period
  errors before the step with the residual's share taken out (each period
  error is -e[k] - r·e[k-1]/(N - 1)),
- VCTRL and the pole node (the line bias's ``vfine``) at the middle of the
  step's 20 ps ramp.

The line deck's ring carries other loads than the loop's, so the model's
VCTRL and pole node both move by one shift that puts the model's ring, at
the pole node, at the period that holds that error steady. Without the
shift the model would read the offset between the two decks as drift. In
the runs below the line reached 312.5 ps at 1.465 V at tt_27C and at
1.387 V at ss_125C, while the loop held VCTRL near 1.51 V at both.

The model then runs 30 reference periods with the reference 20 ps later
from the first, as the transistors do. The figure is the largest
difference between the two sequences of period errors, divided by the step
and by the model's peak response after the step, whichever share is larger
(R2-4). The bench prints both sequences, both shares and, as information,
the model's period error over the same 30 periods without the step. A
model that was not fitted, fewer than 10 held periods or 30 periods after
the step, or a period after the step that ends on no injected edge leaves
the figure unprinted, with the reason.

What the loop bench's runs gave
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim signoff/mdll.toml loop --corner tt_27C --out
build/signoff/agree_tt_27C`` on e4978ba and the same command at ss_125C
(``--out build/signoff/agree_ss_125C``) on 50ddb30, one after the other and
beside other work on the machine (schematic). The bench has not been run at
ff_m40C in this form.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_125C
   * - band, TRIM
     - 13, 14
     - 26, 16
   * - lock (periods), period error in lock
     - 16, 0.14 ps
     - 18, 0.075 ps
   * - model's lock voltage on the line, transistors' VCTRL at the step
     - 1.465 V, 1.512 V
     - 1.387 V, 1.511 V
   * - shift of the model's VCTRL
     - none, no model
     - -124.9 mV
   * - r from the injection decks' runs
     - not measured
     - -0.449
   * - ``agreement_pct``
     - not measured
     - 27.85 (27.9 % of the step, 27.8 % of the model's peak)

At tt_27C the model was not fitted, so ``agreement_pct`` was not measured.
The injection decks' runs inside the model runs found the ring's free-running
period of 312.485 ps at 1.5058 V, but the injected run's kick moved the ring's lead by only
1.16 ps, under the 2 ps that the residual's fit needs, so r was not measured
(the open item ``ring_residual`` reports the same at tt_27C). Every other
model run completed.

At ss_125C every run completed and the model was fitted. The period errors
after the step were these (ps).

.. list-table::
   :header-rows: 1

   * - Period from the step
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 29
   * - transistors
     - +24.38
     - -6.16
     - +1.38
     - -1.96
     - -1.14
     - -1.47
     - +0.80
   * - model
     - +20.05
     - -11.73
     - +4.39
     - -2.95
     - +0.68
     - -0.79
     - +1.04

The largest difference is 5.57 ps, in period 1, and the row's 20 % limit
is missed. Two parts of the model miss the transistors.

- The transistors' injected period is longer than the step, by 4.4 ps at
  ss_125C and 6.6 ps at tt_27C. In the model that period's error is -e,
  the step plus the held error, whatever r is. At tt_27C that part alone is
  31 % of the step.
- The model rings harder after the step. Its r is the largest magnitude
  over the injected run's six kicks, -0.449 from the -20 ps kick, while
  the +20 ps kick, of the reference step's sign and size, gave -0.251.

Without the step the model's period error moved from +0.05 to +1.10 ps over
the 30 periods, so its own lock point at TRIM 16 lies about 1 ps from the
transistors'.

.. list-table::
   :header-rows: 1

   * - Part of the run, CPU and wall time (s)
     - tt_27C
     - ss_125C
   * - band search, five runs one after the other
     - 29, 29
     - 49, 50
   * - trim sweep, codes 16 and 48 side by side
     - 217 and 218, 222
     - 195 and 195, 215
   * - closed loop, 72 periods
     - 1360, 1461
     - 1378, 1418
   * - model runs beside it
     - 1817, 1918
     - 1923, 1963
   * - whole bench
     - 3639, 2170
     - 3738, 2229

The model runs were the line points (48 to 49 s), the detector run (927 and
1054 s), the pump, pole and wake runs (80 and 89 s), the free-running ring
(284 and 259 s) and the injected ring (477 and 473 s). They ended 7.6 and
9.1 minutes after the closed loop, so they set the bench's wall time.

In a development run of the loop bench at tt_27C made before c5960db, whose
trim deck held the same circuit with both codes in one run, the trim sweep
took 485 s of CPU and gave the same offsets (+1.41 ps at code 16,
+21.61 ps at code 48) and the same closed-loop figures.

The typical sets
----------------

``model/typical.json`` was generated by
``python3 -m model.fit typical build/signoff/mdll.sim.blocks/spec/blocks/tt_27C model/typical.json``,
and ``model/typical_n6.json`` by the same command with ``--n 6``, from a
blocks run at tt_27C of this tree (schematic). Only the line comes from
that run, as ``tuning.csv`` and the four gain sweep points that the bench
prints in its log. Every other figure is typed in from the design, and
each file's ``generated`` entry lists it with its source.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typed in
   * - detector and pump
     - UP and DN1 linear through zero at I_CP = 400 µA, and DN2 at 4·I_CP
       past t_rst + 20 ps while boosting
   * - missed limit
     - half an output period less a 30 ps SEL gate (126.25 ps at N = 8,
       178.33 ps at N = 6), with the charge going on as I_CP·e beyond it
   * - filter
     - C1 = 0.5 pF, C2 = 0.1 pF, R1 = 0.5 kΩ, pole at 50 MHz
   * - kick_share
     - (C1/(C1 + C2))², which makes the kick the architecture's 8 % of the
       integral gain
   * - r
     - -0.5, the weak end of the latch-cell experiments in the
       architecture's Tuning section
   * - TRIM
     - 125 nA a step, code 32 bleeding nothing (Block ports)
   * - leakage
     - none with the pump on, -1 nA in standby (the architecture's relock
       budget figure at 125 °C)
   * - samplers and presets
     - no offset, vmid 1.3 V, vfast 1.75 V
   * - wake
     - no offset (a settled line), because the wake run does not exist

These typed figures are placeholders. Each is to be replaced by the
blocks bench's own runs through ``python3 -m model.fit run``.

What the typical sets give
--------------------------

The figures below are model figures on the typical sets, from the
functions of ``model/loop.py``. The line comes from the schematic blocks
run above at tt_27C (570 s CPU for the line sweep, 27 s for the gain sweep
and 328 s for the standby run), and everything else is typed in. They are
not rows of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 8
     - N = 6
   * - band that the logic's search ends on, from the model's EARLY
     - 13 (the blocks bench's search on the line also gives 13)
     - 5
   * - VCTRL in lock at TRIM 32 (V)
     - 1.365
     - 1.492
   * - Ki, Kp, a near lock
     - 0.181, 0.015, 0.544
     - 0.214, 0.018, 0.544
   * - bandwidth (MHz)
     - 8.6
     - 10.3
   * - start error from vfast and lock_cycles of ``run_lock``
     - 83.7 ps, 5
     - 62.0 ps, 4
   * - period errors after a 20 ps reference phase step (ps)
     - +20.0, -13.6, +5.3, -4.5, then under 2
     - +20.0, -14.5, +5.6, -4.9, then under 2
   * - relock after 10 µs of standby at -1 nA, settled line (periods)
     - 0
     - 1

The relock figure holds only the droop (16.7 mV, about 4.6 ps at N = 8).
The switch charge at the isolation gates and the line's wake transient are
not in it.
