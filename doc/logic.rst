Logic notes
===========

tx_logic is the lane's digital half. It captures the host word or a PRBS word on
clk_word, maps it to PAM4 symbols, runs the three-tap LUT FFE eight symbols at a time
on ck312 and registers the 56 slice bits on d. Before data it calibrates the driver's
impedance and levels through the comparator. The RTL is in rtl/, one module a file.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - tx_prbs
     - PRBS7 and PRBS15, 64 bits a word, Gray map, reseeded with all ones on a mode change
   * - tx_ser32
     - 32 symbols a word to 8 symbols a ck312 cycle
   * - tx_ffe
     - 64-entry LUT built from the taps and the four level codes, eight look-ups a cycle
   * - tx_encode
     - code to three thermometer and four binary bits, packed as d[55:0]
   * - tx_regs
     - register block
   * - tx_seq
     - bring-up: reset, impedance calibration, wait for the pads, level trim, LUT build,
       data, each with a time-out
   * - tx_sweep
     - code sweep shared by both loops: a straight and a swapped decision at each code,
       band edges, no-fit and stuck flags
   * - tx_strobe
     - comparator strobe timer of tx_sweep and of the level trim's wait for the pads
   * - tx_zcal, tx_ltrim
     - the impedance loop and the level trim
   * - tx_logic
     - top: reset synchroniser, word clock, host capture, calibration controls

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - ck312
     - in
     - 312.5 MHz clock, master of the logic
   * - rst_n
     - in
     - asynchronous reset, released through a synchroniser
   * - clk_word
     - out
     - 78.125 MHz word clock, ck312 divided by 4, through an AND gate after the divider
       register, rising on the ck312 edge that captures word_in
   * - word_in[63:0]
     - in
     - host word, launched by the host on clk_word and captured on its next rising edge
   * - reg_write, reg_address[3:0], reg_write_data[31:0], reg_read_data[31:0]
     - in, out
     - register port on ck312
   * - d[55:0]
     - out
     - slice words, slice order B0 B1 B2 B3 T0 T1 T2, bit 8s+j for symbol j of slice s
   * - zpu[4:0], zpd[4:0]
     - out
     - impedance trim codes
   * - cal_en
     - out
     - replica and ladder enable, high during calibration
   * - cal_sel[1:0]
     - out
     - comparator input: 0 zq (replica pull-down), 1 rpu (replica pull-up), 2 padp, 3 padn
   * - tap_sel[7:0]
     - out
     - ladder tap, {k[1:0], j[5:0]}: vdd (1/4 + k/6 + (j - 31)/1008) for j up to 62,
       vdd/2 for j = 63
   * - cmp_swap, cmp_clk
     - out
     - comparator input swap and strobe
   * - cmp_out
     - in
     - comparator decision, high when the selected node is above the tap

A host that divides ck312 itself cannot know which of the four ck312 edges captures
its word, so tx_logic drives clk_word out, and the RTL bench drives word_in only from
that port.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Refused when
   * - 0
     - CTRL
     - [1:0] mode (0 host, 1 PRBS7, 2 PRBS15), [2] hold the DAC at HOLD_CODE,
       [3] impedance override, [4] level override, [8] start
     - mode 3
   * - 1
     - TAPS
     - [6:0] pre (signed), [14:8] main, [22:16] post (signed), in 1/64
     - the magnitudes do not sum to 64, or main is 0
   * - 2
     - LEVELS
     - level k at [8k+5:8k]
     - not strictly rising
   * - 3
     - ZCODES
     - [4:0] zpu, [12:8] zpd, used when the loop is overridden or did not finish
     - never
   * - 4
     - HOLD_CODE
     - [5:0]
     - never
   * - 5 to 8
     - TIMEOUT_ZCAL, TIMEOUT_WAIT, TIMEOUT_LTRIM, TIMEOUT_LUT
     - [19:0] ck312 cycles, reset 8192, 1024, 262144 and 1024
     - 0
   * - 9
     - STATUS (read only)
     - [0] pull-down no-fit, [1] pull-up no-fit, [2] impedance stuck comparator,
       [3] level no-fit, [4] level stuck comparator, [5] to [8] time-outs of
       impedance, pads wait, level trim and LUT, [11:9] step, [12] data,
       [16] last write refused. Bits 0 to 4 hold the result of each loop's last
       pass, so a bring-up with that loop's override keeps them.
     - any write
   * - 10
     - ZCODES_USED (read only)
     - [4:0] zpu, [12:8] zpd
     - any write
   * - 11
     - LEVELS_USED (read only)
     - as LEVELS
     - any write

