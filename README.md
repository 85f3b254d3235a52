PAM4 transmitter lane
=====================

A quarter-rate PAM4 transmitter lane for a board-level accelerator link, 2.5 GBd
(5 Gb/s) in IHP SG13G2 1.2 V CMOS. It carries 56 slice bits per 312.5 MHz cycle from
the logic to the pads through a CMOS 8:4 serialiser of dynamic pass-gate latches, a
4:1 stage of 1-UI pulse generators and a 6-bit segmented SST DAC. The specification
asks for a static serialiser. With every clock stopped low the latches lose their
outputs at ff and 125 C, the first 0.44 us after the clocks stop (ser84_hold_hot, open
in signoff/pending), so the clocks must keep running while the lane is in use. It
ports the DAC transmitter of "A 3.0 pJ/b 112 Gb/s Wireline Transceiver with 5-tap
DSP-Based TX and Dual-PD-Mode RX in 28-nm CMOS" (Lin et al.), and keeps that
design's discharge-enhanced pulse generator (section III.A). The logic calibrates the
driver's impedance and levels through a comparator, a replica and a tap ladder, and
runs the three-tap LUT FFE.

```
             ck0 ck90 ck180 ck270 ck312
                 |  tx_clkbuf x5, RC trunks fed from the centre
                 v
d[55:0] --> 7 x tx_slice ------------------------------------------------> padp/padn
            tx_ser84 (8:4) -> tx_mux41 true/compl (4:1 pulse stage)
            -> tx_predrv_l/_s -> tx_gates_l/_s (NAND/NOR) -> tx_leg x weight (SST, rppd)
            slices B0 B1 B2 B3 (weights 1 2 4 8), T0 T1 T2 (16 each)

padp/padn (200 fF) -> package -> 50 cm stripline -> package -> 200 fF -> 100 ohm

calibration: tx_replica (zq, rpu), padp, padn -> tx_calmux (cal_sel) -> tx_swap -> tx_cmp -> cmp_out
             tx_ladder (tap_sel) ------------------------------> tx_swap
```

Results
-------

Every figure below is from the clean-clone run of `.ci/run` on commit 8a93a2f (every
bench of signoff/lane.toml at its corners, eight at a time on 8 cores), and the
clean-clone run of 9c242dc gave the same figures to the printed digit. The routed
logic's rows come from the flow bench on commit f3d6402, after the level trim's stuck
limit moved to 29 taps. Each comes from
the Python model, from the schematic (xschem leaf cells with estimated wire loads,
SPICE above them) or from extracted layout, as its row says. The lane bench and the
blocks bench's slice pulses simulate the three T segments from the extraction of
tx_seg_t and the rest from schematic, while the blocks bench's driver figures come
from the schematic legs. A figure in parentheses is printed by the same run at a
corner that its row does not judge. A run of 130 judged symbols (340.6 bits simulated a
corner) proves no error rate: it shows that the lane carries a PRBS7 sequence at that
corner, nothing more.

