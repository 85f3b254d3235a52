Porting report
==============

The lane ports the DAC transmitter of "A 3.0 pJ/b 112 Gb/s Wireline Transceiver with
5-tap DSP-Based TX and Dual-PD-Mode RX in 28-nm CMOS" (Lin et al.). That design sends
112 Gb/s PAM4 from a 28 nm process: a DSP builds 7-bit codes through a five-tap LUT FFE,
8:4 serialisers feed a 4:1 stage of 1-UI pulse generators with a discharge pull-down,
and a segmented cascode driver array drives the pads (sections II and III). We keep the
structure from the slice words to the pads (quarter-rate 4:1 pulse stage,
discharge-enhanced pulse generator, two MSBs as three thermometer segments, LUT FFE) and
change the rate, the resolution, the taps, the driver and the clocking.

Every figure names its run and says whether it comes from the model, the schematic or
the extracted layout. Where a README row already holds a figure, the run is the one the
README gives. "Hand calculation" marks arithmetic of ours that no simulation made. The
lane and blocks runs simulate the three T segments from the extraction of tx_seg_t and
every other block from its schematic.

Rate
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Ported design
     - This lane
   * - Data rate, symbol rate
     - 112 Gb/s, 56 GBd
     - 5 Gb/s, 2.5 GBd
   * - UI
     - 17.9 ps
     - 400 ps
   * - Process and supplies
     - 28 nm CMOS, 0.9 and 1.4 V
     - IHP SG13G2, 1.2 V +-5 %
   * - Clocks of the 4:1 stage
     - quarter rate, 14 GHz
     - quarter rate, 625 MHz (ck0, ck90, ck180, ck270)
   * - Serialiser ahead of the 4:1 stage
     - 64:8 in the DSP, then 8:4 after conversion to differential signals
     - 32:8 in the logic at 312.5 MHz (ck312), then a CMOS 8:4 a slice (tx_ser84)

We keep quarter rate. The 1-UI window of each lane is the overlap of two adjacent
quadrature clocks, so its width is set by clock edges and not by gate delays, and the
discharge pull-down that we port lives in that pulse generator. Quarter rate also keeps
the clocks at 625 MHz, where plain CMOS buffers drive them. Half rate would double the
clock frequency and, to first order, the clock buffers' 8.72 mW (an estimate, not run).

At 400 ps a UI the gate delays of SG13G2 are a small part of the bit, so every stage
from the logic to the legs is rail-to-rail CMOS, with no CML stage. tx_ser84 captures d
on ck312, selects 8:4 on ck312, captures all four lanes together on ck180 and retimes
lane k on phase k, with q and qb from one edge. It is built from dynamic pass-gate
latches (150 transistors a slice), so its clocks must keep running (Other
differences). The paper does not describe the circuit of its 8:4 serialisers.

Measured effect:

- tx_pgen's pulse is 398.3, 394.5 and 395.9 ps wide at typical, slow and fast, against
  the 400 ps UI (schematic, `benches/tb_pgen.sp`, commit fa94dc8, and the same figures
  on 66ffc12).
- The 8:4 capture margin is 433, 455 and 423 ps, at least 1 UI (schematic,
  `benches/tb_ser84.sp`, typical and slow on commit fb247c1, fast on fa3f51a).
- Latency from word capture to the pad is 15.96 ns at typical and 16.27 ns at slow,
  about 40 UI, against the specification's 38.4 ns at slow (lane bench, clean-clone CI
  run of 9c242dc).

DAC resolution
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Ported design
     - This lane
   * - Resolution
     - 7 bits, 127 units
     - 6 bits, 63 units
   * - Binary slices
     - B0 to B4
     - B0 to B3 (weights 1, 2, 4, 8)
   * - Thermometer slices
     - T5 to T7, each twice B4
     - T0 to T2, 16 units each, twice B3
   * - Output cells
     - SEGA at four times SEGB, B0 single-ended at half a SEGB
     - every slice differential with its own legs a pad, tx_predrv_l for T and
       tx_predrv_s with dummy gate-load units for B
   * - Delay matching
     - scaled pulse generators, dummy cells, heavy bits at the centre
     - dummy gate-load units, slices B0 B1 T0 T1 T2 B2 B3 along clock trunks fed from
       the centre

