Design failures
===============

Each note gives what failed, the cause and the fix. Notes are grouped by
block and kept in the order they were met. Unless a note names another
run, its figures come from the block's own testbench in ``benches/`` on
the schematic, at tt_27C or at the corner it names. Some of those decks
were development copies and are not in the repository.

Ring and line bias
------------------

- The operating point would not converge with ``.ic`` on the ring outputs.
  The line testbench now starts from the balanced operating point and a
  real CLKIN edge passed by the MUX.
- With a 300 mV load drop CLKOUT swung only about 100 mV, because a
  three-stage CML ring runs near-sinusoidal. The drop was raised to 450 mV
  (0.18 VCC), which gives about 180 mV per side. A latch pair at 25 % of the
  tail gave nothing at these speeds and was removed.
- At low bands the triode PMOS load alone pushed vload near 1.6 V, where the
  PMOS sat close to saturation and the common-mode drop fell to 0.1 V. A
  750 ohm rppd in parallel with each load fixed it.
- The first corner runs gave line_high 2.79 GHz at ss_125C and line_low
  2.77 GHz at ff_m40C. A DAC cascode gated at VDD left the mirrors in
  triode at 1.14 V, the swing reference moved with the resistor corner, and
  the loads ran out of strength at band 31. The switches now scale with
  their mirrors, the drop comes from an rhigh divider of VCC, and the loads
  were widened from 48 to 64 um.
- The standby switch in the unit mirror's drain starved it at VDD = 1.14 V
  (78 uA instead of 100 uA). A lower-overdrive mirror and a 40 um switch
  fixed it.
- The fine gain came out at 203/184 ps/V with a 55 kOhm V-to-I resistor and
  332/271 ps/V with 42 kOhm, and was first set with 48 kOhm.
- In the closed loop the ring's frequency followed VCTRL about 20 ns late,
  so VCTRL ran to 0.35 V while the period error barely moved, and the loop
  never locked. Every other block swapped alone into the behavioural loop
  locked. The element delay follows vload, and the vload amplifier ran on
  12.5 uA into a 0.6 pF hold capacitor, a pole at 6.3 MHz. The hold
  capacitor was removed, the amplifier runs at 400 uA with a x4 output
  mirror, the DAC and tail-line mirrors were shortened, and the fine
  resistor went back to 42 kOhm to keep the gain. The period now settles in
  about 2 ns (10 to 90 %) after a VCTRL step at tt_27C.
- That change cost line_high at ss_125C, which fell from 3.54 GHz to
  3.06 GHz (blocks bench), below the specification's 3.3 GHz. The 2.25 um
  PMOS diode at the top of the band DAC needed 2.01 V of gate drive at band
  31, which left the DAC's NMOS mirrors 0.36 V and cut each tail by 14 %.
  The diode was widened to 3.6 um, the x8 tail-line mirror to 28.8 um, and
  the DAC mirrors lengthened to 0.6 um to hold band 0 down at ff_m40C.
- Band 0 still ran at 2.42 GHz at ff_m40C, over the 2.3 GHz row, because
  the reference and the DAC there run about 22 % above tt, and band 31 fell
  about 9 % short of its ratio to band 0 at ss_125C, where the narrow DAC
  diode needed 1.75 V of gate drive and left the DAC mirrors 0.66 V. The
  floor is now 11/17 of the reference and the unit 1/17, and the DAC diode
  and line mirror are twice as wide. Blocks bench at every corner: band 0
  runs at 1.52, 1.12 and 2.17 GHz and band 31 at 4.74, 3.55 and 6.47 GHz
  (tt_27C, ss_125C, ff_m40C).
- With band 0 that low, the line sweep at ss_125C failed: band 0 at 0.8 V
  runs at 1.12 GHz and only three cycles fell between 3 and 7 ns. Every
  line point now runs to 8 ns.
- The fine gain still spreads 217 to 358 ps/V over the corners in the band
  that the search picks (blocks bench, local slope over 100 mV), against
  199 to 390 ps/V before the band change. The V-to-I is already
  ratiometric (its share of the line current is 14.2 to 16.1 % at every
  corner and band in development DC sweeps of the line bias), so the spread
  comes from the ring's frequency-to-current law at each corner's band. A
  fine share that grows with the band code would level it and is not built.
- The three slow RC stages (300 fF of MIM per side) left the ring's error
  after an injection at -1.0 to -1.4 times its error before it within
  30 ps of lock, a period-two orbit at ss_125C and ff_m40C (the review of
  the loop at the corners, CR-1). Each stage was still mid-swing from the
  ring's last edge when the reference edge passed. The stages were
  replaced by five light gates with no load capacitors (two in each delay
  cell, one in the MUX), with D2's output gate three times as wide. That
  ring was taken out again, for the static period error below.
- Under trap the pseudo-transient start stopped with "timestep too small"
  in development line and injection decks. The start now runs under Gear
  and the transient after it under trap.
- The new ring ran at 279.6 ps with the real divider and detector on
  CLKOUT (tt_27C, band 13 at 1.3 V, development injection deck with SEL
  held low), but at 312.5 ps in the line bench, whose three 0.9 mA pair
  loads stood in for them. The light gates feel the input capacitance of
  every load, so the band search of the blocks bench would have picked a
  band whose real fine range missed 3.2 GHz. One pair load at 0.5 mA now
  stands in for the detector and both dividers and gave 282.5 ps in the
  same deck.
- With the lighter load band 0 at 0.8 V ran at 2.37 GHz at ff_m40C
  (development line deck), over the 2.3 GHz row. The band unit went from
  1/17 to 1/22 of the reference and the floor from 11 to 9 units, which
  gave 2.083 GHz there and 3.573 GHz for band 31 at 1.8 V at ss_125C
  (blocks bench). The load drop went from 0.19 to 0.17 VCC at the same
  time, because the settled gates swung 335 to 370 mV per side.
- The fine input's pole came out at 37.8, 46.4 and 57.3 MHz (ss_125C,
  tt_27C, ff_m40C, AC run of the line bias) with an rppd, because rppd and
  cap_cmim together spread 1.53 to 1 over the corners against the 1.5 to
  1 of the 40 to 60 MHz window. An rhigh, which spreads 1.11 to 1 where
  rppd spreads 1.25 to 1, gave 42.4, 46.0 and 58.0 MHz.
- With the MUX at one light gate the ring's error after an injection was
  -0.6 to -0.7 times its error before it at tt_27C (development injection
  deck with the real divider, detector and driver, band 13 near 312.5 ps).
  The ring's own gates kept almost nothing of the error (slopes under
  0.04), but the MUX's delay from CLKIN fell by half of any lag. SEL falls
  about 30 ps after the later of CLKIN and the ring's own edge, and the
  select pair's return to the ring path dented the MUX output while it
  was still rising, so a later ring edge gave an earlier injected edge.
  Four times the select follower current changed nothing (-0.74), and a
  neutralizing pair on the ring input made it worse (-0.99). A MUX at
  twice the current finishes its rise before SEL falls. It gave -0.07 at
  tt_27C with the stronger followers, and -0.10 and -0.09 at ss_125C and
  ff_m40C with the followers as before (fits over five kicks, with the
  ring 20 to 30 ps early). Its speed moved band 0 at
  0.8 V at ff_m40C to 2.16 GHz, so the band unit went to 1/24.
- The twice-wide MUX still missed the 0.3 limit once the ring's own edge
  lagged CLKIN, as it does with the free-running period at 312.5 ps. The
  injection bench gave r = -0.45 to -0.74 over six kicks at tt_27C (band
  13, 1.300 V, leads -9 to +39 ps) and -0.38 to -0.92 at ff_m40C (band 5,
  1.486 V) before its lead left the 30 ps of lock. The MUX crossed zero
  24 ps after CLKIN when SEL fell late, and 35 ps when SEL fell 22 ps
  after CLKIN, and D1 and D2 followed the dented MUX output with another
  quarter of the lag. A bleed of 10 % of the MUX tail on each idle
  emitter node, so that the select pair's return finds it near its
  working level, gave -0.48 at tt_27C (development injection deck, fit
  over five kicks). These are the three attempts on r (one light gate,
  twice a light gate, the bleed), and the twice-wide MUX without the
  bleed is kept. SEL's fall about 30 ps after the later of CLKIN and the
  ring's own edge is set by the divider and is the next thing to move.
