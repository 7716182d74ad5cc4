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
   * - isolate
     - in
     - 1.2 V
     - standby: isolates the filter and powers down the detector, the driver and the preset buffers
   * - preset_mid, preset_fast
     - in
     - 1.2 V
     - VCTRL presets to vmid and vfast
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
areas and estimated wire loads). The loop, injection and sampler figures
come from the ``signoff run signoff/mdll.toml`` that ``.ci/run`` made on a
clean clone of commit ec015fc (empty HOME). The line and driver figures
come from the clean-clone run on 36ef052, and the ring, line bias and driver
have not changed since. None comes from an extracted layout. The model
figures after that table come from the z-domain model that the blocks bench
fits from its own block runs at each corner, in the run on ec015fc.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C
     - ss_125C
     - ff_m40C
   * - lowest frequency, band 0, VCTRL 0.8 V (GHz)
     - at most 2.3
     - 1.682
     - 1.285
     - 2.159
   * - highest frequency, band 31, VCTRL 1.8 V (GHz)
     - at least 3.3
     - 4.934
     - 3.635
     - 6.583
   * - least band overlap (%)
     - at least 15
     - 43.7
     - 44.5
     - 37.5
   * - band that the search picks at VCTRL 1.3 V
     -
     - 13
     - 26
     - 5
   * - fine range in that band (% of frequency)
     -
     - 11.1
     - 10.1
     - 11.6
   * - N times dT/dV over 100 mV at 0.8 V / 1.8 V in that band (ps/V)
     - near 250
     - 311 / 242
     - 248 / 210
     - 292 / 262
   * - driver delay into 200 fF per side (ps)
     - at most 40 (stretch)
     - 18.1
     - 22.3
     - 14.8
   * - injection residual r, largest over six kicks of 5, 10 and 20 ps each way (ring and divider open loop)
     - -0.3 to 0.3 (project row)
     - -0.566
     - -0.442
     - -0.737
   * - r of the 10 ps kicks, the larger magnitude, as the model takes it
     -
     - -0.537
     - -0.384
     - -0.737
   * - free-running period at the line's lock voltage in the injection deck (ps, VCTRL); VCTRL of the kicked run one Newton step on
     -
     - 313.62 (1.4646 V); 1.4974 V
     - 316.17 (1.3865 V); 1.5000 V
     - 312.06 (1.6759 V); 1.6634 V
   * - CLKOUT swing per side in the kicked run (mV)
     - near 300
     - 274.7
     - 283.9
     - 282.1
   * - DIV_N's fall and SEL's rise after CLKOUT's N-th falling edge (ps)
     -
     - +23.8, +35.4
     - +31.4, +46.7
     - +18.4, +27.4
   * - EARLY's flip as the logic reads it, up and down the blocks bench's sweep, SWAP = 0 / SWAP = 1 (ps)
     - -5 to 5 (project row)
     - +1.6, -0.8 / +1.6, -0.8
     - -0.0, -4.6 / -6.3, -9.3
     - +3.2, +1.1 / +5.0, +3.7
   * - lead at which the injected period error is zero, SWAP = 0 / SWAP = 1 (ps)
     -
     - -0.10
     - -2.10 / -2.09
     - +2.50 (mean)
   * - INWIN high over the up leg, SWAP = 0 / SWAP = 1 (ps)
     - each edge 10 to 40 from the flip (project rows)
     - -12.0 to +19.3 / -18.3 to +14.0
     - -24.2 to +27.3 / -37.3 to +14.4
     - -7.1 to +15.9 / -7.1 to +13.6
   * - TRIM code from the loop bench's static-offset sweep
     -
     - 14
     - 16
     - 18
   * - static offset of detector and pump at TRIM 32 (ps, nominal 0.6 pF and 400 uA)
     -
     - 11.4
     - 8.6
     - 10.9
   * - period error of the first reference period (ps)
     - at least 20
     - 86.1
     - 81.2
     - 22.9
   * - reference periods to lock
     - at most 40
     - 9
     - 13
     - 8
   * - period error in lock at the static-offset sweep's code, mean of the last 10 of the 43 periods (ps)
     -
     - 2.56
     - 3.79
     - 1.21
   * - EARLY's flip in the loop bench's own sweep, up and down, SWAP = 0 / SWAP = 1 (ps)
     -
     - +1.2, -1.1 / +1.2, -1.1
     - -1.0, -3.2 / -7.5, -9.5
     - +3.2, +1.0 / +5.8, +4.7
   * - TRIM code that the logic's trim search ends on
     -
     - 17
     - 26
     - 17
   * - period error in lock at that code, mean of the last 10 of 23 periods after boost_on falls (ps)
     - at most 4 (extracted)
     - 1.27
     - 2.04
     - 1.71
   * - reference spur from that period error (dBc)
     - at most -35
     - -47.9
     - -43.7
     - -45.2
   * - power of both supplies in lock (mW)
     - at most 80 at tt_27C
     - 68.1
     - 61.1
     - 77.8
   * - periods to settle within 5 ps after a 20 ps reference phase step (``make agreement`` only; clean-clone run on 6f84d88)
     -
     - 6
     - 7
     - 6

