Logic and model rules
=====================

The rules below bind the logic and the z-domain model, because each closes
a failing case found in the plan. The logic's side of them is described in
the sequencer note, with the logic bench's cases that check it.

Calibration
-----------

- ``cal_on`` is asserted from the start of the band search to the end of
  the trim search. The EARLY sampler is powered only by ``cal_on``, so a
  band search run with it low would read a dead sampler and end on a rail.
- The model returns an invalid EARLY whenever ``cal_on`` is low, and the
  logic bench has a case that fails if the band search runs without it.
- The band search restarts when lock is not reached within a time limit
  after the loop closes. This covers a stored BAND that has gone stale
  through temperature drift or after a change of N, where no loss of lock
  would otherwise occur.

Wake from standby
-----------------

- On wake the PD is held in reset and the pump stays steered to its dump
  until the first injected edge after the divider's release has passed.
  While SEL is held high, CLKOUT follows CLKIN inverted, the window opens on
  CLKOUT alone and DN1 would run for most of a reference period (about
  0.7 V on the filter).
- The divider keeps DIV_N high while ``hold`` is asserted, so the window
  cannot open during hold at all.
- The model's relock run starts from the line bias's measured wake
  transient at each corner, not from a settled line. That transient comes
  from a short transistor run of line bias, ring and pump in the blocks
  bench.

Loop figures
------------

- The lock run starts with N times T at least 20 ps from the reference
  period, so that a dead pump cannot pass. The loop bench closes the loop
  from the fast side with VCTRL preset to vfast for this reason.
- The agreement figure also divides the largest difference after the
  stepped edge by the model's peak response there, and the larger of the
  two shares is reported.
- Where the loop bench falls back to its two-run form, VCTRL is preset to
  where the pump's net charge per reference period is zero, found from two
  short runs, and the period error fails if it still drifts across the ten
  cycles.
