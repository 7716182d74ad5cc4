Crossings
=========

Each block's shortest bench is run once at six crossings of process,
passives, supply and temperature, outside CI. We read every npn's peak VCE
and VBC over the whole run against the 1.4 V rule (DR-9, TR-8), and each
bench's own figures to see that the block still works. All runs are on the
schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors and capacitors
     - HBT
     - Temperature (C)
     - VDD / VCC (V)
   * - slow_cold_low
     - ss
     - wcs
     - wcs
     - -40
     - 1.14 / 2.375
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 125
     - 1.14 / 2.375
   * - slow_devices_fast_passives
     - ss
     - bcs
     - wcs
     - 27
     - 1.2 / 2.5
   * - fast_devices_slow_passives
     - ff
     - wcs
     - bcs
     - 27
     - 1.2 / 2.5
   * - typical_hot_high
     - tt
     - typ
     - typ
     - 125
     - 1.26 / 2.625
   * - typical_cold_high
     - tt
     - typ
     - typ
     - -40
     - 1.26 / 2.625

The benches are ``benches/bias_start_tb.sp`` (bias), ``benches/level_tb.sp``,
``benches/converter_tb.sp``, ``benches/driver_tb.sp``, ``benches/div_tb.sp``
(both dividers), ``benches/line_step_tb.sp`` (MUX, delay cells and line
bias) and the release bench's deck (detector, pump and filter in lock, with
the careful start). The commands are:

::

    make kit
    python3 -m mdllclock.crossings --jobs 3
    python3 -m mdllclock.crossings --jobs 3 --block "mux, delay and line_bias"
    python3 -m mdllclock.crossings --table

The second command ran the line step bench again after its crossing scan
was changed to stop at the last crossing, because its last, failing
measurement had voided every first run of it.

Results
-------

Every block but the bias ran at every crossing. The findings:

- The detector, pump and filter hold lock-like operation at every
  crossing, with a boost release step of 0.38 to 3.83 mV (at most 5 mV).
  These release decks still had square CLKOUT, because they ran before the
  ring-shaped clocks went in. The pump's DN2 idle side reaches 1.76 to
  2.12 V VCE at every crossing, and with DN1's dump side and the UP driver
  1 to 4 pump npn are over 1.4 V (open item ``pump_vce``). The detector's
  highest VCE was 1.404 V (``xpdc.xqp5``, typical_cold_high) in the same
  runs. After its currents were scaled to the lock budget, the release
  deck ran again at the six crossings
  (``python3 -m mdllclock.crossings --jobs 1 --block "pdc, pump and
  filter"``, ring-shaped CLKOUT). The detector's highest VCE is then
  1.364 V (``xpdc.xqp5``, typical_cold_high) and 1.35 V or less
  elsewhere, and the release step is 0.51 to 3.66 mV. The table below
  still holds the earlier run.
- The dividers' highest VCE is 1.409 V (``xdiv34.xb1c1``,
  typical_cold_high), 1.39 V or less elsewhere (open item ``div_vce``).
  The divider testbench's own checks are made by ``mdllclock.divider`` at
  the three corners of the specification, not at the crossings, so only
  the peaks are read here.
- The ring (MUX, delay cells, line bias) runs at every crossing, with its
  highest VCE 1.17 V. Its period settles in 1.0 to 3.7 ns (10 to 90 %)
  after a VCTRL step, slowest at fast_hot_low (open item ``line_step``).
- The driver's delay is 15.1 to 19.2 ps at 3.2 GHz, its VCE at most
  1.32 V. The converter makes no bit error, VCE at most 1.22 V. The level
  shifters switch at every crossing.
- The bias start-up testbench finds no operating point at -40 C
  (slow_cold_low and typical_cold_high), and with the present bias its
  pseudo-transient still stops with "timestep too small" at slow_cold_low.
  The startup bench (``python3 -m mdllclock.startup --crossing NAME``)
  starts the bias, line bias and ring from a 1 us supply ramp there
  instead. V_BG comes to 1.087 V and 1.081 V and the line reference to 91.1
  and 99.6 uA, settled before the end of the ramp, and the ring swings 298
  and 349 mV peak to peak at band 13 and VCTRL 1.3 V. Before the start-up was changed,
  the same run at slow_cold_low left V_BG at 0.548 V (failure notes). At the
  other crossings its Q2 reaches 1.74 to 2.32 V VCE during the 1 us supply
  ramp, outside normal operation; in the release decks, in operation, it
  stays at 1.36 V or less (open item ``bias_ramp_vce``).
- VBC stays under 0.66 V everywhere. The highest values are on the bench's
  own CML load stand-in on INWIN.

.. include:: crossings_table.rst
