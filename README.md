PAM4 transmitter lane
=====================

A quarter-rate PAM4 transmitter lane for a board-level accelerator link, 2.5 GBd
(5 Gb/s) in IHP SG13G2 1.2 V CMOS. It carries 56 slice bits per 312.5 MHz cycle from
the logic to the pads through a static CMOS 8:4 serialiser, a 4:1 stage of 1-UI pulse
generators and a 6-bit segmented SST DAC. It ports the DAC transmitter of "A 3.0 pJ/b
112 Gb/s Wireline Transceiver with 5-tap DSP-Based TX and Dual-PD-Mode RX in 28-nm
CMOS" (Lin et al.), and keeps that design's discharge-enhanced pulse generator
(section III.A).

```
             ck0 ck90 ck180 ck270 ck312
                 |  tx_clkbuf x5
                 v
d[55:0] --> 7 x tx_slice ------------------------------------------------> padp/padn
            tx_ser84 (8:4) -> tx_mux41 true/compl (4:1 pulse stage)
            -> tx_predrv_l/_s -> tx_leg x weight (SST, rppd)
            slices B0 B1 B2 B3 (weights 1 2 4 8), T0 T1 T2 (16 each)

padp/padn (200 fF) -> package -> 50 cm stripline -> package -> 200 fF -> 100 ohm
```

Results
-------

Every figure below is from the schematic (xschem leaf cells with estimated wire
loads, SPICE above them) or from the Python model, as its row says. Nothing is
drawn or extracted yet. A run of 138 symbols proves no error rate: it shows that
the lane carries a PRBS7 sequence at that corner, nothing more.

| Figure | Typical | Slow | Fast | Source and run |
|---|---|---|---|---|
| PRBS7 PAM4 symbols judged, errors | 138, 0 | 138, 0 | 139, 0 | schematic, whole lane with the channel ladder; `signoff run signoff/lane.toml` in `.ci/run` on a clean clone |
| Smallest far-end eye, height | 122.8 mV | 108.4 mV | 146.6 mV | same run (limit 50 mV at slow) |
| Smallest far-end eye, width | 0.548 UI | 0.517 UI | 0.582 UI | same run (limit 0.35 UI at slow) |
| Power, PRBS with FFE on, clock buffers counted | 24.0 mW (4.8 pJ/b) | 20.0 mW | 28.7 mW | same run, time-weighted mean over the judged symbols (limit 60 mW at typical) |
| CPU time of the lane | 6.3 to 7.5 s a bit | 6.1 to 7.2 s a bit | 8.1 to 9.5 s a bit | two such runs, 353 bits simulated a corner, one ngspice thread; the higher figures with a fourth lane running beside them (fast: 48 and 56 minutes wall) |
| FFE taps (pre, main, post) | 0, 48, -16 (in 1/64) | same | same | model: grid search on the channel's pulse response |
| Channel loss at 1.25 GHz | 8.00 dB | | | model (scikit-rf network); the ngspice ladder gives 7.98 dB (tests/test_channel.py) |
| Swing at the pad into 100 ohm, FFE off, trim code 15 | 1.20 Vppd | 1.06 Vppd | 1.34 Vppd | schematic, `benches/tb_driver.sp` (limit 0.8 Vppd at slow) |
| Untrimmed level mismatch ratio | 0.998 | 0.995 | 0.999 | schematic, `benches/tb_driver.sp` |
| Trim code that gives 50 ohm per pad | 15 | 27 | 5 to 6 | schematic, `benches/tb_leg.sp` |
| Pulse width of tx_pgen | 394 ps | 392 ps | 395 ps | schematic, `benches/tb_pgen.sp` |
| Pulse fall time, with and without the discharge pull-down | 30.0 / 32.2 ps | 42.6 / 46.3 ps | 22.5 / 24.8 ps | schematic, `benches/tb_pgen.sp` |
| 8:4 capture margin, worst side | 561 ps | 453 ps | 629 ps | schematic, `benches/tb_ser84.sp` (at least 1 UI) |
| Clock buffer rise against fall delay | 0.9 ps | 0.6 ps | 0.9 ps | schematic, `benches/tb_clkbuf.sp` |

The error counts and eyes at typical and slow agree with the earlier design runs
(`benches/lane.py lane` at typical, `make lane-slow`) to the last digit printed.
The rows that are not met or not built yet, with their reasons, are in signoff/pending. The failures met
on the way are in doc/failures.rst, and the design review in doc/design_review.rst.