Six bits are enough for the specification's levels and FFE. The four PAM4 levels sit on
whole codes (0, 21, 42 and 63), because 63 divides by three. On 127 units the inner
levels would fall a third of an LSB off the grid (42.33 and 84.67), an RLM (1 - 2 delta
/ d) of 0.984 before any mismatch (hand calculation). The price of the lower resolution
is the LUT's rounding, half an LSB of 63 rather than of 127, which the model's eye
includes. The specification leaves a 7-bit, 5-tap DAC to later work.

Measured effect:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Level mismatch ratio after trim
     - 0.9995
     - 0.998
     - 1.000
     - schematic, blocks bench, clean-clone CI run of 9c242dc (limit 0.95)
   * - Level mismatch ratio before trim
     -
     - 0.998
     -
     - same bench at slow on 8a93a2f, levels 0, 21, 42, 63 kept by the trim
   * - Worst slice-to-slice spread at the pad, rising / falling
     - 6.4 / 3.0 ps
     - 9.1 / 4.0 ps
     - 4.1 / 2.0 ps
     - schematic, `benches/tb_driver.sp` at tb_leg's codes, run before the clock
       buffers were resized (plan 10 ps)

Taps
----

The paper runs a five-tap FFE (one pre tap and three post taps) in its DSP. The lane
runs a three-tap LUT FFE in tx_logic. The main cursor is delayed one symbol, so the pre
tap works on the current symbol and no word of look-ahead is needed. The LUT holds one
code for each (a[m], a[m-1], a[m-2]), 64 entries, and is looked up eight times a ck312
cycle. Five taps built as one table would need 4^5 = 1024 entries, and the routed logic
has +0.247 ns of setup slack at slow with three (flow bench on commit f3d6402).

We measured what more taps would buy in the model only. `make ffe-taps` runs the blocks
bench at slow and then `benches/ffe_taps.py`, which takes that run's slice pulses
through the channel, trains three, four and five taps (one pre tap, the rest post taps)
for the largest worst-case eye, and gives three eyes for each: the worst case over every
symbol pattern, the statistical eye at 1e-12 (a model estimate with 1.5 ps rms jitter
and 2 mV rms noise, symbols independent), and the eye on the lane's 130 judged PRBS7
symbols after its start-up, which is the computation of the README's model eye row. The
script fails unless its three trained taps are the grid's and its three-tap eye is the
row the blocks run printed.

The pulses come from one blocks run at slow (`signoff sim signoff/lane.toml blocks
--corner slow --samples 0`) on commit 8a93a2f, T segments extracted and the rest
schematic, 196 CPU s for the slow run and 611 CPU s for the three runs that the command
makes (the other two at -40 C and at 125 C with 1.14 V). Its figures are the README's at
slow, with levels 0, 21, 42 and 63. `benches/ffe_taps.py` ran on those pulses in the
model only, on commit 95cde94 in 12.5 CPU s and with the same figures on 040c1b4 in
10.7 CPU s.

.. list-table::
   :header-rows: 1

   * - Channel
     - FFE
     - Taps in 1/64 (pre, main, post)
     - Worst-case eye
     - Eye at 1e-12
     - Eye on the lane's 130 symbols
   * - 8.00 dB (specification)
     - off
     - 0, 64, 0
     - -183.3 mV
     - -131.3 mV
     - -3.7 mV, 0 UI
   * - 8.00 dB
     - 3 taps (lane)
     - 0, 48, -16
     - 61.2 mV
     - 77.5 mV
     - 108.8 mV, 0.562 UI
   * - 8.00 dB
     - 4 taps
     - -1, 50, -11, -2
     - 71.2 mV
     - 92.5 mV
     - 133.4 mV, 0.566 UI
   * - 8.00 dB
     - 5 taps
     - 0, 49, -12, -2, -1
     - 82.2 mV
     - 101.6 mV
     - 131.0 mV, 0.561 UI
   * - 12.00 dB
     - off
     - 0, 64, 0
     - -400.4 mV
     - -306.6 mV
     - -116.9 mV, 0 UI
   * - 12.00 dB
     - 3 taps
     - 0, 44, -20
     - 7.8 mV
     - 33.0 mV
     - 68.5 mV, 0.460 UI
   * - 12.00 dB
     - 4 taps
     - 0, 43, -19, -2
     - 13.2 mV
     - 33.1 mV
     - 62.4 mV, 0.463 UI
   * - 12.00 dB
     - 5 taps
     - 0, 43, -19, 0, -2
     - 27.9 mV
     - 47.1 mV
     - 69.8 mV, 0.486 UI