| Figure (rows) | Typical | Slow | Fast | Source and run |
|---|---|---|---|---|
| PRBS7 PAM4 symbols judged, errors (prbs_typical_symbols, prbs_typical, prbs_corners_symbols, prbs_corners) | 130, 0 | 130, 0 | 130, 0 | T segments from the extracted layout, the rest schematic, the whole lane on the codes the RTL found, through the channel ladder, lane bench (limits at least 127 symbols and no error) |
| Blocks simulated from their extraction (prbs_extracted) | 1 | 1 | 1 | same run, the MSB segment (limit at least 1) |
| Smallest far-end eye, height (eye_height) | (120.2 mV) | 112.4 mV | (126.7 mV) | same run (limit 50 mV at slow) |
| Smallest far-end eye, width (eye_width) | (0.533 UI) | 0.502 UI | (0.556 UI) | same run (limit 0.35 UI at slow) |
| Power, PRBS with FFE on, clock buffers and idle calibration blocks counted (power) | 34.8 mW (7.0 pJ/b) | (31.3 mW) | (37.9 mW) | same run, time-weighted mean over the judged symbols (limit 60 mW at typical) |
| Latency, word capture to the pad (latency) | (15.96 ns) | 16.27 ns | (15.75 ns) | RTL (3 ck312 cycles, Icarus) plus one UI of main-cursor delay plus the simulated launch to pad, same run (limit 38.4 ns at slow) |
| Model eye against the transistors, height and width error (model_height, model_width) | 1.9 %, 7.6 % | 3.1 %, 12.0 % | 1.4 %, 3.9 % | model on this corner's slice pulses through tx_top against the lane, same symbols and start-up (limit 20 %) |
| Swing at the pad into 100 ohm, FFE off (swing) | (1.201 Vppd) | 1.140 Vppd | (1.262 Vppd) | schematic, blocks bench (limit 0.8 Vppd at slow) |
| Level mismatch ratio after trim and before (rlm_trimmed, rlm_untrimmed, rlm_trimmed_mismatch, rlm_cold, rlm_hot) | 0.9995 | 0.998 | 1.000 | schematic, blocks bench. 0.9976 to 0.9995 over five mismatch samples, 0.9988 at ss, 1.14 V, -40 C and 0.9993 at ff, 1.14 V, 125 C (limit 0.95, before the trim printed as a stretch row) |
| Differential output impedance, worst of four levels (zdiff, zdiff_mismatch, zdiff_cold, zdiff_hot) | 100.4 ohm | 101.0 ohm | 100.1 ohm | schematic, blocks bench. 100.4 to 101.3 ohm over five mismatch samples, 101.5 ohm at ss, 1.14 V, -40 C and 100.7 ohm at ff, 1.14 V, 125 C (limit 90 to 110) |
| Return loss to 1.25 GHz (return_loss) | 19.7 dB | 19.8 dB | 19.3 dB | schematic, blocks bench, from 1 MHz (stretch, 10 dB) |
| Model's eye on the lane's 130 judged PRBS7 symbols, sent after the lane's start-up (model_eye_height, model_eye_width) | (117.9 mV, 0.574 UI) | 108.8 mV, 0.562 UI | (125.0 mV, 0.578 UI) | model on this corner's slice pulses through tx_top, blocks bench with the T segments extracted, `signoff sim signoff/lane.toml blocks --corner X --samples 0` on commits 5948311, 6f85ea8 and 534fb80 (doc/model.rst) and the same in the clean-clone CI runs of 9c242dc and 8a93a2f, the same computation as the lane's model figure. Judged with every slice off before the stream, as before, the row gave 102.8, 95.0 and 108.8 mV (limits 50 mV and 0.35 UI at slow) |
| Smallest eye at 1e-12 (eye_height_1e12) | 84.5 mV | 77.5 mV | 90.3 mV | model estimate with 1.5 ps rms jitter and 2 mV rms noise, symbols taken as independent (stretch, 25 mV) |
| Logic bench (logic_failures, logic_checks, logic_unfit_flagged, logic_reset_unknown) | failures 0, checks 3202, no-fit cases flagged 24, unknown bits after reset 0 | | | RTL in Icarus around the model's tables from block runs at typ, slow, fast and the crossings slow_cold and fast_hot_low, `signoff sim signoff/lane.toml logic --corner typ` on commit 0dfe614, and the same figures on 818d09c after the strobe timer's lead and in the clean-clone CI runs of 9c242dc and 8a93a2f |
| Routed logic, worst setup slack, 5 % derate (setup_slack_slow, setup_slack_fast, flow_derate) | | +0.247 ns | +1.357 ns | tx_logic through the kit's OpenROAD flow, timed on its RCX extraction at the slow and fast Liberty corners, `signoff sim signoff/lane.toml flow` on commit f3d6402 (level trim's stuck limit at 29 taps), figures as the flow bench prints them. +0.226 and +1.410 ns at 26 taps on 839d514 and in the clean-clone CI runs of 9c242dc and 8a93a2f |
| Routed logic, worst hold slack, 5 % derate (hold_slack_slow, hold_slack_fast) | | +0.323 ns | +0.051 ns | same run (+0.348 and +0.047 ns at 26 taps) |
| Routed logic, detailed-routing violations (route_violations) | 0 | | | same run |