- SEL taken to the select pair through one more light gate, about 40 ps
  later, moved the ring's open-loop lead on CLKIN from about +13 to about
  +3 ps at tt_27C and from about +18 to +11 ps at ss_125C, but left r
  where it was: -0.90, -0.42 and -0.38 for the first three kicks at
  ss_125C. At tt_27C the bench gave no figure, because the ring still
  alternated by about 8 ps when the first kick came. Development runs of
  the injection bench on the merged tree, with and without the buffer,
  at tt_27C and ss_125C. Not kept.
- In the closed loop the two-gate ring settled smoothly, and the 20 ps
  reference phase step settled within one period, but at a static period
  error of +21.9 ps at tt_27C, +12 ps at ss_125C and +23.3 ps at ff_m40C
  (development runs of the loop bench on the two-gate ring with the
  detector and pump before their repairs; +19.6 ps at ff_m40C when the
  trim sweep still took the first ring's CLKOUT shape). The loop aligns
  the ring's own N-th edge with CLKIN as the detector's dummy MUX sees
  them, and the light MUX's CLKIN path then ran about 20 ps slower than
  its ring path, so the injected cycle was that much long. Lock needs the
  period error within 5 ps, and lock_typical, met with the first ring,
  would have failed, so the first ring stays in the IP. The two-gate ring
  for the next attempt: the MUX twice a light gate (tail 24 um ng=4, PMOS
  16 um ng=4, rppd 2 x 23.2 um), D1 two light gates (tail 12 um ng=2, PMOS
  8 um ng=2, rppd 1 x 23.2 um, 5 fF of wire per side), D2 a light gate and
  one at three times its width, the band unit at 1/24 of the reference
  over a floor of 9 units, the load drop at 0.17 VCC, and the fine input
  behind 11 kOhm of rhigh and a 14 x 14 um cap_cmim (46 MHz at tt_27C).
  It gave band 0 at 0.8 V at 1.669, 1.275 and 2.164 GHz, band 31 at 1.8 V
  at 4.964, 3.649 and 6.627 GHz and an overlap of 38.2, 43.7 and 35.6 %
  (tt_27C, ss_125C, ff_m40C, blocks bench), and drew 2.36 to 2.61 mA
  against 5.95 mA. It needs a dummy MUX in the detector that copies the
  light MUX at the ring's own band current, or an injection path whose
  delay matches the ring path at lock.
- The two-gate ring went into the IP with a detector dummy MUX that
  copies the ring's MUX and D1's first gate on the ring's own tail and load
  lines (see Detector). With that alone the loop settled smoothly at a
  static period error of +7.0, +7.5 and +17.5 ps (tt_27C, ss_125C,
  ff_m40C, development runs of the loop bench on e758701). A copy of the
  tt_27C loop deck with the MUX, copy and D1 nodes saved (34 periods,
  development run) showed the CLKIN copy within 0.01 ps of the ring's
  MUX, but SEL rose 5 ps after the MUX output's crossing on CLKOUT's N-th
  fall and fell 3.5 ps after its crossing on the injected edge. Both edges
  of SEL thus landed in the middle of a MUX transition. The N-th fall left
  the MUX 3.6 ps late, and D1 and D2 passed the two dented edges 4.6 and
  3.4 ps slower than a clean one, so the injected cycle ran 6.5 ps long.
  SEL now reaches the select pair through one light gate in the MUX
  (copied in the dummy MUX with the rest of it). The loop then locked in
  14 and 16 periods at tt_27C and ss_125C with a period error of 0.14 and
  0.05 ps (development runs of the loop bench).
- At ff_m40C the same tree settled to a static period error of +11.5 ps,
  and the first reference period's error came to 19.2 ps, under the 20 ps
  of lock_start, because vfast (1.716 V there) sat below the 1.724 V at
  which band 5 locked: the loop closed from the slow side. vfast now sits
  at 1.85 V nominal, which gave 20.4 ps at ff_m40C and 73.7 and 84.9 ps at
  tt_27C and ss_125C (development runs of the loop bench on 79a9397). The
  static error at ff_m40C stayed at +11.4 ps. A copy of the ff_m40C loop
  deck with the detector's nodes saved (34 periods, development run) showed
  the detector locked with its CLKIN copy 6.5 ps late on its CLKOUT copy at
  the threshold, and the CLKOUT copy 2 ps slower than the ring's MUX. The
  trim sweep measures the offset with VCTRL near 1.3 V, while the loop locks
  at 1.72 V at ff_m40C, near the fine range's end, because band 5's step
  there (about 5 %) is larger than the fine range above 1.3 V. These are
  the three attempts at ff_m40C (a fixed dummy MUX, the copying dummy MUX,
  the select buffer). Trimming at the lock voltage and a fine share that
  falls with band code are the next steps.

Divider
-------

- SEL = TCQ AND NOT(CLKIN AND CLKOUT) glitched at the first CLKOUT fall of
  the count, because CLKOUT falls before TCQ. SEL now takes the retiming
  master, which is already low then: SEL = TCQ AND (NOT CLKIN OR M).
- Hold cannot force a stage by pulling its threshold above VCC. Each forced
  stage is arranged so that its input side wins when the threshold is
  pulled down.
- Freezing the divide-by-2 in hold left the counter's opaque latches
  random. The counter is forced while the divide-by-2 runs, so SEL falls at
  the first or second overlap after release.
- DIV_N = NOT TCQ opened the detector window during hold and in the slaved
  period after release, and DN1 then ran for most of a reference period.
  DIV_N now comes from its own latch, which stays high in hold.
- The DIV_N latch taking the retiming master missed at 5.3 GHz, because two
  latch delays did not fit in half a period. It now decodes the counter.
- Hold forcing failed at ss_125C with 12 kOhm and a 2 um NMOS. 6 kOhm and
  10 um fixed it.
- Standby left 1.3 mA flowing, because an lv PMOS pull-down with its body
  at VDD left the gate line at 0.55 V. An lv inverter and NMOS pull-down
  replaced it.
- In the whole IP's start, with the clock static, the divide-by-2's
  holding latch sat exactly balanced (both outputs at 2.180 V) while its
  tail came up. While hold is high a 40 kohm pull on one output now gives
  it a defined state. Alone it did not cure the start failure below, and
  it draws about 50 uA all through standby. Taken out again after the start
  had been cured, the whole IP's start failed at tt_27C in a clean-clone
  sign-off run, so it stays.
- That pull drew 43 uA from VCC in standby at tt_27C (standby bench). A
  switch gated by ``divider_on`` in series with it now cuts it in standby,
  where the tails are off, and keeps it at power-up, where ``divider_on``
  is high with ``hold``.
- The divider testbench's check printed PASS with no data, could not fail
  the run, and measured DIV_N's lead against the CLKIN edge one reference
  period late (2761.1 ps where the figure is 261.1 ps). It is now
  ``python3 -m mdllclock.divider``, which runs the testbench in a fresh
  folder and exits non-zero on any failure. Two of its old waveforms held
  repeated time stamps at wrdata's default 9 digits, so its decks now
  write 16.
- At 6.0 GHz, outside the ring's range, the divide-by-2 missed one clock
  about 1.3 ns after hold fell at tt_27C and ss_125C, so the first SEL
  count was 7. It did not happen at 5.6 or 6.5 GHz, nor at ff_m40C. The
  likely cause, not checked, is hold releasing close to a clock edge. At
  8 GHz at ss_125C the chain opened no window in one reference period.

- DIV_N came from a latch open while CLKOUT is high, so it fell on the
  rising edge that starts the last cycle before injection, 118 ps before
  CLKOUT's N-th falling edge at tt_27C, and the detector's sampler gates,
  armed on DIV_N or SEL, set from the previous CLKOUT pulse (see Detector).
  The block benches had driven DIV_N from a stand-in that falls after the
  N-th falling edge, as the architecture places it. That signal now passes
  one more latch, open while CLKOUT is low, so DIV_N falls 18 to 32 ps
  after the N-th falling edge and stays high in hold as before (sampler
  sweep and divider check, development runs).

Detector
--------

- In the whole IP EARLY never followed the phase: with the real divider
  the sampler sweep read EARLY constant at either SWAP and INWIN high from
  -62 to +31 ps at tt_27C (development run on 99d9194's bench with the
  earlier circuits). The gates, armed on DIV_N low or SEL high, armed while
  both dummy MUX outputs still carried the previous CLKOUT pulse, so
  group A and group B set from that one pulse through two paths. No block
  bench drove the detector from the real divider. The gates now arm from
  a latch that the window sets and DIV_N holds, so they arm with the PD,
  after the CLKOUT copy has fallen.
- A first arm latch set on the CLKOUT copy itself, against a level half
  of vbb's drop below VCC, so that it would set only once that copy was
  well down. It set at the right time but lost its hold when the copy
  fell again at the compared edge, because its hold pair had only 60 mV
  over that level and the falling edge, coupled through the set device,
  pulled the held output down. EARLY never changed at tt_27C and ss_125C
  (development sweeps). The window-set latch holds against vbb, as the
  gates do.
- The careful start of the inject bench's free-running deck stopped with
  a timestep too small on a ring gate at tt_27C once the arm latch was in
  (blocks bench, development run). The same deck started from 25 ps
  steps, so a start that fails runs again once from 25 ps.

- When CLKIN switched, the bias lines and the tail gate line bounced 15 to
  25 mV and set the arm and DN1 latches outside the window. Larger cmim
  decoupling fixed it.
- UP reached only half swing before the reset arrived. The reset now comes
  from a separate gate after UP AND DN1.
- UP reached the arm latch through a level-2 follower and DN1 through
  level 1, which gave a gain of 1.5 near zero error. A symmetric RST gate
  fixed it.
- The kit's ``w`` is the total width, so ``w=8u ng=8`` is 8 um, and the
  switched tails ran at half current. The switches are now 80 um (lv) and
  100 um (hv).
- A plain SEL AND CLKOUT falls again with CLKOUT, so for errors earlier than
  half an output period EARLY read late. The sampler data is now a latch
  meaning "CLKOUT has risen", and the matched clock gate is the same latch
  set by CLKIN.
- The single-ended level-2 clock had only 50 mV of overdrive. Differential
  followers fixed it.
- The sampler offset was -12 ps, because the data gate carried more load
  than the clock gate. A 2.2 um matching cmim on the clock gate fixed it.
- The clock followers at 0.1 mA set the crossing time with their falling
  side at ss_125C. They now run at 0.2 mA.
- At ss_125C the closed loop, started 127 ps fast, corrected only about
  0.5 ps a reference period and had not locked after 56 periods. A copy of
  the loop deck there with the detector's nodes saved showed UP and DN1
  both about 78 ps wide at 80 ps error. Every latch that holds against vbb
  (UP, DN1 and both sampler gates) swung only 0.27 V at ss_125C, so its
  unset level sat 0.09 V under vbb, and each set itself about 80 ps after
  arming. The same fault skewed the sampler clock gate (the review's 48 ps).
  Larger loads give these latches at least 0.33 V at ss_125C, and the loop
  deck there now pulls down about 5 ps a period.
- Setting vbb at mid-swing instead took the arm latch's margin at ss_125C:
  it drifted to armed, re-armed after every reset, and DN1 ran 1.1 ns wide
  at +120 ps (pdc testbench, intermediate circuit). Reverted.
- The dead spot near +110 to +135 ps: the window closed before the arm
  latch could set (about 20 ps behind its follower), and MISSED needed SEL
  still low. MISSED now stores the arm latch low on CLKIN's rising edge
  (``pdc_tb -D deadspot``).
- With three identical samplers the data gate and its buffer each carried
  one sampler input more than the clock side, so EARLY flipped at -13 ps at
  tt_27C (``pdc_tb -D window``, intermediate circuit). Capacitors on the
  clock side in place of those inputs bring the flip to -1 to -3 ps at
  every corner. This is a match sized at tt_27C, not one by construction.
- The larger swings lifted the window and CLKIN followers to 1.43 V VCE at
  ff_m40C and VCC 2.625 V. A 2 kohm collector resistor on each fixed it.
- Isolating each switched group's gate line with 2 kohm and 600 fF starved
  every tail in the pdc testbench, whose precharge covers iref only.
  Dropped. lv PMOS keepers hold the switched tail sources at VDD while off.
- In ngspice a one-element vector can't be indexed, and the failed ``let``
  keeps its old value, so one quick-mode case ran at the wrong error. The
  testbench's case lists hold at least two values.
- The first dummy MUX of the two-gate ring held the CLKIN copy's ring
  input low. When SEL fell 55 to 75 ps after CLKIN in the trim deck, the
  copy switched back to that low input before its CLKIN edge had reached
  the detector's threshold, UP was never set, DN1 ran unreset, and VCTRL
  fell to 0.2 V within 5 ns (development run of the loop bench's trim
  sweep at tt_27C). The CLKIN copy is now wired exactly as the ring's MUX,
  with CLKOUT on its ring input. The window and MISSED keep a fixed CLKIN
  copy of their own, because they must see CLKIN's edge with SEL low.
- The CLKOUT copy first took CLKIN on its idle input, as the ring's MUX
  does. CLKIN's rising edge then delayed that copy's N-th edge by 4.8 ps
  against its other edges (the same development copy of the loop deck),
  where the ring's own cycles see no CLKIN edge. Its idle input is now
  held low.
- The trim sweep's clocks align CLKIN and CLKOUT at the detector's inputs,
  where the dummy MUX's CLKIN path runs a few ps apart from its CLKOUT
  path. The sweep now measures that skew on the dummy outputs in the same
  run and takes it off the offset that the drift gives.
- With the repaired detector the loop settled about 5 ps off lock at
  tt_27C (+4.5 to +4.9 ps over its last periods, development run of the
  loop bench on the whole repaired tree), with the TRIM code from the trim
  sweep's square 300 mV CLKOUT. The detector's offset depends on the edge
  shape, and the ring gives about 180 mV per side with 110 ps edges. The
  trim sweep and the release deck now take the ring's own levels and edges
  at each corner (from the injection testbench). Their static offset then
  came to 13.9 ps at tt_27C and 16.8 ps at ff_m40C, past the +-2 uA bleed,
  so the trim search ended at code 0. The bleed now spans +-4 uA, and the
  loop at tt_27C locks in 19 periods with a period error of 1.95 ps.
- The loop at ss_125C, three attempts, all development runs of the loop
  bench on the tree of the time:

  1. The detector repairs alone (old pump and line bias): from period 36
     the error stayed within 5 ps, but over the last periods it alternated
     with a growing amplitude (-0.36, +1.16, -1.09, ..., -2.38 ps).
  2. With the repaired pump and line bias, TRIM from square clocks: lock in
     26 periods, period error 0.28 ps, spur -61 dBc, 70.3 mW. This is the
     best figure at ss_125C. The alternation was there too, growing from
     0.2 to 0.46 ps over the last eight periods.
  3. The final tree (ring-shaped trim clocks, +-4 uA bleed): the error
     settled near -4 ps by period 30, then broke into a period-two
     oscillation that grew about 1.6 times every two periods, to -68 ps at
     the end of the run.

  At ff_m40C the final tree settles near -2 ps and then alternates
  between about -5.6 and +1.9 ps to the end of its run (development run of
  the loop bench), where the old detector had locked in 27 periods. The
  detector-only run there alternated between +4.7 and +6.6 ps.

  A growth of 1.6 in two periods means the loop's gain near zero error is
  about 2.3 there, ten times what the pump and line give. A copy of the
  CI run's loop deck at ss_125C with the detector's outputs saved (964 s
  CPU) showed that MISSED never fires and DN2 stays silent after boost.
  UP and DN1 are both 62 to 70 ps wide in lock, and their difference
  alternates from period 47 on with a growing amplitude (+11, +3, +11,
  +3, +18, 0, +21, -6, +21, -15, +32, -26 ps of UP less DN1). The
  oscillation thus passes through an ordinary detector response, and the
  excess gain must come from the pump, the filter or the ring within one
  reference period. The proportional kick through R1, with the ring's lag
  behind VCTRL, was the next suspect.

  A fourth round of runs took the oscillation apart, each on a copy of the
  CI run's ss_125C loop deck with one change (development copies, 15 to 17
  CPU minutes each, not in the repository):

  - The edge times of the debug run show where the error comes from. When
    the ring's own N-th rising edge came x early, the injected edge reached
    CLKOUT about 0.5 to 0.6 x late, and the first period after it was
    about 0.5 x long, so the next error had the other sign. During pull-in
    the same slope was about -0.3. The injected cycle over-corrects the
    ring's error.
  - With the ring driven from an ideal VCTRL (pump, filter and detector
    still in the deck, the loop open), the alternation still grew, from
    -36 to +48 ps in 14 periods, until the ring missed every other
    injection. The loop is not needed for the oscillation.
  - With the detector also fed from ideal copies of CLKIN, CLKOUT and SEL,
    the alternation decayed by only about 0.95 a period. Isolating CLKOUT
    alone left a steady 4 ps alternation, and isolating CLKIN or SEL alone
    changed nothing, so the detector's kick back into CLKOUT adds about
    -0.3 to the injection's own -0.95.
  - SEL delayed by 50 ps into the MUX made it worse (a steady +-21 ps
    alternation in the closed loop), and the closed loop with VCTRL
    filtered into the ring (20 kohm, 0.25 pF) grew at about 1.1 a period
    instead of 1.6 in two.
  - The detector isolated and a 20 kohm, 0.13 pF filter into the ring
    together brought the closed loop within 2 ps, but the alternation still
    grew slowly (0.9 to 2.7 ps over the last six periods). The same pair of
    changes on the ff_m40C deck left a steady drift of the alternation from
    3.4 to 5.8 ps peak to peak over the last 20 periods.

  The cause is the ring itself. Its three stages run near-sinusoidal, so
  each stage's time constant is a large part of the half period, and when
  the reference edge passes the MUX, D1 and D2 each still remembers when
  the ring's own last edge went through it. A ring that came early leaves
  every stage more settled, so the injected edge comes out late. At
  ss_125C this gives a realignment factor near -1, and the detector's kick
  on CLKOUT and the proportional kick through R1 take it past -1. Filters
  and buffers alone leave the loop at the edge of stability, so the fix is
  a ring whose stages settle within the half period (the open ring_swing
  row) or an injection that overrides the stages' state, with a buffer
  between CLKOUT and the detector and a pole between VCTRL and the line
  bias. This is a change to the ring's architecture and is not made yet.
- With the DN2 gate and MISSED powered in lock, the loop bench's untrimmed
  offset at ss_125C moved from -4.95 ps to +9.02 ps (the sign-off runs
  before and after), and TRIM from 48 to 3. The cause was not isolated,
  because a trim deck with the old detector did not start at ss_125C.
- The detector drew 8.57 mA in lock at tt_27C against its 5.9 mA budget
  (pdc testbench, quick cases). Every gate ran at 0.3 to 0.5 mA, sized for
  edge speed, and the DN2 gate and MISSED draw whenever the pump runs. The
  DN2 gate can't follow ``boost_on``, which the detector does not receive,
  so it stays on ``pump_on`` (TR-2). The tails now run at 0.05 to 0.4 mA
  with each load raised to keep its swing, and the dummy input on the last
  data tap runs on ``cal_on`` with EARLY's master. The lock current came to
  5.87 mA at tt_27C.
- In that change MISSED's slave at 0.1 mA and a 50 uA follower on
  ``missed_n`` cut UP after a missed injection at +130 ps from 114 to
  73 ps at tt_27C (intermediate circuit). With the slave at 0.2 mA and the
  follower at 0.1 mA, UP is 103 ps there.
- The data taps' capacitors scaled only with the load resistance left the
  taps about 28 ps apart and EARLY's flip at -6 ps at tt_27C (window sweep
  in 4 ps steps, intermediate circuit), because the devices' own
  capacitance does not fall with their current. Capacitors of 1.5 um
  brought INWIN back to -23 and +23 ps around a flip at -3 ps.
