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
before that edge. The LUT
build takes 512 ck312 cycles (eight an entry), and TIMEOUT_LUT must leave room for it.

Calibration
-----------

Every decision follows one rule: a strobe every 20 ck312 cycles (64 ns), cmp_clk high
for one cycle, cmp_out read one edge after the edge that ends it, and tap_sel,
cmp_swap, cal_sel and the codes changed one edge after the read. The comparator's SR
latch holds its decision while cmp_clk is low, so a decision has 6.4 ns from the edge
that raises cmp_clk, which also covers cmp_clk's routed delay to the comparator (at
most 2.2 ns in the SDC). That leaves 54.4 ns for the ladder's tap, which settles in
43.4 ns at worst.
After a new held DAC code the trim waits 1024 cycles before its sweep, because the
channel's slow tail keeps a full-scale step off by more than an eighth LSB for 1.61 us
(benches/settle.py, on the driver's leg conductances).

- Impedance: the pull-down code steps from 0 to 31 against zq at the vdd/2 tap, then
  the pull-up code against rpu with the found pull-down code. At each code the
  comparator decides straight and swapped. The code is the one nearest the crossing,
  which sits midway between the straight and swapped flips, so the offset cancels. An
  empty or even band puts the crossing on a half code, which one decision a code
  cannot split, and the lower code is taken. A pass that reaches 31 with no change,
  or starts past the crossing at 0, raises its no-fit bit and keeps the end code.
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
  disagree over more than 6 codes (19 taps on the ladder). A good comparator at 3
  sigma of its own offset at vdd/2 (8.1 mV, the largest sigma measured there before
  the hold capacitors were resized) disagrees over 16.2 mV, which is at most 6 codes of
  the smallest zq or rpu step on the corner tables (3.06 mV at slow). The level trim
  reads the outer levels near vdd/4 and 3vdd/4, where the sigma is 3.6 mV
  (benches/cmp_mismatch.py, five seeds), so its band is 21.4 mV, or 19 taps of vdd/1008
  at 1.14 V. A stuck comparator disagrees at every code, so it is flagged at the
  seventh code or the twentieth tap. Disagreement at the first
  code alone is no sign of it, since a good comparator disagrees there whenever the
  target sits at code 0.
- The wait for the pads at the start of the level trim can really stall. The DAC is
  held at 63 and padp is strobed against vdd/2 until it reads above. Without a driver
  supply, or with cmp_out held low, TIMEOUT_WAIT ends it with STATUS[6], and the LUT
  is built from the register levels.

Testbench
---------

The logic bench (benches/logic.py) runs tx_logic in Icarus under cocotb and closes
the calibration loops around model/calib.py. At each strobe the comparator answers
from the model's replica, ladder and pad-level tables, with a 2 mV offset unless a
case sets another. The bench has no corner of its own, so it builds the tables of
typ, slow and fast itself from short runs of the blocks bench's decks on the
schematic leaf cells. Each corner runs in its own folder with the kit's model header
of that corner, and the three run side by side, one ngspice thread each. A block run
that fails fails the bench.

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

Every calibration case runs on each corner's tables, and each case is a change to
those tables. The cases that no corner bears on (word_strobe, prbs7, prbs15,
ffe_random, refused_writes) run once, beside the typ cases.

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
   * - band_limit (RS2)
     - offsets that give an impedance band of exactly 6 codes, then 7
     - no flag at 6 codes, the stuck flag at 7
   * - zcal_fraction (RS3)
     - replica targets at x.30 and x.70 of a code, with +-2 mV of offset and none
     - codes within half a code of the target; with no offset a target at x.70 gives
       the lower code (an empty band, which one decision a code cannot split)
   * - stuck_high, stuck_low (RP5)
     - comparator stuck at 1 or 0
     - stuck flags; held low, the pads wait ends by its time-out
   * - pads_dead_timeout
     - pads at 0 V
     - pads wait time-out, data step reached

The reset test runs tx_logic alone in Icarus and counts output bits that are unknown
after reset.

With `signoff sim signoff/lane.toml logic --corner typ` (RTL on tables from
schematic block runs) the bench printed failures 0, checks 1681, unfit_flagged 18
and reset_unknown_bits 0, in 197 s of wall time and 362 CPU seconds on a machine
loaded with other runs (commit c411055). With tests/faults/logic_band_limit.patch
applied to a copy, per-corner runs of the cocotb bench on the same tables gave 17
failures (band_limit at every corner, offset_8mv at slow, and later cases at slow
that start from the level flags the failing trim left in STATUS).