Without the FFE the eye is closed on the specification's channel. Three taps open it to
108.8 mV on the lane's symbols, more than twice the 50 mV that the specification asks at
slow, and the transistor lane gives 112.4 mV there (README). Five taps add 22 mV on
those symbols and 24 mV at 1e-12. On 12 dB they add 14 mV at 1e-12 but only 1.3 mV on
the lane's 130 symbols, where four taps give less than three, because the taps are
trained for the worst pattern, which a short PRBS7 run does not send. The model's eye
was 3.1 % (height) and 12.0 % (width) optimistic against the transistors at slow on 8 dB
and 4.3 mV optimistic on 12 dB (README, doc/model.rst). The four- and five-tap figures
were not run on transistors.

SST driver in place of a cascode driver
---------------------------------------

The paper's 4:1 stage drives "a cascode driver array" and gives no more of its circuit,
and its supplies are 0.9 and 1.4 V. We compare with the current-mode form of such a
driver, 50 ohm loads on chip and a cascoded tail switched between the pads. The lane's
driver is an SST DAC instead. Each leg set (tx_leg to tx_leg8, weights 1 to 8) is a base
leg and five binary trim legs, and each leg is a PMOS to vdd and an NMOS to vss in series
with rppd to the pad.

The reasons are headroom and power at 1.2 V (hand calculation, double termination, 100
ohm at the far end):

- A current-mode driver swings 50 ohm times its tail current differentially, peak to
  peak. The SST's 1.14 Vppd at slow would take 22.8 mA, which puts the pads' common mode
  at 0.57 V and the low pad at 0.29 V, too little for a switch, a cascode and a tail at
  ss, 1.14 V, 125 C. Even the specification's 0.8 Vppd leaves the low pad at 0.54 V.
- The SST's swing is set by the supply and the divider of its legs against the line,
  about vdd peak to peak into a matched line, and it draws only the current of the level
  it holds. A current-mode driver draws its whole tail at every level. At typical the
  SST's 1.201 Vppd would take a tail of 24.0 mA, 28.8 mW from 1.2 V.

Measured effect:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Swing at the pad into 100 ohm, FFE off
     - 1.201 Vppd
     - 1.140 Vppd
     - 1.262 Vppd
     - schematic, blocks bench, clean-clone CI run of 9c242dc (limit 0.8 Vppd at slow)
   * - Differential output impedance, worst of four levels
     - 100.4 ohm
     - 101.0 ohm
     - 100.1 ohm
     - same run (limit 90 to 110 ohm)
   * - Return loss to 1.25 GHz
     - 19.7 dB
     - 19.8 dB
     - 19.3 dB
     - same run (stretch, 10 dB)
   * - Trim codes found, pull-up / pull-down
     - 15 / 14
     - 25 / 24
     - 6 / 6
     - same run, RTL on the block tables
   * - Legs at typical, PRBS with FFE on
     - 12.7 mW
     -
     -
     - `make power-split` on commit f0e2fcd (below), against 28.8 mW for a
       current-mode driver of the same swing (model/power.py)

The legs draw 12.7 mW against an SST floor of 11.9 mW at the lane's codes, so they
lose 7 % in their switches beyond what the levels themselves cost. The inner levels cost more
than the outer ones, because at code 21 or 42 some legs of a pad pull up while others
pull down. Even so the SST draws less than half of the current-mode floor. The cost is
that the driver's impedance is the legs' own, which moves with rppd from -10.8 % to
+12.3 % over the corners, so the lane calibrates it (below).

Energy
------

The lane draws 34.8 mW at typical, 7.0 pJ/b, with PRBS and the FFE on, the clock buffers
and the idle calibration blocks counted and the synthesised logic left out (lane bench,
clean-clone CI run of 9c242dc; 31.3 and 37.9 mW at slow and fast, limit 60 mW). The
paper gives 1.6 pJ/b for its TX and clock path, about 179 mW at 112 Gb/s, and 3.0 pJ/b
(334 mW) for the whole transceiver.