- With the dummy MUX at 0.25 mA the release deck's pseudo-transient start
  in 1 ns steps went to NaN at ff_m40C (``signoff sim`` release), and its
  planted-fault copy stopped at ss_125C with a timestep too small at the
  first step, in the dummy MUX, with the careful start in 50 ps steps as
  well. With the dummy MUX at 0.3 mA both decks ran at every corner with
  the bench's own start.

- The offset bench's ten mismatch samples gave no trimmed offset in the
  clean-clone sign-off run on 36ef052, because in every sample EARLY did
  not flip between about -4 and +5 ps with SWAP = 0. The sampler holds
  about 3.7 ps of hysteresis, and with SWAP = 1 its gate on the dummy
  MUX's CLKOUT path is armed while that path's last pulse is still
  falling (static offset note, The samplers). The model's block runs read EARLY's
  offset at +12 ps at tt_27C and +17 ps at ss_125C with SWAP = 0
  (development runs of the blocks bench under make model). Not fixed yet
  (open item ``trim_mismatch``).
- Once the dummy MUX moved onto the ring's tail and load lines, the pdc
  testbench's own line bias did not settle in its start from zero, so
  every quick case at tt_27C read a missed injection with no UP or DN1
  (development run with -D quick). Not fixed yet (open item
  ``pdc_testbench``).