Any other address is refused. A refused write sets STATUS[16] and changes nothing
else. The next accepted write clears it. A write is sampled on one ck312 edge and
checked and stored on the next, so the register and STATUS[16] show it from that
second edge on. A read is registered twice: reg_address is sampled on one ck312
edge, and reg_read_data holds the addressed register from the next, as it stood
before that edge.

Bring-up
--------

tx_seq runs the bring-up on ck312 after reset and after every write of CTRL with the
start bit. It holds the loops in reset for 16 cycles, then runs the impedance loop,
waits for the pads, runs the level trim, builds the LUT and sends data. An override
skips its loop and its register codes or levels are used. Each of the four timed steps
counts ck312 cycles from its entry and is ended by its time-out register.

- A step entered on edge E that has not seen its loop report by edge E + N + 1 is
  ended on edge E + N + 2 with its time-out flag, where N is the register's value. A
  report seen on edge E + N + 2 still counts.
- The impedance loop, the wait for the pads and the LUT build take their start on edge
  E + 1, so N is the number of cycles each is given to report (done, the pads up, busy
  low). The level trim goes on from the wait without a new start, so its N counts from
  the second edge after the wait ended.
- The count is compared as count >= N, so a time-out written below the count of the
  running step ends that step, with its flag, on the fourth edge after the edge that
  samples the write (12.8 ns). A value above the count moves the end of the step.
- The bring-up goes on after a time-out. The impedance loop is aborted and the ZCODES
  codes are used. The wait for the pads is aborted, the level trim is skipped and the
  LUT is built from LEVELS. The level trim is aborted and LEVELS is used. The LUT step
  goes to data, and the build runs on to its end.

.. list-table::
   :header-rows: 1

   * - Register
     - Longest run of the loop, cycles from its start
     - Smallest N that never ends it
     - Reset value
   * - TIMEOUT_ZCAL
     - 2684, both passes to code 31 (a lead of 60 cycles and 32 codes of 40 cycles each,
       and 2 cycles to hand over)
     - 2684 (8.59 us)
     - 8192 (26.2 us)
   * - TIMEOUT_WAIT
     - 80 with the pads already up, the first strobe after its lead
     - 80 (256 ns), plus the time the pads take to come up
     - 1024 (3.28 us)
   * - TIMEOUT_LTRIM
     - 68,208 from the end of the wait, with all eleven codes read and every sweep to tap
       62: eleven readings of 6154 (a 1025-cycle hold, two sweeps of 2562, a 5-cycle
       store), 28 search entries of 17, 4 closes of 9 and 2 decisions
     - 68,206 (218.3 us)
     - 262,144 (838.9 us)
   * - TIMEOUT_LUT
     - 512, eight cycles an entry
     - 512 (1.64 us)
     - 1024 (3.28 us)

The loop lengths are counted from the RTL's states. A stuck comparator gives the
longest impedance loop, and the logic bench checks it and the LUT build at N and at
N - 1. The level trim's figure is an upper bound, since it needs every one of its 22
readings to cross at the last tap of its group. The stuck limit does not enter it,
because a sweep runs on until both decisions are past or it reaches tap 62, whatever
its band.

Calibration
-----------

