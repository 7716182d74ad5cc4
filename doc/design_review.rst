Design review
=============

The plan was reviewed before design work by readers who saw only the
requirements and the plan. Each finding below was shown with a failing
case, and the plan was fixed before any circuit was drawn up. The last
column names the test or run that covers the fix. Where that test does not
exist yet, the row says so and names the row or bench that will cover it.
Every part not built yet also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Tail current follows V_BG/R, so a line sized for 2.0 to 3.8 GHz at
       the typical corner falls to about 3.08 GHz at its top at ss_125C and
       rises to about 2.49 GHz at its bottom at ff_m40C.
     - serious
     - The typical line covers about 1.8 to 4.3 GHz in 32 bands. The divider
       and the detector are rated for the top band at ff_m40C.
     - Rows line_low, line_high and band_overlap of the blocks bench at
       every corner. line_low still misses at ff_m40C (2.423 GHz), where the
       real bias adds 10 % to the line's own spread. The crossings outside
       CI are not run yet.
   * - DR-2
     - An npn pair cannot take a 1.2 V select, and a 1.2 V gate cannot switch
       the filter's gates over the 0.8 to 1.8 V VCTRL range.
     - serious
     - Selects and filter gates pass the level cell (hv devices). Only tail
       on/off switches take 1.2 V.
     - The level cell's own testbench and the closed loop, whose preset and
       n8 pass the level cell. A filter and level check inside the blocks
       bench at each corner is not built yet.
   * - DR-3
     - Swapping the PD inputs flipped the PD offset but not the sampler's,
       so the mean of the two trim searches kept the PD offset in the lock
       point.
     - serious
     - SWAP exchanges the samplers' clock and data only. The logic inverts
       EARLY while SWAP is high.
     - The pdc testbench exercises SWAP on the samplers. Row trim_mismatch
       (offset bench) and a logic bench case with a sampler offset are not
       built yet.
   * - DR-4
     - A keep-alive current of the UP mirror reached VCTRL as DC, 25 ps of
       offset for 4 uA, beyond the trim range.
     - serious
     - UP is always on and steered between VCTRL and a dump node held at
       VCTRL. DC on VCTRL other than TRIM stays under 0.2 uA.
     - The pump testbench (DC current at VCTRL over trim codes). The offset
       bench's untrimmed offset is not built yet.
   * - DR-5
     - With R1 = 4 kOhm the proportional kick equalled the integral gain,
       so the bandwidth reached 19.5 MHz or a first-order model failed the
       agreement row.
     - serious
     - The plan set C1 = 0.5 pF, C2 = 0.1 pF and R1 = 0.5 kOhm (kick 8 %).
       The netlist has R1 = 0.5 kOhm and C1 = 0.45 pF, and the isolation
       gate's own capacitance in place of C2, 0.71 pF in all at tt_27C
       (kick 4.8 %, pump testbench). The model must carry both paths.
     - The pump testbench measures the kick. Rows bandwidth and agreement
       need the model, which is not built yet.
   * - DR-6
     - The band search's first step at N = 8 is later than the slow capture
       limit, EARLY alternates, and DN2 drove VCTRL the wrong way.
     - serious
     - MISSED forces the next decision to slow and raises UP. DN2 is the
       part of DN1 past a dead zone. The loop closes from the fast side.
     - The pdc testbench sweeps the error over +-1 ns with the missed case.
       The closed loop closes from vfast with DN2 on. The logic bench case
       from code 16 is not built yet.
   * - DR-7
     - The window closed on the first edge, so UP and DN1 never overlapped
       and the loop dithered by +-2.6 ps.
     - serious
     - WIN arms the PD, both flip-flops take their edges and reset
       together, so the detector is linear through zero.
     - The pdc testbench transfer through zero, and row period_error of
       the loop bench.
   * - DR-8
     - The detector's gates needed 9 to 14 mA, which took the total power
       to 75 to 90 mW.
     - serious
     - Each gate is budgeted, and the EARLY sampler, SWAP and DN2 are
       powered only while calibrating or boosting.
     - Row power of the loop bench.
   * - DR-9
     - At 125 C and VCC = 2.625 V an npn tail under a single-level cell sees
       about 1.73 V, over BVCEO.
     - serious
     - Every npn keeps VCE at or below 1.4 V there, by degeneration or an
       hv NMOS sink.
     - The hot, high-supply crossing with a check of every npn's VCE is not
       run yet.
   * - DR-10
     - In standby the samplers kept clocking, loss of lock was declared and
       the band search overwrote BAND and VCTRL.
     - serious
     - The sequencer and the lock counters freeze in standby, lock clears on
       entry and the count restarts at wake.
     - Logic bench standby case and row relock, not built yet.
   * - DR-11
     - An N change during standby woke the ring 625 ps ahead of the
       reference, past the capture range.
     - serious
     - BAND and TRIM are kept for each N, and a change of N clears lock.
     - Logic bench N-change case and row cold_lock_2g4, not built yet.
   * - DR-12
     - The fine range was spread over 0.8 V, so K was 0.125 and the slow
       corner's bandwidth fell under 6 MHz.
     - serious
     - N times dT/dV is 250 ps/V over 1.0 V with I_CP = 400 uA and 0.6 pF.
       K is checked at both ends of the fine range at every corner.
     - The blocks bench prints the gain at both ends of the fine range at
       every corner. Rows bandwidth and relock need the model, not built
       yet.
   * - DR-13
     - A 5-bit search and the rounded mean of two codes left 1.17 ps, and
       the period-error budget reached 4.7 ps.
     - serious
     - TRIM is 6 bits, each search runs at 5 bits with a half-step offset,
       and the mean is applied exactly.
     - Rows period_error and trim_mismatch. The logic and the offset bench
       are not built yet.
   * - DR-14
     - The closed loop on transistors may take 20 to 60 minutes a corner.
     - serious
     - The lock run is short, the first loop measures its time, and over
       30 minutes a corner the loop bench takes the two-run form.
     - Each ngspice run of the loop bench prints its CPU time, and the
       datasheet records it at every corner. The loop bench runs in its
       one-run form and takes 34 CPU minutes at ff_m40C, over the 30
       minutes that call for the two-run form, which is not built yet
       (open item ``loop_time``).