The lane's datasheet (doc/datasheet.rst) gives every row of this table by itself, the
figures that no row judges (the codes and taps found, the benches' CPU time, the
routed logic's delays) and the block benches' figures, each with the run that made it,
besides the ports, registers and bring-up. The rows that are not met or not built yet,
with their reasons, are in signoff/pending. The failures met on the way are in
doc/failures.rst, and the design review in doc/design_review.rst.

![far-end eye at typical](doc/eye_typ.png)
![far-end eye at slow](doc/eye_slow.png)
![far-end eye at fast](doc/eye_fast.png)
![channel loss](doc/channel_loss.png)

The eyes are from the lane bench on commit 39bbb10, made by `make plots` with the
datasheet's other plots (doc/datasheet.rst).

Lane bench
----------

`benches/lane.py` is the `lane` bench of signoff/lane.toml. It first runs what the
blocks bench runs at its corner (below), so the lane drives tx_top with the trim
codes and level codes that the RTL found on this corner's block tables and the taps
trained on this corner's slice pulses. It then makes 152 PRBS7 symbols (x^7 + x^6 + 1,
all-ones seed, Gray mapped with the first bit as MSB), runs them through the FFE
look-up of model/ffe.py and packs the codes into the 56-bit slice words.

The words reach tx_top's d pins from PWL sources behind 1 kohm. Their edges sit at
the launch delay and edge time of a sg13g2_dfrbp_1 on the routed clock path (a delay
gate and two sg13g2_buf_4 levels, fanout 8), measured at the same corner by a short
deck ahead of the lane deck. d starts low, as the flops power up. A second short
deck times one slice from the clock pin to the pad. The five clocks come from 50 ohm
sources with 40 ps edges, and the pads drive the channel ladder into 200 fF and
100 ohm at the far end. The calibration ports are held as in mission mode: cal_en, cal_sel,
tap_sel, cmp_swap and cmp_clk low from sources, zq through the 196.9 ohm precision
resistor to vdd, and cmp_out left open. The lane deck runs with KLU (rshunt 1e12).