Every decision follows one rule: a strobe every 20 ck312 cycles (64 ns), cmp_clk high
for one cycle, cmp_out read one edge after the edge that ends it, and tap_sel,
cmp_swap, cal_sel and the codes changed one edge after the read. The comparator's SR
latch holds its decision while cmp_clk is low, so a decision has 6.4 ns from the edge
that raises cmp_clk, which also covers cmp_clk's routed delay to the comparator (at
most 2.2 ns in the SDC). That leaves 54.4 ns (17 cycles) for the ladder's tap and the
comparator's hold node after a one-tap step of a sweep.
A sweep's first strobe reads after a jump of the tap (a new pad's group, the restart
from tap 0, or the ladder just enabled), which takes longer. The strobe timer then
runs a lead of whole periods with cmp_clk low before its first strobe: two in the
level trim's sweeps (57 cycles, 182.4 ns) and three in the impedance loop's passes and
the wait for the pads (77 cycles), since cal_en rises one or two cycles before they
start. tb_ladder reads every such step at its own time.
After a new held DAC code the trim waits 1024 cycles before its sweep, because the
channel's slow tail keeps a full-scale step off by more than an eighth LSB for 1.61 us
(benches/settle.py, on the driver's leg conductances).

- Impedance: the pull-down code steps from 0 to 31 against zq at the vdd/2 tap, then
  the pull-up code against rpu with the found pull-down code. At each code the
  comparator decides straight and swapped. The crossing sits midway between the
  straight and swapped flips, at (low + high - 1) / 2, so the offset cancels, and the
  code nearest it is taken. A pass that reaches 31 with no change, or starts past the
  crossing at 0, raises its no-fit bit and keeps the end code.
- Half codes: an empty or even band puts the crossing on a half code. Decisions at
  whole codes cannot split it, because the ladder's nearest taps to vdd/2 are about
  60 mV away (0.447 and 0.553 of vdd), some 15 zq steps. The pull-down keeps the
  lower code. The pull-up's real target is the precision resistor, which it meets
  only through the pull-down, so it is aimed at the pull-down's crossing rather than
  at the code kept: the lost half code is added to the pull-up's own crossing before
  that is rounded down. With no offset both bands are empty, so the pull-down takes
  the code below its crossing and the pull-up the code above its crossing of the
  pull-down at that code.
- Impedance error: zpd lies between one code below its crossing and 0.65 of a code
  above it, and zpu within 1.1 codes of its crossing of the precision resistor, for
  any comparator offset up to 8.1 mV. Up to the 10.57 mV that the stuck limit lets
  through at slow, zpu stays within 1.15 codes. The excess over half a code above
  comes from the vdd/2 tap's own error (up to 0.23 mV, about 0.06 of a step) and from
  unequal steps at the two ends of a long band. The model puts the resulting change of
  Zdiff within -1.3 and +1.6 ohm, and the two legs can differ by about a code either
  way.
  The search behind these figures is given under Testbench.
- Range ends: a pass finds its crossing only when both orders flip within codes 0 to
  31. The later flip lies the own offset plus the orders' mean beyond the crossing, up
  to 10.92 mV for a part that the stuck limit passes at slow. tb_leg takes that offset
  in codes of each corner's smallest step (vdd/4 times the step's share) and prints the
  codes left beyond it on the pad legs: 11.2, 2.8 and 3.2 at typ, slow and fast, and
  5.7, 6.3, 9.2 and 9.1 at slow_cold, fast_hot_low, ss_bcs and ff_wcs (schematic, commit
  394d642). At slow that is below the three codes planned for each end. No pass of the
  impedance error search ran off the range at offsets up to 10.8 mV, since every code it
  took lies within 1.08 codes of its crossing.
  In the level trim, at +-15.82 mV every reading of the eleven codes leaves at least 3
  sweep taps beyond its band at either end of its group on the slow_cold and
  fast_hot_low tables, and 4 on the others (trim_flag_offset's log, schematic tables,
  commit f3d6402). The orders' mean (up to 0.21 mV at vdd/4) and the largest own
  offset that the 29-tap limit can pass (about 17.0 mV, half of 30 steps of vdd/1008
  at 1.14 V) move a flip about 1.2 taps further, so at least one tap stays spare.
