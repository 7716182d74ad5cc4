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

Verification
------------

Every run below was made with ``python3 -m mdllclock.logic`` on this tree.
The bench's figures come from the z-domain model with its typical parameter
sets for N = 8 and N = 6 (the tt_27C line from the blocks bench on the
schematic, the other figures typed in), not from transistors.

- The reset test (``reset``) compiles the RTL and its reset testbench in
  Icarus 13. It drives every input, holds ``rst_n`` low for 4 cycles and
  watches every output for X or Z from the first cycle of reset to 400
  cycles after it, with enable high and EARLY from an LFSR so that both
  searches run. It gave ``reset_unknowns = 0``. A copy with the reset of
  ``boost_on`` removed gives 1.
- Yosys (``read_slang`` and ``synth -top mdll_logic``) maps the RTL to 831
  cells, 125 of them flip-flops, with no latch.
- The cocotb bench (``bench``) closes the logic's loops around the model.
  Each logic cycle steps the model four reference periods under that
  cycle's outputs, and the logic takes EARLY and INWIN of the last. EARLY
  is driven X where the model gives no decision (``cal_on`` low), and both
  bits are driven low while ``isolate`` is high, as the converter holds
  them. The ``n8`` pin picks the parameter set, since the divider takes it
  directly. All 17 cases passed (``failures = 0``, ``cases = 17``).

Besides its own outcome, every case holds these rules at every cycle:

- no output is X or Z, and STATUS agrees with ``lock`` and ``fail``
- ``divider_on`` is high whenever ``line_on`` or ``pump_on`` is, ``line_on``
  rises a cycle or more after ``divider_on``, and ``inject`` a cycle or
  more after ``line_on``
- neither the pump nor a preset is on while isolated, and ``isolate`` has
  been low for 3 cycles when one of them rises
- ``pump_on`` rises only after an injected edge since the hold's release
- ``line_on`` falls only after the pump is off and the filter isolated, and
  ``divider_on`` only after ``line_on``, except under reset
- ``cal_on`` is high in every cycle of a search, and ``cal_on`` and
  ``boost_on`` are low in lock
- lock rises only after 16 samples in a row with INWIN high, each taken
  while acquiring and awake

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Case
     - What it checks
     - Result
   * - cold_lock_n8
     - lock from enable at N = 8 within 3 us with the period error within
       5 ps, the states in order, 50 band search cycles from code 16, the
       close and settle timing, boost from the close to the end of trim,
       130 trim cycles with SWAP high in the second half, the registers
     - passed, 2.17 us
   * - cold_lock_n6
     - the same at N = 6, with the N = 8 pair untouched
     - passed, 2.17 us
   * - band_rail
     - a line at half speed, so every band is slow: ``fail`` high and
       ``lock`` low from the end of the band search on, band 31 kept, pump
       off, cleared by enable
     - passed
   * - trim_rail
     - 10 uA of leak, beyond the trim range: ``fail`` from the trim search,
       TRIM 0 kept, band kept
     - passed
   * - sampler_offset
     - a 6 ps sampler offset, which the SWAP mean must remove: period error
       within 1.5 ps in lock (DR-3)
     - passed, 0.00 ps
   * - pump_offset
     - 1 uA of leak, which TRIM 24 takes up: TRIM within a code of 24 and
       the period error within 1 ps
     - passed, TRIM 25, 0.73 ps
   * - band_search_from_16
     - the line slowed to put band 16 at 2.9 GHz at vmid: missed injections
       in the first step, which reads slow (band 24 next), then lock (DR-6)
     - passed
   * - wake_release
     - standby in lock for 2 us: lock falls with ``pump_on``, codes kept,
       LOCK_COUNT 0, then on wake no calibration or preset, lock back
       within 27 cycles and the period error within 5 ps within 20
       reference periods of the hold's release (R2-2, DR-10)
     - passed, 4 periods after the release, 24 after the pin
   * - reset_in_search
     - reset in the band search: reset values at once, then a full cold
       lock
     - passed
   * - standby_in_calibration
     - standby in the band search and in the trim search: the state held,
       the pump and ``cal_on`` off, the trim search resumed, one band
       search only, lock
     - passed
   * - n_change_in_lock
     - N changed in lock: lock cleared, N = 6 calibrated, N = 8's pair
       kept, and back at N = 8 a run from that pair with no search
     - passed
   * - n_change_in_standby
     - N changed in standby: N = 6 calibrated at wake, no lock before
     - passed
   * - enable_drop_in_search
     - enable dropped in the band search: idle, powered down, then a new
       cold lock
     - passed
   * - register_access
     - writes to STATUS, LOCK_COUNT, addresses 0x7 to 0xF and a code
       without override ignored, unused addresses read zero, the
       register's enable and standby act as the pins do
     - passed
   * - override_in_calibration
     - overrides set in the band search: writes to N = 8 dropped, writes to
       N = 6 taken, N = 6 then run from the written codes with no search
     - passed
   * - lock_loss
     - three samples outside the window keep lock, four lose it at the
       fourth, then a band search from 16 and lock
     - passed
   * - lock_timeout
     - the line 30 % faster during standby, so the stored band is stale:
       the band search starts 256 cycles after the pump came on, and lock
       comes at a lower band (R2-3)
     - passed

The pytest tests run the bench on copies with planted bugs: ``cal_on`` for
the trim alone fails the cold lock cases on the ``cal_on`` rule (R2-1), a
trim that keeps its first pass fails sampler_offset, an inverted trim
decision fails pump_offset, lock kept in standby fails wake_release, and
lock after 12 samples fails cold_lock_n8.

The model lets VCTRL run past the line's fine range down to 0 V, where
band 13 still reaches the reference with the line 15 % faster. The
lock_timeout case therefore makes the line 30 % faster to leave the stored
band stale. The bench does not cover a wake transient of the line, since the
typical set has none yet.
