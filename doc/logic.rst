.. ----------------------------------------------------------------------------
.. logic.rst      Controller logic datasheet section
.. ----------------------------------------------------------------------------

==================
Controller logic
==================

1. Design
=========

``amidrift_ctrl`` is synthesisable SystemVerilog in ``rtl/``, one module a
file, mapped to ``sg13g2_stdcell``. It runs on ``clk`` (``clk100``, the
reference divided by 2) and holds the start-up sequencer, the band search,
lock and loss-of-lock detection, the drift monitor and the register block.
Every output is a flip-flop output. ``inphase`` is the one output taken on
the falling edge of ``clk``, and every other flip-flop uses the rising edge.

``fb_clk`` is counted in its own domain by a 4-bit counter whose Gray code is
held in a register. The Gray word is passed through two flip-flops into the
``clk`` domain, converted back to binary, and the difference from the last
sample gives the feedback edges of each ``clk`` period. Since only one bit
changes per edge, a sample taken during a change still reads a valid count.
Each domain has its own reset synchroniser, so ``rst_n`` is asserted
asynchronously and released on the domain's own clock. Register writes on
the first two rising ``clk`` edges after the release are ignored.

The modules are listed below.

.. list-table::
   :header-rows: 1

   * - Module
     - Content
   * - ``amidrift_ctrl``
     - Top level and reset synchronisers
   * - ``ctrl_sequencer``
     - State machine, waits and every loop control output
   * - ``ctrl_band_search``
     - Window count, nearest code, count range, residual of the chosen code
   * - ``ctrl_preset_code``
     - VD preset code from the residual and PRESET_GAIN
   * - ``ctrl_lock_detect``
     - Running count difference and lock windows
   * - ``ctrl_drift_monitor``
     - Comparator strobe, synchronisers and drift flags
   * - ``ctrl_fb_counter``, ``ctrl_gray_sync``
     - Feedback count and its hand-over to ``clk``
   * - ``ctrl_regs``
     - Register file and read multiplexer
   * - ``ctrl_reset_sync``
     - Reset synchroniser, one for each clock

2. Ports
========

The ports of ``amidrift_ctrl`` are listed below. The register bus is
synchronous to ``clk`` and ``reg_rdata`` follows ``reg_addr`` without a
clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 100 MHz logic clock
   * - ``rst_n``
     - in
     - 1
     - Reset, active low
   * - ``fb_clk``
     - in
     - 1
     - Divider output, 200 MHz
   * - ``cmp_hi``, ``cmp_lo``
     - in
     - 1
     - Drift comparators, valid from half a ``clk`` period after ``strobe``
       rises until the next strobe
   * - ``reg_addr``
     - in
     - 4
     - Register address
   * - ``reg_wdata``
     - in
     - 8
     - Write data
   * - ``reg_we``
     - in
     - 1
     - Write enable
   * - ``reg_rdata``
     - out
     - 8
     - Read data
   * - ``band``
     - out
     - 3
     - Capacitor bank code (``b2 b1 b0``), 0 is the highest frequency
   * - ``inphase``
     - out
     - 1
     - Mux select, 1 for in-phase mode, 0 for differential mode
   * - ``cp_en``
     - out
     - 1
     - Pump enable
   * - ``preset``
     - out
     - 1
     - Holds VCP and VCN at the levels set by ``vd_code``
   * - ``vd_code``
     - out
     - 4
     - Preset level k, two's complement, -7 to +7 (section 4.1)
   * - ``div_rst_n``
     - out
     - 1
     - Divider reset, active low
   * - ``strobe``
     - out
     - 1
     - Comparator strobe, one ``clk`` period in 64
   * - ``pfd_rst``
     - out
     - 1
     - Shared reset of both PFDs, active high
   * - ``lock``, ``lol``
     - out
     - 1
     - Lock, and loss of lock since the last lock
   * - ``drift_hi``, ``drift_lo``
     - out
     - 1
     - Drift flags
   * - ``cal_done``, ``cal_fail``
     - out
     - 1
     - Calibration finished, calibration failed

3. Registers
============