Pump and filter
---------------

- Resistor sinks on the DN followers divided the base swing to 0.22 V, so
  the idle switch leaked when hot. Current-source sinks fixed it.
- With boost off the DN2 bases floated high and forward-biased the out-side
  collector, putting 0.8 uA into VCTRL. The DN2 follower sinks now stay on.
- The dump follower's hv PMOS diode load needed 1.45 V, so the dump node sat
  at 2.09 V with VCTRL at 1.8 V. 20 um loads fixed it.
- The trim step came out 2.6 times too large, because the unit currents were
  mirrored from a short-channel diode. The reference diode now uses the same
  long devices.
- UP gave nothing below 35 ps. The driver tail's drain capacitance starved
  the pair, the followers fell slowly, and the current-source node charged
  while both switches were off. An 800 uA driver, 300 uA follower sinks and
  a 50 mV offset in the UP shift fixed most of it. UP is still non-linear
  under about 60 ps.
- The first isolation gate added 0.17 pF, so the filter came to 0.77 pF.
  Smaller gates, C1 = 0.45 pF and C2 = 0.05 pF bring it to 0.61 pF at tt_27C.
- Standby did not converge at ss_125C because the follower nodes floated.
  The follower amplifier now stays on in standby.
- Releasing boost dumped VCTRL (0.71 V at tt_27C in the release deck,
  0.27 to 0.84 V in the review's loop runs). The detector's DN2 gate ran
  from ``boost_on`` and lost its state at once, while the pump's DN2 tail
  gate (about 8 pF) emptied through a 1 um device, so both DN2 switches
  conducted for nanoseconds. The DN2 gate now runs from ``pump_on`` and the
  tail's pull-down is 20 um. The release deck is the blocks bench's boost
  release, and the 0.71 V came from a development run of it on the old
  pump and detector.
- At ss_125C the same release deck then showed VCTRL falling 14 mV a
  reference period all through boost. The conducting DN2 switch's base
  current (about 10 uA) dropped 73 mV across its 7 kohm shift resistor,
  which left only 0.22 V between the bases, and the out side leaked about
  6 uA. The shift now runs at 200 uA through a quarter of the resistance,
  with 60 mV more on the out side. In the sign-off run the step at release
  is 0.21, 0.87 and 0.07 mV at tt_27C, ss_125C and ff_m40C.
- The trim DAC's reference hung on the pump's switched gate line, so the
  bleed was off in standby and in every pseudo-transient, and its 15 pF
  gate line needed about 3 us on 2 uA. The reference now runs from the
  pump's always-on bias, and minimum-width units (0.15 x 7.5 um) cut the
  line to about 1.4 pF. It now settles within 600 ns (0.3135 V after
  600 ns and after 3 us, in development runs of the trim deck at tt_27C).
- In the sign-off run's loop at tt_27C the trim DAC's gate line still fell
  15 mV after ``pump_on`` rose and took about 100 ns to return. ``pump_on``
  tied about 120 tail units sitting at 0 V to the always-on bias line,
  which fell about 100 mV, and the bleed was 14 % low for about 100 ns
  (pump testbench). Every tail gate now sits on that bias at all times and
  the tails are switched at their drains, and the DAC's feed takes the
  bias through a 50 ns filter, because the drain switches still lift it by
  about 45 mV for 10 ns. The bleed is now within 0.2 % 10 ns after
  ``pump_on`` and within 4 % throughout. A source follower charging the
  tail gates shifted them by 23 mV, and shorter tails lost 6 % of every
  current, so both were dropped. With rhigh in the feed filter the trim
  deck's second start went to NaN, so it is rppd.
- The isolation gate (450 to 1018 ohm at ss_125C) starved DN2, but with it
  shorted DN2 still gave only 60 to 85 % of its charge at ss_125C into a
  held source: C2 was too small as well. A gate under 150 ohm at ss_125C
  would double the filter capacitance and halve the loop gain, so the gate
  went to 30 + 60 um (about 410 ohm at ss_125C and 1.3 V) and its channel
  and junctions replace C2. The filter capacitance is 0.71 pF at tt_27C,
  16 % more than before, in place of the larger C1 that the review asked.
- UP stays non-linear under about 40 ps (gain 1.29 to 1.41 between 30 and
  40 ps, a dead zone of 15 to 18 ps at ss_125C), because the switch
  crossover lifts the source node by about 160 mV and releases that charge
  into VCTRL. An lv source device, half-width switches, a smaller gate
  swing and a capacitor on the source node were tried without effect.
- The idle current into VCTRL at ss_125C stays about -0.41 uA (pump
  testbench). The DN1 off side leaks about 0.36 uA with its 264 mV base
  swing, and DN2's out side adds about 0.38 uA with boost set (sensitivity
  run on a scratch deck). A 400 mV swing needs gain in the DN1 drive, as
  UP's has. Not fixed. With TRIM frozen at its 27 C code the offset moves
  only 0.92 ps from -40 to 125 C at the typical process (``make drift``).
  On the pump and detector before their repairs the same run gave a drift
  of 13 mV/ns at 85 C and did not start at 125 C.