Second review
-------------

A second reading of the plan, again without simulation, gave six more cases.
Each was checked against the circuits and benches as they stand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The EARLY sampler is powered only by ``cal_on``. A sequencer that
       asserts ``cal_on`` for the trim alone runs the band search on a dead
       sampler, and the search ends on a rail.
     - serious
     - ``cal_on`` is asserted from the start of the band search to the end
       of trim, and the model returns an invalid EARLY while it is low. The
       pdc testbench confirms that EARLY has no tail current with
       ``cal_on`` low.
     - Not built yet: a logic bench case around the model (open item
       ``review_cal_on``).
   * - R2-2
     - With SEL held high in standby, CLKOUT follows CLKIN inverted, so on
       wake the window opens on CLKOUT alone and DN1 runs for about 1.1 ns,
       0.7 V on the filter.
     - serious
     - The divider keeps DIV_N high while ``hold`` is asserted, and the pump
       stays off until the first injected edge after release. The loop
       bench starts in that order.
     - The divider testbench (DIV_N in hold) and the loop bench's start.
       The standby sequence of the logic is not built (open item
       ``review_wake_release``).
   * - R2-3
     - A band frozen in lock must follow the ring's temperature drift inside
       the fine range, and a stale band after an N change raises no loss of
       lock.
     - serious
     - Size the fine range or the tail's temperature slope for the drift,
       and restart the band search on a lock time-out.
     - Still open: the first ring moved about 6 % from 27 C to -40 C at
       band 31 (a development run with tt models at -40 C and 2.375 V, not
       kept in the repository) against a fine range near 10 % (open item
       ``review_band_drift``).
   * - R2-4
     - Injection erases a phase error without the loop, so a run started
       with the right VCTRL passes lock_start and lock_cycles with a dead
       pump, and a 20 % agreement limit passes a dead pump too.
     - serious
     - The loop bench closes the loop from vfast, so N times T starts tens
       of ps from the reference period and only the pump can bring it back.
       The agreement figure will also be taken against the model's peak
       response.
     - Row lock_start of the loop bench. The loop bench's agreement figure
       takes the larger of the two shares (tests/test_agreement.py). It
       gave 27.85 % at ss_125C, against 20 % (pending row agreement).
   * - R2-5
     - Standby gates the line bias, so on wake the tail current and vload
       settle from off, and a slow replica loop leaves tens of ps of period
       error after 20 cycles.
     - serious
     - A transistor wake run of line bias, ring and pump at each corner
       feeds the model's relock run.
     - The blocks bench's wake run at each corner (line bias, ring and
       pump) gives the model's wake table, and the relock row starts from
       it. The ring's first period after wake is 175, 298 and 86 ps slow
       at tt_27C, ss_125C and ff_m40C, and relock takes 28, 33 and 16
       periods at tt_27C, ss_125C and ff_m40C (``signoff sim`` of the
       blocks bench on 7970368, model), over the 20 of the row.
   * - R2-6
     - In the two-run form, ten cycles started in lock from a preset VCTRL
       average only half of the true offset at ss_125C.
     - moderate
     - The loop bench runs in its one-run form at every corner, from vfast
       until it has settled and held for 20 periods. The two-run form, if
       ever needed, presets VCTRL where the pump's net charge is zero.
     - The loop bench's recorded run time at each corner.

