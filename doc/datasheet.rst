MDLL clock multiplier datasheet
===============================

The IP multiplies a 400 MHz CML reference to 3.2 GHz (N = 8) or 2.4 GHz
(N = 6) by injecting the reference edge into a three-element npn13G2 CML ring
once per reference period. The loop trims the ring's period through VCTRL so
that the injected edge lands where the ring's own edge would have landed.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Supply
     - Nominal
     - Range
     - Feeds
   * - VCC
     - 2.5 V
     - 2.375 to 2.625 V
     - every CML block, the bias, pump, filter gates and level shifters
   * - VDD
     - 1.2 V
     - 1.14 to 1.26 V
     - the logic, the converter's CMOS side and the control inputs
   * - VSS
     - 0 V
     -
     - substrate and both returns

The IP works from -40 to 125 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - clkin_p, clkin_n
     - in
     - CML, 300 mV per side below VCC
     - 400 MHz reference
   * - out_p, out_n
     - out
     - CML with emitter followers
     - output clock into 200 fF per side
   * - band0 to band4
     - in
     - 1.2 V
     - coarse band, binary, band4 the MSB, higher is faster
   * - trim0 to trim5
     - in
     - 1.2 V
     - pump balance, offset binary, code 32 bleeds nothing, 125 nA a step
   * - swap, n8
     - in
     - 1.2 V
     - sampler swap for the trim search, N = 8 when high
   * - cal_on
     - in
     - 1.2 V
     - EARLY sampler, its dummy data tap and MISSED powered
   * - boost_on
     - in
     - 1.2 V
     - the pump's DN2 tail powered
   * - pump_on
     - in
     - 1.2 V
     - pump, and the detector's DN2 gate and MISSED, powered
   * - line_on, divider_on
     - in
     - 1.2 V
     - standby gates of line and divider
   * - hold
     - in
     - 1.2 V
     - holds the divider with SEL high, so the MUX passes CLKIN
   * - isolate, preset_mid, preset_fast
     - in
     - 1.2 V
     - filter isolation and VCTRL presets to vmid and vfast
   * - rst_n
     - in
     - 1.2 V
     - resets the logic clock divider
   * - clk
     - out
     - 1.2 V
     - 100 MHz logic clock (CLKIN / 4)
   * - early_q, inwin_q
     - out
     - 1.2 V
     - sampler bits, retimed on CLKIN

Measured figures
----------------

All figures are from the schematic (``circuits/`` with the kit's junction
areas and estimated wire loads), measured by the blocks, release and loop
benches in one ``signoff run signoff/mdll.toml`` on a clean clone of
commit 132af3a, the run that ``.ci/run`` makes. None comes from an extracted
layout or from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C
     - ss_125C
     - ff_m40C
   * - lowest frequency, band 0, VCTRL 0.8 V (GHz)
     - at most 2.3
     - 1.521
     - 1.122
     - 2.168
   * - highest frequency, band 31, VCTRL 1.8 V (GHz)
     - at least 3.3
     - 4.744
     - 3.551
     - 6.472
   * - least band overlap (%)
     - at least 15
     - 45.9
     - 42.4
     - 45.2
   * - bands whose fine range holds 3.2 GHz
     -
     - 12 to 15
     - 25 to 30
     - 4 to 5
   * - bands whose fine range holds 2.4 GHz
     -
     - 5 to 6
     - 13 to 15
     - 0 to 1
   * - band that the search picks at VCTRL 1.3 V
     -
     - 13
     - 27
     - 4
   * - fine range in that band (% of frequency)
     -
     - 10.9
     - 9.7
     - 13.0
   * - N times dT/dV over 100 mV at 0.8 V / 1.8 V in that band (ps/V)
     - near 250
     - 292 / 246
     - 248 / 217
     - 358 / 292
   * - driver delay into 200 fF per side (ps)
     - at most 40 (stretch)
     - 17.3
     - 21.3
     - 13.9
   * - VCTRL step when boost_on falls in lock (mV)
     - at most 5 (project row)
     - 1.20
     - 2.29
     - 1.54
   * - band chosen by the loop bench's search
     -
     - 13
     - 27
     - 4
   * - TRIM code from the loop bench's static-offset sweep
     -
     - 11
     - 18
     - 10
   * - static offset of detector and pump at TRIM 32 (ps, nominal 0.6 pF and 400 uA)
     -
     - 13.73
     - 7.60
     - 16.78
   * - period error of the first reference period (ps)
     - at least 20
     - 158.0
     - 141.5
     - 99.8
   * - reference periods to lock
     - at most 40
     - 19
     - not locked
     - not locked
   * - period error in lock, mean of the last 10 periods (ps)
     - at most 4 (extracted)
     - 1.95
     - not measured
     - not measured
   * - reference spur from that period error (dBc)
     - at most -35
     - -44.1
     - not measured
     - not measured
   * - power of both supplies in lock (mW)
     - at most 80 at tt_27C
     - 76.9
     - not measured
     - not measured

At ss_125C the loop settles near -4 ps by period 30 and then breaks into a period-two oscillation that grows about 1.6 times every two periods, to -68 ps at the end of the run. At ff_m40C it settles near -2 ps and then alternates between about -5.6 and +1.9 ps. Runs on modified copies of the sign-off run's ss_125C loop deck (schematic, development runs not kept in the repository) trace this to the three-stage ring. Its near-sinusoidal stages still remember the ring's own last edge when the reference edge passes, so the injected cycle over-corrects the ring's error (a realignment factor near -1 at ss_125C), and the detector's kick on CLKOUT and the proportional kick through R1 take it past -1. The fix is a change to the ring, which is not made yet. The failure notes give the attempts at ss_125C and the runs that found the cause.

