PRBS15 on the lane
==================

The lane bench sends PRBS7 for sign-off. Two variables, which sign-off never sets,
let it send PRBS15 instead:

- LANE_PRBS selects the stream, 7 (x^7 + x^6 + 1, seed 0x7F) or 15 (x^15 + x^14 + 1,
  seed 0x7FFF). Either starts from its all-ones seed and is Gray mapped with the first
  bit of each pair as the MSB.
- LANE_JUDGED sets the number of judged symbols from symbol 8 on. The deck's length
  follows it, as for PRBS7 (whole ck312 cycles, at least one cycle past the last
  judged symbol and its two guard symbols).

Unset or empty, they give PRBS7 and 130 judged symbols, the sign-off run. Any other
value fails the bench. The bench prints prbs, prbs_seed, sent_symbols and
judged_symbols before any deck runs, so a log shows which stream it carried.

Level and pair counts
---------------------

PRBS15 from its all-ones seed starts with long runs of level 0. Over the 130 symbols
that sign-off judges it sends the four levels 74, 3, 26 and 27 times, and never sends
the level pairs (0, 1), (1, 1) and (1, 3). A clean run on that window says little about
the eyes next to level 1, so the judge now counts what it judges. It fails unless
every level appears at least 24 times (LEVEL_MIN) and every level pair (symbol k-1,
symbol k) at least 4 times (PAIR_MIN) among the judged symbols. The pairs matter
because the first post-cursor is the largest ISI term. Each threshold lies halfway
between two levels' medians, and a median of 24 samples stays within the span of the
good samples with up to 11 bad ones.

The check runs twice. It runs on the stream before the blocks stage, so a short
stream fails in seconds, and again in the judge on the symbols that were really
judged. It applies to every run of the bench, lane and behavioural, PRBS7 and PRBS15.
The bench prints level_count0 to level_count3 and pair_count_min with its figures.

.. list-table::
   :header-rows: 1

   * - Stream, judged symbols from 8
     - Levels 0, 1, 2, 3
     - Fewest of any pair
     - Judge
   * - PRBS7, 130 (sign-off)
     - 32, 32, 32, 34
     - 7
     - passes
   * - PRBS15, 130
     - 74, 3, 26, 27
     - 0, for three pairs
     - fails
   * - PRBS15, 328
     - 152, 29, 72, 75
     - 3, for pair (0, 1)
     - fails
   * - PRBS15, 329
     - 152, 30, 72, 75
     - 4
     - passes

PRBS7 meets the counts from 121 judged symbols, so sign-off keeps a margin of 8 on
every level and 3 on every pair. `python3 benches/lane.py shortest` prints the fewest
judged symbols that meet the counts for the stream in LANE_PRBS (329 for PRBS15), and
`make lane-prbs15` runs the lane at typical with that count, through `signoff sim
signoff/lane.toml lane --corner typ`, into build/lane-prbs15.

Which stream each model figure uses
-----------------------------------

The blocks stage builds its own 152 PRBS7 symbols, whatever the lane sends, so
model_eye_height_mv and model_eye_width_ui stay the blocks row on PRBS7, and the lane
prints model_eye_prbs = 7 beside them. The lane's model_height_mv and model_width_ui,
and the errors against the transistors, come from the lane's own stream and its
judged symbols, PRBS15 in the run below.

We read the rest of the bench for any use of PRBS7's 127-symbol period or of its 130
judged symbols. The arrival search correlates the record from the first judged
symbol to its end, within half a UI of the expected delay. The start-up check reads
only the 12 start-up codes, and the reference wave and the model's eye take a stream
of any length. The latency crossing is at the boundary of word 1, where PRBS15 goes
from code 16 to code 63 at typical's taps and level codes, well above the
quarter-scale step that the crossing needs. Only the judge's window and the model's
early eye used the fixed count, and both now take the judged count of the run.

Run at typical
--------------

