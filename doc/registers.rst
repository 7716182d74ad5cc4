Logic registers
===============

The logic holds a small register block on a synchronous bus in the logic
clock's domain (100 MHz, CLKIN / 4). A write is taken at the rising edge of
``clk`` while ``reg_write`` is high. ``reg_rdata`` follows ``reg_addr``
without a clock, so a read needs no wait state. The host must therefore
drive the bus from the logic clock. Every register is cleared by
``rst_n``.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 10 42

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CONTROL
     - read and write
     - 0x00
     - enable, standby, overrides and the n8 pin (below)
   * - 0x1
     - STATUS
     - read only
     - 0x00
     - lock, fail, sequencer state, power and calibration (below)
   * - 0x2
     - BAND8
     - read, write with override_band
     - 16
     - BAND[4:0] for N = 8 in bits 4 to 0
   * - 0x3
     - TRIM8
     - read, write with override_trim
     - 32
     - TRIM[5:0] for N = 8 in bits 5 to 0
   * - 0x4
     - BAND6
     - read, write with override_band
     - 16
     - BAND[4:0] for N = 6
   * - 0x5
     - TRIM6
     - read, write with override_trim
     - 32
     - TRIM[5:0] for N = 6
   * - 0x6
     - LOCK_COUNT
     - read only
     - 0
     - samples in a row with INWIN high, 0 to 16, in bits 4 to 0
   * - 0x7 to 0xF
     - unused
     - none
     - 0x00
     - read as zero, writes are ignored

Unused bits read as zero. A write to STATUS, LOCK_COUNT or an unused
address is ignored, and so is a write to a code register whose override
bit is clear.

.. list-table:: CONTROL
   :header-rows: 1
   :widths: 10 20 70

   * - Bit
     - Name
     - Meaning
   * - 0
     - enable
     - ORed with the ``enable`` pin
   * - 1
     - standby
     - ORed with the ``standby`` pin
   * - 2
     - n8
     - the ``n8`` pin after its synchroniser, read only
   * - 3
     - override_band
     - BAND8 and BAND6 take writes, and a calibration keeps the written band
       instead of running the band search
   * - 4
     - override_trim
     - TRIM8 and TRIM6 take writes, and a calibration keeps the written trim
       instead of running the trim search

.. list-table:: STATUS
   :header-rows: 1
   :widths: 10 20 70

   * - Bit
     - Name
     - Meaning
   * - 0
     - lock
     - the ``lock`` pin
   * - 1
     - fail
     - the ``fail`` pin
   * - 4 to 2
     - state
     - sequencer state (table below)
   * - 5
     - awake
     - the power sequence is complete, so the pump and presets may be on
   * - 6
     - valid
     - the BAND and TRIM pair of the N in use is calibrated
   * - 7
     - n8
     - the N in use is 8

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Outputs
   * - 0
     - idle
     - enable low, everything off and the filter isolated
   * - 1
     - band search
     - VCTRL preset to vmid, pump off, ``cal_on`` high
   * - 2
     - close
     - one cycle with both presets off, then two cycles on vfast
   * - 3
     - settle
     - pump and boost on for 8 cycles (32 reference cycles)
   * - 4
     - trim search
     - pump, boost and ``cal_on`` on, SWAP = 0 and then SWAP = 1
   * - 5
     - acquire
     - pump on, counting samples with INWIN high
   * - 6
     - locked
     - ``lock`` high
   * - 7
     - failed
     - ``fail`` high, pump off, VCTRL held at vmid, codes kept

Pins and registers
------------------

The ``enable``, ``standby`` and ``n8`` pins each pass a two-flop
synchroniser, so the logic acts on them two cycles late. The pin and the
register bit of enable are ORed, and so are those of standby. Either source
can therefore start the IP or put it in standby, and both must be low to
stop it or wake it. We give N no register bit, because the divider takes
the ``n8`` pin directly, and a register choice would let the logic run one
N's codes while the divider divides by the other. CONTROL bit 2 shows the
pin as the logic sees it.

Codes and overrides
-------------------

BAND8 and TRIM8 read the codes applied to the line and the pump while
N = 8 is in use, trial codes of a search included, and the stored pair
otherwise. BAND6 and TRIM6 do the same for N = 6. The pair of an N is
stored when its calibration ends and stays through standby, a change of N
and a drop of enable. A new calibration of the same N, after a loss of
lock or a lock time-out, replaces it, and ``rst_n`` clears it.

With an override bit set, a write to a code register is taken at once, and
for the N in use the new code reaches the output at the same clock edge. A write
to the codes of the N under calibration (from the start of its band search
to the end of its trim) is dropped, so that no search or settling runs on a
code that moves under it. The override bits are read when a calibration
starts and again when the trim search would start. With both bits set, a
calibration closes the loop on the written codes and goes to the lock count
without a search.
