PAM4 transmitter lane datasheet
===============================

The lane sends 5 Gb/s as 2.5 GBd PAM4 in IHP SG13G2 1.2 V CMOS. tx_logic takes a 64-bit
word from the host at 78.125 MHz, or makes a PRBS7 or PRBS15 word in its place, and
Gray maps it to 32 PAM4 symbols. A three-tap FFE, built as a 64-entry look-up table,
turns eight symbols a ck312 cycle into 6-bit DAC codes, and these leave as 56 slice
bits on d. In tx_top each of seven slices serialises its eight bits 8:4 on ck312 and
then 4:1 in 1-UI pulse generators on the quarter-rate clocks, and drives its share of a
segmented SST DAC onto padp and padn. The four binary slices B0 to B3 carry 1, 2, 4 and
8 units and the three thermometer segments T0 to T2 carry 16 each. Before data is sent
the logic calibrates the driver's impedance against a replica and a 196.9 ohm board
resistor, and trims the four levels against a resistor ladder, both through one
comparator.

::

  host side           tx_logic, on ck312                                 tx_top
  word_in[63:0] ----> capture on clk_word
  clk_word <--------- ck312 / 4
                      tx_prbs    host word, PRBS7 or PRBS15, Gray map
                      tx_ser32   32 symbols a word, 8 a ck312 cycle
                      tx_ffe     3-tap LUT FFE, 6-bit codes
                      tx_encode  3 thermometer, 4 binary bits -- d[55:0] --> 7 x tx_slice
                                                                           tx_ser84, 8:4 on ck312
                                                 ck0 ck90 ck180 ck270 ---> tx_mux41, 4:1 pulses
                                                                           pre-drivers, NAND/NOR
                                                                           SST legs --> padp, padn
  reg port ---------> tx_regs, tx_seq (bring-up)
                      tx_zcal, tx_ltrim -- zpu, zpd, cal_en, cal_sel ----> tx_replica (zq)
                      tx_sweep          -- tap_sel, cmp_swap, cmp_clk ---> tx_ladder, tx_calmux
                      tx_strobe         <---------- cmp_out -------------- tx_swap, tx_cmp

  slices B0 B1 B2 B3 (1 2 4 8 units), T0 T1 T2 (16 units each), 63 units a pad

  padp, padn (200 fF) -> package -> 50 cm stripline -> package -> 200 fF -> 100 ohm

Ports
-----

The host sees the ports of tx_logic below. tx_logic's other ports (d, zpu, zpd,
cal_en, cal_sel, tap_sel, cmp_swap, cmp_clk and cmp_out) connect to the tx_top pins of
the same names.

.. list-table::
   :header-rows: 1

   * - tx_logic port
     - Dir
     - Meaning
   * - ck312
     - in
     - 312.5 MHz clock, the logic's only clock
   * - rst_n
     - in
     - asynchronous reset, low active, released through a two-flop synchroniser
   * - clk_word
     - out
     - 78.125 MHz word clock, ck312 divided by 4, 50 % duty
   * - word_in[63:0]
     - in
     - host word, captured on the rising edge of clk_word. Bits [63:62] form the first
       symbol sent, and each pair is Gray mapped, so 00, 01, 11 and 10 send levels 0 to
       3.
   * - reg_write, reg_address[3:0], reg_write_data[31:0]
     - in
     - register write strobe, address and data, sampled on ck312
   * - reg_read_data[31:0]
     - out
     - register read data, from flops on ck312

.. list-table::
   :header-rows: 1

   * - tx_top pin
     - Dir
     - Meaning
   * - ck0, ck90, ck180, ck270
     - in
     - quadrature 625 MHz clocks
   * - ck312
     - in
     - 312.5 MHz clock, the same net as tx_logic's ck312
   * - d0 to d55
     - in
     - slice words, 8 bits a slice in the order B0 B1 B2 B3 T0 T1 T2, bit 8s + j for
       symbol j of slice s
   * - zpu0 to zpu4, zpd0 to zpd4
     - in
     - impedance trim codes, common to the slices and the replica
   * - cal_en
     - in
     - replica and ladder enable
   * - cal_sel0, cal_sel1
     - in
     - comparator input: 0 zq, 1 rpu, 2 padp, 3 padn
   * - tap_sel0 to tap_sel7
     - in
     - ladder tap {k[1:0], j[5:0]}, vdd (1/4 + k/6 + (j - 31)/1008) for j up to 62 and
       vdd/2 for j = 63
   * - cmp_swap, cmp_clk
     - in
     - comparator input swap and strobe
   * - cmp_out
     - out
     - comparator decision, high when the selected node is above the tap
   * - zq
     - inout
     - replica pull-down node, 196.9 ohm to vdd on the board
   * - padp, padn
     - out
     - line
   * - vdd, vss
     - supply
     - 1.2 V

With cal_en, cmp_clk and the other calibration controls low (mission mode) the
replica's legs and the ladder's string are open and the comparator's tails are off,
so the calibration blocks draw no static current.

Clocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Clock
     - Frequency
     - Relation
   * - ck0, ck90, ck180, ck270
     - 625 MHz
     - 1 UI (400 ps) apart, in that order
   * - ck312
     - 312.5 MHz
     - rises with ck0 in the lane and blocks benches, one 8-symbol cycle a period
   * - clk_word
     - 78.125 MHz
     - made by tx_logic from ck312, one 32-symbol word a period
   * - all five
     - must keep running
     - while the lane is in use. tx_ser84's latches are dynamic, and with every clock
       stopped low its outputs are lost at ff and 125 C, the first 0.44 us after the
       stop (ser84_hold_hot, open)

The logic's ports have these timing budgets, which the routed logic meets with the
slack given under Electrical characteristics:

- word_in is launched by the host on clk_word and captured one word period (12.8 ns)
  later. The host's clock-to-out and the board flight both ways may take 1.0 to 6.4 ns.
  A host that divides ck312 itself cannot know which ck312 edge captures its word, so
  it must use clk_word.