The loop bench's full loop runs 43 periods from the close, to just past
the time of the reference phase step, which it takes only under ``make
agreement`` (72 periods), since the step serves the agreement and the
step's settling alone. The bench finds the trim search's code from its own
sampler sweep at the band, which reads EARLY alone over 39 reference edges
(at tt_27C up from -21.8 to +17.3 ps of lead and down from +8.9 to
-19.1 ps),
EARLY's flip at each SWAP taken as the mean of the up and down flips, and
from the loop's lock lead at the static-offset sweep's code and at a code
16 away (+1.15 and -4.50 ps at TRIM 14 and 30 at tt_27C, -0.72 and -7.83 ps
at TRIM 16 and 32 at ss_125C, +3.42 and -1.22 ps at TRIM 18 and 34 at
ff_m40C). It replays the RTL's search on them and runs a short closed loop
at the code it ends on. There the lock lead is +0.11, -5.33 and +3.72 ps,
and the search replayed with that third lead ends on the same code. The
loop bench's flips lie within 1.4 ps of the blocks bench's full sweep at
every corner.

The sampler figures come from the blocks bench's sampler sweep: the ring,
the real divider and the detector, open loop with VCTRL held, the reference's
phase stepped across the window once a period with ``cal_on`` high (model
notes, Sampler sweep). The error is the ring's own rising CLKOUT edge less
CLKIN's at the detector's inputs. The SWAP mean of the flips lies +0.5,
-2.9 and +0.8 ps from the lead of zero period error at tt_27C, ss_125C and
ff_m40C, and the part that reverses with SWAP (up to 2.7 ps at ss_125C) is
the samplers' own offset, which the trim search's mean takes out.

Model figures, from the model that the blocks bench fits at each corner
(the run on ec015fc, and the loop bench under ``make agreement`` on 50ddb30
for the agreement):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C
     - ss_125C
     - ff_m40C
   * - integrated jitter, 10 kHz to 200 MHz at 3.2 GHz, noiseless reference (ps)
     - at most 6 (stretch 4.5)
     - 3.77
     - 2.61
     - 5.19
   * - closed-loop bandwidth at VCTRL 0.8 V / 1.8 V in the band of the search (MHz)
     - 6 to 15
     - 7.31 / 5.58
     - 7.00 / 5.89
     - 6.23 / 5.69
   * - relock after 10 us of standby (reference periods)
     - at most 20
     - 28
     - 34
     - 18
   * - cold lock, RTL driving the model, N = 8 / N = 6 (us)
     - at most 3
     - 2.17 / 2.17
     - 2.17 / 2.17
     - 2.17 / 2.17
   * - agreement after a 20 ps reference phase step (%)
     - at most 20
     - not measured, no r
     - 27.85
     - not run

