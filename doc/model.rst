Model notes
===========

The far-end model is built from the slices' own transistor pulses. The blocks bench
runs tx_top from its pins with one one-UI symbol from each slice in turn, and
model/pulse.py turns each pad record into a Thevenin source behind the driver's
resistance at code 0. That source drives the channel, the 200 fF far-end pads and
100 ohm. The far end of a code is the level with every slice off plus the pulse of
each slice that the code turns on, so the model is linear in the slices. The taps
are trained on the summed full-scale pulse of the corner (model/pulse.py, train).

Eye on the lane's start-up
--------------------------

The lane never starts from every slice off. At its operating point every clock is
low, so both pads sit at the same level. Once the clocks run, the serialiser sends
code 0 for 12 UI, and then the stream. The channel's tail carries that history well
past the first judged symbol, so the model must start the same way.

model/eye.py, start_up_eye, sends the stream after that start-up and judges the
given symbols. The held level is the mean of every slice on and every slice off,
each held for the whole 1024 UI pulse record, and START_UP holds the 12 codes of 0.
Both benches call it with the same arguments:

- the lane's 152 PRBS7 symbols (benches/blocks.py, lane_stream, which the lane
  bench's own lane_stream gives again for PRBS7), through the FFE at the corner's taps
  and level codes,
- symbols 8 to 137 judged, the lane's 130 (FIRST_JUDGED and JUDGED in
  benches/blocks.py, which the lane bench takes).

The blocks bench's model_eye_height_mv and model_eye_width_ui are therefore the
lane's model_height_mv and model_width_ui on the same pulses, and the lane compares
them with the transistors on the symbols it judged. A lane run with LANE_PRBS=15
takes its own figure on its PRBS15 stream and judged symbols, while the blocks row
stays on PRBS7 (PRBS15 notes). eye.deterministic_eye still starts from every slice
off. No bench row uses it, and make model-vs-lane prints it beside the row for
comparison. eye.statistical_eye is a separate estimate, with
symbols independent, jitter and noise, and does not depend on the start.

The blocks runs below give the row at each corner (`signoff sim signoff/lane.toml
blocks --corner X --samples 0`, T segments from the extracted layout, the rest
schematic). Slow ran on commit 6f85ea8, typical on 5948311 and fast on 534fb80, whose
blocks bench differs only in how channel_line refuses a loss. The old row is the
figure of the clean-clone CI run of cb46b44, with every slice off before 136 symbols,
and the transistor lane is that run's lane bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row, after the lane's start-up
     - Old row, every slice off before
     - Transistor lane
     - CPU of the blocks run
   * - Typical
     - 117.9 mV, 0.574 UI
     - 102.8 mV, 0.541 UI
     - 120.2 mV, 0.533 UI
     - 218.8 s
   * - Slow
     - 108.8 mV, 0.562 UI
     - 95.0 mV, 0.529 UI
     - 112.4 mV, 0.502 UI
     - 223.2 s
   * - Fast
     - 125.0 mV, 0.578 UI
     - 108.8 mV, 0.545 UI
     - 126.7 mV, 0.556 UI
     - 208.2 s

The taps were 0, 48, -16 and the smallest eye at 1e-12 was 84.5, 77.5 and 90.3 mV
(model estimate with 1.5 ps rms jitter and 2 mV rms noise) at the three corners, as
before. The slow run's pulses, taken through eye.deterministic_eye, give the old
row's 95.0 mV and 0.529 UI again.

Channel loss outside sign-off
-----------------------------

The blocks and lane benches take the channel's stripline from blocks.channel_line.
With $LANE_CHANNEL_LOSS_DB unset or empty that is the specification's 8.00 dB
channel. A loss in dB refits the stripline's skin coefficient to that loss at
1.25 GHz and changes nothing else of the line, and a value that is not such a loss
fails the bench. The ngspice ladder of the lane deck and the levels deck, the far-end
pulses, the taps trained on them and the lane's reference pulse all follow it. Both
benches print channel_loss_db, so a run on another channel says so. Sign-off does not
set it.

Model against the lane
----------------------

`make model-vs-lane` runs the lane bench at slow through signoff on the
specification's channel and on a 12 dB channel, both at once, and prints one column
for each. The row's eye is recomputed from each run's pulses.dat, and the target
fails unless it agrees with the printed row within 0.05 mV, before the old all-off
eye is taken from the same pulses. `python3 benches/model_vs_lane.py --read` prints
the table again from the last runs in build/model-vs-lane.

The run of `make model-vs-lane` on commit 5948311 at slow, with the T segments from
the extracted layout and the rest schematic, gave the figures below. The last two
rows are from the same runs' logs. Each lane run, its blocks stage included, took
644.7 and 642.2 CPU s on one ngspice thread, the two side by side (10 minutes 51 s
of wall time). Both columns judged 130 symbols (340.6 and 340.8 bits simulated),
which shows that the lane carries PRBS7 there and proves no error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - 8.00 dB (specification)
     - 12.00 dB
   * - FFE taps (pre, main, post), trained on the corner's pulses
     - 0, 48, -16
     - 0, 44, -20
   * - Blocks row, model eye after the lane's start-up, height and width
     - 108.8 mV, 0.562 UI
     - 68.5 mV, 0.460 UI
   * - Old row, every slice off before the stream, height and width
     - 95.0 mV, 0.529 UI
     - 37.8 mV, 0.343 UI
   * - Lane's model figure, height and width
     - 108.8 mV, 0.562 UI
     - 68.5 mV, 0.460 UI
   * - Transistor lane, smallest eye height and width
     - 112.4 mV, 0.502 UI
     - 64.1 mV, 0.412 UI
   * - Transistor lane, symbol errors
     - 0 of 130
     - 0 of 130
   * - Model against the transistors, height and width error
     - 3.1 %, 12.0 %
     - 6.8 %, 11.6 %
   * - Smallest eye at 1e-12, model estimate with 1.5 ps rms jitter and 2 mV rms noise
     - 77.5 mV
     - 33.0 mV

On the specification's channel the row now matches the lane's model figure to the
last digit, and it is 3.5 mV under the transistors. The old start put it 17.4 mV
under. On the 12 dB channel the old row fell below the 50 mV limit of the model eye
row while the transistor lane kept a 64.1 mV eye with no error. The row after the
lane's start-up is 4.3 mV above the transistors there, so on the longer channel the
model is slightly optimistic in height. Its width is optimistic by about 12 % on
both channels, as the lane's model_width_error_pct at slow already showed (12.0 %,
PAM4 transmitter lane, Results).
