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

DATASHEET_TABLE

Run times
---------

RUNTIME_TABLE

Not measured yet
----------------

The z-domain model, the logic, the offset bench and the drawn ring core are
not built. Jitter, relock, cold lock, bandwidth, agreement, the trimmed
offset with mismatch and the standby power have no figure yet, and each
stands in ``signoff/pending``. The reference is taken as noiseless wherever
jitter is estimated.
