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
   * - cal_on, boost_on
     - in
     - 1.2 V
     - EARLY sampler and swap powered, DN2 path powered
   * - pump_on, line_on, divider_on
     - in
     - 1.2 V
     - standby gates of pump, line and divider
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
areas and estimated wire loads), measured by the blocks bench in one
``signoff run signoff/mdll.toml``. None comes from an extracted layout or
from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C
     - ss_125C
     - ff_m40C
   * - lowest frequency, band 0, VCTRL 0.8 V (GHz)
     - at most 2.3
     - 1.696
     - 1.249
     - 2.423
   * - highest frequency, band 31, VCTRL 1.8 V (GHz)
     - at least 3.3
     - 4.532
     - 3.357
     - 6.253
   * - least band overlap (%)
     - at least 15
     - 57.4
     - 57.2
     - 52.1
   * - band nearest 3.2 GHz at VCTRL 1.3 V
     -
     - 14
     - 31
     - 4
   * - fine range in that band (% of frequency)
     -
     - 12.0
     - 9.3
     - 12.8
   * - N times dT/dV, slow end / fast end (ps/V)
     - near 250
     - 349 / 258
     - 238 / 225
     - 338 / 292
   * - driver delay into 200 fF per side (ps)
     - at most 40 (stretch)
     - 17.2
     - 21.2
     - 13.8

The loop bench's own steps ran at every corner in the same run. Its band
search at VCTRL 1.3 V chose bands 13, 30 and 3 (tt, ss, ff), and its trim
sweep of the detector and pump chose TRIM codes 21, 48 and 21 from static
offsets of 4.06, -4.95 and 5.35 ps. The closed loop itself does not start
yet, so lock, period error, spur and power have no figure.

Run times
---------

The closed loop does not start in ngspice yet, so its CPU time per corner
is not established. One 56-cycle transient of the whole IP at tt_27C ran to
the end during development in 650 s of wall time, on an earlier bias block
that started in a wrong state, so it gave no lock figure. The loop bench
also runs a 6 us pseudo-transient for its operating point, because the
gate of the pump's trim DAC settles only after microseconds.

Not measured yet
----------------

The z-domain model, the logic, the offset bench and the drawn ring core are
not built. Jitter, relock, cold lock, bandwidth, agreement, the trimmed
offset with mismatch and the standby power have no figure yet, and each
stands in ``signoff/pending``. The reference is taken as noiseless wherever
jitter is estimated.