The registers are listed below. Addresses 11 to 15 read 0.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Access
     - Reset
     - Content
   * - 0
     - CTRL
     - rw
     - 0x05
     - Bit 0 enable, 1 ``inphase_req``, 2 ``step_en``, 3 manual
   * - 1
     - BAND
     - rw
     - 0x03
     - Bits 2:0 write the manual code and read the present ``band``
   * - 2
     - STATUS
     - ro
     -
     - Bit 0 lock, 1 lol, 2 drift_hi, 3 drift_lo, 4 cal_done, 5 cal_fail,
       6 inphase, 7 cp_en
   * - 3
     - STATE
     - ro
     -
     - Sequencer state code
   * - 4
     - COUNT_LO
     - ro
     -
     - Last band search count, bits 7:0
   * - 5
     - COUNT_HI
     - ro
     -
     - Last band search count, bits 11:8 in bits 3:0
   * - 6
     - SETTLE
     - rw
     - 0x10
     - Wait before each count and before closure, in units of 64 ``clk``
       periods (10.24 µs at reset)
   * - 7
     - LOCKWIN
     - rw
     - 0x10
     - Lock window in units of 16 reference periods, 0 is taken as 1
   * - 8
     - STARTUP
     - rw
     - 0x48
     - First wait after enable in units of 64 ``clk`` periods (46.08 µs at
       reset)
   * - 9
     - PRESET_GAIN
     - rw
     - 0x15
     - Preset gain G in levels per 64 counts of residual
   * - 10
     - RESIDUAL
     - ro
     -
     - Residual r of the chosen code (its count less 2048), signed, limited
       to ±127

The state codes read from STATE are listed below.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Lines
   * - 0
     - Idle (enable is 0)
     - Preset, pumps off, PFDs and divider reset, in-phase
   * - 1
     - Settle (first wait)
     - As idle, divider released after 64 ``clk`` periods
   * - 2, 3
     - Search wait, search count
     - Preset, pumps off, PFDs reset
   * - 4, 5
     - Decide, final wait
     - Preset (to level k from the final wait), pumps off, PFDs reset
   * - 6
     - Acquire
     - Loop closed in in-phase mode
   * - 7
     - Mode switch
     - Pumps off for one ``clk`` period
   * - 8
     - Locked
     - Loop closed in the requested mode
   * - 9
     - Reclose
     - PFDs and divider reset and in-phase mode for one ``clk`` period
   * - 10
     - Fail
     - As search, stopped
   * - 11
     - Align
     - As final wait, divider reset, for one ``clk`` period before closure

4. Start-up and band search
===========================

With enable set the sequencer leaves idle and waits STARTUP × 64 ``clk``
periods (at least 64) with the lines preset, the pumps off and both PFDs
reset. ``div_rst_n`` is held low for the first 64 periods of that wait.
With manual set the code in BAND is used and the loop is closed next.

Otherwise the band search sets each code from 0 to 7 in turn, waits
SETTLE × 64 periods, and counts ``fb_clk`` over exactly 1024 ``clk`` periods,
which is 2048 reference periods. The target is 2048, and one count is
3.1 MHz at the oscillator. The code with the least \|count − 2048\| is kept,
and a tie keeps the lower code. When 2048 lies outside the range of the eight
counts, ``cal_fail`` is set and the sequencer stops with the lines preset.
Otherwise the chosen code is set, the settling wait is repeated with VD
preset from the code's residual (section 4.1) and ``cal_done`` is set.
``cal_done`` is not set after a failed search.

The first wait has its own register because the varactor bias filter in
``lc_vco`` settles far more slowly than a change of code. Its difference
``vbp_quiet`` - ``vbn_quiet`` stays within 1 mV of its final level from
42.3 µs after the bias enable at ss, 1.14 V and -40 °C, the slowest crossing
(oscillator section 7). The wait is counted from the release of ``rst_n``,
so the bias ``en`` must rise no later than that release. Where the bias is
enabled later, enable in CTRL must be cleared and set again after it. The
start-up timing at the reset values is listed below, from the release of
``rst_n``.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (µs)
   * - End of the first wait
     - 46.1
   * - Start of the count of code 0
     - 56.3
   * - Margin over the bias settling at ss, 1.14 V, -40 °C
     - 14.0
   * - ``cal_done``, loop closed
     - 220.2