- Levels: with the FFE off and the DAC held at one code, padp and padn are read
  against the ladder in the group of their level, and the logic works on padp - padn.
  The nominal codes (0, 21, 42, 63) are read first. When the worst inner-level error
  plus the reading error (half a tap on each reading) exceeds 0.52 LSB, codes 20, 22,
  40, 41, 43, 61 and 62 are read too, and the best choice over a top code of 61 to 63
  is taken. A code moves only on a gain larger than the reading error. The no-fit flag
  is raised when the chosen codes still exceed 0.52 LSB, or when a reading finds no
  decision change over its taps.
- Level arithmetic: every sum and compare of the level trim goes through one 16-bit
  adder whose inputs are registers, a byte a ck312 cycle with the carry held between,
  so no cycle carries more than eight bits of carry. A search entry takes 17 cycles,
  the close of each top code 9 and the store of each reading 5, which adds about 470
  cycles (1.5 us) to a trim that reads all eleven codes.
- Stuck comparator: flagged from the decisions themselves, when straight and swapped
  disagree over more than 7 codes (29 taps on the ladder). The band is twice the
  comparator's own offset long, which is half the difference of the two orders' flip
  points. The orders' mean only moves the chosen code, and it is small at vdd/2 (0.39,
  0.35 and 0.57 mV at typ, slow and fast, with sigmas of 0.03 to 0.04 mV). Each limit
  should pass a good part at the own offset it exceeds in 0.1 % of cases, taken at the
  upper 95 % bound of the sigma over 30 mismatch seeds at each corner (see the table
  below).

  - The impedance loop decides at vdd/2, where that offset is 9.43, 10.57 and 9.14 mV
    at typ, slow and fast. Slow's band of 21.1 mV spans 6.94 of the smallest zq or
    rpu step on the corner and crossing tables (3.05 mV at ss, 1.14 V, -40 C), so it
    covers at most 7 codes and the limit holds at every corner.
  - The level trim reads at the four ladder groups' common modes, so each read is
    given 0.025 %, at the corner's largest bound (vdd/4). That is 14.55, 14.89 and
    15.82 mV at typ, slow and fast. The limit is set from the largest of them at the
    lowest supply, 1.14 V, because the fast_hot_low crossing (ff, 1.14 V, 125 C) runs
    fast devices there and its own sigma has not been measured.
  - Fast's band of 31.64 mV spans 27.98 taps of vdd/1008 at 1.14 V (1.131 mV). The
    ladder's own steps are about 0.1 % shorter. On the logic bench's tables
    (schematic, commit f3d6402) the shortest 28 steps of a group span 31.62 mV at slow
    and 31.63 mV at fast_hot_low, so from an own offset of 15.81 mV on a band can
    cover 29 taps, and the limit is 29. A 30th tap needs 16.38 mV at 1.14 V, 17.24 mV
    at typ and 18.11 mV at fast, at least 0.5 mV above the bound at every corner. The
    bench's trim_band_limit case prints both figures for each of its tables.

  A stuck comparator disagrees at every code, so it is flagged at the eighth code or
  the 30th tap. Disagreement at the first code alone is no sign of it, since a good
  comparator disagrees there whenever the target sits at code 0.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Common mode
       - Own offset, mean
       - Sigma
       - Upper 95 % bound
     * - typ
       - vdd/4
       - 0.14 mV
       - 3.10 mV
       - 3.97 mV
     * - typ
       - vdd/2
       - -0.04 mV
       - 2.24 mV
       - 2.87 mV
     * - typ
       - 3vdd/4
       - 0.15 mV
       - 2.69 mV
       - 3.45 mV
     * - slow
       - vdd/4
       - 0.11 mV
       - 3.18 mV
       - 4.06 mV
     * - slow
       - vdd/2
       - 0.06 mV
       - 2.51 mV
       - 3.21 mV
     * - slow
       - 3vdd/4
       - 0.28 mV
       - 3.04 mV
       - 3.89 mV
     * - fast
       - vdd/4
       - 0.21 mV
       - 3.37 mV
       - 4.32 mV
     * - fast
       - vdd/2
       - -0.09 mV
       - 2.17 mV
       - 2.78 mV
     * - fast
       - 3vdd/4
       - 0.13 mV
       - 2.62 mV
       - 3.36 mV

  These come from the schematic with the kit's mismatch sections for the core
  transistors and the resistors (`benches/cmp_mismatch.py`, seeds 1 to 30 at each
  corner). Typical ran in two parts on commits fe92eff and 2a7260f, joined by the
  `--summary` option, about 300 CPU s a seed. Slow and fast ran on commit eb8b74c
  (`make cmp-mismatch CMP_CORNER=slow` and `fast`, 3,307 and 3,521 CPU s). Each
  order alone at vdd/2 has a sigma of 2.51 mV at slow and 2.17 mV at fast (bounds 3.21
  and 2.77 to 2.78 mV). Every seed at slow and fast decided at 1 mV within the 3.2 ns
  strobe, the slowest in 2.68 ns at slow and 1.41 ns at fast. The zq, rpu and tap steps
  come from the logic bench's block runs at the three corners and the two crossings.