`make lane-prbs15` ran once on commit 230c116, at typical, with the T segments from
the extracted layout and the rest schematic. Beside it, the PRBS7 lane ran at typical
on the same commit (`signoff sim signoff/lane.toml lane --corner typ`). The two ran
side by side with other jobs on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - PRBS15, seed 0x7FFF
     - PRBS7, seed 0x7F
   * - Symbols sent, judged
     - 352, 329
     - 152, 130
   * - Bits simulated (bits_simulated)
     - 738.6
     - 340.6
   * - Symbol errors
     - 0
     - 0
   * - Smallest eye, height and width
     - 108.8 mV, 0.534 UI
     - 120.2 mV, 0.533 UI
   * - Eye 0 (levels 0 and 1)
     - 123.8 mV, 0.572 UI
     - 139.3 mV, 0.591 UI
   * - Eye 1 (levels 1 and 2)
     - 115.9 mV, 0.543 UI
     - 125.8 mV, 0.533 UI
   * - Eye 2 (levels 2 and 3)
     - 108.8 mV, 0.534 UI
     - 120.2 mV, 0.566 UI
   * - Judged levels 0, 1, 2, 3
     - 152, 30, 72, 75
     - 32, 32, 32, 34
   * - Fewest of any level pair
     - 4
     - 7
   * - Power over the judged symbols
     - 33.4 mW
     - 34.8 mW
   * - Latency
     - 15.97 ns
     - 15.96 ns
   * - Lane's model figure, on the lane's stream
     - 107.3 mV, 0.556 UI (PRBS15)
     - 117.9 mV, 0.574 UI (PRBS7)
   * - Model against the lane, height and width error
     - 1.4 %, 4.2 %
     - 1.9 %, 7.6 %
   * - Blocks row, on the blocks stage's PRBS7
     - 117.9 mV, 0.574 UI
     - 117.9 mV, 0.574 UI
   * - Trim codes, level codes, taps
     - 15 / 14, 0 21 42 63, 0 48 -16
     - same
   * - CPU of the lane decks
     - 1.53 s a bit
     - 1.67 s a bit
   * - CPU of the whole bench, blocks stage included
     - 1,336 s (22 min 49 s wall)
     - 783 s (13 min 37 s wall)

The judged level pairs of the PRBS15 run, row the earlier symbol and column the
later, were:

.. list-table::
   :header-rows: 1

   * - Earlier, later
     - 0
     - 1
     - 2
     - 3
   * - 0
     - 85
     - 4
     - 31
     - 32
   * - 1
     - 9
     - 7
     - 4
     - 9
   * - 2
     - 25
     - 10
     - 27
     - 10
   * - 3
     - 32
     - 9
     - 10
     - 24

The PRBS7 run gave every signed-off figure at typical in the Results table to the
printed digit (0 errors in 130, 120.2 mV, 0.533 UI, 34.8 mW, 15.96 ns, model 117.9 mV
with errors of 1.9 % and 7.6 %), so the counts change nothing on the signed-off
stream. Its 783 CPU s, against 709 s in the Results table, come from the same decks on
a busier machine.

On PRBS15 the smallest eye is 9.5 % lower than on PRBS7 (108.8 against 120.2 mV),
and its width is the same. The model's figure on the same stream falls by 9.0 %
(107.3 against 117.9 mV) and stays within 1.4 % of the transistors. The ideal 50 ohm
DAC of `python3 benches/lane.py behavioural` on the same commit gives 103.3 mV,
0.573 UI on PRBS15 (329 judged) against 116.9 mV, 0.597 UI on PRBS7 (130 judged),
11.7 % lower, with 0 errors in both. The behavioural bench and the model both find an
eye about a tenth smaller on PRBS15 from its seed than on PRBS7, and the transistors
agree.

The power is 4 % lower on PRBS15. Its judged symbols repeat the previous level 143
times in 328 pairs, against 32 in 129 for PRBS7, so fewer codes change. We did not
split the power further.

A run of 329 symbols (738.6 bits simulated) proves no error rate. It shows that the
lane carries the start of PRBS15 at typical with the eyes open, nothing more. Only the
first 704 bits of the 32,767-bit sequence are sent, so the run covers none of its
longer patterns. No PRBS15 run was made at slow or fast.