We split the lane's supply by block at typical with `make power-split`
(benches/power_split.py on commit f0e2fcd, 1,206 CPU s). It runs the lane bench's own
deck, with the three T segments extracted by `signoff extract` and the rest schematic,
on the codes, trims and taps that the lane bench found, and gives each block class a
1.2 V source of its own. Each figure is the time-weighted mean over the 130 judged
symbols. The classes sum to their own total within 6 nW, and the deck still decodes
130 symbols with no error (120.1 mV, 0.532 UI). Its total is 0.09 mW above the lane
bench's 34.84 mW because the split netlist lists the same elements in another order,
which moves the lane's power and eye by that much at the deck's tolerance. A second
deck holds every d pin low over the same span.

.. list-table::
   :header-rows: 1

   * - Block class, typical
     - PRBS7, FFE on
     - Share
     - pJ/b
     - All-zero data
   * - Legs, with the pad current (SST floor at the lane's codes 11.87 mW)
     - 12.72 mW
     - 36.4 %
     - 2.54
     - 6.97 mW
   * - Pre-drivers
     - 4.49 mW
     - 12.9 %
     - 0.90
     - 0
   * - Last-stage gates, enable inverters, dummy gate loads
     - 3.50 mW
     - 10.0 %
     - 0.70
     - 0
   * - Pulse generators
     - 3.37 mW
     - 9.6 %
     - 0.67
     - 3.30 mW
   * - Merges
     - 1.65 mW
     - 4.7 %
     - 0.33
     - 0.74 mW
   * - Serialisers
     - 0.51 mW
     - 1.5 %
     - 0.10
     - 0.06 mW
   * - Clock buffers, charging the trunks, the clock wire and every clock gate
     - 8.68 mW
     - 24.9 %
     - 1.74
     - 8.69 mW
   * - Calibration blocks, idle
     - 23 nW
     - 0
     - 0
     - 23 nW
   * - Total
     - 34.93 mW
     - 100 %
     - 6.99
     - 19.76 mW

The SST floor is the supply power of ideal 50 ohm sides into the 100 ohm far end,
(vdd^2 / 200 ohm)(2 - (2x - 1)^2) at code x of 1, averaged over the time each code is
held at the pads: 7.2 mW at the outer levels and 13.6 mW at the inner ones (model/power.py).
The legs draw 0.84 mW (7 %) above it, the loss of their switches. A current-mode
driver with 50 ohm back-termination needs 24 mA for the same 0.6 V peak at the far
end, 28.8 mW at any code. That is the floor of the driver the paper uses, before its
cascode's headroom, which at 1.2 V leaves its on-side pad at 0.3 V.

The clocks draw 8.68 mW, within 0.4 % of tb_clkbuf's 8.72 mW on the same loads. The
design review's trial split at typical on an earlier lane of 30.5 mW (RS7) gave the
legs 11.8 mW, the pre-drivers and last stages 9.1 mW, the pulse generators and merges
5.1 mW, the clocks 3.2 mW and the serialisers 0.5 mW. Its run is not recorded here, and
its 3.2 mW for the clocks does not fit tb_clkbuf's 6.05 mW of that time, so the two
splits are not compared class by class. About 2.7 mW of the rise since then comes from
the resized clock buffers (6.05 to 8.72 mW).

Against the plan's power budget at typical ("PAM4 transmitter lane: architecture and
budgets", section Budgets), the legs (12.7 against 14 mW), the serialisers (0.5
against 2 mW) and the pre-drivers with their last stages (8.0 against 8 mW) are within
it, while the pulse generators and merges (5.0 against 3 mW) and the clocks (8.7
against 5 mW) are over, and the lane as a whole draws 34.9 against 32.5 mW, well under
the specification's 60 mW.

The pulse generators draw nearly the same with no data (3.30 against 3.37 mW), because
each generator's node a and its own clock inverter toggle every cycle, and the true and
complement 4:1 stages fire one pulse a slice a UI between them whatever the data. The
lane deck cannot read node a alone, since its pull-up also feeds the pulse output. One
schematic tx_pgen with node a's pull-up on a source of its own, run once outside the
repository with ideal 50 ps clock edges and 12 fF on its output, gave 14.0 uW for node a
and 23.4 uW for the clock inverter with d low, about 0.78 and 1.3 mW over the 56
generators. That is an estimate from a bench cell, not from the lane. With the clocks,
serialisers and merges, 12.8 mW (37 %) of the lane is drawn whatever the data.