- The wait for the pads at the start of the level trim can really stall. The DAC is
  held at 63 and padp is strobed against vdd/2 until it reads above. Without a driver
  supply, or with cmp_out held low, TIMEOUT_WAIT ends it with STATUS[6], and the LUT
  is built from the register levels.

Testbench
---------

The logic bench (benches/logic.py) runs tx_logic in Icarus under cocotb and closes
the calibration loops around model/calib.py. At each strobe the comparator answers
from the model's replica, ladder and pad-level tables, with a 2 mV offset unless a
case sets another. The bench has no corner of its own, so it builds its tables
itself from short runs of the blocks bench's decks on the schematic leaf cells, at
typ, slow and fast and at two crossings of the design review: slow_cold (ss, 1.14 V,
-40 °C, wcs) and fast_hot_low (ff, 1.14 V, 125 °C, bcs). The crossings' supply and
temperature are taken from benches/crossed.py. Each corner runs in its own folder
with the kit's model header of its process, passives, temperature and supply, and
the five run side by side, one ngspice thread each. A block run that fails fails the
bench.

.. list-table::
   :header-rows: 1

   * - Table
     - Block run
   * - replica pull-up and pull-down conductance, codes 0 to 31
     - tx_replica with zq and rpu held at vdd/2, at every code
   * - ladder tap voltage, tap_sel 0 to 255
     - tx_ladder string nodes at the operating point, with the decode checked in a
       transient
   * - padp and padn, DAC codes 0 to 63
     - the seven slices' legs at DC into the channel and 100 ohm, at the trim codes
       nearest the impedance targets of the corner's replica table