- The register port's inputs may arrive 0.3 to 1.0 ns after the ck312 edge, and
  reg_read_data is valid within 1.0 ns of the edge.
- d must change no earlier than 0.53 ns and settle by 3.07 ns after the ck312 edge at
  tx_top's pin. tx_ser84 decodes every bit for launches from 0.323 to 3.275 ns at
  every corner and crossing, and the bounds keep 0.2 ns back each side for the ck312
  skew between tx_logic and tx_top and for d's routed edges.
- cmp_clk must leave tx_logic by 2.2 ns after the ck312 edge that raises it, and
  cmp_out is read 6.4 ns after that edge.

Registers
---------

Every register is on ck312. A write is sampled on one edge and checked and stored on
the next, so the register and STATUS[16] show it from that second edge on. For a read,
reg_address is sampled on one edge and reg_read_data holds the addressed register from
the next, as it stood before that edge. A refused write sets STATUS[16] and changes
nothing else, and the next accepted write clears it. Writes to addresses 9 to 15 are
refused.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Reset
     - Meaning
   * - 0
     - CTRL
     - [1:0] mode
     - 1
     - 0 host word, 1 PRBS7, 2 PRBS15. A write of 3 is refused. A mode change reseeds
       the generator with all ones before the next word.
   * - 0
     - CTRL
     - [2] hold
     - 0
     - DAC held at HOLD_CODE in place of the FFE's codes
   * - 0
     - CTRL
     - [3] impedance override
     - 0
     - skip the impedance loop and use ZCODES
   * - 0
     - CTRL
     - [4] level override
     - 0
     - skip the level trim and use LEVELS
   * - 0
     - CTRL
     - [8] start
     - reads 0
     - run the bring-up again
   * - 1
     - TAPS
     - [6:0] pre, [14:8] main, [22:16] post
     - 0, 64, 0
     - FFE taps in 1/64, pre and post signed. Refused unless \|pre\| + main + \|post\|
       is 64 and main is not 0. The LUT takes them at the next bring-up's LUT step.
   * - 2
     - LEVELS
     - level k at [8k+5:8k]
     - 0, 21, 42, 63
     - DAC codes of the four levels, used when the level trim is skipped, cut off or
       not reached. Refused unless strictly rising.
   * - 3
     - ZCODES
     - [4:0] zpu, [12:8] zpd
     - 15, 15
     - trim codes, used when the impedance loop is skipped or cut off
   * - 4
     - HOLD_CODE
     - [5:0]
     - 0
     - DAC code for CTRL[2]
   * - 5
     - TIMEOUT_ZCAL
     - [19:0]
     - 8192
     - time-out of the impedance loop in ck312 cycles, refused at 0
   * - 6
     - TIMEOUT_WAIT
     - [19:0]
     - 1024
     - time-out of the wait for the pads, refused at 0
   * - 7
     - TIMEOUT_LTRIM
     - [19:0]
     - 262144
     - time-out of the level trim, refused at 0
   * - 8
     - TIMEOUT_LUT
     - [19:0]
     - 1024
     - time-out of the LUT build, refused at 0
   * - 9
     - STATUS
     - [16:0], read only
     - 0
     - flags, step and refused write (Bring-up below)
   * - 10
     - ZCODES_USED
     - [4:0] zpu, [12:8] zpd, read only
     - 15, 15
     - trim codes in use
   * - 11
     - LEVELS_USED
     - as LEVELS, read only
     - 0, 21, 42, 63
     - level codes in use

Bring-up
--------

tx_seq runs the bring-up after reset and after every write of CTRL with the start bit.
The steps run in the order of the table, and an override skips its loop. Each timed
step counts ck312 cycles from its entry and is ended by its time-out register. The
reset values are at least twice the smallest values that still pass, which are counted
from the RTL's states (Logic notes, Bring-up). At 3.2 ns a cycle:

.. list-table::
   :header-rows: 1

   * - Step, STATUS[11:9]
     - What it does
     - Time-out register
     - Reset value
     - Smallest value that passes
     - Flag
   * - 0, reset
     - holds the loops in reset for 16 cycles (51.2 ns)
     - none
     -
     -
     -
   * - 1, impedance
     - raises cal_en, steps the pull-down code from 0 to 31 against zq at the vdd/2 tap,
       then the pull-up code against rpu, deciding straight and swapped at each code
     - TIMEOUT_ZCAL
     - 8192 (26,214.4 ns)
     - 2684 (8,588.8 ns), both passes to code 31
     - STATUS[5]
   * - 2, wait for the pads
     - holds the DAC at 63 and strobes padp against vdd/2 until it reads above
     - TIMEOUT_WAIT
     - 1024 (3,276.8 ns)
     - 80 (256 ns), plus the time the pads take to come up
     - STATUS[6]
   * - 3, level trim
     - holds the DAC at each code and reads padp and padn against the ladder, codes 0,
       21, 42 and 63 first and 20, 22, 40, 41, 43, 61 and 62 when the error calls for them
     - TIMEOUT_LTRIM
     - 262,144 (838,860.8 ns)
     - 68,206 (218,259.2 ns), an upper bound with all eleven codes read
     - STATUS[7]
   * - 4, LUT build
     - builds the 64 entries from TAPS and the levels in use, eight cycles an entry
     - TIMEOUT_LUT
     - 1024 (3,276.8 ns)
     - 512 (1,638.4 ns)
     - STATUS[8]
   * - 5, data
     - sends the FFE's codes and sets STATUS[12]
     -
     -
     -
     -

A bring-up in which no step times out takes at most about 71,500 cycles (229 us), plus
the time the pads take to come up. The time-outs work as follows:

- A step entered on edge E that has not seen its loop report by edge E + N + 1 is
  ended on edge E + N + 2 with its flag, where N is the register's value. The level
  trim's N counts from the second edge after the wait ended.
