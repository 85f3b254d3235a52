PAM4 transmitter lane
=====================

A quarter-rate PAM4 transmitter lane for a board-level accelerator link, 2.5 GBd
(5 Gb/s) in IHP SG13G2 1.2 V CMOS. It carries 56 slice bits per 312.5 MHz cycle from
the logic to the pads through a static CMOS 8:4 serialiser, a 4:1 stage of 1-UI pulse
generators and a 6-bit segmented SST DAC. It ports the DAC transmitter of "A 3.0 pJ/b
112 Gb/s Wireline Transceiver with 5-tap DSP-Based TX and Dual-PD-Mode RX in 28-nm
CMOS" (Lin et al.), and keeps that design's discharge-enhanced pulse generator
(section III.A). The logic calibrates the driver's impedance and levels through a
comparator, a replica and a tap ladder, and runs the three-tap LUT FFE.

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

Every figure below is from the Python model, from the schematic (xschem leaf cells
with estimated wire loads, SPICE above them) or, for the three T segments in the lane
and blocks benches, from the extracted layout of tx_seg_t, as its row says. The lane
and blocks rows come from the clean-clone run of `.ci/run` on commit 9c242dc (every
bench of signoff/lane.toml at its corners, eight at a time on 8 cores), after the
strobe timer's lead and with the model's eye judged on the lane's start-up. Every
lane figure came out as in the run of cb46b44 before them, to the printed digit, at
less than half the CPU time, so the machine differs between the two runs.
A run of 130 judged symbols (340.6 bits simulated a corner) proves no error rate: it
shows that the lane carries a PRBS7 sequence at that corner, nothing more.