Every calibration case runs on the tables of typ, slow and fast, and each case is a
change to those tables. On the crossings' tables only the impedance cases run
(nominal, offset_8mv, zcal_fraction, band_limit, offset_at_code_31, zcal_unfit,
zcal_unfit_low and zcal_crossings), with the stuck-limit cases (flag_offset,
trim_flag_offset, trim_band_limit, stuck_high, stuck_low, trim_stuck_high and
trim_stuck_low), which keeps the bench's CPU small. The cases that no corner bears
on (word_strobe, prbs7, prbs15, ffe_random, refused_writes) run once, beside the typ
cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Change to the corner's tables
     - Expected
   * - nominal
     - none
     - no flag, codes within one code of the targets, levels 0, 21, 42, 63
   * - noisy
     - 0.5 mV rms comparator noise from a fixed seed
     - as nominal
   * - imbalance_3pct (DR2)
     - pull-up units 3 % stronger; the pads move by what pad_levels gives for that
     - levels 0, 21, 42, 63, no flag
   * - levels_off_grid (DR3)
     - code 21 placed at 21.60 LSB of the corner's own step, common mode kept
     - levels 0, 20, 41, 61, no flag
   * - offset_at_code_31 (DR5)
     - replica scaled to put the pull-down target at code 30.18, 6 mV offset
     - zpd 31 with the pull-down no-fit flag and no stuck flag
   * - zcal_unfit, zcal_unfit_low
     - replica scaled to 92 % of the target conductance at code 31, or 116 % at
       code 0
     - the end code with the pull-down no-fit flag, no other flag
   * - ltrim_unfit_levels, ltrim_unfit_choice
     - codes 16 to 47 moved 2.5 or 2 LSB up
     - level no-fit flag, with the nominal codes (2.5 LSB) or 0, 20, 40, 63 (2 LSB)
   * - ltrim_unfit_range
     - slice units at 60 %
     - level no-fit flag, nominal codes
   * - offset_8mv (RS2)
     - 8 mV comparator offset
     - no flag, levels 0, 21, 42, 63
   * - band_limit (RS2, RT6)
     - offsets that give an impedance band of exactly 7 codes, then 8
     - no flag at 7 codes, the stuck flag at 8
   * - flag_offset_plus, flag_offset_minus (RT6)
     - +-9.43 mV comparator offset
     - as nominal
   * - trim_flag_offset_plus, trim_flag_offset_minus (RT6)
     - +-15.82 mV comparator offset, impedance codes held at the level table's
     - no flag, levels 0, 21, 42, 63
   * - trim_band_limit (RT6)
     - offsets that give a level-trim band of exactly 29 taps, then 30, impedance
       codes held
     - no flag at 29 taps, the level stuck and no-fit flags at 30, nominal levels
   * - trim_stuck_high, trim_stuck_low (RT6)
     - comparator stuck at 1 or 0 once the pads-up wait has ended
     - the level stuck and no-fit flags, nominal levels
   * - zcal_fraction (RS3, RT7)
     - replica targets at x.30 and x.70 of a code, with +-2 mV of offset and none
     - codes within half a code of the target; with no offset, targets 15.30 and
       16.30 or 15.70 and 16.70 (the pull-up's against pull-down code 15) give 15
       and 17
   * - stuck_high, stuck_low (RP5)
     - comparator stuck at 1 or 0
     - stuck flags; held low, the pads wait ends by its time-out
   * - pads_dead_timeout
     - pads at 0 V
     - pads wait time-out, data step reached
   * - zcal_crossings (RT7)
     - four pairs of crossings (pull-down at 11.15, 14.40, 17.60, 20.85, pull-up
       against the precision resistor at 12.80, 13.30, 18.25, 19.60), each with 0 and
       +-2 mV of offset, and two of them at +6 and -6 mV
     - the codes of model.calib's rule on the same decisions, zpd within -1 to +0.65
       of its crossing, zpu within 1.1, no flag

The time-out cases run once as well, beside the typ cases. They read the sequencer's
step and count inside tx_logic at every edge.

.. list-table::
   :header-rows: 1

   * - Case
     - Setting
     - Expected
   * - timeout_lowered_zcal, _wait, _ltrim, _lut (RT2)
     - the step's time-out written at 100, 300, 300 or 100 once its count has passed
       200, 600, 600 or 300, with the pads at 0 V for the wait and ZCODES and LEVELS
       set away from the loops' results
     - the step ends within four edges of the write with its flag, the later steps
       follow as in Bring-up, the register codes or levels are in use, and a cut LUT
       build still ends
   * - timeout_edges
     - time-outs of 100 (impedance), 150 (wait, pads at 0 V) and 200 (LUT), then 120
       (level trim)
     - each of those steps runs N + 2 edges and ends flagged, no other step is flagged
   * - lut_timeout_minimum (RT3)
     - TIMEOUT_LUT 512, then 511, taps -8, 40, -16
     - no flag and slice words equal to the model's FFE, then the LUT flag
   * - zcal_timeout_minimum
     - comparator stuck high, TIMEOUT_ZCAL 2684, then 2683
     - stuck and both no-fit flags with no time-out, then the impedance time-out flag

The reset test runs tx_logic alone in Icarus and counts output bits that are unknown
after reset.

benches/zcal_error.py (`make zcal-error`, outside CI) bounds the impedance loop's
error. It builds the five tables as the bench does, places the pull-down's crossing
at 100 points across two codes and the pull-up's crossing of the precision resistor
at 20 points across one, and runs model.calib's copy of the loop's rule at
comparator offsets from -10.8 to +10.8 mV in 0.2 mV steps. The Zdiff change is the
model's, at DC, with slice units a sixteenth of the replica legs at the codes taken,
against both legs at the resistor's conductance, worst of the levels 0, 21, 42 and
63. The figures below come from the run on commit 394d642 (206 CPU seconds), on tables
built from the logic bench's block runs on commit eb8b74c, two corners at a time (60 CPU
seconds). With offsets to 9.6 mV, the same tables gave the figures of the run on commit
0dfe614. Of the widest edges over the five tables, only zpu against the pull-down at zpd
moved, from +1.01 to +1.02. An earlier run on commit 1ab33ab, with
offsets to 8.1 mV, gave zpu within -1.03 to +1.03 codes of the resistor's crossing and a
Zdiff change of -1.24 to +1.51 ohm.