![far-end eye at typical](doc/eye_typ.png)
![channel loss](doc/channel_loss.png)

Lane bench
----------

`benches/lane.py` is the `lane` bench of signoff/lane.toml. It makes 152 PRBS7
symbols (x^7 + x^6 + 1, all-ones seed, Gray mapped with the first bit as MSB),
runs them through the FFE look-up of model/ffe.py with the trained taps and the
nominal level codes 0, 21, 42 and 63, and packs the codes into the 56-bit slice
words. The words are launched by 56 sg13g2_dfrbp_1 flops on a supply of their own,
clocked from ck312 through a delay gate and buffers. The five clocks come from
50 ohm sources with 40 ps edges into tx_top. The pads drive the channel ladder into
200 fF and 100 ohm at the far end. The far-end waveform is aligned with the sent
symbols by correlation, the eye is measured over the judged symbols, and every one
of them is sliced at one phase per UI with thresholds at the eye centres. The first
eight symbols are start-up and are not judged. Impedance trim is held at code 15.

`python3 benches/lane.py behavioural` runs the same stimulus, channel and decoder
with an ideal 50 ohm DAC in place of tx_top. It is a test of the bench
(tests/test_lane_behavioural.py) and stands in no signoff row.

Blocks
------

Leaf cells are xschem schematics in xschem/, each device with the reason for its
size beside it. The levels above them are SPICE in spice/. Junction areas come from
the kit's pre-layout model (the stock symbols pass w and ng, and the model derives
the areas), and every significant net carries an estimated wire load as the kit's
`cparasitic`.

| Block | Kind | Contents |
|---|---|---|
| tx_clkbuf | leaf | four-stage tapered clock buffer, sized for 500 fF, rise and fall delays matched |
| tx_latch, tx_mux2, tx_clkinv, tx_retime | leaf | serialiser latches, 2:1 mux, clock inverter, retiming flip-flop with q and qb |
| tx_ser84 | SPICE | capture on ck312, 2:1 on ck312, capture on ck180, lane k retimed by phase k |
| tx_pgen | leaf | 1-UI pulse generator, with the discharge pull-down on its internal node gated by the inverted earlier clock |
| tx_merge4 | leaf | OR of the four pulses, NAND of two NORs with swapped stacks |
| tx_mux41 | SPICE | four tx_pgen and tx_merge4 |
| tx_predrv_l, tx_predrv_s | leaf | three-stage pre-drivers for weight 16 and for the binary slices |
| tx_gate_load | leaf | one leg unit's gate load, so each binary pre-driver sees nine units |
| tx_leg, tx_leg2, tx_leg4, tx_leg8 | leaf | SST leg sets of weight 1, 2, 4 and 8: base leg and five trim legs with separate pull-up and pull-down enables |
| tx_seg_t, tx_seg_b1 to tx_seg_b8 | SPICE | two tx_mux41, two pre-drivers, legs for padp and padn |
| tx_slice_t, tx_slice_b1 to tx_slice_b8 | SPICE | tx_ser84 and one segment |
| tx_top | SPICE | five tx_clkbuf, clock trunks, slices B0 to B3 and T0 to T2, 200 fF pads |

The legs are one cell per weight because a weight-1 unit repeated 63 times put
about 2.8 pF of trim poly on each pad (doc/failures.rst). tx_top has the clock,
slice-word, trim and pad ports of the plan. Its calibration ports (cal_sel,
tap_sel, cmp_swap, cmp_clk, cmp_out, zq) come with the comparator, ladder and
replica, which are not built yet.

Tools
-----

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off tool
installed on this machine. `signoff run signoff/lane.toml` judges the specification's
rows. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list in signoff/pending, which CI prints.

Commands
--------

Each command sets up what it needs (a venv under build/ with the packages of
requirements.txt, and the xschem netlists).

```
make lane     # the lane at typical, through signoff's corner header and netlists
make test     # the tests
```

`make lane` runs `signoff sim`, which prints the lane's figures and the rows they
meet. Its exit status stays non-zero while some rows of the lane bench (latency,
model agreement, extracted blocks) print no figure yet.

`make lane-slow` runs the lane at the slow corner, and `make signoff` runs every
configuration in signoff/ as CI does. CI runs `.ci/run`.
