Register map
============

The registers sit on an AMBA 3 APB port in the CKL domain. Every transfer completes without wait states (``pready`` is always high). The register flops run on a gated clock that ticks only during a transfer, on the cycle after an FCW write, and when a sticky status bit is to be set, so they draw no clock power in tracking. A write to a read-only or unmapped address, a read of an unmapped address, and a write of an FCW outside 16.0 to 19.2 end with ``pslverr`` and change nothing. Addresses are byte addresses of 32-bit words, and unused bits read as 0.

The reset value of every writable register is a parameter of ``rxpll_logic`` (``CONTROL_PRESET``, ``FCW_PRESET`` and so on), so a bench can compile its own presets in, for example ``iverilog -P rxpll_logic.FCW_PRESET=1181696``. The reset values below are the defaults.

.. list-table::
   :header-rows: 1
   :widths: 8 14 44 16 10

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] ``start``: run start-up, or the loop in preset mode. Clearing it returns to idle. [1] ``preset_mode``: skip start-up and track from the preset registers. [2] ``preset_lms``: run the LMS in preset mode.
     - 0b000
     - RW
   * - 0x04
     - FCW
     - [20:0] channel, u5.16. 16.0 (0x100000) to 19.2 (0x133333) is accepted and starts a switch in tracking, and lock falls on the edge that writes it. Anything else is refused with ``pslverr``, flagged in STATUS, and the loop keeps its channel.
     - 18.5 (0x128000)
     - RW
   * - 0x08
     - ALPHA
     - [15:0] proportional gain in FINE codes per TDC step, u4.12, for the nominal loop gain
     - 0.200 (819)
     - RW
   * - 0x0C
     - BETA
     - [15:0] integral gain in FINE codes per TDC step per cycle, u0.16, for the nominal loop gain
     - 0.0030 (197)
     - RW
   * - 0x10
     - LMS_STEP
     - [2:0] LMS step as a shift, μ = 2^−shift DTC codes (parameter ``LMS_SHIFT_PRESET``)
     - 0 (μ = 1 code)
     - RW
   * - 0x14
     - BAND
     - [4:0] BAND preset, used in idle and preset mode
     - 16
     - RW
   * - 0x18
     - FINE
     - [23:0] integrator preset, u8.16 (round(fine·65536)), used in idle and preset mode
     - 128.0 (0x800000)
     - RW
   * - 0x1C
     - DTC_GAIN
     - [18:0] DTC gain preset in codes per DCO period, u11.8, loaded in idle
     - 700.0 (179200)
     - RW
   * - 0x20
     - LOOP_NOMINAL
     - [15:0] loop gain for which ALPHA and BETA are written, TDC steps per FINE code per cycle, u4.12
     - 0.288 (1180)
     - RW
   * - 0x24
     - STATUS
     - [0] lock. [1] cal_fail. [2] ready (tracking). [8] loss of lock seen. [9] FCW refused. [10] cal_fail seen. [19:16] sequencer state. Bits 8 to 10 are sticky and cleared by writing 1.
     - 0
     - RO, W1C
   * - 0x28
     - LOOP_GAIN
     - [15:0] measured loop gain, u4.12, two's complement
     - 0
     - RO
   * - 0x2C
     - DTC_LEARNED
     - [18:0] present DTC gain, u11.8
     - DTC_GAIN
     - RO
   * - 0x30
     - TUNING
     - [4:0] present BAND. [15:8] present FINE.
     - BAND, FINE
     - RO

In tracking the scaled gains are α = ALPHA·LOOP_NOMINAL/LOOP_GAIN and β = BETA·LOOP_NOMINAL/LOOP_GAIN. With the defaults and a measured loop gain of 0.385, for example, α becomes 0.150 and G = α·0.385 stays at 0.058.

Sequencer states
----------------

.. list-table::
   :header-rows: 1

   * - Code
     - State
   * - 0
     - Idle, or held at the presets in preset mode
   * - 1
     - Preset mode, tracking
   * - 2
     - Bias wait
   * - 3
     - Band search
   * - 4
     - Acquisition
   * - 5
     - Loop-gain measurement
   * - 6
     - Scaling of α and β
   * - 7
     - Neighbouring bands
   * - 8
     - DTC training
   * - 9
     - Tracking
   * - 10
     - Switch in progress
   * - 11
     - Upper bands, locked at the training FCW to learn the two bands above the training band