- A time-out written below the count of the running step ends that step, with its
  flag, on the fourth edge after the edge that samples the write (12.8 ns).
- The bring-up goes on after a time-out. A cut impedance loop leaves the ZCODES codes
  in use. A cut wait skips the level trim and the LUT is built from LEVELS. A cut
  level trim leaves LEVELS in use. A cut LUT build goes to data and the build runs on
  to its end.

The host reads STATUS until bit 12 is set, then the flags. Bits 0 to 4 hold the result
of each loop's last pass, so a bring-up with that loop's override keeps them.
ZCODES_USED and LEVELS_USED show the codes in use whatever the flags.

.. list-table::
   :header-rows: 1

   * - STATUS bit
     - Set when
   * - 0
     - the pull-down pass found no fit and kept its end code
   * - 1
     - the pull-up pass found no fit and kept its end code
   * - 2
     - the impedance loop's straight and swapped decisions disagreed over more than 7
       codes (stuck comparator)
   * - 3
     - the chosen level codes still exceed 0.52 LSB of error, or a reading found no
       decision change over its taps
   * - 4
     - a level reading's decisions disagreed over more than 29 taps (stuck comparator)
   * - 5 to 8
     - the impedance loop, the wait for the pads, the level trim or the LUT build timed
       out
   * - 11:9
     - the running step, as numbered in the table above
   * - 12
     - data is being sent
   * - 16
     - the last write was refused

We bring the lane up as follows:

- Start the clocks and release rst_n. The bring-up runs at once with the reset values,
  which send PRBS7 with the FFE off (taps 0, 64, 0).
- Write TAPS, then CTRL with the mode and the start bit. The model trains 0, 48, -16
  at every corner on the specification's channel.
- Wait for STATUS[12], then read the flags, ZCODES_USED and LEVELS_USED.
- To load new taps without running the loops again, copy ZCODES_USED to ZCODES and
  LEVELS_USED to LEVELS, write TAPS, and write CTRL with the start bit and both
  overrides. The bring-up then takes the 16 reset cycles and the 512-cycle build.

Electrical characteristics
--------------------------

The specification's corners and the two crossings that its ranges allow beyond them
(supply 1.2 V +-5 %, junction -40 to 125 C) are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Junction
     - rppd and capacitors
   * - typ
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - slow and cold (zdiff_cold, rlm_cold)
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast and hot at low supply (zdiff_hot, rlm_hot)
     - ff
     - 1.14 V
     - 125 C
     - bcs

Every figure of the first table is from the clean-clone CI run of commit 8a93a2f
(`signoff run signoff/lane.toml`, every bench at its corners, one ngspice thread a
run), read from its report and from each bench's printed figures. The clean-clone run
of 9c242dc gave the same figures to the printed digit. The setup and hold rows come
from the flow bench on commit f3d6402, after the level trim's stuck limit moved from 26
to 29 taps, and the logic bench gave the same figures there. signoff prints "met on the
schematic" for every row because it extracts nothing itself, so the Source column says
what each bench simulated:

- lane: tx_top from its pins through the channel ladder, with the three T segments
  from tx_seg_t's extraction and the rest schematic, on the trim codes, level codes and
  taps that the blocks stage found at that corner,
- legs: the blocks bench's DC and ac decks of the seven slices' legs, schematic, at the
  trim and level codes that the RTL found in Icarus on the corner's schematic replica,
  ladder and comparator tables,
- pulses: the model (model/pulse.py and model/eye.py) on the slice pulses of tx_top,
  with the T segments extracted and the rest schematic,
- logic: the RTL in Icarus under cocotb, its loops closed around the model's tables
  from schematic block runs at typ, slow, fast and both crossings,