The far end is expected at a time fixed by the pipeline (13 UI from the launching
ck312 edge to lane 0's pulse window), the slice's clock-to-pad delay and the channel
model's main-cursor delay, and only half a UI either way is searched. The symbols are
sliced at the eye phase of the model's far end for the same codes, with thresholds
halfway between the median levels there. The first eight symbols are start-up and are
not judged. The judge fails unless every level is judged at least 24 times and every
level pair (symbol k-1, symbol k) at least 4 times, which PRBS7's 130 judged symbols
meet with 32 to 34 and 7. LANE_PRBS=15 and LANE_JUDGED=N, which sign-off never sets,
send PRBS15 (x^15 + x^14 + 1, seed 0x7FFF) and judge N symbols; `make lane-prbs15`
judges the fewest that meet the counts, 329 (doc/prbs15.rst).

latency_ns is the RTL's ck312 cycles from the clk_word edge that captures a word to
the edge that launches it on d (a short Icarus run of rtl/), times 3.2 ns, plus one
UI for the main-cursor delay, plus the measured delay from that ck312 edge at the
tx_top pin to the pad crossing. The model's far end for the lane's own codes, taps and
start-up is compared with the transistors' on the same judged symbols for
model_height_error_pct and model_width_error_pct.

`python3 benches/lane.py behavioural` runs the same stimulus, channel and decoder
with an ideal 50 ohm DAC in place of tx_top. It is a test of the bench
(tests/test_lane_behavioural.py) and stands in no signoff row.

Blocks bench
------------

`benches/blocks.py` is the `blocks` bench. At its corner it simulates, through
signoff's corner header and cell netlist:

- tx_replica over the 32 trim codes at vdd/2 (pull-up and pull-down conductance),
- tx_ladder at one operating point (every tap) and a decode check in transient,
- tx_calmux, tx_swap and tx_cmp at the logic's 64 ns strobe, at vdd/2 through the
  replica's switch and at the four pad levels through the pad's switch, in both swap
  orders, for the offsets and the decision time. At each common mode the straight
  order after a low prior is searched in seven steps over its whole +-32 mV reach, down
  to 0.25 mV, and the other three searches start from its flip and take the last four
  steps (+-3.75 mV); one that ends at the edge of that reach is searched again in full,
- the legs of all seven slices held at each of the 64 DAC codes into the channel deck
  and 100 ohm (pad levels), and at six codes in ac (swing, impedance, return loss),
- tx_top from its pins, with one one-UI symbol of 1 from each slice in turn on d and
  code 0 elsewhere (slice pulses), after a first word of code 0 that flushes what the
  serialisers' latches held at the operating point, so the clock buffers, trunks and
  serialisers are in the pulses. Each record's time zero is the slice's launch time
  from the clock pins. The replica, the ladder, the swap and the comparator are left out
  of this deck's tx_top, because they reach the pads only through tx_calmux's open
  switches, which stay. The deck runs with KLU at a relative tolerance of 2e-3. KLU can
  find the internal noise node of an off PSP device singular in the operating point's
  first gmin steps, and the operating point then converges; that warning alone fails
  no run, since slow and cold such a run gave the default solver's pulses to 0.001 mV.
  Any other singular matrix sends the deck to the default solver.

The blocks and lane benches call the parallel fingers of the extracted segment once,
with m fingers and their mean junction areas and perimeters (574 transistors become
286). tests/test_blocks_decks.py runs three unequal fingers against their one call at
typical and slow, and the current and the charging edge agree to 1e-6. Under mismatch
the kit draws one threshold for the call, scaled by its whole area, where the fingers
drew one each, so a sample's segment differs from the same seed's unmerged one while
its spread is the same. The kit does not scale the width and length offsets by area,
so those are drawn once for the call and spread wider than over separate fingers.

Every bench prints its CPU seconds as cpu_s, and the blocks bench each stage's as
cpu_replica_s, cpu_ladder_s, cpu_levels_s, cpu_comparator_s, cpu_rtl_s,
cpu_impedance_s, cpu_pulses_s and cpu_model_s.

The RTL's calibration then runs in Icarus on those tables (benches/blocks_rtl.py), the
pad tables are rerun at the trim codes it found, and the driver's figures are taken
there. model/pulse.py turns the slice pulses into far-end pulses as Thevenin sources,
the taps are trained on them, and model/eye.py gives the eye on the lane's 130 judged
PRBS7 symbols, sent after the lane's own start-up as the lane bench sends them, and
the statistical eye at 1e-12 (doc/model.rst). `make model-vs-lane` runs the lane at
slow on the specification's channel and on a 12 dB one (LANE_CHANNEL_LOSS_DB, which
sign-off never sets) and prints the model against the transistors.

Serialiser hold bench
---------------------

`benches/ser84_hold.py` is the `ser84_hold` bench. Its rows are the project's own and
sit in signoff/ser84.limits.toml, which signoff/lane.toml includes beside the locked
limits. benches/tb_ser84_hold.sp connects tx_ser84 as tx_slice_t does, clocked through
the five buffers and trunks of tx_top with the block at tap B0 and loaded by both 4:1
stages of a T segment. The clocks run for five ck312 cycles from 50 ohm sources with
40 ps edges and then stop low, and d is left at the complement of the last word
captured. Two runs send the words and their complements. Each output is read one
ck312 cycle after the last clock edge at the block and watched for 20 us, and one that
crosses vdd/2 in that time counts as lost (outputs_lost, of the 16 watched). The rows
allow none at typ, slow and fast, and at ff and 125 C at 1.14 V and 1.26 V.

Logic
-----