With SETTLE in place of STARTUP for the first wait, as before, calibration
ended about 184 µs after enable and code 0 was counted from 20.5 µs, while
the biases were still 48 mV from their final difference at the slow
crossing. Now the error is 0.08 mV when that count starts. The figures come
from the logic bench and from the waveform of the bias settling run named
in the oscillator section. The longer first wait costs 36 µs of lock time
once, where a larger SETTLE would cost it before every code. The
specification has no lock-time row.

4.1 VD preset
-------------

Every count of the search is made with the lines preset to VD = 0. When
the search decides, the residual of the chosen code is loaded into
RESIDUAL (``band_search.best_residual``), and the preset level becomes

.. math::

   k = -\operatorname{round}\left(\frac{r \, G}{64}\right),
   \qquad -7 \le k \le 7

with r from RESIDUAL, G from PRESET_GAIN and halves rounded away from zero.
A count above 2048 means the oscillator is above 6.4 GHz, so k is negative
and VD is preset low. ``vd_code`` takes k one ``clk`` period into the final
wait, and the preset holds VCP at VDD/2 + k·VDD/96 and VCN at
VDD/2 - k·VDD/96 until closure, a VD of k·VDD/48 (25 mV at 1.2 V). The
final wait of SETTLE × 64 periods lets the lines settle to that level.
With Kvco near 380 MHz/V the loop closes within about half a level of its
lock point. Without the preset it would close with the band's residual,
up to half a band step plus one count (46 to 58 MHz at the oscillator over
the corners).

G = 21 at reset, because one level of 25 mV at a typical Kvco of
380 MHz/V is 9.5 MHz, or 3.04 counts of 3.125 MHz. G = 0 gives k = 0 at
every residual. The product is taken on the limited residual, so no value
of r or G can overflow it.

RESIDUAL is cleared by reset, while the sequencer is idle, at the start of
every search, and at a drift band step, since the new band's residual is
unknown. A reclose after a loss of lock keeps it. The lines are not preset
at a reclose (state 9) in either case, so the level takes effect only at the
closure that follows a search or a manual start. A failed search leaves
RESIDUAL at 0. A manual start runs no search, so k is 0 there, also after an
earlier automatic start, because the sequencer passes through its idle state
before every start.

5. Closure and lock detection
=============================

The loop is always closed in in-phase mode. Before closure ``div_rst_n`` is
held low for one ``clk`` period (state 11, or state 9 after a loss of lock or
a band step). ``preset`` and ``pfd_rst`` fall, ``cp_en`` rises and
``div_rst_n`` rises on the same ``clk`` edge, so both PFDs start together.
The reference buffer takes the release again on the falling reference edge,
and the divider's first edge comes within one 800 MHz period of the next
rising reference edge (reference, divider, mux and PFDs section), so the
loop closes near its lock point. The first compared count of the lock
detector is then short, which clears the difference once, as described
below.
From closure the difference of the reference count and the feedback count is
kept, adding 2 reference edges and the feedback edges of each ``clk`` period.
Lock is declared when the difference stays within ±1 over four consecutive
windows of LOCKWIN × 8 ``clk`` periods (5.12 µs at reset). While the loop
acquires, the difference is cleared and the window count restarts whenever
it reaches ±2.

After lock the difference keeps running and is never cleared, so every cycle
slip is counted. Lock is dropped and ``lol`` set as soon as the difference
reaches ±2. A 10 MHz error at the oscillator moves the difference by one
count every 3.2 µs, so lock is dropped within 9.6 µs.
On loss of lock ``pfd_rst`` is asserted and the mux returns to in-phase mode
for one ``clk`` period, and the PFDs and the pumps are then released
together. ``lol`` stays set until lock is declared again.

After lock the sequencer moves to differential mode unless ``inphase_req``
is set. A change of mode, at lock or after a write of ``inphase_req``, holds
``cp_en`` low for one ``clk`` period (two reference periods). ``inphase``
changes on the falling edge in the middle of that period, which follows a
rising reference edge, so neither pump sees the switching edge.

6. Drift monitor
================

``strobe`` is high for one ``clk`` period in 64. The comparator outputs are
synchronised and read 32 periods after each strobe, while the loop is closed.
``drift_hi`` (``drift_lo``) is set after four consecutive readings high and
cleared at the first low reading.