- A repair of TR-8, TR-12 and TR-15 in the pump was built and then taken
  out again. It gave DN1 a pre-amplifier pair (about 0.5 V of base swing,
  on in standby), cascoded the UP driver with equal shifts, and put hv
  NMOS loads on DN2's idle side and a guard on DN1's dump side. In the
  pump testbench the idle current at ss_125C fell to about -0.12 uA, UP's
  gain at 30 to 40 ps to 1.11 at ss_125C, and no pump npn passed 1.4 V at
  the crossings, while the pump's current in lock rose to 3.15 mA and
  DN1's gain lost its flatness. In the clean-clone CI run on it the whole
  IP's pseudo-transient start went to NaN at ff_m40C, and the release
  deck with the ``dn2_shift_sink`` fault stopped 1.2 ns in with a
  timestep too small in the UP driver at tt_27C and ff_m40C, so the fault
  gave no figure there and was not caught. The loop at tt_27C had locked
  on it (19 periods, 2.67 ps, development run of the loop bench). Its
  steps, kept on their own branch for the next attempt:

  - The followers' falling edge first slewed at 100 uA into the base
    sinks' drain capacitance, so a 20 ps pulse gave 3.6 ps of charge at
    ss_125C. The sinks were put behind 3 kohm. Pre-amplifier loads of
    3.46 um gave only 0.377 V at ff_m40C, and larger ones cost DN1 its
    linearity.
  - With the pre-amplifier's tail switched by ``pump_on``, the bleed was
    4.3 % off 10 ns after ``pump_on`` at ff_m40C and DN1 lost its drive
    while its tail could conduct.
  - hv PMOS UP switches delivered only 150 uA at ss_125C with the 0.8 V
    gate swing, and the transient failed. hv NMOS guards on the UP
    driver's collectors saturated its on side, and so did lowering the UP
    gates' off level to VCC - 0.65 V. Cascode bases from a diode under VCC
    gave no operating point at tt_27C. A 50 mV offset in the UP shift with
    speed capacitors made the out side's gate undershoot, and UP gave
    +12 ps at 110 ps at ff_m40C.
  - A fixed gate drive on the lv UP switches has about 0.1 V of room
    between staying off at VCTRL 1.8 V and staying within 1.2 V at 0.8 V,
    so TR-15 needs a gate drive that rides on the dump node.
- A second repair of TR-8 and TR-12 left the UP driver and the DN1 drive
  as they were and guarded the collectors instead. DN2's idle side returns
  to VCC through an hv NMOS whose gate sits 0.3 V under VCC (a resistor
  from VCC and one 25 uA sink), and DN1's dump side passes a second one on
  the same gate. With that gate 0.45 V under VCC and 20 um on DN2, the
  idle side saturated at ss_125C, its base current pulled its base down,
  and the out side conducted while idle: the boost pulse delivered 495 fC
  into the filter at 1.8 V against 244 fC before (filter testbench,
  ss_125C, schematic). 60 um and the higher gate cured it.
- With VCTRL at 1.8 V the out sides of DN1 and DN2 then reached 1.401 and
  1.406 V at ff_m40C (filter testbench, schematic). Doubling the emitters
  (DN1 Nx = 2, DN2 Nx = 4) lowers VBE by about 15 mV and brings them to
  1.383 and 1.388 V. A higher base level was not taken, because at
  ss_125C and 0.8 V the out sides already sit at 0.22 to 0.25 V of VCE.
- The UP driver's off side still reaches 1.64 V at ff_m40C. Its VCE is
  VCC - 0.4 V less two VBE and the shift, so cold it needs a cascode or a
  base level that does not hang two VBE under VCC. Three attempts were
  made, all judged on the filter and pump testbenches (schematic), and
  none was kept:

  - npn cascodes with their bases 0.75 V under VCC (a resistor and a
    100 uA sink) and 0.4 V shifts with speed capacitors. At ss_125C the
    cascode bases sat 1.0 V under VCC from their base current, the pair
    saturated (peak VCE 0.1 V), and the boost pulse delivered 138 fC
    instead of 231 fC at 1.3 V. The off cascode saw 1.55 V at ff_m40C.
  - hv NMOS cascodes (24 um) with their gates on VCC, in triode on the on
    side. The peak fell to 1.26 V at ff_m40C, but a 30 ps UP pulse gave
    2.9 ps of equivalent charge instead of 17.6 ps at tt_27C, and the
    pump testbench's transient stopped with a timestep too small in the
    driver at ss_125C.
  - The bases' DC level taken from the inputs through rppd at 25 uA, with
    only the edges coming from the followers through capacitors. The bias
    current is flat over temperature and rppd is not, so the drop ran
    from 0.74 V at ff_m40C to 1.34 V at ss_125C (operating points), while
    the base level has a window of about 70 mV cold. It was dropped before
    a transient was run.

- Two attempts at TR-12 were taken out again, so the idle current at
  ss_125C is as in the note above:

  - 80 mV less shift on DN1's dump side brought the idle current at
    ss_125C to -136 nA, but a 20 ps DN1 pulse then gave 0.6 ps of
    equivalent charge instead of 10 ps (pump testbench, tt_27C).
  - A PMOS pair on the UP source's mirror, steered by the opposite
    follower, returned 50 uA of the sink current to the high side. It gave
    a DC swing of 412 mV at tt_27C and ss_125C and an idle current of
    -124 nA at ss_125C (pump testbench). Its extra swing settles through
    the shift resistors in about 0.5 ns, so every pulse starts with the
    out side's base up to 170 mV short, and the boost pulse delivered
    187 fC instead of 240 fC at 1.3 V (filter testbench, tt_27C). With
    4 um devices the pair steered only part of its current, and DN1's DC
    current fell by 4 %.