rtl/ holds tx_logic and its modules; doc/logic.rst gives its ports, registers and
calibration rules. `benches/logic.py` is the `logic` bench: the cocotb bench on
Icarus (tb/test_tx_logic.py) closes the calibration loops around model/calib.py and
checks the data path against model/ffe.py, and a plain Icarus test (tb/tx_reset_tb.sv)
counts unknown output bits after reset. The bench's calibration tables come from
short block runs of tx_replica, tx_ladder and the segments' legs at typ, slow and fast,
which it runs first with the kit's models of each corner, and every calibration case
runs on each corner's tables. A pytest
test synthesises tx_logic with Yosys and fails on any inferred latch.

The `flow` bench runs flow/run.sh, which takes tx_logic through the kit's stock
OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) to detailed routing, with the flow's
`make lvs` left out because it fails as installed. It then times the routed design on
its RCX extraction at the slow and fast Liberty corners (1.08 V and 125 C, 1.32 V and
-40 C), each in an OpenROAD session of its own, with the 5 % derate of
flow/tx_logic.sdc. The SDC makes ck312 the master clock and clk_word the generated clock
on the AND gate after the divider, which leaves on its own port. word_in counts
against clk_word. d must change no earlier than 0.53 ns and settle by 3.07 ns after
the ck312 port edge: the launches from 0.323 to 3.275 ns at which tb_ser84's edge
search (`make ser84-window`) decodes every bit at every corner and crossing, with
0.2 ns kept back each side for the ck312 skew between the logic and tx_top and for
d's routed edges. cmp_clk must leave by 2.2 ns, and cmp_out's input budget is written
from that and tx_cmp's decision time. The bench prints setup and hold slack at both
corners, route violations, the derate, the routed ck312-to-d and ck312-to-cmp_clk
delays and the cell count, and it fails on any check_setup finding but the
forwarded clock clk_word, which leaves on a port with no data check. In the
clean-clone CI run of 9c242dc it took 546 s of wall time and 1,280 CPU s on three
threads, most of it in detailed routing.

Blocks
------

Leaf cells are xschem schematics in xschem/, each device with the reason for its
size beside it. The driver's cells and the calibration cells are written by
xschem/driver_cells.py and xschem/calcells.py, which are committed with them, and each
schematic says so. The levels above the leaves are SPICE in spice/. Junction areas
come from the kit's pre-layout model, and every significant net carries an estimated
wire load as the kit's `cparasitic`. The clock trunks' wire resistance is a plain
resistor, labelled as an estimate, because the kit has no wire-resistor model for
ngspice.

| Block | Kind | Contents |
|---|---|---|
| tx_clkbuf | leaf | four-stage tapered clock buffer, rise and fall delays matched |
| tx_latch, tx_mux2, tx_clkinv, tx_retime, tx_clkdummy | leaf | dynamic pass-gate latch, 2:1 mux, clock inverter, output latch with q and qb on one edge, pass-gate dummy clock load |
| tx_ser84 | SPICE | capture on ck312, 8:4 select, lane latches on alternate phases, 150 transistors |
| tx_pgen | leaf | 1-UI pulse generator, with the discharge pull-down on its internal node gated by the inverted earlier clock |
| tx_merge4 | leaf | OR of the four pulses, NAND of two NORs with swapped stacks |
| tx_mux41 | SPICE | four tx_pgen and tx_merge4 |
| tx_predrv_l, tx_predrv_s | leaf | two-stage tapers into the last stage, for weight 16 and for the binary slices |
| tx_gates_l, tx_gates_s | leaf | matched last stage: a NAND for each pull-up and a NOR for each pull-down, base and five trim bits |
| tx_zinv | leaf | the five inverted pull-down enables of a segment |
| tx_gate_load | leaf | one leg unit's twelve switch gates, so each binary pre-driver sees nine units |
| tx_leg, tx_leg2, tx_leg4, tx_leg8 | leaf | SST leg sets of weight 1, 2, 4 and 8: base leg and five trim legs, each switch with its own gate input |
| tx_seg_t, tx_seg_b1 to tx_seg_b8 | SPICE | two tx_mux41, two pre-drivers with their last stages, legs for padp and padn; tx_seg_t is drawn (layout/tx_seg_t.tcl) and simulated from its extraction |
| tx_slice_t, tx_slice_b1 to tx_slice_b8 | SPICE | tx_ser84 and one segment |
| tx_top | SPICE | five tx_clkbuf, five RC ladder trunks fed from the centre, slices in the order B0 B1 T0 T1 T2 B2 B3, 200 fF pads, tx_replica, tx_ladder, tx_calmux, tx_swap and tx_cmp |
| tx_replica | leaf | replica pull-up and pull-down legs of one T segment with their last-stage gates, zq and rpu nodes, cal_en |
| tx_ladder | leaf | 1008-step rppd string with 256 eighth-LSB taps and vdd/2, one switch a tap, shared decode, cal_en |
| tx_calmux | leaf | the comparator's 4:1 input mux on cal_sel, two levels of transmission gates |
| tx_swap | leaf | transmission-gate input swap |
| tx_cmp | leaf | double-tail StrongARM with NMOS and PMOS input stages on one latch, input samplers, SR latch |