The trim sweep and the release deck clock the detector with CLKOUT shaped
as the ring gives it at each corner (levels and edges from
``benches/inject_tb.sp``). The static offset is scaled to ps with the
nominal 0.6 pF and 400 uA at every corner, while the filter now comes to
0.71 pF at tt_27C (pump testbench), so the scaled figures are about 15 %
low. The TRIM bleed spans +-4 uA in 64 steps.

Block figures from the block testbenches (schematic, development runs of
the committed testbenches, not part of CI):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_125C
     - ff_m40C
     - Testbench
   * - EARLY's flip point, INWIN's edges (ps)
     - -3; -23, +23
     - +1; -27, +35
     - -3; -19, +15
     - ``pdc_tb.sp -D window``
   * - detector current in lock / calibrating / standby (mA, budget 5.9 in lock)
     - 5.87 / 6.40 / 5.03
     - 5.79 / 6.30 / 4.95
     - 6.04 / 6.60 / 5.16
     - ``pdc_tb.sp`` quick cases
   * - t_rst, and DN2's dead zone less t_rst, at -100 ps (ps)
     - 37, 15
     - 55, 25
     - 28, 13
     - ``pdc_tb.sp`` quick cases
   * - UP less DN1 after a missed injection at +130 / +200 ps, ``cal_on`` low (ps)
     - 65 / 119
     - 36 / 91
     - 84 / 127
     - ``pdc_tb.sp`` quick cases
   * - TRIM bleed 10 ns after ``pump_on``, against settled (%)
     - -0.02
     - -0.15
     - -0.01
     - ``pump_tb.sp``
   * - pump idle current into VCTRL at 1.3 V (nA, at most 200)
     - -54
     - -413
     - +7
     - ``pump_tb.sp``
   * - pump current in lock / boosting / standby (mA)
     - 2.67 / 4.24 / 0.82
     -
     -
     - ``pump_tb.sp``
   * - filter capacitance (pF)
     - 0.709
     - 0.738
     - 0.679
     - ``pump_tb.sp``
   * - DN2 charge into a following source at 0.8 / 1.3 / 1.8 V (%)
     - 84 / 99.4 / 99.0
     - 80 / 98.4 / 97.7
     - 85 / 99.5 / 99.6
     - ``filter_tb.sp``

These block figures come from runs on the circuits of this tree except the
TRIM step, which was 62.5 nA in those pump testbench runs.

Plots
-----

``doc/plots/lock_tt_27C.png``, ``lock_ss_125C.png`` and ``lock_ff_m40C.png``
show the period error of each reference period and VCTRL through the loop
bench's run at each corner, and ``doc/plots/tuning_tt_27C.png`` the line's
frequency against band code at VCTRL 0.8, 1.3 and 1.8 V. All are schematic,
from the run above, drawn by ``mdllclock/plots.py`` (``make lock-plots`` and
the tuning plot of ``make line``, from that run's waveforms and table).

Run times
---------

CPU times are those that each ngspice run of the benches printed in the run
above, with all nine bench corners running side by side on an 8-core machine
and nothing else, so they are not idle-machine figures.

.. list-table::
   :header-rows: 1

   * - Bench step
     - tt_27C (s)
     - ss_125C (s)
     - ff_m40C (s)
   * - blocks: line sweep, 96 points
     - 633
     - 529
     - 736
   * - blocks: local gain, 4 points
     - 25
     - 22
     - 22
   * - release: boost release
     - 37
     - 31
     - 44
   * - loop: band search, 5 line points
     - 38
     - 37
     - 47
   * - loop: trim sweep, careful start
     - 330
     - 319
     - 353
   * - loop: closed loop, 56 periods
     - 981
     - 831
     - 1274

The loop bench took 22.5 CPU minutes at tt_27C, 19.8 at ss_125C and 27.9 at ff_m40C (band search, trim sweep and closed loop), under the 30 minutes a corner past which the specification asks for its two-run form. On an otherwise idle machine the loop bench at ff_m40C took 29.6 CPU minutes (1777 s: band search 36, trim sweep 347, closed loop 1394), a development run of the same commit, so it stays within 30 minutes by 2 % only, and its closed loop took 9 % more than in the loaded CI run. The whole ``.ci/run`` took 28 min 47 s of wall time. An earlier clean-clone run of the same circuits, on a machine that also ran the crossings and the drift run, took 26, 22 and 33 CPU minutes for the loop bench and 34 min 28 s in all. Each bench's ``minutes`` in ``signoff/mdll.toml`` is at least twice its longest corner (blocks 60, release 5, loop 120).

Outside the sign-off run: the pdc testbench's window sweep took 734 to
808 s of CPU a corner and its quick cases 260 to 319 s, the pump
testbench 402 to 471 s, the filter testbench 48 to 67 s, the divider
check (``mdllclock.divider``) 617 to 697 s, the enable testbench 153 to
179 s, the injection testbench 144 to 174 s, the line step testbench
184 s at tt_27C, the behavioural loop 40 s at tt_27C, and ``make drift``
about 140 to 175 s a temperature. The
crossings' CPU is not recorded per run, because their runs share one
process whose CPU print counts every run that has ended.

Not measured yet
----------------

The z-domain model, the logic, the offset bench and the drawn ring core are
not built. Jitter, relock, cold lock, bandwidth, agreement, the trimmed
offset with mismatch and the standby power have no figure yet, and each
stands in ``signoff/pending``. The reference is taken as noiseless wherever
jitter is estimated.