- flow: tx_logic routed by OpenROAD and timed on its RCX extraction at the kit's slow
  (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. These rows run once, under
  typ's name, and their slack figures are placed in the Slow and Fast columns.

A figure in parentheses is printed by the same run at a corner that the row does not
judge. The mismatch rows give the five samples at typical in the order signoff drew
them.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 14 20

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - prbs_typical, PRBS7 PAM4 symbol errors
     - at most 0
     - 0
     -
     -
     - lane
   * - prbs_typical_symbols, symbols judged
     - at least 127
     - 130
     -
     -
     - lane
   * - prbs_corners, PRBS7 PAM4 symbol errors with the trained FFE
     - at most 0
     - 0
     - 0
     - 0
     - lane
   * - prbs_corners_symbols, symbols judged
     - at least 127
     - 130
     - 130
     - 130
     - lane
   * - prbs_extracted, blocks simulated from their extraction
     - at least 1
     - 1
     - 1
     - 1
     - lane, counted from its netlist (tx_seg_t)
   * - swing, differential swing at the pad into 100 ohm, FFE off
     - at least 0.8 Vppd at slow
     - (1.201 Vppd)
     - 1.140 Vppd
     - (1.262 Vppd)
     - legs
   * - rlm_trimmed, level mismatch ratio after the level trim
     - at least 0.95
     - 0.9995
     - 0.9980
     - 1.0000
     - legs
   * - rlm_trimmed_mismatch, the same with device mismatch
     - at least 0.95
     - 0.9989, 0.9976, 0.9995, 0.9979, 0.9986
     -
     -
     - legs
   * - rlm_untrimmed, level mismatch ratio before the trim (stretch)
     - printed
     - 0.9995
     - 0.9980
     - 1.0000
     - legs. The trim kept codes 0, 21, 42 and 63 at every corner, so the two rows agree.
   * - zdiff, differential output impedance after calibration, worst of four levels
     - 90 to 110 ohm
     - 100.4 ohm
     - 101.0 ohm
     - 100.1 ohm
     - legs
   * - zdiff_mismatch, the same with device mismatch
     - 90 to 110 ohm
     - 100.5, 101.3, 101.2, 100.4, 101.1 ohm
     -
     -
     - legs
   * - return_loss, differential return loss at the pad to 1.25 GHz (stretch)
     - at least 10 dB
     - 19.7 dB
     - 19.8 dB
     - 19.3 dB
     - legs, ac from 1 MHz with the 200 fF pads
   * - eye_height, smallest of the three far-end eyes, height
     - at least 50 mV at slow
     - (120.2 mV)
     - 112.4 mV
     - (126.7 mV)
     - lane
   * - eye_width, smallest of the three far-end eyes, width
     - at least 0.35 UI at slow
     - (0.533 UI)
     - 0.502 UI
     - (0.556 UI)
     - lane
   * - latency, word capture to the pad crossing of the word's first symbol
     - at most 38.4 ns at slow
     - (15.96 ns)
     - 16.27 ns
     - (15.75 ns)
     - RTL (3 ck312 cycles in Icarus), one UI of main-cursor delay and the lane's launch
       to pad
   * - power, PRBS with the FFE on, clock buffers and idle calibration blocks counted,
       synthesised logic excluded
     - at most 60 mW at typ
     - 34.8 mW (7.0 pJ/b)
     - (31.3 mW)
     - (37.9 mW)
     - lane, time-weighted mean over the judged symbols
   * - model_height, model's smallest-eye height against the transistors'
     - at most 20 %
     - 1.9 %
     - 3.1 %
     - 1.4 %
     - pulses against lane, same symbols and start-up
   * - model_width, model's smallest-eye width against the transistors'
     - at most 20 %
     - 7.6 %
     - 12.0 %
     - 3.9 %
     - pulses against lane, same symbols and start-up
   * - model_eye_height, model's smallest far-end eye on the lane's 130 judged symbols
     - at least 50 mV at slow
     - (117.9 mV)
     - 108.8 mV
     - (125.0 mV)
     - pulses, sent after the lane's start-up
   * - model_eye_width, the same, width
     - at least 0.35 UI at slow
     - (0.574 UI)
     - 0.562 UI
     - (0.578 UI)
     - pulses, sent after the lane's start-up
   * - eye_height_1e12, smallest-eye height at 1e-12 (stretch)
     - at least 25 mV
     - 84.5 mV
     - 77.5 mV
     - 90.3 mV
     - pulses, model estimate (Model and channel)
   * - logic_failures, failed checks of the RTL bench
     - at most 0
     - 0
     -
     -
     - logic
   * - logic_checks, checks made
     - at least 1000
     - 3202
     -
     -
     - logic
   * - logic_unfit_flagged, no-fit calibration cases that raised their flag
     - at least 2
     - 24
     -
     -
     - logic
   * - logic_reset_unknown, output bits unknown after reset
     - at most 0
     - 0
     -
     -
     - logic, tx_logic alone in Icarus
   * - setup_slack_slow, setup_slack_fast, worst setup slack with 5 % derate
     - at least 0 ns
     -
     - +0.247 ns
     - +1.357 ns
     - flow
   * - hold_slack_slow, hold_slack_fast, worst hold slack with 5 % derate
     - at least 0 ns
     -
     - +0.323 ns
     - +0.051 ns
     - flow
   * - route_violations, detailed-routing violations
     - at most 0
     - 0
     -
     -
     - flow
   * - flow_derate, on-chip variation derate of the slack
     - at least 5 %
     - 5 %
     -
     -
     - flow
   * - zdiff_cold, zdiff at ss, 1.14 V, -40 C
     - 90 to 110 ohm
     -
     - 101.5 ohm
     -
     - legs
   * - rlm_cold, rlm_trimmed at ss, 1.14 V, -40 C
     - at least 0.95
     -
     - 0.9988
     -
     - legs
   * - zdiff_hot, zdiff at ff, 1.14 V, 125 C
     - 90 to 110 ohm
     -
     -
     - 100.7 ohm
     - legs
   * - rlm_hot, rlm_trimmed at ff, 1.14 V, 125 C
     - at least 0.95
     -
     -
     - 0.9993
     - legs

The second table holds the figures that no row judges: what the lane and blocks benches
found and printed, the figures that the logic bench and the flow print beside their
rows, and the block benches. The block benches were run once each at the three
corners with `python3 benches/spice.py`, outside CI, and padpd with
`python3 benches/padpd.py typ|slow|fast` (or one of the four crossings or eight skewed
corners of Design review, Crossed corners). `make pad-duty` runs padpd and
tb_mux41 at all fifteen, four at a time. Its chains without the pull-down are the same
tx_pgen with Mdis's gate on vss, made from the netlist inside the bench. These runs
carry the wire estimates of the drawn MSB segment's extraction (18 fF into each
pre-driver and 190 fF out of it, 12 fF pulse lines, 22 fF on each NOR output of
tx_merge4 and 5 fF on its stacks' inner nodes, and half of the segment's 103 to 120 fF
of clock wire a phase on each 4:1 stage) and both pre-drivers at 2.5 times. tb_leg and
tb_driver were not run again after the clock buffers were resized and the merge's NOR
widened, so their rows are from the runs before. tb_ser84 and tb_clkbuf still put
4 fF on the 4:1 stage's output, which neither of their figures depends on.

The trim codes that the RTL finds can differ from tb_leg's nearest codes by one,
because decisions at whole codes cannot split a half-code crossing. The pull-down then
keeps the lower code, and the pull-up, aimed at the pull-down's crossing, can take the
code above its own. The loop's error bound is given in Logic notes, Calibration.