The difference from the paper's 1.6 pJ/b has four causes:

- The legs' power is set by the swing and the termination, not by the rate. 12.7 mW is
  2.5 pJ/b at 5 Gb/s and would be about 0.1 pJ/b at 112 Gb/s.
- Everything else is charge moved each cycle, so its energy a bit does not fall with the
  rate. It is 22.2 mW, 4.4 pJ/b, here, against the paper's 1.6 pJ/b for its whole TX and
  clock path. SG13G2's 0.13 um devices and wires carry more capacitance than 28 nm, and
  each unit of capacitance costs 1.8 times as much at 1.2 V as at the paper's 0.9 V
  supply.
- Some of it is paid whatever the data. Node a of each of the 56 pulse generators is
  charged and emptied every clock cycle, and the binary slices carry 20 dummy gate units
  a side to match their delay to the T slices.
- The clocks drive about 1.1 pF a phase of drawn wire and gates with no resonant tank
  (next section), and tb_clkbuf's 8.72 mW is a quarter of the lane's 34.8 mW.

Clocking without inductors or correction
----------------------------------------

The paper generates its quarter-rate clocks with an injection-locked quadrature
oscillator or a divider, corrects duty cycle and quadrature in the TX (DCC and QEC),
uses CMOS phase interpolators to meet the TX's timing, and distributes the clocks over
lines with tunable shunt inductors between the differential lines (section III.E). The
lane takes quadrature 625 MHz clocks and ck312 from the bench into five tx_clkbuf,
four-stage tapered CMOS buffers with matched rise and fall delays, and RC trunks fed
from the centre of the slice row. The specification omits any duty-cycle or quadrature
correction, and leaves clock correction to later work.

The reasons:

- A window error is a share of the UI. The buffers' errors of a few picoseconds are 1.5
  % of 400 ps at worst. The same error would be a third of the paper's 17.9 ps UI, which
  is why that design needs DCC and QEC.
- A shunt inductor that resonates the 1.1 pF of a phase at 625 MHz would be about 59 nH
  (hand calculation), far too large to draw beside the slices.
- With at least 1 UI of capture margin in tx_ser84 (433 ps or more), no phase needs
  moving, so the lane has no interpolator.

Measured effect:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - Clock window error, B-to-T clock spread
     - 1.90 ps, 3.72 ps
     - 5.81 ps, 4.05 ps
     - 3.53 ps, 3.43 ps
     - schematic, `benches/tb_clkbuf.sp` with seven slices carrying the drawn clock
       wire, commit 0d8ce77 (plan 10 ps each)
   * - Slowest clock edge at the slice taps, 20-80 %, rising / falling
     - 37.6 / 35.8 ps
     - 53.2 / 52.4 ps
     - 27.2 / 26.6 ps
     - same run (aim 54 ps at slow)
   * - Supply of the five clock buffers
     - 8.72 mW
     - 7.99 mW
     - 9.54 mW
     - same run
   * - 4:1 stage into the pre-driver, duty-cycle error
     - 6.5 ps
     - 3.6 ps
     - 1.4 ps
     - schematic, `benches/tb_mux41.sp`, commit fa94dc8; -0.8 to 6.9 ps at slow over
       five mismatch samples (README), 11.2 ps at ss, 1.14 V, -40 C
       (`crossed.py --bench`, design review, Crossed corners) and +15.1 ps at fs,
       1.14 V, -40 C (`make pad-duty` on 02b24f2)
   * - T segment pair at the pad, differential bit (falls late against rises)
     - -0.17 ps
     - 1.11 ps
     - -0.19 ps
     - schematic, `make pad-duty` on commit 02b24f2; -0.25 to +1.12 ps over all
       fifteen corners, with and without the pull-down

Without correction the duty cycle at the pad is held by the circuit itself. The single-
ended bit runs from -18.1 ps (sf, 1.14 V, 125 C) to +17.3 ps (fs, 1.14 V, -40 C), but
padp and padn err alike, so the differential bit that the link carries stays within
-0.25 to +1.12 ps. The error is left as a common-mode spike at each edge, 14.7 to 41.3 mV
peak to peak a side against 230 to 256 mV of swing, which the specification does not
limit (README, `make pad-duty` on 02b24f2).