With ``step_en`` set a flag steps the band one code toward the needed
frequency and the loop closes again through in-phase mode, as after a loss
of lock, but with ``lol`` left clear. ``drift_hi`` means VD is high, so the
loop needs more frequency and the code is lowered. A step beyond code 0 or 7
sets ``cal_fail``. With ``step_en`` clear, a flag still set four readings
later (eight consecutive) sets ``cal_fail``. In both cases the loop is left
running. ``cal_fail`` and every other status bit are cleared only by
clearing enable or by reset.

7. Verification
===============

The checks and their commands are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Rule
   * - Lint
     - ``make rtl-lint``
     - Verilator ``-Wall`` with no waiver
   * - Synthesis
     - ``make rtl-synth``
     - Yosys ``read_slang``, ``dfflibmap`` and ``abc`` on the typical
       Liberty, failing on any latch or unmapped cell
   * - Reset test
     - ``make rtl-reset``
     - Icarus, 24000 ``clk`` periods after reset with ``fb_clk`` at
       200 MHz, every output read 100 ps after each ``clk`` edge, every
       closure preceded by one ``clk`` period of divider reset, and
       ``vd_code`` 0 in reset
   * - Preset code
     - ``make rtl-preset``, part of ``make rtl-check``
     - Icarus, the residual placed in ``band_search.best_residual`` with the
       sequencer idle, k against values worked out by hand for r from -128
       to +127 and G of 0, 10, 21, 32 and 255, and both registers read back
   * - Cosimulation
     - ``logic`` bench
     - The loop decks' controller fixture driving ``pfd_mux`` on
       transistors, band code 5
   * - Logic bench
     - ``logic`` bench
     - The Verilated controller around the phase-domain model, with
       ``first_count_settled`` failing when the count of code 0 starts
       before the bias settling time in
       ``tests/cases/bias_settle_slow_cold.txt``

Synthesis gives 1460 cells (209 flip-flops), 22794 µm² at the typical
Liberty, with Yosys 0.69 and no latch. The VD preset accounts for 392
cells, 21 of them flip-flops, and 5009 µm², most of it in the 8 × 8
multiplier of ``ctrl_preset_code``.
The reset test counts 0 unknown outputs, and the sequencer reaches the
locked state in it after one aligned closure. The preset code test passes
its 22 cases. The logic bench
needs the model's parameter file of the typical corner, so its checks are
not given here.

8. Cosimulation in the loop decks
=================================

``bench/decks/ctrl.sp`` holds the controller as an XSPICE ``d_cosim``
instance running Icarus (``make cosim`` builds ``build/cosim/ctrl_cosim.vvp``,
which the bench places in its run folder). The wrapper
``bench/cosim/ctrl_cosim.sv`` writes CTRL = 0x09 (enable and manual), the
deck's band code, STARTUP = 2 and LOCKWIN = 1 after reset, and builds the
controller with a settling unit of 2 ``clk`` periods in place of 64. The
divider reset then lasts 20 ns, the loop closes about 130 ns after
``rst_n`` rises, and lock and the move to differential mode follow 320 ns
later. The outputs drive the analog nodes through 1 kΩ, at levels of 0 and
``vdd``. The bridges' delays are set (300 ps from ``clk100`` to an output,
50 ps output edges, 10 ps at the inputs), because the 1 ns default would
move the PFD release and the mode switch by a fifth of a reference period.

The cosimulation results of the ``logic`` bench at tt, with ``pfd_mux`` on
the schematic, are listed below (``signoff sim signoff/amidrift.toml logic``
on commit 8185658). The same bench on commit 7c5a5b0, before the STARTUP
register, gave the same figures, so the closure time of 132.9 ns recorded
earlier had already moved to 142.9 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``cosim_close_ns``
     - 142.9
     - ``pfd_rst`` release, ``rst_n`` rising at 13 ns
   * - ``cosim_lock_ns``
     - 320.0
     - Closure to lock
   * - ``cosim_hold_ns``
     - 10.0
     - ``cp_en`` low around the mode switch
   * - ``cosim_switch_ns``
     - 5.01
     - ``cp_en`` fall to the ``inphase`` change
   * - ``cosim_mux_delay_ps``
     - 86
     - ``refb`` to ``r2`` after the switch
