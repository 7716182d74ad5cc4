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
     - pump balance, offset binary, code 32 bleeds nothing, 62.5 nA a step
   * - swap, n8
     - in
     - 1.2 V
     - sampler swap for the trim search, N = 8 when high
   * - cal_on
     - in
     - 1.2 V
     - EARLY sampler, swap and MISSED powered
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
areas and estimated wire loads), measured by the blocks and loop benches in
one ``signoff run signoff/mdll.toml`` on a clean clone, the run that
``.ci/run`` makes. None comes from an extracted layout or from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C
     - ss_125C
     - ff_m40C
   * - lowest frequency, band 0, VCTRL 0.8 V (GHz)
     - at most 2.3
     - 1.686
     - 1.242
     - 2.399
   * - highest frequency, band 31, VCTRL 1.8 V (GHz)
     - at least 3.3
     - 4.448
     - 3.306
     - 6.090
   * - least band overlap (%)
     - at least 15
     - 57.4
     - 57.5
     - 56.6
   * - band nearest 3.2 GHz at VCTRL 1.3 V
     -
     - 14
     - 31
     - 4
   * - fine range in that band (% of frequency)
     -
     - 10.7
     - 9.2
     - 12.7
   * - N times dT/dV, slow end / fast end (ps/V)
     - near 250
     - 284 / 258
     - 240 / 225
     - 339 / 292
   * - driver delay into 200 fF per side (ps)
     - at most 40 (stretch)
     - 17.2
     - 21.3
     - 13.9
   * - VCTRL step when boost_on falls in lock (mV)
     - at most 5 (project row)
     - 0.21
     - 0.87
     - 0.07
   * - band chosen by the loop bench's search
     -
     - 14
     - 31
     - 3
   * - TRIM code from the loop bench's static-offset sweep
     -
     - 12
     - 3
     - 17
   * - static offset of detector and pump at TRIM 32 (ps, nominal 0.6 pF and 400 uA)
     -
     - 7.53
     - 9.02
     - 7.25
   * - period error of the first reference period (ps)
     - at least 20
     - 116.2
     - 126.7
     - 34.8
   * - reference periods to lock
     - at most 40
     - 29
     - not measured
     - 27
   * - period error in lock, mean of the last 10 periods (ps)
     - at most 4 (extracted)
     - 1.63
     - not measured
     - 2.72
   * - reference spur from that period error (dBc)
     - at most -35
     - -45.6
     - not measured
     - -41.2
   * - power of both supplies in lock (mW)
     - at most 80 at tt_27C
     - 75.3
     - not measured
     - 84.6

The loop does not lock at ss_125C within its 56 periods, so it has no lock,
period-error or spur figure there. A development run of the loop deck there
with the detector's outputs saved gave UP and DN1 of nearly the same width
while the period error was near 100 ps, and the cause is not found yet. In lock the detector draws 7.61 mA at tt_27C (pdc testbench),
against 5.9 mA in the budget, because its DN2 gate and MISSED now run
whenever the pump does.

Plots
-----

``doc/plots/lock_tt_27C.png`` shows the period error of each reference
period and VCTRL through the loop bench's run at tt_27C, and
``doc/plots/tuning_tt_27C.png`` the line's frequency against band code at
VCTRL 0.8, 1.3 and 1.8 V. Both are schematic, from the run above, drawn by
``mdllclock/plots.py`` as ``make loop`` and ``make line`` draw them.

Run times
---------

CPU times are those that each ngspice run of the benches printed in the run
above, with all six bench corners running side by side on an 8-core machine
that ran nothing else.

.. list-table::
   :header-rows: 1

   * - Bench step
     - tt_27C (s)
     - ss_125C (s)
     - ff_m40C (s)
   * - blocks: line sweep, 96 points
     - 613
     - 530
     - 704
   * - blocks: boost release
     - 29
     - 30
     - 25
   * - loop: closed loop, 56 periods
     - 1551
     - 1307
     - 1855
   * - loop: trim sweep
     - 121
     - 122
     - 150
   * - loop: band search, 5 line points
     - 32
     - 29
     - 39

Outside the sign-off run, the pdc testbench (``benches/pdc_tb.sp``, all 36
cases) took 593 s of CPU at tt_27C, run alone. It gave the 7.61 mA above.

The whole ``.ci/run`` took 34 min 21 s of wall time, with the blocks and
loop benches at all three corners side by side. Each bench's ``minutes`` in
``signoff/mdll.toml`` is at least twice its longest corner (blocks 60, loop
120). The loop bench takes 28 CPU minutes at tt_27C, 24 at ss_125C and 34
at ff_m40C. At ff_m40C that is over the 30 minutes a corner past which the
specification asks for its two-run form, which is not built yet.

Not measured yet
----------------

The z-domain model, the logic, the offset bench and the drawn ring core are
not built. Jitter, relock, cold lock, bandwidth, agreement, the trimmed
offset with mismatch and the standby power have no figure yet, and each
stands in ``signoff/pending``. The reference is taken as noiseless wherever
jitter is estimated.