Discharge-enhanced pulse generator
----------------------------------

tx_pgen is the paper's pulse generator (section III.A, Fig. 2), with the paper's names
for M1 to M3 and node a. The output (out, the paper's DA) is high while cka and ckb are
both high and d is high. M1, gated by ckn (cka inverted), charges node a from vdd, and
M2, gated by x (the NAND of d and ckb), passes node a to out. M3, also gated by ckn,
pulls out down when the window closes, and M4, gated by x, holds it low while d or ckb
is low. At that edge x is still low, because ckb and d are still high, so M2 stays on
and the charge on node a (9.5 fF of drawn wire in the segment) flows into out against
M3. That slows the pulse's fall and leaves a tail. Mdis (the paper's M0, 1 um) empties
node a on the same edge of ckn, so out falls on M3 alone. While the window is open, ckn
is low and Mdis is off.

In this lane the pulse feeds tx_merge4 and three pre-driver stages, which regenerate it.
Before the drawn wires the tail never reached the pad (design review, RV10). With the
drawn segment's wire on node a and the pulse lines it does, and the pull-down removes
it.

.. list-table::
   :header-rows: 1

   * - Figure, with / without the pull-down
     - Typical
     - Slow
     - Fast
     - Run
   * - Node a 50 ps after out falls through half supply
     - 23.0 / 640.0 mV
     - 95.7 / 652.0 mV
     - 5.8 / 609.0 mV
     - schematic, `benches/tb_pgen.sp` on commit 66ffc12
   * - Pulse width
     - 398.3 / 405.8 ps
     - 394.5 / 406.4 ps
     - 395.9 / 401.3 ps
     - schematic, tb_pgen, commit fa94dc8, and the same on 66ffc12
   * - Pulse fall time, 80-20 %
     - 48.8 / 56.0 ps
     - 73.4 / 84.6 ps
     - 35.0 / 40.7 ps
     - same runs
   * - Hand-over gap from lane 0's fall to lane 1's rise (negative where they overlap)
     - 0.0 / -7.7 ps
     - 5.8 / -6.4 ps
     - 2.9 / -2.7 ps
     - same runs
   * - T segment side at the pad, edge spread
     - 9.48 / 19.34 ps
     - 13.44 / 27.52 ps
     - 5.29 / 8.76 ps
     - schematic, `benches/padpd.py`, commit fa94dc8, 72 UI of T0's PRBS7 bit and its
       complement
   * - Same, data-dependent jitter
     - 5.89 / 5.82 ps
     - 13.44 / 12.80 ps
     - 4.17 / 4.14 ps
     - same run
   * - Same, falling edges late against rising, padp
     - 4.1 / 13.9 ps
     - 0.0 / 16.8 ps
     - -2.3 / 5.0 ps
     - same run
   * - Same, eye width at mid-UI
     - 390.5 / 380.7 ps
     - 386.6 / 372.5 ps
     - 394.7 / 391.2 ps
     - same run, heights equal within 0.1 mV
   * - T segment pair, differential bit
     - -0.17 / -0.18 ps
     - 1.11 / 1.12 ps
     - -0.19 / -0.21 ps
     - schematic, `make pad-duty`, commit 02b24f2
   * - Supply of a segment's two tx_mux41
     - 677 / 570 uW
     - 631 / 531 uW
     - 721 / 610 uW
     - schematic, padpd, commit fa94dc8

At the three corners the pull-down cuts a pad's edge spread by 40 to 51 %, brings its
falling edges in by 7 to 17 ps and widens a side's eye by 3.5 to 14.1 ps. It leaves the
data-dependent jitter and the differential bit as they were. The tail delays every
falling edge alike, so it does not spread the falling edges among themselves, and it
moves both edges of padp less padn by the same amount, because one pad falls at each. It
costs about 107 uW a segment at typical, 0.75 mW over the seven slices, 2 % of the lane
(hand calculation from the rows above).

The pull-down's share of the falling edge moves with the corner, so at the crossed and
skewed corners it helps in some and hurts in others (design review, Crossed corners and
RT9). The runs below are `python3 benches/padpd.py CORNER` on commit 66ffc12, schematic,
at tb_leg's codes for each corner, 459 CPU s for the four. The two crossings give the
design review's figures again.

