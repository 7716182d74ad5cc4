Logic sequencer
===============

The logic (``rtl/``, top ``mdll_logic``) runs on the 100 MHz clock that the
converter divides from CLKIN, so one logic cycle is four reference cycles.
Its reset is asserted asynchronously and released on the second clock edge
after ``rst_n`` rises. The ``enable``, ``standby`` and ``n8`` pins pass
two-flop synchronisers. EARLY and INWIN come retimed from the converter
and are taken directly, one sample a cycle. Every output is a flip-flop
loaded from the next state, so no control to the analog side can glitch.
The registers are described in the register note.

Power sequence
--------------

A level counter moves one step a cycle towards 7 while the IP is enabled
and out of standby, and towards 0 otherwise. The analog enables are decoded
from it, so the same order holds whatever the pins do, including a request
that reverses halfway.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Level
     - Rising to it
     - Falling from it
   * - 1
     - ``divider_on`` rises, the divider still held
     - ``divider_on`` falls
   * - 2
     - ``line_on`` rises
     - ``line_on`` falls
   * - 3
     - ``isolate`` falls
     - ``isolate`` rises
   * - 4
     - ``inject`` rises, releasing the divider's hold
     - ``inject`` falls, holding SEL high
   * - 7
     - awake: the sequencer may raise ``pump_on``, ``boost_on``,
       ``cal_on`` and the presets
     - the pump, boost, ``cal_on`` and presets fall

The divider is therefore on whenever the line or the pump is, and the pump
is off and the filter isolated before the line or the divider falls, which
keeps the MUX select pair and the divider's clock followers driven
whenever their tails conduct. ``isolate`` falls 40 ns before the pump or a
preset can rise, against the 30 ns that the detector and vfast need after
standby. The hold is released 20 ns after ``line_on``, and the pump waits
three cycles (twelve reference cycles) more, so the first injected edge has
passed before the detector and pump run. ``inject`` low drives the
divider's ``hold`` high.

From the fall of the ``standby`` pin the hold is released after 6 cycles
(24 reference cycles) and the pump is on after 9. An asynchronous reset
drops every enable at once, because the same reset stops the logic clock
in the converter. The order is kept again on the power-up after release.

Cold lock
---------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Step
     - Cycles
     - What runs
   * - synchroniser and power-up
     - 2 + 7
     - the levels above
   * - band search
     - 50
     - VCTRL preset to vmid, pump off, ``cal_on`` high, five steps from
       code 16 of 2 settling cycles and 8 samples of EARLY, a majority of
       5 or more early clearing the step's bit
   * - close
     - 3
     - both presets off for a cycle, then ``preset_fast`` for two
   * - settle
     - 8
     - ``preset_fast`` falls as ``pump_on`` and ``boost_on`` rise
   * - trim search
     - 130
     - five steps with SWAP = 0 and five with SWAP = 1, each of 5 settling
       cycles and 8 samples, EARLY inverted while SWAP = 1
   * - lock count
     - 16
     - ``cal_on`` and ``boost_on`` off, 16 samples in a row with INWIN high

Each trim pass tests even codes (steps of 2) from code 32, and its result
a stands for the odd code 2a + 1 between the last two codes tested. The
mean of the two passes, a + b + 1, is then a whole 6-bit code and is
applied exactly. A tie of four early samples against four counts as slow
in both searches. Lock is lost after 4 samples in a row with INWIN low,
and the loss starts the band search again.

The band search also starts again when lock has not come 256 cycles
(2.56 us) after the pump was switched on. That limit covers the trim search
of a cold lock (138 cycles from the loop closing) and catches a stored band
that drifted in standby or no longer fits after a change of N (R2-3).

Calibration fails when the band search ends at code 0 or 31 with its last
step asking to go further, which for a binary search from code 16 means
every step decided the same way, or when a trim pass ends at 0 or 31 in the
same way. ``fail`` then rises and ``lock`` stays low, the codes stay where
the search left them, the pump is off and VCTRL is held at vmid. The state
holds until enable falls or N changes.

Standby, wake and N
-------------------

In standby the sequencer holds its state, and a search or wait in progress
starts its step again from the settling on wake. Lock falls on the same
edge as ``pump_on``, and the lock count starts again from zero on wake
(DR-10). A sequencer that was locked goes back to the lock count on wake,
with VCTRL as the filter kept it and no preset.

Each N has its own BAND and TRIM pair. The first use of an N calibrates its
pair. A change of N clears lock at once, also in standby, and the new N
runs from its stored pair if it has one (both presets, settle, lock count,
no search) or calibrates otherwise (DR-11). A drop of enable stops the
sequencer and keeps the pairs, and the next enable runs from them.

Defined behaviour of bad sequences
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Sequence
     - Behaviour
   * - reset during a search
     - every output to its reset value at once (``isolate`` high, codes 16
       and 32, all else low), both pairs forgotten, a cold lock after
       release if enable is high
   * - standby during calibration
     - held in place with the pump, presets and ``cal_on`` off, the step
       in progress repeated on wake
   * - N changed in lock
     - lock cleared two cycles after the pin, the new N run from its pair
       or calibrated
   * - N changed in standby
     - as above, acted on at wake
   * - enable dropped during a search
     - power-down in order, sequencer idle, pair of that N not valid, a
       new calibration on the next enable
   * - write to STATUS, LOCK_COUNT or an unused address
     - ignored
   * - code write while that N calibrates
     - dropped, even with the override bit set
   * - band search ending on a rail still asking to go further
     - ``fail`` high, band kept at 0 or 31
   * - trim pass ending on a rail
     - ``fail`` high, TRIM kept at the code the pass ended on (0 or 62)