| Figure | Typical | Slow | Fast | Source and run |
|---|---|---|---|---|
| PRBS7 PAM4 symbols judged, errors | 130, 0 | 130, 0 | 130, 0 | T segments from the extracted layout, the rest schematic; whole lane on the codes the RTL found, through the channel ladder; lane bench |
| Smallest far-end eye, height | 120.2 mV | 112.4 mV | 126.7 mV | same run (limit 50 mV at slow) |
| Smallest far-end eye, width | 0.533 UI | 0.502 UI | 0.556 UI | same run (limit 0.35 UI at slow) |
| Power, PRBS with FFE on, clock buffers and idle calibration blocks counted | 34.8 mW (7.0 pJ/b) | 31.3 mW | 37.9 mW | same run, time-weighted mean over the judged symbols (limit 60 mW at typical) |
| Latency, word capture to the pad | 15.96 ns | 16.27 ns | 15.75 ns | RTL (3 ck312 cycles, Icarus) plus one UI of main-cursor delay plus the simulated launch to pad; same run (limit 38.4 ns at slow) |
| Model eye against the transistors, height and width error | 1.9 %, 7.6 % | 3.1 %, 12.0 % | 1.4 %, 3.9 % | model on this corner's slice pulses through tx_top against the lane, same symbols and start-up (limit 20 %) |
| CPU time of the lane decks | 1.48 s a bit | 1.29 s a bit | 1.77 s a bit | same run, one ngspice thread, with the extracted segment's parallel fingers called once; 3.40, 2.99 and 3.91 s a bit in the clean-clone CI run of cb46b44 with the same figures in every other row, 3.46, 3.06 and 4.55 on a146f0c and 4.31, 3.84 and 4.73 on d682165, so CPU time moves with the machine and its load by more than a factor of two. Every 4:1 stage carries the drawn clock wire with its coupling between phases. The whole lane bench, its blocks stage included, took 709, 639 and 815 CPU s (1,636, 1,472 and 1,840 on cb46b44) |
| Trim codes found, pull-up / pull-down | 15 / 14 | 25 / 24 | 6 / 6 | RTL in Icarus on this corner's replica, ladder and comparator tables; lane and blocks benches; 21 / 20 at ss, 1.14 V, -40 C and 9 / 10 at ff, 1.14 V, 125 C (14 / 14, 24 / 24, 5 / 6, 20 / 20 and 8 / 10 before the pull-up carried the pull-down's half code) |
| Level codes found | 0 21 42 63 | same | same | same |
| FFE taps (pre, main, post) | 0, 48, -16 (in 1/64) | same | same | model, trained on this corner's slice pulses |
| Swing at the pad into 100 ohm, FFE off | 1.201 Vppd | 1.140 Vppd | 1.262 Vppd | schematic, blocks bench (limit 0.8 Vppd at slow) |
| Level mismatch ratio after trim (and before) | 0.9995 | 0.998 | 1.000 | schematic, blocks bench; 0.9976 to 0.9995 over five mismatch samples, 0.9988 at ss, 1.14 V, -40 C and 0.9993 at ff, 1.14 V, 125 C (limit 0.95) |
| Differential output impedance, worst of four levels | 100.4 ohm | 101.0 ohm | 100.1 ohm | schematic, blocks bench; 100.4 to 101.3 ohm over five mismatch samples, 101.5 ohm at ss, 1.14 V, -40 C and 100.7 ohm at ff, 1.14 V, 125 C (limit 90 to 110) |
| Return loss to 1.25 GHz | 19.7 dB | 19.8 dB | 19.3 dB | schematic, blocks bench, from 1 MHz (stretch, 10 dB) |
| Model's eye on the lane's 130 judged PRBS7 symbols, sent after the lane's start-up | 117.9 mV, 0.574 UI | 108.8 mV, 0.562 UI | 125.0 mV, 0.578 UI | model on this corner's slice pulses through tx_top, blocks bench with the T segments extracted, `signoff sim signoff/lane.toml blocks --corner X --samples 0` on commits 5948311, 6f85ea8 and 534fb80 (doc/model.rst) and the same in the clean-clone CI run of 9c242dc; the same computation as the lane's model figure. Judged with every slice off before the stream, as before, the row gave 102.8, 95.0 and 108.8 mV (limits 50 mV and 0.35 UI at slow) |
| Model against the lane at slow on a 12 dB channel, height and width | | 68.5 mV, 0.460 UI against 64.1 mV, 0.412 UI, 0 errors in 130 symbols | | `make model-vs-lane` on commit 5948311 (taps retrained to 0, 44, -20; 1,299 CPU s); every slice off before the stream gives 37.8 mV there. On the specification's 8 dB the same run gives 108.8 mV against the lane's 112.4 mV |
| Smallest eye at 1e-12 | 84.5 mV | 77.5 mV | 90.3 mV | model estimate with 1.5 ps rms jitter and 2 mV rms noise, symbols taken as independent (stretch, 25 mV) |
| Comparator's worst decision, 1 mV | 1.92 ns | 2.66 ns | 1.43 ns | schematic, blocks bench, through tx_calmux and tx_swap, within the 3.2 ns strobe; 2.38 ns at ss, 1.14 V, -40 C |
| Comparator searches that did not follow the input, of 20 | 0 | 0 | 0 | schematic, blocks bench |
| CPU time of a blocks run | 210 s | 199 s | 209 s | same run, one ngspice thread; comparator 66, 57, 66 s and slice pulses 117, 119, 121 s; 192 to 216 s over four mismatch samples and 332 s over the first, whose pulses ran on the default solver; 208 s at ss, 1.14 V, -40 C and 189 s at ff, 1.14 V, 125 C. On cb46b44 the same runs took 469, 457 and 479 s, a ratio of 2.2 to 2.3 as in the lane's decks, so the blocks bench's share of a lane run is unchanged (aim about 300 s on the earlier machine, open) |
| Comparator's own offset, sigma over 30 mismatch seeds at vdd/4, vdd/2, 3vdd/4 | 3.10, 2.24, 2.69 mV | | | schematic, `make cmp-mismatch` at typical and the logic's strobe timing, outside CI (seeds 1 to 20 on commit fe92eff, 21 to 30 on 2a7260f); upper 95 % bounds 3.97, 2.87, 3.45 mV, from which both loops' stuck limits are set; each order at vdd/2 2.25 / 2.23 mV against the 2.4 mV assumed by the impedance trim's spare codes (bound 2.88 mV; open, see signoff/pending) |
| Logic bench | failures 0, checks 3202, no-fit cases flagged 24, unknown bits after reset 0 | | | RTL in Icarus around the model's tables from block runs at typ, slow, fast and the crossings slow_cold and fast_hot_low; `signoff sim signoff/lane.toml logic --corner typ` on commit 0dfe614, and the same figures on 818d09c after the strobe timer's lead and in the clean-clone CI run of 9c242dc (287 CPU s) |
| Routed logic, worst setup slack, 5 % derate | | +0.226 ns | +1.410 ns | tx_logic through the kit's OpenROAD flow, timed on its RCX extraction at the slow and fast Liberty corners; `signoff sim signoff/lane.toml flow` (flow/run.sh on four threads) on commit 839d514, figures as the flow bench prints them, and the same to the last digit in the clean-clone CI run of 9c242dc (three threads, 546 s wall); +0.209 and +1.412 ns before the strobe timer's lead (05fef55) |
| Routed logic, worst hold slack, 5 % derate | | +0.348 ns | +0.047 ns | same run (+0.354 and +0.060 ns on 05fef55) |
| Routed logic, ck312 to d | | 1.271 to 1.628 ns | 0.577 to 0.721 ns | same run, against bounds of 0.53 and 3.07 ns (tb_ser84's searched window, 0.2 ns kept back each side); the lane's stimulus launches d 1.01 to 1.04 ns after ck312 at slow and 0.53 to 0.54 ns at fast, and 0.72 to 0.74 ns at typical (clean-clone CI run of 041677b) |
| Routed logic, ck312 to cmp_clk | | 1.743 ns | 0.777 ns | same run (bound 2.2 ns, from which cmp_out's input budget is written) |
| Routed logic, detailed-routing violations, cells | 0 | | | same run, 11,056 cells with 1,463 flops; check_setup finds only the forwarded clock clk_word at both corners |
| Channel loss at 1.25 GHz | 8.00 dB | | | model (scikit-rf network); the ngspice ladder gives 8.00 dB (tests/test_channel.py) |
| Trim codes for 50 ohm a pad, pull-up / pull-down | 15 / 14 | 25 / 25 | 6 / 6 | schematic, `benches/tb_leg.sp` (4.5 codes spare at slow and fast) |
| Base-to-trim gate skew at code 31, T0 rise / fall | 2.7 / 1.9 ps | 10.3 / 4.9 ps | 3.6 / 2.0 ps | schematic, `benches/tb_driver.sp` |
| Worst slice-to-slice spread at the pad, rise / fall | 6.4 / 3.0 ps | 9.1 / 4.0 ps | 4.1 / 2.0 ps | schematic, `benches/tb_driver.sp` at tb_leg's codes (plan 10 ps) |
| 8:4 capture margin, worst side, d launched 1 ns after the ck312 pin | 433 ps | 455 ps | 423 ps | schematic, `python3 benches/spice.py benches/tb_ser84.sp`, typ and slow on commit fb247c1, fast on fa3f51a; 452 ps at ss, 1.14 V, -40 C and 430 ps at ff, 1.14 V, 125 C in the edge search's runs on 2987f46 (at least 1 UI) |
| 8:4 launch window of d from the ck312 pin, every bit decoded with every held node within a tenth of vdd of its rail | 240 to 3,299 ps | 323 to 3,331 ps | 185 to 3,275 ps | schematic, `benches/ser84_window.py` (`make ser84-window`), typ and slow on commit 4d8e618, fast and the crossings on 2987f46, each edge searched to 10 ps or better; 305 to 3,325 ps at ss, 1.14 V, -40 C and 228 to 3,299 ps at ff, 1.14 V, 125 C. The SDC's d bounds keep 0.2 ns back from the tightest edges |
| Clock window error, B-to-T clock spread | 1.90 ps, 3.72 ps | 5.81 ps, 4.05 ps | 3.53 ps, 3.43 ps | schematic, `benches/tb_clkbuf.sp` with seven real slices carrying the drawn clock wire, commit 0d8ce77 (plan 10 ps each) |
| Slowest clock edge at the slice taps, 20-80 %, rising / falling | 37.6 / 35.8 ps | 53.2 / 52.4 ps | 27.2 / 26.6 ps | same run (tx_clkbuf aims at 54 ps at slow) |
| Supply of the five clock buffers | 8.72 mW | 7.99 mW | 9.54 mW | same run |
| Pulse width of tx_pgen, with and without the discharge pull-down | 398.3 / 405.8 ps | 394.5 / 406.4 ps | 395.9 / 401.3 ps | schematic, `benches/tb_pgen.sp`, commit fa94dc8 |
| Pulse fall time, with and without the discharge pull-down | 48.8 / 56.0 ps | 73.4 / 84.6 ps | 35.0 / 40.7 ps | same run |
| Hand-over gap from lane 0's fall to lane 1's rise, with and without the pull-down | 0.0 / -7.7 ps | 5.8 / -6.4 ps | 2.9 / -2.7 ps | same run (negative where the pulses overlap) |
| T segment side at the pad, edge spread with and without tx_pgen's pull-down | 9.48 / 19.34 ps | 13.44 / 27.52 ps | 5.29 / 8.76 ps | schematic, `benches/padpd.py` on commit fa94dc8, worst of padp and padn on 72 UI (T0's bit of 64 PRBS7 PAM4 symbols and its complement) |
| Same, data-dependent jitter (spread of the rising or of the falling edges) | 5.89 / 5.82 ps | 13.44 / 12.80 ps | 4.17 / 4.14 ps | same run |
| Same, falling edges late against rising, padp (padn with the pull-down) | 4.1 / 13.9 ps (4.6) | 0.0 / 16.8 ps (-1.9) | -2.3 / 5.0 ps (-1.8) | same run |
| Same, hand-over gaps at every run of ones, with and without | -3.2 to 5.1 / -10.7 to -2.4 ps | -2.6 to 10.5 / -14.9 to -1.3 ps | 0.6 to 6.3 / -4.8 to 0.8 ps | same run, at the pulse lines' 50 % points |
| Same, eye width and height at mid-UI, with and without | 390.5 / 380.7 ps, 242.3 mV both | 386.6 / 372.5 ps, 230.4 / 230.3 mV | 394.7 / 391.2 ps, 255.0 mV both | same run, one 16-unit segment into 50 ohm to vdd/2 |
| T segment pair at the pad, differential bit (padp less padn at zero), falls late against rises, with / without the pull-down | -0.17 / -0.18 ps | 1.11 / 1.12 ps | -0.19 / -0.21 ps | schematic, `make pad-duty` on commit 02b24f2 (padpd and tb_mux41, 30 runs, 2,673 CPU s); -0.25 to +0.56 ps at the four crossings and the eight skewed corners (sf and fs at 1.14 and 1.26 V, -40 and 125 C, passives typical), where the single-ended bit runs from -18.1 ps (sf, 1.14 V, 125 C) to +17.3 ps (fs, 1.14 V, -40 C). The two sides err alike, so the error leaves the difference and shows as a common-mode spike at each edge, 14.7 to 41.3 mV peak to peak a side of 230 to 256 mV swing (no limit in the specification) |
| Power of the two tx_mux41 of a segment, with and without the pull-down | 677 / 570 uW | 631 / 531 uW | 721 / 610 uW | same run |
| 4:1 stage into the pre-driver: wrong bits, edge spread, duty-cycle error | 0, 10.0 ps, 6.5 ps | 0, 10.7 ps, 3.6 ps | 0, 3.7 ps, 1.4 ps | schematic, `benches/tb_mux41.sp`, commit fa94dc8 |
| Same at slow over five mismatch samples | | wrong bits 0 in every sample, edge spread 12.8 to 22.1 ps, duty-cycle error -0.8 to 6.9 ps | | schematic, tb_mux41 with the kit's mismatch sections, seeds 1 to 5, a design-time script outside the repository |
| Ladder decode, tap against its string node 54.4 ns after each code change (the logic's time for a one-tap step) | -0.23 mV | 0.43 mV | 0.29 mV | schematic, blocks bench, clean-clone CI run of 9c242dc, and the ladder deck alone on commit 818d09c (half a step is 0.565 to 0.625 mV); -0.39 mV at ss, 1.14 V, -40 C and -0.15 mV at ff, 1.14 V, 125 C |
| Ladder at the comparator's hold node, every tap_sel step the logic makes read at its own strobe time | -0.15 mV | -0.25 mV | -0.10 mV | schematic, `benches/tb_ladder.sp` on commit ebe50b8: one-tap sweep steps at 54.4 ns, pad changes and hold restarts at 182.4 ns, cal_en rising at 249.6 ns (the strobe timer's lead of two or three periods); 0.50 mV at ss, 1.14 V, -40 C (sweep step 119 to 120), against half a step of 0.565 mV |
| Comparator input mux, worst on-resistance from vdd/4 to 3vdd/4 (zq, pads) | 3.45, 5.12 kohm | 4.87, 7.25 kohm | 2.35, 3.49 kohm | schematic, `benches/tb_calmux.sp` on commit ead92ad; 17.5 and 18.1 kohm at ss, 1.14 V, -40 C (`benches/crossed.py`) |
| Mux settling to a tenth of a tap after a half-vdd cal_sel change, at the comparator's sampler | 49.9 ns | 16.9 ns | 35.4 ns | schematic, `benches/tb_calmux.sp` on commit 7a05253, into tx_swap and tx_cmp with its hold capacitors, strobed every 64 ns, cal_sel changed 9.6 ns after the strobe rises (54.4 ns available); 19.2 ns slow and cold |
| Held difference at the sampler 54.4 ns after a 4 mV step onto vdd/2, worst of four steps | 132 uV | 149 uV | 119 uV | same run; equal within 2 uV in every step direction, so mostly a static difference between the selected input and the tap, not separated from settling (a tenth of a tap is 113 to 125 uV); 41 uV slow and cold |
| Error from the mux's open switches, other inputs at a rail | 1.3 uV | 15.6 uV (0.014 tap) | 0.2 uV | schematic, `benches/tb_calmux.sp` on commit ead92ad; 0.24 tap at ff, 1.14 V, 125 C (`benches/crossed.py`) |
| Comparator's worst decision at 1 mV, at the logic's strobe timing | 1.91 ns | 2.65 ns | 1.40 ns | schematic, `benches/tb_cmp.sp` on commit f07861c, input changed one ck312 cycle after the read edge (9.6 ns after the strobe rises); 2.36 ns at ss, 1.14 V, -40 C, with at least 0.9994 of a 1 mV toggle held at every corner. The logic reads cmp_out 6.4 ns after the edge that raises cmp_clk |
| Mux load on each pad at 1 GHz, mission mode | 3.43 fF | 3.55 fF | 3.33 fF | same, plus 1 fF of pad tap route in tx_top |
| Comparator kickback at the selected pad, peak | 0.35 mV | 0.23 mV | 0.59 mV | same, pad behind 25 ohm and 200 fF |

The block benches in the lower rows were run once each at the three corners with
`python3 benches/spice.py`, outside CI, and `benches/padpd.py` with
`python3 benches/padpd.py typ|slow|fast` (or one of the four crossings or eight skewed
corners of the design review's Crossed corners); `make pad-duty` runs padpd and tb_mux41
at all fifteen, four at a time. Its chains without the pull-down are the same
tx_pgen with Mdis's gate on vss, made from the netlist inside the bench. These rows come
from runs with the wire estimates of the drawn MSB segment's extraction (18 fF into
each pre-driver and 190 fF out of it, 12 fF pulse lines, 22 fF on each NOR output of
tx_merge4 and 5 fF on its stacks' inner nodes, and half of the segment's 103 to 120 fF
of clock wire a phase on each 4:1 stage) and both pre-drivers at 2.5 times. tb_leg and
tb_driver were not run again after the clock buffers were resized and the merge's NOR
widened, so their rows are from the runs before. tb_ser84 and tb_clkbuf
still put 4 fF on the 4:1 stage's output, which neither of their figures depends on.
The trim codes that the RTL finds can differ from tb_leg's nearest codes by one,
because decisions at whole codes cannot split a half-code crossing. The pull-down then
keeps the lower code, and the pull-up, aimed at the pull-down's crossing, can take the
code above its own. The loop's error bound is in doc/logic.rst. The rows that are not met or not
built yet, with their reasons, are in signoff/pending. The failures met on the way
are in doc/failures.rst, and the design review in doc/design_review.rst.

![far-end eye at typical](doc/eye_typ.png)
![far-end eye at slow](doc/eye_slow.png)
![channel loss](doc/channel_loss.png)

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
not judged.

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
cmp-mismatch` (the comparator's offset over 30 seeds), `make zcal-error` (the impedance
loop's bound), `make pad-duty` (the bit at the pad at fifteen corners, about 12
minutes on four cores) and `make model-vs-lane` (the model against the lane at slow on
8 and 12 dB, about 11 minutes on two cores).