.. list-table::
   :header-rows: 1

   * - Corner, with / without the pull-down
     - padp, falls late against rises
     - Edge spread
     - Eye width at mid-UI
     - Common mode, peak to peak
     - Differential bit
   * - ss, 1.14 V, -40 C, wcs (slow_cold)
     - 7.41 / 18.87 ps
     - 16.78 / 28.26 ps
     - 383.2 / 371.7 ps
     - 19.3 / 30.6 mV
     - 0.46 / 0.53 ps
   * - fs, 1.14 V, -40 C (fs_low_cold)
     - 16.84 / 23.93 ps
     - 23.40 / 30.51 ps
     - 376.6 / 369.5 ps
     - 33.7 / 43.7 mV
     - -0.04 / -0.03 ps
   * - sf, 1.14 V, 125 C (sf_low_hot)
     - -18.14 / -1.74 ps
     - 23.87 / 7.39 ps
     - 376.1 / 392.6 ps
     - 39.2 / 22.9 mV
     - -0.04 / -0.08 ps
   * - ff, 1.14 V, 125 C, bcs (fast_hot_low)
     - -10.09 / 1.27 ps
     - 13.96 / 5.59 ps
     - 386.0 / 394.4 ps
     - 28.6 / 19.8 mV
     - -0.14 / -0.17 ps

Slow and cold and at fs, the falling edge at the pad is late, and the pull-down brings
it in by 7.1 to 11.5 ps. At sf and fast and hot at low supply the falling edge is
already early, and the pull-down makes it 11.4 to 16.4 ps earlier, so a side's eye is up
to 16.5 ps narrower and the common-mode spike larger with it. In every case the
differential bit stays within 0.6 ps, so the link sees neither effect. We keep the
pull-down because the three locked corners gain from it and it is the technique that the
port carries.

Other differences
-----------------

- Calibration. The paper's text describes no impedance or level calibration in its TX.
  The SST's impedance follows rppd, and the specification holds 100 ohm +-10 % and an
  RLM of 0.95 at every corner, so the lane carries a replica leg against a 196.9 ohm
  precision resistor, an rppd ladder with eighth-LSB taps and a StrongARM comparator
  with an input swap, run by tx_zcal and tx_ltrim in the logic. Their 662 transistors
  were 16 % of tx_top when they were placed, and in mission mode, once calibration has
  strobed the comparator, they draw no static current. Their effect is in the impedance
  and level rows above.
- The 8:4 serialiser. The paper converts the data to differential signals before its
  8:4 serialisers. tx_ser84 is single-ended CMOS until its retiming latches, which give
  q and qb on one edge for the true and complement 4:1 stages. The specification asks
  for a static CMOS 8:4 serialiser. tx_ser84's latches are dynamic pass-gate latches,
  whose held nodes are rewritten every ck312 cycle (3.2 ns). They replaced static
  latches to take the serialisers from 346 to 150 transistors a slice, the lane's
  largest CPU lever (design review, RV1). tb_ser84's edge search shows every held node
  within a tenth of vdd of its rail over the searched launch window at every corner
  and crossing. When the clocks stop, the outputs are lost: with every clock stopped
  low, all 16 outputs of tb_ser84_hold cross vdd/2 at ff and 125 C, the first 0.44 us
  after the last clock edge at 1.14 V and 0.46 us at 1.26 V, while typ, slow and fast
  hold them for the 20 us watched (schematic, ser84_hold bench on commit 79b5db3).
  The clocks must therefore keep running while the lane is in use. Static latches were
  tried three times and left out, because each cost a blocks run more than a tenth of
  its CPU or failed to decode or hold (Design failures, "Serialiser outputs lost with
  the clocks stopped"), and ser84_hold_hot stays open in signoff/pending.
- No DSP. The paper's DSP makes the PRBS data and the 64 x 7-bit LUT codes ahead of a
  64:8 serialiser. tx_logic is synthesised SystemVerilog on a 78.125 MHz word clock and
  ck312: PRBS7 and PRBS15 with Gray mapping, the 32:8 step, the three-tap LUT after it
  (eight look-ups a cycle), the register block, the bring-up sequencer and the two
  calibration loops.
- The receiver is not ported. The far end is the channel model into 200 fF and 100 ohm,
  judged by the lane bench.