- The guards, the extra emitters and the PMOS pair together raised the
  VCTRL step at boost release to 1.46, 3.27 and 4.36 mV at tt_27C, ss_125C
  and ff_m40C (development runs of the release bench), against 1.54 mV at
  ff_m40C for the previous pump with the same detector. When ``boost_on``
  fell, the DN2 tail's drain switch pulled nbias down by 22 mV for about
  2 ns, every follower sink lost current, the out-side bases rose by about
  0.1 V, and their collector-base capacitance lifted VCTRL. A 60 ns filter
  on the sinks' bias alone gave 4.19 mV at ff_m40C. The DN2 tail's gate
  now hangs on nbias through 5 kohm, so its 4 pF of gate takes the kick
  alone. Without the PMOS pair the step is 0.01, 0.87 and 0.75 mV.
- With the guards in, the pump testbench's step of ``pump_on`` with boost
  set stopped at ss_125C with a timestep too small 0.3 ns after the edge,
  naming the DN1 dump side of the pump held in standby, whose guarded
  collector floats while its tail is off. The whole IP's deck at ss_125C,
  where ``pump_on`` rises the same way, ran through. A 6 uA keeper on
  each guarded collector let the step run, but then the release bench
  with the ``dn2_shift_sink`` fault stopped at ff_m40C with a timestep too
  small in the same device. 50 kohm from each guarded collector to dump
  fixed the fault's run but not the step, and a 4 x 4 um MIM capacitor
  did not help either. The keepers are out, and the pump testbench takes
  gmin = 1e-10 as the sign-off decks do, with which the step runs through
  (development runs of that case alone at ss_125C).

Bias and level shifters
-----------------------

- At 125 C the bandgap found a second stable state with V_BG near 1.93 V and
  both npn saturated. A clamp PMOS from V_BG turns the output device off in
  that state, and an open-loop sweep now shows one operating point.
- The presets settled in 18 to 24 ns because of slew limiting and charge
  sharing with the output capacitor. A 200 uA tail and 0.2 pF fixed it.
- Q2 reached VCE = 1.48 V at -40 C and 2.625 V. A 0.1 V rppd drop in each
  collector brings it to 1.40 V.
- On a fast supply ramp the clamp PMOS's well diode charged V_BG to about
  1.3 V with the core off, so the start-up, which sensed V_BG, shut off and
  the core took 60 ns or more to recover. The start-up now senses a copy of
  the core current. From a pseudo-transient operating point the bandgap
  still needs about 60 ns to settle, because its core node carries about
  6 pF of gates.
- At -40 C with VCC at 2.375 V (crossing slow_cold_low) the startup bench
  left V_BG at 0.548 V and the output at 45.7 uA, still drifting 295 ns
  after the supply ramp. The start-up's copy was taken from c1, so it
  copied the output current, which passed the release point at a fifth of
  its target while the cold npn core did not yet conduct, and c1 then
  floated. A weak second pull on c1 now stays on until a copy of Q2's
  collector current (from c2) shows that the core conducts, and the same
  run gives V_BG 1.087 V and 91.1 uA, settled by the end of the ramp.
- The first fix moved the whole start-up to the copy of Q2, so the hard
  pull held c1 down until the core conducted. The output overshot to about
  420 uA with V_BG near 2 V, a 20 ns ramp settled in 107.6 ns at tt_27C
  against 76.9 ns before, and the whole IP's careful start at ff_m40C
  stopped with "timestep too small" in the bandgap's Q1 (the loop bench's
  deck cut to two periods, development run). Weaker hard pulls (xsu3 at
  1/1 um and 0.5/2 um) gave 99.5 and 104.5 ns at tt_27C, and an earlier
  release (xsu1 at twice and four times its width) 107.0 and 106.9 ns, all
  in development copies of the startup bench. The hard pull is now
  released by the output copy again, and only the weak pull waits for the
  core. A 20 ns ramp then settles in 76.5 ns at tt_27C and 55.9 ns at
  ff_m40C.
- Standby drew 39.8 mW at tt_27C in the first standby bench run. The
  detector (7.21 mA) and the driver (4.60 mA) kept every tail running,
  since only the line, the divider and the pump have a standby gate. While
  ``isolate`` is high the bias now shorts the detector's and the driver's
  references and the preset buffers' tail line to ground. The two
  references alone gave 10.17 mW, and with the tail line 9.19 mW.

Driver and converter
--------------------

- The first converter's pseudo-NMOS stage reached only 0.51 V, because the
  diode-connected hv PMOS of its mirror turned off with a slow tail. The
  switching threshold was set at half the on-current.
- An hv PMOS level-shift pair would not switch on 300 mV. An npn pair with a
  mirror replaced it.
- An off converter npn reached VCE = 1.78 V at ff_m40C, because its
  collector floated to VCC. Unused collectors now go to a node one VBE below
  VCC.
- The converter drew 1.44 mA from VCC in standby at tt_27C (standby
  bench), 1.0 mA of it in the EARLY and INWIN paths, which the logic does
  not read in standby. Their tail gates now come from their own line,
  which a transmission gate connects to iref and standby grounds. The
  converter testbench gives the same EARLY delay as before at tt_27C
  (492.7 against 492.9 ps) and no bit error at tt_27C, ss_125C, ff_m40C
  and slow_cold_low, and the standby bench gives 0.374 mA for the converter
  in standby.
- The dump-side npn of the CML-to-CMOS stages saturated by about 60 mV,
  because their 25 uA followers put the bases above a dump node that a
  one-emitter diode held one VBE (at up to 300 uA) below VCC. The followers
  now run at 100 uA and the dump diode has eight emitters.

Benches and simulation
----------------------

- The gate decks of the sizing tables (20 chains of CML gates in one
  netlist) found no operating point by Newton's method, gmin stepping or
  source stepping at most tail currents, with or without node guesses, and
  a pseudo-transient in 1 ns steps died as well. A pseudo-transient over
  200 ns in 50 ps steps ran at every current at tt_27C (delay_tt_27C.sp).
  Because its last state is the operating point, the 10 pF master lines
  that carried less than about 80 uA had not charged, and those rows came
  out 1 to 43 % short of the 300 mV swing. The tables mark every point with
  a master line under 80 uA as n/a.
- At ss_125C the load sweep of one gate (bias_untrimmed_ss_125C.sp and
  bias_trimmed_ss_125C.sp) missed its operating point at 0.4 mA in one run
  and at 0.1 mA in others, with gmin 1e-10 and with a pseudo-transient start
  as well, so the tables have no CML gate at ss_125C yet. At ff_m40C the
  gate deck's pseudo-transient died with "timestep too small" at 0.1 to 0.4
  mA (delay_ff_m40C.sp), and those rows are marked n/a. A copy of the gate
  decks with a master of its own in every gate instead of the shared 10 pF
  lines failed its pseudo-transient at 0.1 mA at tt_27C and at 0.1 to 0.4 mA
  at ff_m40C, so it was dropped.
- Newton's method found no operating point for the whole IP, nor for the
  detector or the converter alone, once two or more latches sat together
  (the HBT thermal nodes went to NaN). Gmin and source stepping fail too.
  Every deck now takes its operating point from a pseudo-transient
  (``optran 0 0 0 100p 20n 0``) straight away.
- A fast supply ramp from zero left the bandgap in a wrong state (V_BG near
  0.7 V after 60 ns), so power-up transients are not used to start a bench.
- With a 150 ns pseudo-transient the trim sweep gave the same VCTRL drift at
  TRIM codes 16 and 48. In ngspice 45 the pseudo-transient's last state is
  the operating point, and the gate of the pump's trim DAC (about 15 pF on
  2 uA) was still at 0.1 V, so neither the bleed nor its balancing sink
  conducted. The pseudo-transient now lasts 6 us in 100 ps steps, and the
  sweep gives trim 21 at tt_27C and ff_m40C and 48 at ss_125C. That start
  alone cost about 6 CPU minutes on the trim deck. With the faster trim DAC
  every pseudo-transient now lasts 600 ns.