Review of the first transistor cut
----------------------------------

The first transistor cut was read as a netlist and its decks were run where
a suspicion needed a figure. Each finding below is in our own words, with
what has been done about it so far. Every figure in the table is from the
schematic, made by the testbench or run named in its last column, and the
loop and release figures come from the clean-clone sign-off run that the
datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - The whole-IP deck never started. In the pseudo-transient the ideal
       supplies reach full value in about a picosecond, while nodes
       decoupled to VCC jump with them over tails still at 0 V.
     - serious
     - The loop, trim, release and line decks feed VCC and VDD through
       0.1 ohm and 100 nF and hang their CML sources from VCC. That alone
       did not start our deck, so the whole-IP deck's pseudo-transient runs
       in 50 ps steps with abstol 1e-13 and chgtol 1e-16 (100 ps steps went
       to NaN at tt_27C once the repaired line bias and pump were in), and
       the trim deck takes the same start. The divide-by-2 is pulled to a
       defined state while held. The 600 ns start outlasts the bandgap and
       the trim DAC's filtered feed.
     - The loop bench at every corner in CI. The deck starts and runs at
       every corner, and holds lock only at tt_27C (at ss_125C and
       ff_m40C the ring's injection over-corrects, failure notes).
   * - TR-2
     - Releasing boost dumped VCTRL by 0.27 to 0.84 V, because the
       detector's DN2 gate lost its tail at once while the pump's DN2 tail
       still conducted, so both DN2 switches drew on VCTRL.
     - serious
     - The DN2 gate is powered by ``pump_on``. Every pump tail gate now sits
       on the always-on bias and the tails are switched at their drains,
       DN2's by ``boost_on`` AND ``pump_on``, so no tail outlives its drive.
       The out-side base sits 60 mV lower. The other enables were checked
       the same way: dropping ``pump_on`` had moved VCTRL by 32 to 64 mV
       and raising it took more than 11 periods to restore UP, which the
       drain switches cured (no charge into VCTRL while off, UP and DN1 back
       in the first period at tt_27C). ``line_on`` and ``divider_on`` leave
       the MUX select, the dummy CLKOUT pair and the divider's followers
       undriven with their tails on, so the logic must keep ``divider_on``
       high whenever ``line_on`` or ``pump_on`` is. The DN2 tail's gate
       hangs on that bias through 5 kohm, so its switch no longer pulls the
       bias down when boost falls.
     - The release bench (``boost_release``, a row of our own, at most
       5 mV) at every corner, and its fault ``dn2_shift_sink``.
       ``benches/enable_tb.sp`` and ``benches/enable_ring_tb.sp``. The enable
       order waits for the logic (open item ``review_enables``).
   * - TR-3
     - MISSED was powered only with ``cal_on`` or ``boost_on``, so in lock a
       missed injection had no detector behind it.
     - serious
     - MISSED runs whenever the pump does, and it now stores the arm latch
       low on CLKIN's rising edge (TR-13).
     - The pdc testbench's missed injections at +130, +200 and +300 ps with
       ``cal_on`` and ``boost_on`` low, at every corner.
   * - TR-4
     - The trim bleed was never on in the loop bench, because the trim DAC
       hung on the pump's switched gate line and needed microseconds to
       charge.
     - serious
     - The DAC's reference runs from the always-on pump bias through a
       50 ns filter, its units are minimum width, and no pump tail gate is
       switched any more, so ``pump_on`` no longer pulls the bias down.
     - The pump testbench's bleed case (within 0.2 % 10 ns after
       ``pump_on``, within 4 % throughout, at every corner) and the loop
       bench's ``trim_gate`` print.
   * - TR-5
     - The samplers differ, so at ss_125C EARLY's flip point falls outside
       INWIN and lock is never declared there.
     - serious
     - Three identical differential samplers on one clock net, with the
       +-20 ps taps from two matched buffers in series, MISSED on the clock
       side, and the latches that hold against vbb given at least 0.33 V of
       swing at ss_125C. The data has no follower, because a second level
       does not fit under the cold floor at 2.375 V, and two capacitors on
       the clock side stand in for the data side's extra sampler inputs, a
       match sized at tt_27C.
     - The blocks bench's sampler sweep with the real divider (rows
       sampler_flip, inwin_inner and inwin_outer): EARLY flips 8.5 to
       31 ps inside INWIN at every corner, and its two SWAP flips lie 0 to
       7 ps apart, but 4 to 19 ps early of zero error at tt_27C and
       ss_125C (clean-clone run on ffcc579). The offset bench gave no
       sample in that run (open item ``trim_mismatch``).
   * - TR-6
     - Band 0 ran above 2.3 GHz at ff_m40C, so N = 6 could not calibrate
       there, and band 31 had little margin at ss_125C.
     - serious
     - Band 0 is 11/17 of the DAC reference and the unit 1/17, with a DAC
       diode and line mirror twice as wide.
     - Rows line_low, line_high and band_overlap of the blocks bench, and
       its print of the bands that hold 2.4 and 3.2 GHz.
   * - TR-7
     - The loop gain spreads past what a 15 MHz bandwidth allows.
     - serious
     - The blocks bench prints N dT/dV as the local slope over 100 mV at
       both ends of the fine range in the band that the search picks. The
       filter capacitance grew 16 % through the isolation gate (TR-11)
       instead of a larger C1. UP is still non-linear under about 40 ps,
       and the gain still spreads 217 to 358 ps/V.
     - Row bandwidth (model, not built); open item ``pump_budget``.
   * - TR-8
     - npn VCE exceeds 1.4 V in normal operation in the detector and pump.
     - serious
     - The detector's output-pulling level-2 devices are cascoded and its
       window and CLKIN followers carry 2 kohm collector resistors. In the
       pump, DN2's idle side and DN1's dump side are guarded by hv NMOS
       with their gate 0.3 V under VCC, and the DN switches have twice the
       emitters, so with VCTRL at 0.8 and 1.8 V and VCC at 2.625 V every
       pump npn but the UP driver stays at or under 1.39 V. The UP
       driver's off side still reaches 1.64 V at ff_m40C after three
       attempts (failure notes).
     - The crossings run (``make crossings``, table in doc/crossings.rst,
       not rerun on the guarded pump) and the pdc and filter testbenches;
       open item ``pump_vce``.
   * - TR-9
     - A figure could come from an aborted run, because ngspice exits 0
       after "timestep too small" and wrdata writes the waveform up to the
       abort.
     - serious
     - Every waveform the benches read must reach its run's stop time, and
       the line sweep's shared log may hold no more aborted runs than it
       has short points.
     - ``tests/test_waves.py`` and ``tests/test_bench.py`` (a truncated
       file and a log holding an abort).
   * - TR-10
     - The loop bench took 40 to 48 CPU minutes a corner.
     - serious
     - KLU, a 600 ns pseudo-transient, and the careful tolerances kept for
       the start only: the loop's transient is the deck's own ``.tran``,
       paused 2 ps in to relax chgtol to 1e-15, which cut its accepted
       steps by a third.
     - The CPU times in the datasheet, from the clean-clone CI run on
       132af3a: 22.5, 19.8 and 27.9 CPU minutes (tt_27C, ss_125C,
       ff_m40C) with the nine bench corners side by side, and 29.6 CPU minutes at
       ff_m40C on an otherwise idle machine (development run), within 30
       by 2 % only, so the two-run form may still be needed (open item
       ``loop_time``).
   * - TR-11
     - The isolation gate in series with the pump dips the pump's output
       during a boost pulse at ss_125C.
     - moderate
     - The gate is 30 + 60 um (about 410 ohm at ss_125C and 1.3 V) and its
       channel and junctions replace C2. A gate under 150 ohm would double
       the filter capacitance and halve the loop gain.
     - ``benches/filter_tb.sp`` at 0.8, 1.3 and 1.8 V at every corner; open
       item ``review_isolation``.
   * - TR-12
     - The pump's idle current at ss_125C is about -0.44 uA and drifts with
       temperature.
     - moderate
     - Not fixed. The DN1 off side leaks with its 264 mV base swing, and
       400 mV needs gain in the DN1 drive. An 80 mV offset between the DN1
       shifts and a PMOS pair that added DC swing both met the idle limit
       but cost DN1 its short pulses, so both were taken out (failure
       notes).
     - The pump testbench's idle current at every corner, and ``make drift``
       (offset over -40 to 125 C with TRIM frozen at its 27 C code, typical
       process): -0.63 to +0.28 ps, a spread of 0.92 ps. The slow process
       is not run. Open item ``pump_dc_ss``.
   * - TR-13
     - The detector had a dead spot near +110 to +135 ps.
     - moderate
     - MISSED stores the arm latch low on CLKIN's rising edge.
     - The pdc testbench from +100 to +150 ps in 5 ps steps at tt_27C and
       ss_125C: the net charge pulls down at every step.
   * - TR-14
     - The block benches and the trim sweep ran from square 300 mV clocks,
       not from the ring's near-sinusoidal 180 mV.
     - moderate
     - The trim sweep and the release deck take CLKOUT shaped as the ring
       gives it at the corner's band (levels and edges from the injection
       testbench). With square clocks the loop settled about 5 ps off at
       tt_27C, and with the ring's shape the offset needed a trim range of
       +-4 uA instead of +-2 uA. The other block benches still run square,
       and the dummy MUX is not matched to the real one.
     - The blocks bench's kicked injected run, which measures the real
       against the dummy MUX and SEL's effect once the ring stays injected;
       on the first ring it does not. Open item ``review_ring_clocks``.
   * - TR-15
     - The lv PMOS UP switches see up to 1.8 V, and switched PDC tails float
       while off.
     - moderate
     - Keepers hold the detector's switched tail sources at VDD while off.
       The UP switches are not changed.
     - The crossings run; open item ``review_up_switch``.
   * - TR-16
     - The measurement code and documents claimed more than was run.
     - moderate
     - start_error fails without N output periods, the divider's check and
       the behavioural loop run from ``mdllclock`` and fail on missing,
       stale or short data, the line step testbench prints a bound where
       the step is complete within one period, every bench's CML load
       stand-ins come from one file (``benches/cml_stand_ins.sp``, the
       loads as ``pair_load`` with their resistances), requirements are
       pinned and ``.ci/run`` installs what it uses. Pending rows name
       committed decks.
     - The tests and a clean-clone CI. The stand-in merge was checked by
       running the pdc, injection and enable testbenches and the release
       bench at tt_27C before and after it, with every printed figure
       equal.