.. list-table::
   :header-rows: 1
   :widths: 26 15 15 15 29

   * - Figure
     - Typical
     - Slow
     - Fast
     - Source and run
   * - Trim codes found, pull-up / pull-down
     - 15 / 14
     - 25 / 24
     - 6 / 6
     - RTL in Icarus on the corner's schematic replica, ladder and comparator tables,
       lane and blocks benches, clean-clone CI run of 8a93a2f. 21 / 20 at ss, 1.14 V,
       -40 C, 9 / 10 at ff, 1.14 V, 125 C, and 15 / 14, 14 / 14, 14 / 14, 15 / 14 and
       14 / 14 over the five mismatch samples. Before the pull-up carried the
       pull-down's half code they were 14 / 14, 24 / 24, 5 / 6, 20 / 20 and 8 / 10.
   * - Level codes found
     - 0 21 42 63
     - 0 21 42 63
     - 0 21 42 63
     - same run, at both crossings and in every mismatch sample too
   * - FFE taps (pre, main, post), in 1/64
     - 0, 48, -16
     - 0, 48, -16
     - 0, 48, -16
     - model, trained on the corner's slice pulses, same run
   * - Smallest-eye width at 1e-12
     - 0.443 UI
     - 0.432 UI
     - 0.448 UI
     - model estimate beside eye_height_1e12, same run
   * - Model against the lane at slow on a 12 dB channel, height and width
     -
     - 68.5 mV, 0.460 UI against 64.1 mV, 0.412 UI, 0 errors in 130 symbols
     -
     - `make model-vs-lane` on commit 5948311 (taps retrained to 0, 44, -20, 1,299 CPU
       s). Every slice off before the stream gives 37.8 mV there. On the
       specification's 8 dB the same run gives 108.8 mV against the lane's 112.4 mV.
   * - Comparator's worst decision at 1 mV
     - 1.92 ns
     - 2.66 ns
     - 1.43 ns
     - schematic, blocks bench, through tx_calmux and tx_swap, within the 3.2 ns strobe,
       clean-clone CI run of 8a93a2f. 2.38 ns at ss, 1.14 V, -40 C, 2.01 ns at ff,
       1.14 V, 125 C and 1.89 to 1.93 ns over the five mismatch samples.
   * - Comparator searches that did not follow the input, of 20
     - 0
     - 0
     - 0
     - schematic, blocks bench, same run
   * - Ladder decode, tap against its string node 54.4 ns after each code change (the
       logic's time for a one-tap step)
     - -0.23 mV
     - 0.43 mV
     - 0.29 mV
     - schematic, blocks bench, same run and the clean-clone CI run of 9c242dc, and the
       ladder deck alone on commit 818d09c (half a step is 0.565 to 0.625 mV). -0.39 mV
       at ss, 1.14 V, -40 C and -0.15 mV at ff, 1.14 V, 125 C.
   * - CPU time of the lane decks
     - 1.56 s a bit
     - 1.36 s a bit
     - 1.82 s a bit
     - clean-clone CI run of 8a93a2f, one ngspice thread, with the extracted segment's
       parallel fingers called once. The whole lane bench, its blocks stage included,
       took 730, 649 and 825 CPU s. The run of 9c242dc gave 1.48, 1.29 and 1.77 s a bit
       (709, 639 and 815 CPU s for the bench), the clean-clone CI run of cb46b44 3.40,
       2.99 and 3.91 s a bit (1,636, 1,472 and 1,840 CPU s) with the same figures in
       every other row, a146f0c 3.46, 3.06 and 4.55 and d682165 4.31, 3.84 and 4.73, so
       CPU time moves with the machine and its load by more than a factor of two. Every
       4:1 stage carries the drawn clock wire with its coupling between phases.
   * - CPU time of a blocks run
     - 199 s
     - 185 s
     - 207 s
     - clean-clone CI run of 8a93a2f, one ngspice thread. Comparator 63, 58 and 65 s,
       slice pulses 112, 105 and 122 s. 205 to 215 s over four mismatch samples and
       326 s over the first, whose pulses ran on the default solver. 215 s at ss, 1.14 V,
       -40 C and 199 s at ff, 1.14 V, 125 C. The run of 9c242dc took 210, 199 and 209 s
       (comparator 66, 57, 66 s, slice pulses 117, 119, 121 s, 192 to 216 s over four
       mismatch samples, 332 s over the first, 208 s slow and cold, 189 s fast and hot).
       On cb46b44 the same runs took 469, 457 and 479 s, a ratio of 2.2 to 2.3 as in the
       lane's decks, so the blocks bench's share of a lane run is unchanged (aim about
       300 s on the earlier machine, open).
   * - CPU time of the logic bench and the flow
     - 322 s, 1,349 s
     -
     -
     - clean-clone CI run of 8a93a2f. The logic bench took 287 CPU s in the clean-clone
       CI run of 9c242dc.
   * - MSB segment's own row segment_zdiff, worst of both states and four levels
     - 391.2 ohm
     - 399.9 ohm
     - 390.2 ohm
     - extracted layout, `signoff run signoff/tx_seg_t.toml` in the clean-clone CI run
       of 8a93a2f, limit 354.4 to 433.1 ohm, with DRC clean and LVS matching 310 devices
       and 26 ports
   * - Comparator's own offset, sigma over 30 mismatch seeds at vdd/4, vdd/2 and 3vdd/4
     - 3.10, 2.24, 2.69 mV
     - 3.18, 2.51, 3.04 mV
     - 3.37, 2.17, 2.62 mV
     - schematic, `make cmp-mismatch` at the logic's strobe timing, outside CI (typical:
       seeds 1 to 20 on commit fe92eff, 21 to 30 on 2a7260f; slow and fast: seeds 1 to
       30 on eb8b74c, 3,307 and 3,521 CPU s). Upper 95 % bounds 3.97, 2.87, 3.45 mV
       (typical), 4.06, 3.21, 3.89 mV (slow) and 4.32, 2.78, 3.36 mV (fast), from which
       both loops' stuck limits are set (7 codes, 29 taps). Every seed decides within
       2.675 ns of the 3.2 ns strobe
   * - Routed logic, ck312 to d
     -
     - 1.274 to 1.664 ns
     - 0.581 to 0.743 ns
     - flow, `signoff sim signoff/lane.toml flow` on commit f3d6402, with the level
       trim's stuck limit at 29 taps (1.271 to 1.628 and 0.577 to 0.721 ns at 26 taps,
       clean-clone CI run of 8a93a2f), against bounds of 0.53 and 3.07 ns (tb_ser84's searched window,
       0.2 ns kept back each side). The lane's stimulus launches d 1.01 to 1.04 ns after
       ck312 at slow, 0.53 to 0.54 ns at fast and 0.72 to 0.74 ns at typical
       (clean-clone CI run of 041677b).
   * - Routed logic, ck312 to cmp_clk
     -
     - 1.889 ns
     - 0.839 ns
     - same run (1.743 and 0.777 ns at 26 taps; bound 2.2 ns, from which cmp_out's input budget is written)
   * - Routed logic, cells
     - 11,024 cells, 1,463 flops
     -
     -
     - same run (651 s wall, 1,569 CPU s on three threads). check_setup finds only the
       forwarded clock clk_word at both corners.
   * - Channel loss at 1.25 GHz
     - 8.00 dB
     -
     -
     - model (scikit-rf network). The ngspice ladder gives 8.00 dB (tests/test_channel.py),
       and every lane and blocks run printed 8.00 dB.
   * - Trim codes for 50 ohm a pad, pull-up / pull-down
     - 15 / 14
     - 25 / 25
     - 6 / 6
     - schematic, `benches/tb_leg.sp`. 11.2, 2.76 and 3.19 codes spare after a 10.92 mV
       comparator offset at the corner's smallest step (commit 13671d1)
   * - Base-to-trim gate skew at code 31, T0 rise / fall
     - 2.7 / 1.9 ps
     - 10.3 / 4.9 ps
     - 3.6 / 2.0 ps
     - schematic, `benches/tb_driver.sp`
   * - Worst slice-to-slice spread at the pad, rise / fall
     - 6.4 / 3.0 ps
     - 9.1 / 4.0 ps
     - 4.1 / 2.0 ps
     - schematic, `benches/tb_driver.sp` at tb_leg's codes (plan 10 ps)
   * - 8:4 capture margin, worst side, d launched 1 ns after the ck312 pin
     - 433 ps
     - 455 ps
     - 423 ps
     - schematic, `python3 benches/spice.py benches/tb_ser84.sp`, typ and slow on
       commit fb247c1, fast on fa3f51a. 452 ps at ss, 1.14 V, -40 C and 430 ps at ff,
       1.14 V, 125 C in the edge search's runs on 2987f46 (at least 1 UI).
   * - 8:4 launch window of d from the ck312 pin, every bit decoded with every held node
       within a tenth of vdd of its rail
     - 240 to 3,299 ps
     - 323 to 3,331 ps
     - 185 to 3,275 ps
     - schematic, `benches/ser84_window.py` (`make ser84-window`), typ and slow on
       commit 4d8e618, fast and the crossings on 2987f46, each edge searched to 10 ps
       or better. 305 to 3,325 ps at ss, 1.14 V, -40 C and 228 to 3,299 ps at ff,
       1.14 V, 125 C. The SDC's d bounds keep 0.2 ns back from the tightest edges.
   * - 8:4 outputs lost with every clock stopped low, of 16 watched for 20 us
       (ser84_hold, ser84_hold_hot, limit 0)
     - 0
     - 0
     - 0
     - schematic, ser84_hold bench (benches/tb_ser84_hold.sp), `signoff sim
       signoff/lane.toml ser84_hold` on commit 79b5db3. At ff and 125 C all 16 are
       lost, the first 0.44 us after the last clock edge at 1.14 V and 0.46 us at
       1.26 V, and the last by 1.0 us. Open in signoff/pending
   * - Clock window error, B-to-T clock spread
     - 1.90 ps, 3.72 ps
     - 5.81 ps, 4.05 ps
     - 3.53 ps, 3.43 ps
     - schematic, `benches/tb_clkbuf.sp` with seven real slices carrying the drawn clock
       wire, commit 0d8ce77 (plan 10 ps each)
   * - Slowest clock edge at the slice taps, 20-80 %, rising / falling
     - 37.6 / 35.8 ps
     - 53.2 / 52.4 ps
     - 27.2 / 26.6 ps
     - same run (tx_clkbuf aims at 54 ps at slow)
   * - Supply of the five clock buffers
     - 8.72 mW
     - 7.99 mW
     - 9.54 mW
     - same run
   * - Pulse width of tx_pgen, with and without the discharge pull-down
     - 398.3 / 405.8 ps
     - 394.5 / 406.4 ps
     - 395.9 / 401.3 ps
     - schematic, `benches/tb_pgen.sp`, commit fa94dc8
   * - Pulse fall time, with and without the discharge pull-down
     - 48.8 / 56.0 ps
     - 73.4 / 84.6 ps
     - 35.0 / 40.7 ps
     - same run
   * - Hand-over gap from lane 0's fall to lane 1's rise, with and without the pull-down
     - 0.0 / -7.7 ps
     - 5.8 / -6.4 ps
     - 2.9 / -2.7 ps
     - same run (negative where the pulses overlap)
   * - T segment side at the pad, edge spread with and without tx_pgen's pull-down
     - 9.48 / 19.34 ps
     - 13.44 / 27.52 ps
     - 5.29 / 8.76 ps
     - schematic, `benches/padpd.py` on commit fa94dc8, worst of padp and padn on 72 UI
       (T0's bit of 64 PRBS7 PAM4 symbols and its complement)
   * - Same, data-dependent jitter (spread of the rising or of the falling edges)
     - 5.89 / 5.82 ps
     - 13.44 / 12.80 ps
     - 4.17 / 4.14 ps
     - same run
   * - Same, falling edges late against rising, padp (padn with the pull-down)
     - 4.1 / 13.9 ps (4.6)
     - 0.0 / 16.8 ps (-1.9)
     - -2.3 / 5.0 ps (-1.8)
     - same run
   * - Same, hand-over gaps at every run of ones, with and without
     - -3.2 to 5.1 / -10.7 to -2.4 ps
     - -2.6 to 10.5 / -14.9 to -1.3 ps
     - 0.6 to 6.3 / -4.8 to 0.8 ps
     - same run, at the pulse lines' 50 % points
   * - Same, eye width and height at mid-UI, with and without
     - 390.5 / 380.7 ps, 242.3 mV both
     - 386.6 / 372.5 ps, 230.4 / 230.3 mV
     - 394.7 / 391.2 ps, 255.0 mV both
     - same run, one 16-unit segment into 50 ohm to vdd/2
   * - T segment pair at the pad, differential bit (padp less padn at zero), falls late
       against rises, with / without the pull-down
     - -0.17 / -0.18 ps
     - 1.11 / 1.12 ps
     - -0.19 / -0.21 ps
     - schematic, `make pad-duty` on commit 02b24f2 (padpd and tb_mux41, 30 runs, 2,673
       CPU s). -0.25 to +0.56 ps at the four crossings and the eight skewed corners (sf
       and fs at 1.14 and 1.26 V, -40 and 125 C, passives typical), where the
       single-ended bit runs from -18.1 ps (sf, 1.14 V, 125 C) to +17.3 ps (fs, 1.14 V,
       -40 C). The two sides err alike, so the error leaves the difference and shows as
       a common-mode spike at each edge, 14.7 to 41.3 mV peak to peak a side of 230 to
       256 mV swing (no limit in the specification).
   * - Power of the two tx_mux41 of a segment, with and without the pull-down
     - 677 / 570 uW
     - 631 / 531 uW
     - 721 / 610 uW
     - same run
   * - 4:1 stage into the pre-driver: wrong bits, edge spread, duty-cycle error
     - 0, 10.0 ps, 6.5 ps
     - 0, 10.7 ps, 3.6 ps
     - 0, 3.7 ps, 1.4 ps
     - schematic, `benches/tb_mux41.sp`, commit fa94dc8
   * - Same at slow over five mismatch samples
     -
     - wrong bits 0 in every sample, edge spread 12.8 to 22.1 ps, duty-cycle error -0.8
       to 6.9 ps
     -
     - schematic, tb_mux41 with the kit's mismatch sections, seeds 1 to 5, a design-time
       script outside the repository
   * - Ladder at the comparator's hold node, every tap_sel step the logic makes read at
       its own strobe time
     - -0.15 mV
     - -0.25 mV
     - -0.10 mV
     - schematic, `benches/tb_ladder.sp` on commit ebe50b8: one-tap sweep steps at
       54.4 ns, pad changes and hold restarts at 182.4 ns, cal_en rising at 249.6 ns
       (the strobe timer's lead of two or three periods). 0.50 mV at ss, 1.14 V, -40 C
       (sweep step 119 to 120), against half a step of 0.565 mV.
   * - Comparator input mux, worst on-resistance from vdd/4 to 3vdd/4 (zq, pads)
     - 3.45, 5.12 kohm
     - 4.87, 7.25 kohm
     - 2.35, 3.49 kohm
     - schematic, `benches/tb_calmux.sp` on commit ead92ad. 17.5 and 18.1 kohm at ss,
       1.14 V, -40 C (`benches/crossed.py`).
   * - Mux settling to a tenth of a tap after a half-vdd cal_sel change, at the
       comparator's sampler
     - 49.9 ns
     - 16.9 ns
     - 35.4 ns
     - schematic, `benches/tb_calmux.sp` on commit 7a05253, into tx_swap and tx_cmp with
       its hold capacitors, strobed every 64 ns, cal_sel changed 9.6 ns after the strobe
       rises (54.4 ns available). 19.2 ns slow and cold.
   * - Held difference at the sampler 54.4 ns after a 4 mV step onto vdd/2, worst of four
       steps
     - 132 uV
     - 149 uV
     - 119 uV
     - same run. Equal within 2 uV in every step direction, so mostly a static
       difference between the selected input and the tap, not separated from settling
       (a tenth of a tap is 113 to 125 uV). 41 uV slow and cold.
   * - Error from the mux's open switches, other inputs at a rail
     - 1.3 uV
     - 15.6 uV (0.014 tap)
     - 0.2 uV
     - schematic, `benches/tb_calmux.sp` on commit ead92ad. 0.24 tap at ff, 1.14 V,
       125 C (`benches/crossed.py`).
   * - Comparator's worst decision at 1 mV, at the logic's strobe timing
     - 1.91 ns
     - 2.65 ns
     - 1.40 ns
     - schematic, `benches/tb_cmp.sp` on commit f07861c, input changed one ck312 cycle
       after the read edge (9.6 ns after the strobe rises). 2.36 ns at ss, 1.14 V,
       -40 C, with at least 0.9994 of a 1 mV toggle held at every corner. The logic
       reads cmp_out 6.4 ns after the edge that raises cmp_clk.
   * - Mux load on each pad at 1 GHz, mission mode
     - 3.43 fF
     - 3.55 fF
     - 3.33 fF
     - same run, plus 1 fF of pad tap route in tx_top
   * - Comparator kickback at the selected pad, peak
     - 0.35 mV
     - 0.23 mV
     - 0.59 mV
     - same run, pad behind 25 ohm and 200 fF

PRBS15 at typical
~~~~~~~~~~~~~~~~~

`make lane-prbs15` runs the lane bench at typical on PRBS15 (x^15 + x^14 + 1 from
0x7FFF) and judges 329 symbols, the fewest at which every level is judged 24 times and
every level pair 4 times (doc/prbs15.rst). It ran once on commit 230c116, outside CI,
with the T segments extracted and the rest schematic. It proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - PRBS15, 329 judged
     - PRBS7, 130 judged
   * - Bits simulated, symbol errors
     - 738.6, 0
     - 340.6, 0
   * - Smallest far-end eye
     - 108.8 mV, 0.534 UI
     - 120.2 mV, 0.533 UI
   * - Model on the same stream, height and width error
     - 107.3 mV, 0.556 UI; 1.4 %, 4.2 %
     - 117.9 mV, 0.574 UI; 1.9 %, 7.6 %
   * - Power
     - 33.4 mW
     - 34.8 mW

Power by block
~~~~~~~~~~~~~~

`make power-split` gives each block class its own supply in the lane bench's deck at
typical (commit f0e2fcd, T segments extracted, PRBS7 with the FFE on, mean over the
130 judged symbols). The porting report's Energy section gives the split with all-zero
data and the floors.

.. list-table::
   :header-rows: 1

   * - Block class
     - Power
     - Share
   * - SST legs, with the pad current (floor at the lane's codes 11.87 mW)
     - 12.72 mW
     - 36.4 %
   * - Clock buffers, with the trunks, clock wire and clock gates they charge
     - 8.68 mW
     - 24.9 %
   * - Pre-drivers
     - 4.49 mW
     - 12.9 %
   * - Last-stage gates, enable inverters, dummy gate loads
     - 3.50 mW
     - 10.0 %
   * - Pulse generators
     - 3.37 mW
     - 9.6 %
   * - Merges
     - 1.65 mW
     - 4.7 %
   * - Serialisers
     - 0.51 mW
     - 1.5 %
   * - Calibration blocks, idle
     - 23 nW
     - 0
   * - Total (6.99 pJ/b)
     - 34.93 mW
     - 100 %

The split's total is 0.09 mW above the lane bench's 34.84 mW, because its netlist
lists the same elements in another order, which moves the simulated power by that
much.

Model and channel
-----------------

The transistor lane and the model rest on these assumptions:

- ngspice's devices are silent in transient. The clocks come from pulse sources
  behind 50 ohm with 40 ps edges and no jitter, and vdd is an ideal source. The lane's
  eye therefore holds the circuit's deterministic effects (intersymbol interference,
  the slices' skew and the clock paths as drawn or estimated) and no random noise or
  jitter, and no supply noise.
- A lane run judges 130 symbols (340.6 bits simulated a corner). It shows that the
  lane carries a PRBS7 sequence at that corner and proves no error rate.
- The 1e-12 figures are a model estimate. The model takes the corner's slice pulses
  and trained taps, adds Gaussian jitter of 1.5 ps rms and Gaussian noise of 2 mV rms,
  and takes the symbols as independent. No run measures a rate that low.
- The model's eye agrees with the transistors' within 3.1 % in height and 12.0 % in
  width at every corner (model_height and model_width). On the specification's
  channel it is slightly low in height and high in width at all three corners.
- d reaches tx_top from sources at the launch delay and edge time of a
  sg13g2_dfrbp_1 measured at the corner, not from the routed logic. The power row
  leaves out the synthesised logic.

The channel is the project's own RLGC model of a board link, and no compliance with a
standard is claimed. It is a 50 cm stripline between two packages, 8.00 dB of loss at
1.25 GHz, with 200 fF at each pad and 100 ohm at the far end. The benches simulate it
as an ngspice ladder fitted to the network, which gives the same loss.

.. list-table::
   :header-rows: 1

   * - Part
     - Model
   * - Stripline
     - 50 cm, 50 ohm odd mode (100 ohm differential), er 4.0 at 1 GHz, loss tangent
       0.02, copper 127 um wide and 17.5 um thick, skin term fitted to 8.00 dB at
       1.25 GHz (3.5 times that of smooth copper, for roughness and the planes' return
       current)
   * - Package, each end
     - 1 nH, with 0.3 pF at each end of the inductance
   * - Pads
     - 200 fF each, at the driver and at the far end
   * - Far end
     - 100 ohm across the pair

Plots
-----

`make plots` made every plot below on commit 39bbb10 (benches/plots.py, 2,262 CPU s).
The three lanes there gave every figure of the Results table to the printed digit.

.. image:: channel_loss.png

The channel's differential insertion loss against frequency, from the RLGC network
and the ngspice ladder (model).

.. image:: eye_typ.png

The far-end eye of the transistor lane on PRBS7 at typical, from the lane bench (T
segments extracted, the rest schematic): 0 errors in 130 judged symbols, 120.2 mV and
0.533 UI.

.. image:: eye_slow.png

The same at slow: 0 errors in 130, 112.4 mV and 0.502 UI.

.. image:: eye_fast.png

The same at fast: 0 errors in 130, 126.7 mV and 0.556 UI.

.. image:: bathtub_slow.png

The model's symbol error probability against sampling phase for each eye, on the slice
pulses and taps of the slow lane run, with 1.5 ps rms jitter and 2 mV rms noise and
the symbols taken as independent. It is an estimate. At 1e-12 the eyes are 0.434 to
0.436 UI wide, and the threshold is set again at each phase where the neighbouring
levels' tails are equal.

.. image:: training_trace.png

The codes that the impedance loop (tx_zcal, pull-down then pull-up) and the level trim
(tx_ltrim, tap against padp and padn) set at each strobe, from the logic bench's case
nominal_typ alone (RTL in Icarus on the typical tables, with the model's comparator):
601 strobes, codes 14 / 14. The lane's own 15 / 14 come from the simulated comparator.

.. image:: layout_tx_seg_t.png

The drawn MSB segment tx_seg_t, from the GDS of `make layout`.

Open items
----------

Two items of the lane stay open in signoff/pending:

- blocks_cpu: a blocks run cost 457 to 479 CPU s at the three corners in the
  clean-clone CI run of cb46b44, against an aim of about 300 s, and three recorded
  attempts at its decks have not brought its share of a lane run (about 27 %) down to
  that aim. It is a figure of the project's own, not a row of the specification.
- ser84_hold_hot: with every clock stopped low, tx_ser84's dynamic latches lose all 16
  outputs at ff and 125 C, the first 0.44 us after the stop, so the clocks must keep
  running while the lane is in use. Three attempts at static latches were left out
  (Design failures). It is a row of the project's own, not of the locked limits.