- The whole IP's deck does not start in ngspice. Its pseudo-transient dies
  with "timestep too small" between 8 ps and 16 ns, whatever the step,
  reltol, integration method, shunt options or supply ramp, and also with
  the ring held off. The failure sticks once it starts, which points to a
  NaN iterate rather than a stiff circuit, and switching off self-heating
  in a copy of the HBT model removed the NaN message but not the failure.
  A start from ``wrnodev`` values misses the internal nodes of the PSP and
  resistor models and kicks the circuit.
- Bisecting that failure with the stand-ins did not work, because real
  blocks next to XSPICE stand-ins fail within 1 ps on their own. Replacing
  one real block at a time by a passive termination instead shows every
  failure landing between 10 and 16 ns, while the bias's start-up node
  releases and CLKOUT starts to swing on half-biased tails. Inside the
  converter the dump-side transistors of the CML-to-CMOS stages saturate
  (bases from 25 uA followers about 0.06 V above a dump node one diode
  below VCC). With those followers at 100 uA and the dump-side collectors
  at VCC, the whole deck ran 40 ns from both a static and a ramped start at
  tt_27C, but this is not yet in the converter, was not tried with the
  loop bench's own start or at the other corners, and puts VCE near 1.55 V
  on those devices.
- Fixed in three steps. First the supplies were fed through 0.1 ohm and
  100 nF and the CML sources hung from VCC, as the review asked. The deck
  still failed, now 24 to 32 ns into the start while the bias came up, in
  a different device each time (converter, driver, bandgap). Taking out
  both dividers let it through, but taking out either alone did not, and
  neither did self-heating off, the converter change above, gmin, reltol,
  trapezoidal integration, a lower Gear order or more Newton iterations.
  Tighter tolerances (abstol 1e-13, chgtol 1e-16) got it through at
  tt_27C, and with 100 ps steps the pseudo-transient passes at all three
  corners. 300 ps and 1 ns steps still fail at tt_27C and ff_m40C.
- With the supplies behind their source impedance Newton's method found no
  operating point for the line deck at ss_125C and ff_m40C, and a point
  whose transient then aborted at 20 fs still left a two-row file that the
  sweep accepted. Every line point now starts from a 150 ns
  pseudo-transient, and every waveform must reach its run's stop time.
- KLU's Newton operating point fails on the line deck where Sparse 1.3
  finds one, so only the pseudo-transient decks use KLU.
- The default reltol left about 2 ps of numerical jitter in every reference
  period (behavioural loop deck). The decks run at reltol = 1e-4.
- With the reworked bias start-up, Newton's method failed at some points of
  the line sweep (one point at tt_27C before; 8, 0 and 49 of 96 points at
  tt_27C, ss_125C and ff_m40C after, in the sign-off run).
  A failed point now runs again on its own from a 400 ns pseudo-transient,
  and the sweep fails if it fails there too.
- While SEL is held high, the window opens on CLKOUT alone and DN1 runs for
  most of a reference period. The loop bench keeps the pump off until the
  first injected edge after the divider's release.
- The behavioural detector built from XSPICE flip-flops showed about 1.5 ps
  of UP and DN1 width noise from the bridges' time steps. Its latches are
  analog now.
- The loop bench's trim deck and the release deck started in 1 ns steps at
  default tolerances. Once the detector and pump repairs were in, the trim
  deck's first start went to NaN at ss_125C (the second, after its
  ``alter``, passed; development run of the loop bench), and the release
  deck's failed at 125 C and VCC 2.625 V in the crossings. The trim sweep takes the careful start now, as
  do the crossings' release decks.
- With the line bias of TR-6 and the drain-switched pump together, the
  whole IP's pseudo-transient went to NaN at its first step at tt_27C in
  100 ps steps, with either detector, and the converter change of an
  earlier note (dump-side collectors at VCC) or ten times the dump bias did
  not help (development copies of the loop deck at tt_27C, 40 ns each).
  50 ps steps got it through, so the careful start takes them.
- An option changed while a ``tran`` command is paused is ignored: ngspice
  writes it to the default options, and ``resume`` goes on with the
  command's own copy. The loop deck holds its transient as its own
  ``.tran``, started by ``run``, so that chgtol can go from 1e-16 to 1e-15
  after the start, which cuts its accepted steps by about a third (45,171
  from 66,803 at ff_m40C). At the default chgtol after the start the run
  aborted at 83.4 ns at tt_27C, and the ring ran 0.23 % slow at ff_m40C.
- The start itself needs chgtol 1e-16. abstol 1e-13 alone, chgtol 1e-15,
  trtol 14 and 30 ps steps at default tolerances each failed at ff_m40C.
- In the crossings every first run of the line step testbench was voided,
  because its crossing scan ended on a measurement that failed past the
  last crossing and ngspice logs that as an error. The scan now stops at
  the last crossing (``cross=LAST``).