tx_top contains the calibration blocks beside the slices. tx_calmux, tx_swap and tx_cmp
sit at the pads, and the replica at the zq pin. The mux passes zq, rpu, padp or padn to
the swap's first input and the ladder's tap goes to its second, so cmp_out is high when
the selected node is above the tap. With cal_en, cmp_clk and the other controls low
(mission mode) the replica's legs and the ladder's string are open and the comparator's
tails are off, so the calibration blocks draw no static current. Note that at typical
the simulator's operating point leaves the comparator's output latch balanced at 0.61 V,
where it draws 28 uA until the first strobe sets it (operating point of the five cells
alone, with the comparator before its hold capacitors, run once outside CI; 0.2 uA at slow
and 0.03 uA at fast). tx_top had 4,178
transistors when the calibration blocks were placed, 662 of them in those blocks (3,516 before).
Since then the comparator has gained four devices and B0 has lost one dummy gate-load unit.

| Port | Dir | Meaning |
|---|---|---|
| ck0, ck90, ck180, ck270, ck312 | in | quadrature 625 MHz clocks and the 312.5 MHz clock |
| d0 to d55 | in | slice words, 8 bits a slice in the order B0 B1 B2 B3 T0 T1 T2 |
| zpu0 to zpu4, zpd0 to zpd4 | in | impedance trim codes, common to the slices and the replica |
| cal_en | in | replica and ladder enable |
| cal_sel0, cal_sel1 | in | comparator input: 0 zq, 1 rpu, 2 padp, 3 padn |
| tap_sel0 to tap_sel7 | in | ladder tap |
| cmp_swap, cmp_clk | in | comparator input swap and strobe |
| cmp_out | out | comparator decision |
| zq | inout | replica pull-down node, 196.9 ohm to vdd on the board |
| padp, padn | out | line |
| vdd, vss | supply | 1.2 V |

The port order of the subcircuit is the order of this table.

MSB segment layout
------------------

