Block ports
====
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
     - in_p in_n out_p out_n itail vload vcc vdd vss (parameter ``out_scale``, default 1)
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
- ``divn`` is low during the last CLKOUT cycle before injection, so the
  detector window is open while CLKIN, CLKOUT and DIV_N are all low.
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

Ring and line bias
------------------

The ring has three elements (MUX, D1, D2) and five CML gates. Each delay
cell is two gates in series, and the MUX is one two-level gate. A light
gate is the line bias replica's own copy: an npn13G2 pair at
Nx = 1, a 12 um hv NMOS tail, and per side an 8 um triode PMOS in
parallel with a 23.2 um rppd. No capacitor loads a gate beyond 5 fF of
wire per side and the next gate, so every gate settles well before the
reference edge arrives. The second gate of D2 drives CLKOUT, which carries
the MUX, the dividers, the detector and the driver, so D2 is placed with
``out_scale=3`` (three times the tail and load, the same swing). The MUX
is twice a light gate, to shorten its rise before SEL falls (SEL falls
about 30 ps after the later of CLKIN and the ring's own edge). The one crossed pair sits between the MUX and D1.

The tail line carries the band current to every gate. The band DAC sets
9 + BAND units of 1/24 of the reference, and VCTRL adds a fine share of
the same current through a follower into rppd, so a higher VCTRL gives a
faster ring. The follower's gate sits behind an 11 kOhm rhigh and a
cap_cmim to vss, a pole that keeps R1's proportional kick (about 0.2 V
for 65 ps) out of the ring within the reference period. The replica
holds the load drop at 0.17 VCC, about 300 mV per side at CLKOUT.

The fine share is the same in every band. N·dT/dV in the searched band
spreads from 240 to 320 ps/V over the corners, against 217 to 358 ps/V
for the first ring. A share that falls with the band code would raise
the low bands that ff_m40C picks, which already have the highest gain,
so it is not built.

We take the line figures from the blocks bench, the CLKOUT swing at
tt_27C and ff_m40C and the injection residual from the injection bench,
and the other figures from development copies of the line and injection
decks, all on the schematic. The ring current is the ring's own supply current (gates,
line bias and replica) with the ring near 3.2 GHz in the band that the
search picks. Peak VCE covers every npn of the ring in the line deck (band 13 at
tt_27C, bands 0 and 31 and the searched band at the other corners), and
at ss_125C it was taken with VCC at 2.625 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_125C
     - ff_m40C
   * - band 0 at 0.8 V (GHz)
     - 1.669
     - 1.275
     - 2.164
   * - band 31 at 1.8 V (GHz)
     - 4.964
     - 3.649
     - 6.627
   * - least band overlap (%)
     - 38.2
     - 43.7
     - 35.6
   * - bands holding 3.2 GHz
     - 12 to 15
     - 24 to 29
     - 5 to 6
   * - bands holding 2.4 GHz
     - 5 to 7
     - 13 to 16
     - 1
   * - band of the search
     - 13
     - 26
     - 5
   * - fine range in that band (%)
     - 10.94
     - 10.2
     - 11.67
   * - N·dT/dV at 0.8 V and 1.8 V (ps/V)
     - 290 / 274
     - 266 / 240
     - 320 / 285
   * - pole at the fine input (MHz)
     - 46.0
     - 42.4
     - 58.0
   * - ring current near 3.2 GHz (mA)
     - 2.36
     - 2.61
     - 2.37
   * - CLKOUT swing per side (mV)
     - 284
     - 290
     - 291
   * - peak npn VCE (V)
     - 1.08
     - 1.00
     - 1.16
   * - injection residual r, per kick
     - -0.45 to -0.74
     - not run
     - -0.38 to -0.92

The injection residual comes from the injection bench's waveforms (ring
and real divider, ideal VCTRL, free-running period within 0.5 ps of
312.5 ps) and is the change of the ring's next own edge lead on CLKIN per
unit change of this one, for each of six reference kicks. It misses the
0.3 limit. The ring's own gates keep almost none of the error, and what
is left comes from the MUX at SEL's fall (see the failure notes). At
tt_27C the bench printed no figure, because the ring's edge was still
more than half a period from CLKIN at the first counted reference edge,
and the figures here are taken from its kept waveforms from the next
edge on. At ff_m40C the bench stopped at the fourth kick, where the
lead reached +38.8 ps.