- The bias start-up testbench found no operating point at -40 C in the
  crossings slow_cold_low and typical_cold_high (its pseudo-transient went
  to NaN in the bandgap's Q2). Not mended; the whole IP's loop deck starts
  at ff_m40C.
- Enable checks (``benches/enable_tb.sp``, ``benches/enable_ring_tb.sp``,
  every corner, on the pump and detector before their repairs): dropping
  ``pump_on`` let the UP drive's bases collapse while the UP source still
  conducted and moved VCTRL by 32 to 64 mV, and raising it took 11 to more
  than 14 reference periods to restore UP, because the tail gate line
  recharged through 1 um. The drain-switched pump removes the slow gate
  line. With ``line_on`` low CLKOUT sits at VCC on both sides, and with
  ``divider_on`` low SEL does, so the MUX select pair, the detector's
  dummy CLKOUT pair and the divider's clock followers lose their drive
  while their tails conduct, and the ring and divider stayed stuck after
  ``divider_on`` rose at every corner. The logic must keep ``divider_on``
  high whenever ``line_on`` or ``pump_on`` is, drop ``pump_on`` and
  isolate the filter before either falls, and raise ``pump_on`` only after
  the first injected edge. ``cal_on`` moved VCTRL by under 2 mV.
- On the repaired tree ``benches/enable_ring_tb.sp`` stops at 9.74 ns at
  tt_27C with a timestep too small in the ring's D1, just after the
  divider's hold is released, with the 100 ps and with a 50 ps
  pseudo-transient step. Its figures above can no longer be reproduced.
  Not mended.
- In the first injection testbench (``benches/inject_tb.sp``, since replaced
  by the injection bench) the injected cycle
  came out short by 18 ps at ss_125C with the bench's SEL timing and by
  8.4 ps with the divider's, because SEL's rise cuts the ring's N-th
  falling transition short inside the MUX. The trim cannot see this. SEL
  rising about 50 ps after the N-th falling edge left about 4 ps at
  ss_125C. Not fixed yet.
- Trap with xmu 0.4, which every deck ran after its start, is a damped
  trap and converges only to first order in the step. On the line deck at
  tt_27C (band 13, 1.3 V) the ring's period came out 313.2, 313.7 and
  313.9 ps at a 1.5, 1 and 0.75 ps maximum step, against 314.55, 314.53
  and 314.63 ps with plain trap (xmu 0.5) at 1.5, 0.75 and 3 ps. Gear at
  1.5 ps gave 314.6 ps and at 5 ps 315.6 ps. Every transient after the
  start now runs plain trap. The injection bench takes a 2 ps step.
- An option set before a ``tran`` command also governs the
  pseudo-transient that the command runs first. The injection deck's start
  failed under trap with a timestep too small in D2 (tt_27C), where Gear
  got through, so the decks that hold their own ``.tran`` start in Gear
  and change to trap at the 2 ps pause. The line, trim and release decks
  run several ``tran`` commands in one process and start under trap, which
  they pass at tt_27C (development runs of the release and loop benches).
- The first ring in the injection bench, with SEL from the real divider,
  could not stay injected at any corner. At tt_27C the ring ran free at
  312.44 ps (band 13, VCTRL 1.047 V), but the injected edge left CLKOUT
  about 80 ps later than the ring's own edge would have, because the heavy
  MUX's output starts from a settled low level. SEL then rose only 23 ps
  before CLKIN, the MUX missed that reference edge, and the divider held
  SEL for a whole period, so every second injection was missed at tt_27C
  and ff_m40C (312.32 ps, band 4, 1.151 V), and the first ones at ss_125C
  (312.49 ps, band 27, 1.247 V), where the ring then alternated between
  about +40 and +70 ps of period error. The ring_residual row's first
  figure is therefore "not measured" at every corner (development runs of
  the injection bench on commit e2fa543). The ring of two-gate cells
  under Ring and line bias replaces it.
- The loop bench on the first ring under plain trap at tt_27C (development
  run, 4 ps step) settled smoothly to -1.7 ps by period 19, but the 20 ps
  reference phase step after 40 periods grew into an alternation of
  +-29 to +-96 ps within 11 periods and then slipped cycles, as the review
  of the loop at the corners found (CR-1). That run also showed only 19
  held periods before the step, so the step now comes after 42 periods.
- Once the converter's testbench reached the kit's standard cells through
  ``$PDK_ROOT``, the crossings runner failed it at every crossing, because
  it resolved every include as a path under the repository. The runner
  now expands environment variables in an include first, and an unset
  one fails the run.
- With the bias of the supply-ramp repair, the injection bench's injected
  deck failed its careful 100 ns start at ff_m40C ("timestep too small" in
  D2 and then in the bandgap's Q1) in the development sign-off run on
  e7ff462, while its free-running decks started. A 200 ns start got it
  through (development run), and the bench now takes it.
- With the ring of light gates the start-up bench stopped with "timestep
  too small" in an npn of a CLKOUT load, of the driver or of the bandgap
  at ss_125C and ff_m40C in the clean-clone sign-off run on 36ef052, 1 ns
  after SEL fell. A 0.2 ns step, tighter abstol and chgtol, rshunt, itl4,
  trtol, a 2 ps step pace from just before SEL's edge, a slower SEL edge,
  one CLKOUT load in place of three and Gear each moved the failure to
  other corners and times, sometimes into the hold or the ramp's end,
  where no saved node moves (development runs of the start-up bench at
  the three corners). The bench now runs each case under trap at 0.2 ns
  and reruns a case that stops so under Gear, which passed at every
  corner. Its log names the method.
- The model's detector run stopped with a timestep too small at 129.8 ns
  at ff_m40C at 5 ps steps, and a 10 ps step stopped at tt_27C
  (development runs of the blocks bench under make model), so the model
  at ff_m40C was not fitted in those runs.
- At the noise decks' gmin of 1e-10 S the jitter estimate's pump deck
  read about 7000 times more noise in its dump state at tt_27C than 1 mV
  either side of that VCTRL, on the same operating point. The pump deck
  alone runs at 1e-12 S (jitter note, Device noise).
- The clean-clone sign-off run on 36ef052 took 3845 s of wall time, over
  the hour it must stay under, because its fifteen bench corners shared
  the 8 cores evenly and the loop bench at ff_m40C, its longest path at
  51 CPU minutes, got about half a core. Every bench but the loop now runs
  at nice 10, the loop's trim codes run side by side, and the run on
  17dca9d took 3268 s with the model runs and the jitter estimate added
  to the blocks bench. There the blocks bench at ff_m40C became the last
  to end, so its line sweep and its standby, model and jitter runs now go
  side by side too.
- The jitter estimate's 40-kick deck wrote its stop time to four digits
  and ended 0.4 ps short of the time its reader asks for, so the reader
  refused both first 40-kick runs at tt_27C (development runs on
  8767229). The deck now writes the stop time in full.
- In the model's detector run at ff_m40C one EARLY reading at +40 ps was
  taken while the detector's own MISSED was set, and it broke the fit of
  EARLY's offset (development run of the detector on h-model work before
  3d43435). EARLY is now read only where MISSED is low.
- In the clean-clone sign-off run on ffcc579 the release deck with the
  test fault ``dn2_shift_sink`` stopped at its 1 ns pseudo-transient start
  at ss_125C, so the fault gave no figure instead of a failing row. From
  250 ps steps the same deck ran and gave 163 mV. The inject bench's
  free-running deck at tt_27C and ff_m40C stopped on a Newton failure
  just after its start in the same run, and ran from 25 ps steps. A start
  that fails in these decks now runs again once from the smaller step.
- In the same run no offset sample ended within three times its
  12 minutes, because the blocks bench's sampler sweeps and every other
  bench corner shared the 8 cores with the ten samples. The third run of
  sample 1 took 95 s alone. The bench now has 30 minutes a sample.
- The logic's trim search aims the lock at EARLY's flip, and with either
  SWAP that flip lay 4 to 10 ps early of the lead of zero period error.
  The loop bench had judged period error at its static-offset sweep's code,
  so its rows passed, but at the code that the trim search ends on the loop
  held 6.34 ps at tt_27C (loop bench at TRIM 25, development run on
  2299fcc's circuits). The window's OR pair loaded the compared CLKOUT
  copy only while CLKOUT closed the window, so that copy's gate switched
  later as the phase neared zero (detector development deck on stand-in
  clocks). At 125 C the MISSED device's leak also set the CLKIN group of
  the sampler gates about 1.5 ps early. The window now takes CLKOUT from
  its own buffer on the dummy MUX output, with a matching buffer on the
  CLKIN side, group A carries a matched MISSED device, and the loop bench
  judges period error and spur at the code that the trim search ends on.
- A first try of that repair took the window's CLKOUT from a fixed copy on
  the ring's own output, as the window does for CLKIN. Its input pair
  slowed the ring, which ran free at 327.5 ps instead of 319.1 ps in band 13
  at 1.3 V at tt_27C (inject bench's free-running deck, development runs),
  so the buffer sits on the dummy MUX output instead.
- In the clean-clone sign-off run on 6f84d88 the blocks bench's injected run
  for r at ss_125C swung by about 10 ps from period to period before its
  kicks (leads +13.0, -11.4 and -13.2 ps from reference edge 5), so its kick
  moved the lead by only 1.85 ps and r was not had. The model was then not
  fitted at ss_125C, and bandwidth, relock, cold lock and jitter printed no
  value there. The inject bench's own deck gave r = -0.44 in the same run.
  The blocks bench's injected run now holds the inject bench's six kicks,
  the first at reference edge 8, and the model takes r from its two 10 ps
  kicks at edges 11 and 20; the inject bench is gone. In the clean-clone
  run on ec015fc that r was -0.384 at ss_125C and the model was fitted
  there (cold lock 2.17 us at N = 8 and N = 6).
- The clean-clone ``.ci/run`` on 6f84d88 took about 7450 s in the sign-off
  run alone, and CI did not finish within its 7200 s. The benches' ngspice
  CPU came to about 54,000 s on the 8 cores, so the run could not end
  sooner than about 6,800 s. Three parts of it repeated work or served no
  row of the run: the loop bench's sampler sweeps read INWIN over the full
  sweep of 61 reference edges although the trim search needs only EARLY's
  flips, its full loop ran the phase step and 26 periods after it, which
  serve only the agreement and the step's settling that the run does not
  judge, and the inject bench ran its own free-running search and a kicked
  run beside the blocks bench's own kicked run. The loop bench now sweeps
  the flips alone over 39 edges, its full loop stops at the step's time
  outside ``make agreement``, and the blocks bench's kicked run carries
  the inject bench's figures. The clean-clone run on ec015fc then printed
  about 47,000 s of CPU, but its blocks bench at ff_m40C ran the longer
  kicked run after its detector, pump, pole and wake runs, and that chain,
  which began late because the loop bench runs at higher priority, ended
  the sign-off run at about 7,000 s. The kicked run now goes beside that
  chain and the sampler sweep. In the clean-clone run on 96f0e11 the
  blocks bench's model runs still began about an hour in, behind the loop
  bench, and at ff_m40C they ended the run (6513 s in all) about 25
  minutes after the loop bench, so the blocks bench now runs at nice 5 instead of 10. That
  setting has not been through a whole sign-off run.