The model's samplers count from the lead at which the injected period error
is zero, which the same sweeps give, and its r is that of the kicked run's
two 10 ps kicks (-0.537, -0.384 and -0.737).

The trim sweep and the release deck clock the detector with CLKOUT shaped as
the ring of light gates gives it (8, 16 and 5 mV high and 283, 300 and 288 mV
low under VCC, with 57, 60 and 56 ps edges at tt_27C, ss_125C and ff_m40C,
from development runs of the inject bench, since replaced by the blocks
bench's kicked run). The sweep measures the skew
of the dummy MUX's two outputs in the same run and takes it off the offset.

Block figures from the block testbenches (schematic, development runs of
the committed testbenches, not part of CI). The pdc testbench's figures are
of the detector before the sampler arm latch, which adds a 0.25 mA latch
and a 0.1 mA follower and drops a 50 uA SEL follower, and before the
window's two 0.3 mA CLKOUT buffers, and its window sweep drives DIV_N from
a stand-in (open item ``pdc_testbench``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_125C
     - ff_m40C
     - Testbench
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
     - +0.05
     - -0.10
     - +0.10
     - ``pump_tb.sp``
   * - pump idle current into VCTRL at 1.3 V (nA, at most 200)
     - -76
     - -423
     - +11
     - ``pump_tb.sp``
   * - DN1 base swing at 1.3 V (mV)
     - 268
     - 265
     - 270
     - ``pump_tb.sp``
   * - UP charge of a 20 / 30 / 40 ps pulse, as a width at DC current (ps)
     - 5.6 / 17.6 / 30.4
     - 2.2 / 12.2 / 24.9
     - 8.6 / 22.7 / 36.6
     - ``pump_tb.sp``
   * - DN1 charge of a 20 / 30 / 40 ps pulse, as a width at DC current (ps)
     - 7.9 / 15.6 / 23.8
     - 9.3 / 17.4 / 25.9
     - 8.0 / 16.1 / 24.7
     - ``pump_tb.sp``
   * - pump current in lock / boosting / standby (mA)
     - 2.72 / 4.30 / 0.86
     - 2.48 / 4.04 / 0.81
     - 2.98 / 4.62 / 0.92
     - ``pump_tb.sp``
   * - filter capacitance (pF)
     - 0.708
     - 0.738
     - 0.679
     - ``pump_tb.sp``
   * - DN2 charge into a following source at 0.8 / 1.3 / 1.8 V (%)
     - 84 / 98.8 / 97.8
     - 80 / 97.2 / 95.4
     - 84 / 99.4 / 99.1
     - ``filter_tb.sp``
   * - peak npn VCE in the pump at VCC 2.625 V and VCTRL 0.8 and 1.8 V, UP driver / every other npn (V)
     - 1.48 / 1.32
     - 1.21 / 1.21
     - 1.64 / 1.39
     - ``filter_tb.sp``

The pump and filter rows come from runs of the present pump and of the
committed pump and filter testbenches.

Standby
-------

In standby the logic lowers ``line_on``, ``divider_on`` and ``pump_on`` and
raises ``hold`` and ``isolate``. ``isolate`` also grounds the references of
the detector and the driver and the tail line of the preset buffers in the
bias, and turns off the converter's EARLY and INWIN paths. The bandgap, the
mirrors, the pump's trim reference, the divider hold and the converter's
CLKIN path stay on, so relock starts from a settled bias and the logic
keeps its clock.

The blocks bench's standby run (``mdllclock/standby.py``) holds the whole
IP in standby with CLKIN running, after the careful pseudo-transient start.
Each block's draw comes from zero-volt meters in the supply pins of metered
copies of ``circuits/mdll.sp`` and ``circuits/ring.sp``, averaged over the
last four reference periods. At tt_27C (schematic, the sign-off run above)
the IP draws 6.66 mW in standby (2.629 mA from VCC and 0.072 mA from VDD),
against 1 mW in the specification's stretch row.

.. list-table::
   :header-rows: 1

   * - Block
     - VCC (mA)
     - VDD (mA)
     - Power (mW)
     - Why it still draws
   * - bias
     - 1.025
     - 0
     - 2.563
     - bandgap core, output device, start-up copies and ladder, and seven
       100 uA outputs, two of them into the standby shunts
   * - pump
     - 0.872
     - 0
     - 2.181
     - the trim reference and the DN followers stay on
   * - converter
     - 0.374
     - 0.095
     - 1.048
     - the CLKIN path and the divide-by-4 make the logic clock
   * - div34
     - 0.338
     - 0
     - 0.845
     - holds SEL high so that the MUX sits on CLKIN
   * - line_bias
     - 0.028
     - 0
     - 0.069
     - reference diode and load replica
   * - pdc, driver, div2, mux, delay, filter, level
     - 0.001
     - 0
     - 0.003
     - off

The first standby run drew 39.8 mW, and the failure notes give each
step. At ss_125C and ff_m40C the same run gives 5.62 and 7.95 mW, with
the same blocks drawing in the same order. The 1 mW row is out of reach while the bias, the pump's trim
reference and the logic clock stay on. The shunted mirrors still carry
0.25 mA, which series switches driven from ``isolate_hb`` would save.

When ``isolate`` falls, the same run gives the times until each powered-down
block is within 5 % of its running draw (mean over a reference period) and
``vfast`` within 0.5 %:

.. list-table::
   :header-rows: 1

   * - Block
     - Running draw (mA)
     - Wake (ns)
   * - pdc
     - 7.156
     - 23.7
   * - driver
     - 4.567
     - 7.6
   * - vfast (preset buffer)
     - 1.7377 V
     - 30.3

At ss_125C the detector takes 28.4 ns and at ff_m40C 20.1 ns, and
``vfast`` about 30 ns at both. The logic must therefore lower ``isolate``
at least 30 ns (three logic cycles) before it raises ``pump_on``,
``preset_mid`` or ``preset_fast``.

Start-up from a supply ramp
---------------------------

The startup bench (``python3 -m mdllclock.startup``, bench ``startup``)
ramps VCC and VDD from 0 V through 0.1 ohm and 100 nF, with the bias, the
line bias, the ring and the driver, CLKIN held low and SEL high. SEL falls
400 ns after the end of the ramp, and the ring then runs free at band 13
and VCTRL 1.3 V. The bench runs a 1 us ramp in steps of up to 1 ns and a
20 ns ramp in steps of up to 0.4 ns. Settling is the time from the end of
the ramp until the bias output into the line stays within 1 % of its value
just before SEL falls, and 0 means that it was settled when the ramp
ended. The ring's swing is the peak-to-peak differential CLKOUT from 3 to
10 ns after SEL falls. Its frequency is taken at the run's own steps and
moves with them: at tt_27C a development copy of the 20 ns case gave
3.293, 3.261 and 3.221 GHz with the step limited to 0.4 ns, 10 ps and 5 ps.
At 5 ps the same copy stopped with "timestep too small" during the bias
start at ss_125C and ff_m40C, so the blocks bench's line sweep stays the
reference for frequencies. All figures are schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line reference (uA)
     - V_BG (V)
     - Settling after 1 us ramp (ns)
     - Settling after 20 ns ramp (ns)
     - Ring swing (mV)
     - Ring (GHz)
   * - tt_27C
     - 99.99
     - 1.095
     - 0
     - 76.5
     - 335
     - 3.292
   * - ss_125C
     - 91.54
     - 1.122
     - 0
     - 99.1
     - 278
     - 2.480
   * - ff_m40C
     - 110.1
     - 1.077
     - 0
     - 55.9
     - 359
     - 4.563
   * - slow_cold_low (crossing)
     - 91.09
     - 1.087
     - 0
     - 72.2
     - 298
     - 2.811
   * - typical_cold_high (crossing)
     - 99.58
     - 1.081
     - 0
     - 60.9
     - 349
     - 3.588

The crossings are development runs outside CI. The startup bench took 5 to
102 s of CPU a ramp at the three corners (175 s in all at ff_m40C) and 5 to
53 s at the crossings, on a machine shared with other runs. The whole IP's
careful start was also run at each corner on the loop bench's deck cut to
two periods (development runs, 255, 211 and 334 s of CPU at tt_27C,
ss_125C and ff_m40C), and it started at all three.

Plots
-----

``doc/plots/lock_tt_27C.png``, ``lock_ss_125C.png`` and ``lock_ff_m40C.png``
show the period error of each reference period and VCTRL through the loop
bench's run at each corner, and ``doc/plots/tuning_tt_27C.png`` the line's
frequency against band code at VCTRL 0.8, 1.3 and 1.8 V. All are schematic,
drawn by ``mdllclock/plots.py`` (``make lock-plots`` and the tuning plot of
``make line``) from the waveforms and table of the development run on
e7ff462, whose loop and line figures equal the CI run's. The dashed line
marks the reference phase step.

The divider check (``python3 -m mdllclock.divider CORNER``, development
runs on 1c9d90a's circuits) passes at every corner. Its chain counts from
1.0 to 8.0 GHz at tt_27C and ff_m40C and to 7.5 GHz at ss_125C. At 3.2 GHz
its window, taken on the testbench's own clock, opens 125.7, 116.3 and
135.1 ps before CLKIN rises at tt_27C, ss_125C and ff_m40C, DIV_N stays
low for one output period, and the divider draws 6.50, 6.42 and 6.63 mA
from VCC, iref not included. The testbench's clock has no dummy MUX
behind it. In the detector the window opens when its CLKOUT copy falls,
which came 30 to 40 ps after DIV_N at tt_27C (development run of the
injected deck with the detector's nodes saved), so there the window is
set by the copies, not by DIV_N. The other corners were not looked at.

Run times
---------

The CPU times below are those that each ngspice run printed in the
clean-clone ``.ci/run`` of ec015fc, where the sign-off run holds every
bench corner side by side on the 8-core machine (load 13 to 23), so they
are not idle-machine figures. The loop bench ran at normal priority and
every other bench at nice 10, because the loop bench is the run's longest
chain of runs. The blocks bench now runs at nice 5, because at nice 10 its
model runs, which follow its line sweep, waited on the loop bench and ended
the run; that setting has not been through a whole sign-off run yet. In all the benches printed about 47,000 s of ngspice CPU,
so the run can't end much before 47,000 / 8 = 5,900 s.

.. list-table::
   :header-rows: 1

   * - Bench step
     - tt_27C (s)
     - ss_125C (s)
     - ff_m40C (s)
   * - blocks: line sweep in three decks with their reruns, gain sweep
     - 405, 402, 413; 45
     - 376, 378, 381; 47
     - 473, 516, 510, three reruns 166; 54
   * - blocks: standby run
     - 478
     - 457
     - 505
   * - blocks: free-running run (with its rerun from 25 ps steps at tt_27C)
     - 134 + 188
     - 124
     - 147
   * - blocks: detector, pump, pole and wake runs
     - 855, 54, 8, 72
     - 765, 48, 6, 61
     - 1004, 68, 7, 66
   * - blocks: sampler sweeps, 61 reference edges, SWAP = 0 and 1
     - 1151, 1161
     - 1054, 1063
     - 1457, 1448
   * - blocks: kicked injected run, 26 reference edges, six kicks
     - 701
     - 759
     - 933
   * - blocks: jitter runs (tune, kicks, ring and pump ``.noise``)
     - 565
     - 525
     - 694
   * - loop: band search, line points, free-running run (with its rerun from 25 ps steps at tt_27C)
     - 69, 101, 127 + 184
     - 70, 95, 133
     - 84, 116, 150
   * - loop: static-offset sweep, two codes side by side
     - 347, 347
     - 328, 314
     - 384, 380
   * - loop: sampler sweeps for the trim search, 39 reference edges, SWAP = 0 and 1
     - 809, 808
     - 718, 718
     - 1045, 1031
   * - loop: full loop, 43 periods; short loops at the second code and at the search's code, 39 periods
     - 1380; 1293, 1249
     - 1250; 1192, 1145
     - 1859; 1743, 1715
   * - loop: whole bench, CPU and wall time
     - 6715, 3643
     - 5964, 3399
     - 8508, 4639
   * - offset: one mismatch sample, ten samples at tt_27C
     - 376 to 392 (eight samples that ended)
     -
     -

The blocks bench's kicked run ran after its detector, pump, pole and wake
runs in that run, so at ff_m40C, whose line sweep waited longest on the
loop bench, it ended the sign-off run at about 7,000 s. On 96f0e11 the
kicked run goes beside the sampler sweep and that chain, and the
clean-clone ``.ci/run`` of 96f0e11 ended SIGNOFF OPEN after 6513 s in all
(6382 s in the specification's benches), its first 20 minutes beside the
end of the run on ec015fc.

In the clean-clone run on 6f84d88, before the loop bench's sweep read
EARLY alone and its full loop stopped at the step's time, and with the
inject bench beside the rest, the benches printed about 54,000 s of CPU
and the sign-off run took 7450 s, over CI's 7200 s (failure notes).

The loop bench with the agreement's own block runs (``make agreement``)
took 3639 s of ngspice CPU and 36.2 minutes of wall time at tt_27C on
e4978ba, and 3738 s and 37.2 minutes at ss_125C on 50ddb30, beside other
work; it now also runs the 72-period full loop with the phase step. The
jitter estimate outside the sign-off run (``make jitter``) took 412, 379
and 497 s at the three corners with the hand loop (development runs on
f3fe809, beside other work).

No idle-machine figure was taken. Each bench's ``minutes`` in
``signoff/mdll.toml`` is at least twice the longest CPU that one corner of
it printed in these loaded runs: blocks 300 (8,100 s at ff_m40C), loop
360 (8,508 s at ff_m40C, 10,809 s on 6f84d88), offset 30 a sample,
release 15, startup 15 and logic 5 (open item ``loop_time``). Release and
startup had 5 and 8 minutes in the run on ec015fc, whose test fault
``dn2_shift_sink`` then failed: its release runs had not ended after
5 minutes at tt_27C while the run on 96f0e11 was started beside it on the
same machine.

Outside the sign-off run: the pdc testbench's window sweep took 734 to
808 s of CPU a corner and its quick cases 260 to 319 s, the pump
testbench 386 to 437 s, the filter testbench 38 to 40 s, the divider
check (``mdllclock.divider``) 617 to 697 s, the enable testbench 153 to
179 s, the first injection testbench 144 to 174 s, the line step testbench
184 s at tt_27C, the behavioural loop 40 s at tt_27C, and ``make drift``
about 140 to 175 s a temperature. The
crossings' CPU is not recorded per run, because their runs share one
process whose CPU print counts every run that has ended.

Not measured yet
----------------

The drawn ring core and the logic's flow script are not built. The
blocks bench fits the model at every corner and prints bandwidth, relock,
cold lock and jitter from it (model notes), but bandwidth is missed at
every corner at VCTRL 1.8 V and relock at tt_27C and ss_125C. The agreement row has a figure at ss_125C
alone, 27.85 % against 20 % (The z-domain loop model, The agreement
figure), and the trimmed offset with mismatch has none. Each stands in
``signoff/pending``. The supply current of each block in lock is not
measured in the loop bench yet; the detector and pump figures above come
from their testbenches. The reference is taken as noiseless wherever
jitter is estimated.