tx_seg_t, the MSB segment (16 units a pad with its eight pulse generators, two
merges, two pre-drivers, the last-stage gates and the legs of both pads), is drawn by
one Magic Tcl script, layout/tx_seg_t.tcl, from the kit's own device generators. Each
leaf is a row of NMOS under a channel and a row of PMOS, upside down, over it. Each net
has a metal2 track in the channel, and nets that do not overlap share one. NMOS
terminals rise to their track on metal1, PMOS and resistor terminals come down on
metal3, and ports leave on metal4. Three leaves (a 4:1 stage with its pre-driver in one
row, one side's last-stage gates and legs bit by bit, and the enable inverters) are
joined on metal5. Magic writes rppd without its EXTBlock layer, which
layout/extblock.py adds to the GDS. `make layout` builds build/layout/tx_seg_t.gds,
and layout/plot.py draws the picture below.

![MSB segment](doc/layout_tx_seg_t.png)

signoff/tx_seg_t.toml signs the drawn segment off on its own. It holds the kit's
KLayout DRC, LVS against the schematic (spice/tx_seg_t.sp with its leaves, wire loads
taken out), capacitance-only extraction, and the row segment_zdiff. Its bench
benches/segment.py finds the segment's own trim codes against the 196.9 ohm precision
resistor and measures the differential impedance in both output states at the pad
voltages of the lane's four levels, with dc operating points. These figures come from
`signoff run signoff/tx_seg_t.toml` in the clean-clone CI run of d682165, on the
extracted segment with the redrawn merge:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Area (area_um2) | 39,679 um2 | | |
| Wiring capacitance (wiring_fF) | 2,880 fF | | |
| Segment zdiff, worst of both states and four levels (354.4 to 433.1 ohm) | 391.16 ohm | 399.93 ohm | 390.25 ohm |
| Planted fault base_rppd_half, segment zdiff | 239.3 to 318.8 ohm, caught at every corner | | |

The layout fault draws the base rppd of every leg at half its length. LVS passes
with it, since resistor bodies are not compared, so segment_zdiff is the check that
catches it. The segment's trim search takes back up to 18.5 % of a pad's conductance
at typical, 29.6 % at slow and 8 % at fast, so a slip in one trim leg or one leg
instance would not be caught there.

The first drawing came out late at the pad, because the schematics had been sized
against wire estimates ten to forty times below what was drawn (doc/failures.rst,
"Drawn MSB segment late at the pad"). tx_predrv_l and tx_predrv_s now have 2.5 times
their first stages, and the binary slices, which share tx_pgen, tx_merge4 and
tx_mux41 with the segment and would be drawn the same way, carry wire estimates taken
from this extraction. signoff/lane.toml lists tx_seg_t with its layout, so the lane
and blocks benches simulate the three T segments from the extraction, and the lane
prints extracted_blocks, counted from the netlist it is given.

Tools
-----

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys with read_slang
built in, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow), GNU
time, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in
requirements.txt (cocotb and KLayout's module among them), and `signoff`, the sign-off
tool installed on this machine. `signoff run signoff/lane.toml` judges the
specification's rows, and `signoff run signoff/tx_seg_t.toml` the drawn segment's. Only
its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the list in signoff/pending, which CI prints.

Commands
--------

Each command sets up what it needs (a venv under build/ with the packages of
requirements.txt, the xschem netlists and the MSB segment's GDS).

```
make lane     # the lane at typical, through signoff's corner header and netlists
make test     # the tests
```

`make lane` runs `signoff sim`, which prints the lane's figures and the rows they
meet. It builds the MSB segment's layout first (`make layout`, Magic and KLayout's
Python module), since the lane simulates its extraction.

`make lane-slow` runs the lane at slow, `make blocks` the blocks bench at slow,
`make logic` the logic bench, `make flow` the logic through OpenROAD, and
`make signoff` every configuration in signoff/ as
CI does. CI runs `.ci/run`. `make crossed-corners` runs every block bench (benches/tb_*.sp)
at the four crossed corners outside CI and prints a table of their key figures
(doc/design_review.rst, Crossed corners); it takes about an hour on two cores.
Also outside CI: `make ser84-window` (the serialiser's launch window), `make
cmp-mismatch` (the comparator's offset over 30 seeds, CMP_CORNER=typ, slow or fast), `make zcal-error` (the impedance
loop's bound), `make pad-duty` (the bit at the pad at fifteen corners, about 12
minutes on four cores), `make model-vs-lane` (the model against the lane at slow on
8 and 12 dB, about 11 minutes on two cores), `make lane-prbs15` (the lane at typical on
PRBS15, about 23 minutes on one core), `make ffe-taps` (the model's eye at slow with
the FFE off and with three to five taps, doc/porting.rst), `make power-split` (the
lane's power at typical by block class) and `make plots` (the datasheet's plots, three
lanes and the logic bench's training trace, about 26 minutes on two cores).