Review of the loop at the corners
---------------------------------

The tree that locked at tt_27C only was read again with the loop at the
corners in mind, and the ring was run open loop on copies of its decks.
Each finding below is in our own words. Figures are from the schematic,
from the bench or run named in the last column; the sign-off figures come
from the run that the datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - Within about 30 ps of lock the injection leaves -1.0 to -1.4 of the
       ring's own error behind, with an ideal VCTRL, because the three RC
       stages (300 fF of MIM per side) still carry the ring's last edge
       when the reference edge passes. A 20 ps reference phase step after
       lock grew into an alternation and slipped cycles.
     - serious
     - The ring is now five light gates with no load capacitors (the MUX
       twice a light gate, two in each delay cell, the CLKOUT gate three
       times as wide), SEL reaches the MUX's select pair through one light
       gate, and the detector's dummy MUX copies the ring's MUX and D1's
       first gate on the ring's own tail and load lines. The loop settles
       without alternation and takes the 20 ps step in two periods at
       tt_27C and ss_125C (development loop runs). Open loop with the real
       divider r is still -0.44 at ss_125C and -0.72 at ff_m40C, and at
       ff_m40C the loop holds a static period error of +11.4 ps (failure
       notes, Ring and line bias).
     - The blocks bench's kicked injected run at every corner with the
       project row ring_residual; the loop bench's phase step and
       step_settle_cycles under ``make agreement``. Open item
       ``ring_residual`` in ``signoff/pending``.
   * - CR-2
     - The first injection testbench ran the ring 50 to 132 ps off its
       lock, where r looks benign, and the CLKOUT shape, the MUX mismatch
       and the SEL figure came from it.
     - serious
     - The blocks bench's kicked injected run takes the band of the
       corner's search and its VCTRL one Newton step along the line from a
       free-running run at the line's lock voltage, with SEL from the real
       divider, and fails where the ring sits more than 30 ps off CLKIN at
       a kick or misses an injection. No second free-running run checks
       the period at that VCTRL; the inject bench's search to within 0.5 ps
       of 312.5 ps went with that bench, to keep the sign-off run within
       CI's time. The first testbench is removed. On the first ring the
       inject bench found every second injection missed at tt_27C and
       ff_m40C, because the heavy MUX's injected edge came about 80 ps late
       and SEL rose too close to CLKIN.
     - The blocks bench's kicked injected run at every corner.
   * - CR-3
     - The IP drew 76.86 mW at tt_27C, the detector 8.7 mA against 5.9 mA
       and the pump 2.67 mA against 1.8 mA.
     - serious
     - The detector ran at 5.87 mA in lock at tt_27C (tails at 0.05 to
       0.4 mA with their loads raised, EARLY's dummy data tap on
       ``cal_on``). Its dummy MUX now copies the ring's MUX and D1's first
       gate, which took it to 6.02 mA in lock and 6.55 mA calibrating
       (``benches/pdc_tb.sp`` at tt_27C, a development run whose cases did
       not run, open item ``pdc_testbench``). The pump is at 2.72 mA, not
       repaired. The IP draws 64.8 mW at tt_27C with the ring of light
       gates (development loop run on 79a9397).
     - The loop bench's power at tt_27C, the detector and pump
       testbenches; open item ``pump_budget``.
   * - CR-4
     - R1's kick reaches the ring within the reference period, K spreads
       from 0.118 to 0.211, and UP's small-pulse gain takes ff_m40C to
       about 19 MHz.
     - serious
     - In part. The line bias now holds a pole of 11 kOhm (rhigh) and a
       14 x 14 um MIM capacitor on the fine input, 3.72 ns at tt_27C by the
       model's pole run. The fine share that falls with band code and UP's
       linearity are not built.
     - The blocks bench's local gain at both ends of the fine range; open
       items ``fine_share`` and ``pump_budget``.
   * - CR-5
     - The loop deck ran Gear at 5 ps, which damps the ring, and the loop
       bench took 31.7 CPU minutes at ff_m40C.
     - serious
     - Every transient after the start runs plain trap (xmu 0.5). Trap
       with xmu 0.4 had run the ring 0.4 % slow. Decks with their own
       ``.tran`` start in Gear and change to trap at a 2 ps pause, and the
       loop runs at a 5 ps step. The loop bench now runs 72 periods with
       the phase step, and its CPU time is in the datasheet. Three decks
       time no edge and keep Gear: the pump's DC run, the ``.noise``
       operating points of the jitter estimate, and a start-up case that
       stopped under trap with a timestep too small, which the start-up
       bench then reruns under Gear and names in its log.
     - The CPU time of every bench at every corner in the datasheet; open
       item ``loop_time``.
   * - CR-6
     - Standby drew at least about 4 mW.
     - moderate
     - The bias grounds the detector's and the driver's references and the
       preset buffers' tail line while ``isolate`` is high, the converter
       turns off its EARLY and INWIN paths, and the divide-by-2's power-up
       pull needs ``divider_on``. Standby draws 6.56 mW at tt_27C: the
       bias 2.56, the pump 2.08, the converter's clock path 1.05 and the
       divider holding SEL 0.84 mW.
     - The blocks bench's standby_power_mw (stretch row), with each
       block's share.
   * - CR-7
     - line_low at ff_m40C had only 6 % of margin, and a faster ring cell
       would take it over.
     - moderate
     - The first ring stays, with line_low at 2.168 GHz at ff_m40C. The
       two-gate ring lowered the band DAC's floor to 9 units of 1/24 and
       gave 2.164 GHz there.
     - The blocks bench at every corner.
   * - CR-8
     - No run started the bias from a supply ramp, and the bias start-up
       testbench found no operating point at -40 C.
     - moderate
     - A weak second start-up pull stays on until a copy of Q2's current
       shows the core conducting, which starts the bandgap at -40 C and
       2.375 V.
     - The start-up bench (``startup``) at every corner with the project
       rows startup_settle and startup_ring, and at both cold crossings
       outside CI.
   * - CR-9
     - npn VCE over 1.4 V in the pump (DN2's idle side 2.32 V, DN1's dump
       side 1.69 V, the UP driver 1.65 V at ff_m40C), and the idle current
       at ss_125C at -0.41 uA.
     - moderate
     - hv NMOS guards on DN2's idle side and DN1's dump side, and DN1 and
       DN2 with two and four emitters, bring every pump npn but the UP
       driver to 1.39 V or less. The UP driver (1.64 V) and the idle
       current (-0.42 uA) are not fixed after three attempts each.
     - The pump and filter testbenches; open items ``pump_vce`` and
       ``pump_dc_ss``.
   * - CR-10
     - A growing alternation within 5 ps read as lock.
     - serious
     - The loop bench judges lock over the periods before the phase step
       and calls a growing period-two alternation over the held periods
       not locked. It prints the peak error beside the mean, and after
       the step the periods until the error stays within 5 ps, failing on
       a slipped cycle.
     - ``tests/test_bench.py`` (a growing alternation inside 5 ps is not
       lock); the loop bench at every corner.
   * - CR-11
     - ``make loop`` ended with make's error and no plot when a row was
       open.
     - moderate
     - ``make loop`` draws the plot whatever the rows say, prints whether
       the loop locked and which rows the sign-off command found met and
       open, and exits by the lock.
     - ``tests/test_summary.py``; the README's command.

Findings on the whole IP
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IP-1
     - DIV_N fell while CLKOUT was high, so the sampler gates set from the
       previous pulse and EARLY stayed fixed.
     - serious
     - DIV_N retimed on CLKOUT's falling edge, and a window-set latch arms
       the gates.
     - Blocks rows sampler_flip, inwin_inner, inwin_outer.
   * - IP-2
     - The trim search aimed the lock at EARLY's flip, 4 to 10 ps early of
       zero period error.
     - serious
     - The window's CLKOUT from its own buffer, and a matched MISSED
       device in group A.
     - Loop rows trim_period_error, period_error, spur.
