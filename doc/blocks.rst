Block ports
===========

Every analog block is one subcircuit in ``circuits/``, named as its file.
The pin order below is binding, because the top level ``circuits/mdll.sp``
and the benches instantiate the blocks by position. Every subcircuit ends
with the three supplies ``vcc vdd vss``.

Signal conventions
------------------

- CML signals are pairs ``name_p name_n``. A CML port sits at the top
  level: each side swings 300 mV below VCC (high near VCC, low near
  VCC - 0.3 V, common mode near VCC - 0.15 V). A block that needs a lower
  level shifts its own inputs with its own emitter followers.
- A CML input presents one npn13G2 base pair of at most Nx = 2 plus its
  own wire. Every block carries the estimated wire load of its outputs as
  capacitors named ``Cw...``.
- Controls named without a suffix are 1.2 V CMOS (0 or VDD). They may
  drive hv NMOS tail switches only.
- Controls with ``_h`` and ``_hb`` come from the level cell as true and
  complement at full VCC swing.
- ``iref`` pins receive 100 uA sourced from VCC by the bias block. The
  receiving block sinks it in its own diode-connected device. The pin
  must sit between 0.6 V and VCC - 0.6 V.
- VCTRL works from 0.8 V (slow) to 1.8 V (fast). ``vmid`` is 1.3 V and
  ``vfast`` is 1.75 V.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins, in order
   * - mux
     - a_p a_n b_p b_n sel_p sel_n out_p out_n itail vload vcc vdd vss
   * - delay
     - in_p in_n out_p out_n itail vload vcc vdd vss
   * - line_bias
     - band0 band1 band2 band3 band4 vctrl iref line_on itail vload vcc vdd vss
   * - ring
     - clkin_p clkin_n sel_p sel_n clkout_p clkout_n band0 band1 band2 band3 band4 vctrl iref line_on vcc vdd vss
   * - div2
     - clk_p clk_n out_p out_n hold iref divider_on vcc vdd vss
   * - div34
     - clk_p clk_n in_p in_n clkin_p clkin_n n8_h n8_hb hold sel_p sel_n divn_p divn_n iref divider_on vcc vdd vss
   * - pdc
     - clkin_p clkin_n clkout_p clkout_n sel_p sel_n divn_p divn_n swap_h swap_hb cal_on pump_on up_p up_n dn1_p dn1_n dn2_p dn2_n early_p early_n inwin_p inwin_n iref vcc vdd vss
   * - pump
     - up_p up_n dn1_p dn1_n dn2_p dn2_n pump_on boost_on trim0 trim1 trim2 trim3 trim4 trim5 out iref vcc vdd vss
   * - filter
     - in vctrl isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vmid vfast vcc vdd vss
   * - bias
     - iref_line iref_div2 iref_div34 iref_pdc iref_pump iref_drv iref_conv vmid vfast standby vcc vdd vss
   * - level
     - swap n8 isolate preset_mid preset_fast swap_h swap_hb n8_h n8_hb isolate_h isolate_hb preset_mid_h preset_mid_hb preset_fast_h preset_fast_hb vcc vdd vss
   * - driver
     - in_p in_n out_p out_n iref vcc vdd vss
   * - converter
     - clkin_p clkin_n early_p early_n inwin_p inwin_n rst_n clk early_q inwin_q iref standby vcc vdd vss

Behaviour at the pins
---------------------

- The ring feeds ``clkout`` back to the MUX input ``a`` without inversion,
  and the one crossed pair sits inside the ring. With ``sel`` held high,
  ``clkout`` follows ``clkin`` inverted, half an output period later.
- ``sel`` high selects ``b`` (CLKIN). It rises on the N-th falling edge of
  CLKOUT and falls once CLKIN and CLKOUT are both high.
- ``divn`` falls just after the N-th falling edge of CLKOUT, with SEL's
  rise, and rises one CLKOUT period later, so the detector window is open
  while CLKIN, CLKOUT and DIV_N are all low. It stays high while ``hold``
  is high.
- ``hold`` high holds the divider in its terminal state, so that SEL stays
  high. After ``hold`` falls, SEL falls at the next overlap of CLKIN and
  CLKOUT, and rises again on the N-th falling edge of CLKOUT after that.
- ``up`` raises VCTRL and makes the ring faster. ``dn1`` and ``dn2`` lower
  it. UP is set by CLKIN and DN1 by CLKOUT once the window has armed the
  detector, and both reset together.
- ``trim`` is an offset-binary code. Code 32 bleeds nothing, and each
  step moves 125 nA, positive into VCTRL for codes above 32.
- ``band`` is binary, ``band4`` the MSB. A higher code is faster.
- The bias's ``standby`` (1.2 V, driven by ``isolate`` in the top level)
  grounds ``iref_pdc``, ``iref_drv`` and the preset buffers' tail line
  while high, so the detector and the driver draw nothing and ``vmid`` and
  ``vfast`` are not driven. The other outputs run on. The detector must be
  powered again before ``pump_on`` rises.
- The converter's ``standby`` (1.2 V, also driven by ``isolate``) turns off
  the EARLY and INWIN paths while high, and ``early_q`` and ``inwin_q``
  then stay low. ``clk`` keeps running from CLKIN.
- The divide-by-2's power-up pull acts only while ``hold`` and
  ``divider_on`` are both high.