.. list-table::
   :header-rows: 1

   * - Tables
     - zpd - crossing (codes)
     - zpu - crossing of the resistor
     - zpu - crossing of the pull-down at zpd
     - Zdiff change (ohm)
   * - typ
     - -0.93 to +0.59
     - -0.98 to +1.03
     - -1.03 to +0.99
     - -1.07 to +1.32
   * - slow
     - -0.95 to +0.59
     - -0.98 to +1.08
     - -1.02 to +1.02
     - -0.99 to +1.17
   * - fast
     - -0.95 to +0.59
     - -0.98 to +1.08
     - -1.02 to +1.01
     - -1.24 to +1.51
   * - slow_cold
     - -0.93 to +0.57
     - -1.03 to +1.08
     - -1.02 to +0.98
     - -0.99 to +1.25
   * - fast_hot_low
     - -0.97 to +0.55
     - -0.98 to +1.03
     - -1.00 to +1.00
     - -1.15 to +1.44

The grids are 0.02 code for the pull-down and 0.05 code for the pull-up, so an edge
can lie up to one step beyond its figure, which the bound of the calibration rules
allows for.

With `signoff sim signoff/lane.toml logic --corner typ` on commit f3d6402 (RTL on
tables from schematic block runs at the five corners) the bench printed failures 0,
checks 3202, unfit_flagged 24 and reset_unknown_bits 0, in 129 s of wall time (31 s
of it the block runs) and 347 CPU seconds, held to three cores.
With tests/faults/logic_band_limit.patch applied to a copy of the same commit, the
same command printed failures 15: band_limit once and trim_band_limit twice (the
stuck and no-fit flags of the 29-tap band) on each of the five tables, in 321 CPU
seconds. The trim_flag_offset cases stay unflagged under the patch, since their bands
are at most 28 taps. On commit 75e2797, with the 26-tap limit, the same patch failed
3 checks at fast and 5 at slow_cold. Before the stuck limits were raised, on commit
c411055 and the typ, slow and fast tables, the same patch gave 17 failures (band_limit
at every corner, offset_8mv at slow, and later cases at slow that start from the level
flags the failing trim left in STATUS).
