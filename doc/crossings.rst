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
    python3 -m mdllclock.crossings --jobs 7
    python3 -m mdllclock.crossings --jobs 6 --block converter
    python3 -m mdllclock.crossings --table

Results
-------

The table below is the run of every block at every crossing on the tree
of the clean-clone CI run on cd74b05 (the first ring, the detector at its
lock budget, the guarded pump, the bias with its second start-up pull),
made by ``python3 -m mdllclock.crossings --jobs 7`` and, after the
converter's testbench reached the kit through ``$PDK_ROOT``, which the
runner then resolved, ``--block converter``. Every block but the bias ran
at every crossing. The findings:

- The detector, pump and filter hold lock-like operation at every
  crossing, with a boost release step of 0.06 to 0.74 mV (at most 5 mV).
  The pump's UP driver (``xpump.xdrive_p``) reaches 1.50 to 1.67 V VCE at
  the cold and the passive crossings, and 1.27 to 1.30 V hot (open item
  ``pump_vce``). Every other npn of the three blocks stays at 1.4 V or
  less, the detector's highest at 1.364 V (typical_cold_high) in the
  detector's own crossings run before this one.
- The dividers' highest VCE is 1.409 V (``xdiv34.xb1c1``,
  typical_cold_high), 1.39 V or less elsewhere (open item ``div_vce``).
  The divider testbench's own checks are made by ``mdllclock.divider`` at
  the three corners of the specification, not at the crossings, so only
  the peaks are read here.
- The ring (MUX, delay cells, line bias) runs at every crossing, with its
  highest VCE 1.17 V.
- The driver's delay is 15.1 to 19.2 ps at 3.2 GHz, its VCE at most
  1.32 V. The converter's VCE is at most 1.21 V. The level shifters switch
  at every crossing.
- The bias start-up testbench's own pseudo-transient still finds no
  operating point at -40 C (slow_cold_low and typical_cold_high). The
  startup bench (``python3 -m mdllclock.startup --crossing NAME``) starts
  the bias, line bias and ring from a 1 us supply ramp there instead.
  V_BG comes to 1.087 V and 1.081 V and the line reference to 91.1 and
  99.6 uA, settled before the end of the ramp, and the ring swings 298
  and 349 mV peak to peak at band 13 and VCTRL 1.3 V. At the other
  crossings the bandgap's Q2 reaches 1.54 to 2.28 V VCE during the
  testbench's 1 us supply ramp, outside normal operation (open item
  ``bias_ramp_vce``).
- VBC stays under 0.66 V everywhere except the bias's Q2 during the ramp
  at the passive crossings (0.75 and 0.80 V).

.. include:: crossings_table.rst
