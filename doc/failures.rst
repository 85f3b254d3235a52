Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the block
testbenches named, on the schematic.

Pulse generator too slow to close its window
--------------------------------------------

- Failed: the first tx_pgen closed its window about 90 ps late at typical, so its
  output was still mid-edge 100 ps after the window (tb_pgen).
- Cause: the cka inverter (1/0.5 um) and the clock pull-down M3 (0.7 um) were too
  weak for the 12 fF on the output.
- Fix: inverter 2/1 um, M3 1.5 um, series pull-ups 3 um. Larger devices gained only
  9 ps at slow and pushed the 4:1 stage over its power budget.

Pulse re-centred where the merge does not look
-----------------------------------------------

- Failed: the discharge pull-down ends tx_pgen's pulse 4 ps early at slow (390.8 ps
  against 394.4 ps without it in tb_pgen). A clock pull-down M3 of 1 um instead of
  1.5 um put the pulse at 398.8 ps at its 50 % points, but the pad bench
  (benches/padpd.py, slow) showed the falling edges 12.3 ps late and an edge spread of
  15.4 ps, against 5.9 ps for the cell before, without the pull-down. M3 at 1.25 um with
  Mdis at 0.5 um held slow to 5.8 ps but left typical at 6.3 ps against 3.6 ps. M3 at
  1.37 um with Mdis at 0.77 um matched typical (3.66 ps) but gave 6.8 ps at slow and
  hand-over gaps of 5.1 to 7.2 ps there, against 3.1 to 5.3 ps.
- Cause: the merge's NORs switch near the foot of the pulse's fall, which a weaker M3
  stretches, so the bit after the merge grows more than the 50 % width. At typical,
  M3 at 1.25 um and Mdis at 0.5 um lengthened the pulse by 2.9 ps at its 50 % points
  and the merged bit by 5.1 ps.
- Fix: M3 and Mdis stay at 1.5 and 1 um, and M10 is 3 um, which opens the window 3 to
  4 ps sooner. The pad's edge spread is then 5.4 ps at slow and 2.7 ps at fast, below
  the cell without the pull-down, and 5.1 ps at typical, which stays above it (design
  review, RV10).

Duty-cycle error in the 4:1 merge
---------------------------------

- Failed: the first tx_mux41 showed -51 ps of duty-cycle distortion and an 8 % dip in
  runs of ones (tb_mux41).
- Cause: the NOR pull-downs of tx_merge4 (0.5 um) were too weak, which delayed every
  rising edge at the output.
- Fix: NOR nmos 1.8 um and NAND 4/2 um. The distortion is now under 3 ps at every
  corner.

Clock buffer edge too slow at slow
----------------------------------

- Failed: tx_clkbuf gave 72 ps output edges (20 to 80 %) into 500 fF at slow, against
  60 ps (tb_clkbuf).
- Cause: the last stage's 27 um nmos was too weak for the load.
- Fix: the whole taper scaled by 1.5 (last stage 40 um nmos), giving 54 ps.

Shared latch in the serialiser's retiming
-----------------------------------------

- Failed: sharing one latch between the ck180 capture flip-flop and a lane's retiming
  flip-flop put a capture on the edge that changes its data (tb_ser84).
- Cause: the shared master closes on the same edge that opens the hold latch behind
  a mux select edge.
- Fix: every retiming stage is a complete flip-flop.

Slow clock-to-q in the serialiser's last stage
----------------------------------------------

- Failed: clock to q was 251 ps at typical, which left only 150 ps before the pulse
  generator's window opened (tb_ser84).
- Cause: a latch followed by a separate two-stage splitter for q and qb.
- Fix: tx_retime drives q and qb from the two master nodes in one stage each, giving
  90 ps and 2 ps of q to qb skew.

pmos source and drain labelled the wrong way round
--------------------------------------------------

- Failed: in the first serialiser netlist the pmos drains and sources were swapped.
- Cause: the labels were placed as if the kit's pmos symbol had its drain on top, as
  the nmos does; the pmos symbol has its source on top.
- Fix: pmos labels follow the symbol. The device is symmetric, so the simulations
  were not affected, but the netlists now read as drawn.

Weight-1 leg unit loaded the pads with its trim poly
----------------------------------------------------

- Failed: with one weight-1 tx_leg instanced at m = weight, the pad rise time was
  147 ps, the source-to-pad delay 303 ps and the B0 to T0 skew -50 ps rising and
  -115 ps falling at typical (tb_driver).
- Cause: a 1.25 % trim step in a weight-1 unit needs about 460 um of 0.5 um rppd,
  and the kit's model puts half of each resistor's poly capacitance on its
  terminals, so 63 copies put about 2.8 pF on each pad.
- Fix: one leg cell a weight (tx_leg, tx_leg2, tx_leg4, tx_leg8; a T slice is two
  tx_leg8). Base poly scales in width, trim poly in length. The pad rise time is now
  38 ps at typical.

Trim step too large at fast
---------------------------

- Failed: a 1.5 % trim step grew to 1.88 % of nominal conductance at fast (tb_leg).
- Cause: rppd moves -10 % at fast while the switches move -20 to -30 %.
- Fix: a 1.25 % step at typical, and longer switches on the low trim bits so their
  share stays near 13 %. The largest step at any corner is now 1.51 %.

Binary pre-driver delay did not match the large one
---------------------------------------------------

- Failed: one fixed dummy inside tx_predrv_s cannot match loads of 1 to 8 units, and
  a dummy at m = 0 for the weight-8 slice left the matrix singular.
- Cause: the binary slices load their pre-drivers eightfold differently.
- Fix: every binary segment adds 9 - w tx_gate_load units, and tx_predrv_s is 0.62 of
  the large cell. Gate-node skew against a T slice is at most 7 ps at every corner.

Lane simulation over its CPU budget
-----------------------------------

- Failed: the first whole-lane run at typical cost about 13 CPU seconds a bit with a
  5 ps maximum step, which would have taken the lane past the bench's 60 minutes.
- Cause: about 6,000 PSP devices (the serialisers and the 56 stimulus flops are
  two thirds of them), and a maximum step that forced small steps between edges.
- Fix, in part: the maximum step is 20 ps, and the time-step control still refines
  every edge. Over the first 4 ns of the lane the two steps differed by at most
  39 mV on a pad, at an edge. The eye of the whole lane has not been compared at
  both steps. The lane now costs 7.5, 7.2 and 9.5 CPU seconds a bit at typical,
  slow and fast, still over the 5 allowed, so lane_cpu_time stays in
  signoff/pending.
- Now: with KLU, PWL stimulus at the flop's own launch and fewer serialiser devices
  the lane costs 1.48, 1.29 and 1.77 CPU s a bit (clean-clone CI run of 9c242dc), and
  lane_cpu_time has left signoff/pending.

Lane power taken as a plain mean of samples
-------------------------------------------

- Failed: the first lane runs gave 22.6 mW at typical and 19.8 mW at slow.
- Cause: the bench averaged the supply current over the simulator's time points,
  which crowd at the edges, where the current differs from its mean.
- Fix: measure.time_average weights each point by its time step. The same saved
  waveforms give 24.0 mW at typical and 20.0 mW at slow.

Last-stage gates of the driver out of step
------------------------------------------

- Failed: the first NAND and NOR last stage, sized from estimated loads, left the
  pull-down NOR 51 ps behind the pull-up NAND on a rising input at typical, and the
  small trim gates up to 21 ps behind the base (gate-timing deck, three corners).
- Cause: the NOR's wide pmos stack loads its own output, and the trim nets are
  mostly route, which the estimate undervalued against the long-channel switches.
- Fix: a strength factor for each gate and edge in xschem/driver_cells.py, set from
  the gate timing at typical and then at slow and fast. Base-to-trim skew at code 31
  is now 10.1 ps at most (tb_driver).

Trim step over 1.6 % at fast after re-centring
----------------------------------------------

- Failed: the first re-centred legs calibrated at 26 and 5 and gave a 1.66 % step on
  the pull-down at fast, with 3.5 codes spare (tb_leg).
- Cause: the switches' share of each leg (about 13 %) widened the corner spread to
  21 codes.
- Fix: switches 1.4 times wider (poly about 90 % of each leg), a 1.37 % step at
  typical and longer low nmos trim switches. Codes 25 at slow and 6 at fast, 1.57 %
  largest step.

Binary slices ahead of B0 at the pad
------------------------------------

- Failed: B3 led B0 at the pad by 10.8 ps at typical and 15.0 ps at slow on a rising
  edge, with their switch gates within 3 ps (tb_driver).
- Cause: two effects of about the same size. B0's gate nets carry eight tx_gate_load
  units beside its one leg unit, and a dummy switch, with drain and source on its
  rail, draws more gate charge than a leg's switch while the gate is still above
  threshold. At code 0 that alone puts B0's base gates 3 to 8 ps behind B3's and its
  pad 3.3 ps (rising) and 4.6 ps (falling) behind at typical, in a one-pad deck of
  tb_driver's slice sides. The rest is the trim:
  trim poly scales in length, so per unit of weight the weight-1 leg has eight times
  the poly head capacitance on each trim node, charged by the same switch. At typical
  and code 15 the trim nodes of B0 reach half their current 20 ps (bit 3) to 250 ps
  (bit 0) after the base node, which delays the half-way point of B0's leg current
  by 4 ps, against 0.5 ps for B3.
- First attempt: no trim switch of the small legs weaker than 1.86/0.13 um (pmos) and
  0.68/0.13 um (nmos) divided by the weight. The trim nodes of B0 settled two to three
  times sooner, but its pad delay in the one-pad deck moved by 0.1 ps at typical: the quicker tail also
  raises the settled level that the 50 % point is taken from, and the wider gates load
  B0's trim nets by up to 59 %. Not kept.
- Fix: B0 carries seven dummy units instead of eight (tx_seg_b). One unit is about
  6 ps of pad delay, which takes out both effects. It also removes one unit of gate
  charge a side. B1 at six units was tried as well and put B1 ahead on a falling
  edge, 8.3 ps of spread at slow on one pad.
- Result (tb_driver, schematic, each slice toggling alone, codes of tb_leg): worst
  slice-to-slice spread at the pad 6.3 ps rising and 3.8 ps falling at typical,
  8.0 and 4.3 ps at slow, 4.0 and 3.2 ps at fast (plan 10 ps).
- Note that the kit's rppd model lumps the poly capacitance at the two heads. The
  distributed delay of the 420 um bit-0 poly of B0 (several ns of RC) is not
  simulated. Bit 0 is 1.4 % of B0's conductance.

Comparator kickback read as offset
----------------------------------

- Failed: the first tx_cmp read +58 mV at vdd/4, +13 mV at vdd/2 and -32 mV at
  3vdd/4 in both swap orders, which the swap cannot cancel (tb_cmp).
- Cause: the tap side of the comparator is high impedance (about 20 kohm), so the
  kick of the tails moved only that side during the decision.
- Fix: a transmission-gate sampler on each input, open before either tail fires.

Comparator stuck under mismatch
-------------------------------

- Failed: with the kit's mismatch models at typical, four of five samples gave the
  same decision for any input within about 25 mV at 3vdd/4, and the own offset
  reached 16.5 mV at vdd/4 and vdd/2 (benches/cmp_mismatch.py, seeds 1 to 5).
- Cause: the latch was not held low before a stage released it. A 4 um latch tail
  fought two 1 um hold devices, so both latch sides rose to about 0.45 V and the latch
  decided on its own mismatch. The NMOS stage's unlimited tail also pulled both
  drains down within 20 ps at 3vdd/4, and the release path used minimum-length
  devices, whose length mismatch alone shifted them by 15 to 32 mV.
- Fix: latch tail 1 um, hold devices 4/0.39 um, current-limiting tails 0.5 um long,
  release inverters 0.5 um long, with the same 43 transistors. Every sample now
  decides at every common mode, with the swapped mean within 0.31 mV. The own
  offset's sigma is 3.1 to 3.7 mV, over the 2.4 mV assumed, and stays open. The
  worst decision grew from 0.96 to 2.49 ns (slow, vdd/4), still within the 3.2 ns
  strobe.

Calibration strobe faster than the ladder settles
-------------------------------------------------

- Failed: the logic strobed the comparator 3 cycles (9.6 ns) after a tap change and
  8 cycles after a new held DAC code, while tx_ladder settles in up to 43.4 ns across
  levels (tb_ladder) and the pads take 1.61 us to come within an eighth LSB after a
  step from code 0 to 63, because of the channel's slow tail (benches/settle.py).
- Cause: the timing was set before the cells existed.
- Fix: one strobe every 20 ck312 cycles (64 ns), with tap_sel, cmp_swap and cal_sel
  changed just after a decision is read, and 1024 cycles after a new held code. The
  time-outs were scaled to keep at least three times a good part's time at slow.

Stale pads-up handshake in the sequencer
----------------------------------------

- Failed: in the RTL bench, stuck_low run after stuck_high showed a level-trim
  time-out instead of the pads-wait time-out.
- Cause: tx_ltrim's registered pads_up was still 1 from the previous run in the cycle
  after the sequencer's start pulse.
- Fix: pads_up is taken from tx_ltrim's state.

Word clock gate removed by synthesis
------------------------------------

- Failed: with clk_word taken as the inverse of the divider register, Yosys folded
  the inverter into the 64 capture flops, which left no gate for the generated clock.
- Fix: clk_word is an AND of the divided clock and an enable register, so the capture
  flops are clocked from the gate's output.

Channel ladder high below 20 MHz
--------------------------------

- Failed: the ngspice ladder read 0.26 to 0.28 dB above the network at 3 to 10 MHz,
  which gave a 6.8 mV far-end offset and an eye 6.2 % low on the lane's PRBS7 codes
  through an ideal DAC.
- Cause: the fit stopped at 20 MHz, and its target kept the line's own impedance at
  every frequency, while below about 30 MHz the line's impedance is far from the
  50 ohm of the ideal T line that carries the bulk delay.
- Fix: a fit from 50 kHz, with the target blended to the T line's own L and C below
  30 MHz and seven low-frequency branches placed once in the middle of the ladder.
  The same stimulus now gives an eye 0.8 % low and a 0.15 mV offset
  (tests/test_channel.py).

Model eye searched around the pulse peak
----------------------------------------

- Failed: the first deterministic eye of model/eye.py gave a width of 0.610 UI where
  the network path gives 0.625 UI on the same codes.
- Cause: the search spanned half a UI either side of the full-scale pulse's peak,
  while the equalised eye centres about 0.3 UI before it.
- Fix: a second search centred on the first one's best phase
  (tests/test_eye.py::test_eye_matches_the_network_path).

Lane stimulus started on the wrong word
---------------------------------------

- Failed: the first PWL slice words differed from the flops by 17 mV at the first
  judged symbol.
- Cause: the PWL held word 0 from the start, while the kit's flops power up low, and
  the channel's tail carried the difference into the judged symbols.
- Fix: d starts low, as the flops do (far end within 1.03 mV of the flops).

Lane eye lower with the new serialiser
--------------------------------------

- Failed: with the dynamic-latch serialiser the smallest eye fell from 122.8 to
  112.6 mV at typical and from 108.4 to 98.9 mV at slow, with 0 errors (lane bench).
- Cause: not found. The earlier hand-over of q is not it, since tb_mux41 gives the
  same edge spread and width either way. The lighter clock load and the start-up of
  the dynamic latches are not yet separated.
- Fix: none yet. The eye stays well above the 50 mV limit.
- Now: the cause was not looked for again. After the later changes to the pulse path
  the eye is 120.2 and 112.4 mV at typical and slow (clean-clone CI run of 9c242dc).

Comparator search stopped by the simulator
------------------------------------------

- Failed: after the comparator's mismatch fix, the blocks bench's comparator deck
  stopped with "timestep too small" at the tap node in one of twenty searches at
  typical, and in two searches of one mismatch sample, so the bench gave no figure
  (clean-clone CI run).
- Cause: the simulator's time step collapsed at the tap (15.8 kohm and 10 fF) while
  the samplers switch. Gear integration alone stopped in other searches, and so did
  40 fF on the tap. The failing searches passed alone with gear or the trapezoidal
  rule and a 50 ps maximum step.
- Fix: a search that stops early runs again with gear and a 50 ps step, then with
  the trapezoidal rule and a 50 ps step. The bench fails if it still stops.

Stuck flag on a good comparator
-------------------------------

- Failed: on the block tables, the logic bench's zcal_unfit_low case raised the
  impedance stuck flag at typ and slow (2 failures).
- Cause: once the pull-down pass ends at code 0, the pull-up pass starts 1.4 mV (typ)
  and 0.7 mV (slow) from vdd/2, inside the comparator's offset, so straight and
  swapped disagree at the first code, which tx_sweep took for a stuck comparator. The
  nominal tables put the pull-up half a code higher and hid it.
- Fix: only a band of more than BAND_LIMIT codes marks a stuck comparator, which
  disagrees at every code and is still flagged at the fourth (logic bench, 0 failures).

Mux testbench stopped at its last time point
--------------------------------------------

- Failed: every settling transient of the first tb_calmux stopped with "timestep
  too small" exactly at its stop time, so the deck gave no figure at typical.
- Cause: with a 20 ps maximum step the simulator's last step before the stop time
  collapsed. Gear integration and another stop time did not help.
- Fix: a 10 ps maximum step, which gives the same settling times (within 3 ps) and
  runs to the end at all three corners.

Slice pulse records too close for a late slice
----------------------------------------------

- Failed: with the slice pulses 4 UI apart in the tx_top pulse deck, a trunk fault
  that made three slices about 350 ps late stopped a design-time run of the pulse deck
  and the model at slow with "near-end pulse does not settle back to its level before
  launch", instead of giving an eye.
- Cause: each record starts 1 UI before its launch, and the pad pulse already ends
  about 3 UI after it, so a late pulse fell into the next slice's level before launch.
- Fix: the pulses are 6 UI apart and each record runs 5.5 UI after its launch, which
  leaves room for a slice more than a UI late. The pulse run costs about a quarter more.

KLU singular matrix in the tx_top pulse deck
--------------------------------------------

- Failed: with KLU and rshunt=1e12, the pulse deck of a faulted tx_top (a trunk section
  of 4.1 kohm between T1 and T0) reported a singular matrix at a PSP internal node during
  the operating point's gmin steps, and the bench counts that as a failed run.
- Cause: not found at first. The intact tx_top at slow gave no such report, and both
  solvers gave the same pulses (0.000 mV apart) on the intact deck at slow. Later the
  same report came from the intact deck at fast, 1.14 V and 125 C, at the internal
  noise node of tx_calmux's open padn switch, which rshunt does not reach (see the note
  on the slice-pulse deck's rerun below).
- Fix: a pulse run that fails on a singular matrix runs again with the default solver,
  and the bench fails if that run fails too. The faulted deck then ran through on the
  default solver (a design-time run of the pulse deck and model at slow).
- Later: at ss, 1.14 V and -40 C, with the ladder out of the pulse deck, KLU warned at
  the noise node of a serialiser latch's PMOS, and its operating point then converged.
  Run on KLU through the warning by hand, the deck gave the default solver's pulses to
  0.000 mV in 233 CPU s. Such a warning at a PSP noise node now fails no pulse run;
  any other singular matrix still sends the deck to the default solver.

Block benches without an operating point at the crossed corners
----------------------------------------------------------------

- Failed: at ss, 1.14 V and -40 C with slow passives, tb_ser84 and tb_clkbuf found no
  operating point (every node NaN after gmin and source stepping), and hot, tb_ladder
  warned of a singular matrix at mux nodes between two open switches. No figure came
  from either bench there.
- Cause: numerics, not the circuits. The held nodes of tx_ser84's dynamic latches
  float while the clocks stand still at time zero, and slow and cold their leakage
  is too small for the solver to place them. The ladder's mux nodes float in the same
  way at its decode points. Run without rshunt, with the supplies ramped from zero
  and no operating point, tb_ser84 and tb_clkbuf gave the same timing figures to the
  picosecond.
- Fix: tb_ser84, tb_clkbuf and tb_ladder tie every node to ground through 1 Tohm
  (rshunt), as the lane and the blocks bench do. The tap errors move by 0.0006 LSB
  at most. tb_driver met the same warning at ff_wcs. A copy of it with rshunt gave
  the same figures within 0.03 %, but the bench itself is not mended yet.
- Now: tb_driver runs with rshunt too (commit 4429af5).

Comparator input pairs reading each other's kick
------------------------------------------------

- Failed: the own offset of tx_cmp had a sigma of 3.1 to 3.7 mV over the five seeds of
  benches/cmp_mismatch.py, against the 2.4 mV that the trim range's spare codes assume.
  Twelve mismatch instances a common mode at typical, with ideal inputs and a
  successive approximation search, gave 11.7, 9.4 and 4.4 mV at vdd/4, vdd/2 and
  3vdd/4.
- Cause: hp and hn float during the decision with only the two pairs' gates on them
  (about 45 fF). The PMOS tail steps them up by 195 mV at vdd/4, which turns the NMOS
  pair on where it should be off. The channel charge that each pair draws from the
  shared gate depends on its own threshold, so one pair's mismatch becomes a
  differential step on hp and hn that the other pair reads with the opposite sign.
  With 5 mV in series with one gate, MN1 moved the flip point by 12.7 mV at vdd/4 and
  MP1 by 7.8 mV of the wrong sign. Mismatch on the NMOS pair alone gave 11 mV at vdd/4.
- Fix: a MOS hold capacitor of each type on hp and hn (4/4 um), the NMOS samplers
  widened to 2 um so that hp settles through them, pairs of 40 um (NMOS) and 16 um
  (PMOS) at 0.5 um, and a 4 um latch tail. The PMOS samplers went to 1 um, not 4 um:
  they turn off first, and while the NMOS sampler still conducts, their charge on the
  tap's side (20 kohm) reaches hp or hn but is gone on the pad's side (25 ohm), so the
  two swap orders share it. With 4 um the orders' mean at vdd/4 was 0.94 mV at
  typical, with 1 um 0.37 mV (tb_cmp, nominal). With the 4 um samplers, 5 mV on MN1
  moved the flip point by 5.4 mV at 3vdd/4 and 5 mV on MP1 by 5.2 mV at vdd/4, both
  with the right sign. The 4 um tail
  cut the latch's and the release devices' share at 3vdd/4 (with the 24 um pair, 5 mV
  on MA1 moved the flip point 2.3 mV with the 1 um tail and 1.5 mV with 4 um) and made
  the cell faster. cmp_mismatch gives 2.5 to 2.6, 1.7 and 2.7 mV at vdd/4, vdd/2 and
  3vdd/4, so the row stays open (cmp_mismatch).
- Attempts on the own offset, with twelve mismatch instances a common mode and ideal
  inputs unless named otherwise (sigma at vdd/4, vdd/2 and 3vdd/4):

  - hold capacitors with 24 um and 16 um pairs and a 1 um latch tail: 2.1, 1.2 and
    3.4 mV, 2.74 ns at slow and vdd/4 (tb_cmp 2.73 ns). With 0.5/1 um samplers, the
    release devices (MA, MB) alone gave 2.4 mV and the latch alone 1.6 mV at 3vdd/4.
  - larger release devices (MA at 8/0.5, 4/0.8, 6/0.6 and 8/0.78 um) and longer latch
    devices: the decision at slow and vdd/4 took 2.96 ns or more, or was wrong at 1 mV
    within the 3.2 ns strobe, so none was kept. A longer NMOS tail (1/1 um) changed
    the offset by less than 0.1 mV and slowed the cell.
  - the kept cell, 40 um NMOS pair and 4 um latch tail: 2.0, 1.0 and 2.4 mV with the
    4 um PMOS samplers, and in cmp_mismatch 2.5 to 2.6, 1.7 and 2.7 mV with 1 um. Release inverters at 2/4 um with 4 um latch
    PMOS and an 8 um tail on top of it gave 1.2, 2.2 and 1.9 mV with other random draws,
    and was not taken to the bench.
  - separate hold nodes for each pair (before the capacitors): each gate then swings by
    its own kick (0.90 to 0.32 V at 3vdd/4), and the searches ran to the end of reach.

Comparator searches decided by the solver's tolerance
-----------------------------------------------------

- Failed: in the blocks bench, 3 of 20 comparator searches at typical, 0 at slow and
  14 at fast did not follow the input (comparator_lost, clean-clone CI run).
- Cause: ngspice's default relative tolerance of 1e-3 leaves about 1 mV of error on a
  node near 0.9 V, while the search steps by 0.06 mV and toggles by 1 mV. The latch
  decides on that error. At fast and 0.735 V the two toggle strobes, with the same
  input and the same prior, answered low and then high. At 0.63 V the search ran to
  -28.9 mV after a low prior and to +16 mV after a high one, while hp and hn were
  within 0.1 mV of the inputs before every strobe, so nothing in the cell remembered
  the last decision. With a tolerance of 1e-4, the search at 0.63 V and one at
  0.945 V on a later sizing of the cell (which had settled at -0.69 mV) settle at
  -0.06 mV and their toggles follow, in about the same run time. The count rises with
  the highest pad level in volts (0.855 V at slow, 0.945 V at fast), as the cause
  predicts.
- Fix: the search deck and tb_cmp run at a relative tolerance of 1e-4. With the cell
  of the note above, the blocks bench gives comparator_lost = 0 at typical, slow and
  fast, and each order's flip point after a low and after a high prior agree to
  within 0.25 mV. With the 4 um PMOS samplers one search at fast stopped on
  "timestep too small", and its rerun with Gear and a 50 ps step finished.

Comparator one strobe late slow and cold
----------------------------------------

- Failed: with the hold capacitors, tb_cmp at ss, 1.14 V and -40 C decided at vdd/2
  one strobe after a 2 mV input step (65.7 ns; `crossed.py --bench tb_cmp`).
- Cause: at 0.57 V both input samplers are near threshold there, so the hold
  capacitors do not follow the input within half a strobe period.
- Fix: none yet (crossed_corners in signoff/pending). The locked corners and the
  other three crossings decide within 2.6 ns.
- Now: mended by 2 by 2 um hold capacitors and 4 um samplers (design
  review RS1). tb_cmp decides at 1 mV in 2.36 ns slow and cold at the logic's timing
  (commit f07861c), and crossed_corners has left signoff/pending.

Lane at slow stopped by a warning at the operating point
---------------------------------------------------------

- Failed: with tx_calmux in tx_top, the lane at slow finished its transient, but the
  log held "singular matrix: check node ...xcalmux.xmmnpp...#NOI", so the bench
  counted the run as failed (clean-clone CI run).
- Cause: the operating point's first Newton pass found the internal noise node of the
  open padp switch singular. rshunt reaches only the circuit's own nodes. Gmin
  stepping then converged as it does at every corner.
- Fix: the lane deck starts the operating point with gmin stepping (noopiter). An
  operating point of the lane deck alone gave no warning and the same node voltages
  at typ, slow and fast.

Drawn MSB segment late at the pad
---------------------------------

- Failed: the first drawn tx_seg_t (each leaf one row of devices under a channel of
  one metal2 track a net, the leaves in one row under a metal4 channel, 789 um wide)
  gave 5,652 fF of wiring. In the blocks bench at slow the p side's pulses never
  reached padp, and the model eye was -100.6 mV. A transient of the extracted segment
  beside its schematic, with ideal quadrature clocks, showed why: each stage was late
  and slow, and the data into the pre-driver rose only as its window closed.
- Cause: the schematics were sized against wire estimates of 0.5 to 5 fF a net, while
  the drawn nets came out 10 to 40 times larger: 43 fF on a pulse line, 111 fF on the
  pre-driver's output and 130 to 150 fF on a clock phase. tx_pgen's output is a
  series pmos stack and tx_merge4's NOR is another, so the pulse stage lost most.
- Attempts, each DRC and LVS clean (the segment's extraction against the schematic
  with its estimates, same deck, ideal clocks, pad crossing at slow):

  1. Nets that do not overlap share a track (left-edge rule), each side drawn as one
     row bit by bit, the leaves in two rows on one channel: 2,209 fF, the pad 450 ps
     late against the schematic without wire loads.
  2. Each 4:1 stage in one row with its NOR halves beside their generators, NMOS
     below each leaf's channel and PMOS upside down above it, the pre-driver in the
     4:1 row: 2,700 fF, pads 324 ps late rising and 257 ps falling.
  3. tx_predrv_l at 2.5 times its stages: 204 and 202 ps late at slow, 139 and 141 ps
     at typical. The blocks bench on this extraction gave a model eye of 97.1 mV and
     0.530 UI at typical and 106.2 mV and 0.566 UI at fast, but 51.3 mV and 0.254 UI
     at slow, where the T slices' pulses were about 210 ps behind the binary ones.

- Fix: the binary slices share tx_pgen, tx_merge4 and tx_mux41 with the T segment
  and would be drawn the same way, so their wire estimates now come from this
  extraction (pulse lines 12 fF, tx_pgen's internal nodes 9.5 to 12 fF, the NOR
  outputs 22 fF, the pre-driver's input 18 fF and output 190 fF), and tx_predrv_s
  takes the same 2.5 times scaling as tx_predrv_l.

Binary slices behind T0 with the drawn wires
--------------------------------------------

- Failed: with the drawn segment's 190 fF on every pre-driver's output and both
  pre-drivers at 2.5 times, tb_driver put the binary slices 20.4, 31.7 and 12.2 ps
  behind T0 at typical, slow and fast (plan 10 ps).
- Cause: tx_predrv_s's last stage was sized for its 9 units of gate load, so the
  fixed wire weighed more on it than on tx_predrv_l's.
- Fix: tx_predrv_s's last stage is sized for 11 units at 2.5 times. Sized for 16 units
  it put the binary slices 19 ps ahead at slow. At 11 units the spread is 6.4, 9.1
  and 4.1 ps rising.

Pulse closed early with the drawn wires on its bench
----------------------------------------------------

- Failed: with the drawn wire estimates inside tx_pgen but tb_pgen's own pulse lines
  still at 2 fF, the pulse ran 411 to 416 ps, and an M3 of 2.5 um brought it to 398 to
  403 ps. Once tb_pgen's pulse lines carried the same 12 fF, that M3 closed the pulse at
  380 to 390 ps.
- Cause: the bench's pulse lines were lighter than the segment's, so the close looked
  slow.
- Fix: tb_pgen, tb_mux41 and padpd carry the drawn segment's estimates, and M3 stays at
  1.5 um, which gives 397 to 400 ps.

Trunk fault no longer caught with the drawn segment
---------------------------------------------------

- Failed: with the T segments extracted, the faults stage of a clean-clone CI run
  reported trunk_section_kohm (the trunk section from T1 to T2 written 4.1k) as no
  catch. The blocks bench under the patch stopped with "near-end pulse does not settle
  back to its level before launch", so model_eye_height had no value.
- Cause: the drawn segment adds about 110 fF of clock wire a phase to each T segment.
  Behind 4.1 kohm the clocks of T2, B2 and B3 no longer switched within a cycle, and
  their pads never returned to a level.
- Fix: the planted section is now 1k. The bench runs, and model_eye_height at slow is
  -7.0 mV with the patch.

Comparator a strobe late at vdd/2, slow and cold
------------------------------------------------

- Failed: at ss, 1.14 V and -40 C tx_cmp decided at vdd/2 in 65.7 ns, one strobe
  late (tb_cmp, crossed corners). With the input changed where the logic changes it,
  one ck312 cycle after the read edge, the sampler held 0.54 of a 1 mV toggle at the
  next strobe (tb_cmp at the logic's timing, cells before the fix).
- Cause: at that crossing only the NMOS of every switch conducts at vdd/2 (about
  98 kohm for 1 um, against 109 kohm for a 2 um PMOS with its well on vdd, small
  signal). The samplers (2 um) fed 441 fF, 356 fF of it the 4 by 4 um hold
  capacitors, and the mux and the swap (1 um NMOS) sat in series with them.
- Fix: hold capacitors 2 by 2 um, samplers 4 um, swap NMOS 6 um, mux first level
  NMOS 3 um and second level 6 um. tb_cmp now holds 0.9996 of the toggle and decides
  in 2.35 ns at slow and cold.

Strobe kick handed back to the mux
----------------------------------

- Failed: with 2 by 2 um hold capacitors, 2 um samplers and 2 um NMOS in the mux
  and swap (pads 1 um), a 4 mV step onto vdd/2 at padp left 940 uV of held
  difference 56.5 ns later at slow and cold, against 113 uV (a tenth of a tap).
- Cause: the strobe pulls both hold nodes down by about 166 mV while the tails fire,
  and the samplers hand that charge to the mux output and the tap when they reopen
  (31 mV and 18 mV at 66 ns). The pad path, with about four times the tap's
  resistance, recovers last. The 4 mV step itself is the smaller part.
- Tried: a reset of each stage's tail node between strobes (PMOS on tn, NMOS on tp),
  and NMOS samplers that open only after that reset (NOR of clk and clk2). Both made
  it worse (up to 1.7 mV), because the reset overshoots the hold nodes by about
  +11 mV. Samplers of 6 um injected more charge and gave 225 uV at padp.
- Fix: the wider NMOS above. The held difference is 19 to 38 uV in the four step
  cases of tb_calmux. The single-ended error at the sampler is still 270 to 283 uV,
  the slow common-mode tail of the kick, which both inputs carry.

Ladder level 2 short of its node near vdd/2
-------------------------------------------

- Failed: the blocks bench at slow and -40 C found tap_sel 146 0.593 mV from its
  string node after 62.7 ns of the 64 ns hold (half a step is 0.565 mV). The same
  check on the ladder alone left tap_sel 128 3.2 mV short after a step from 31.
- Cause: level 2 (0.553 to 0.614 vdd) goes through PMOS tap and group switches with
  their n-well on vdd, where the body effect leaves them near threshold at ss and
  -40 C. Twice the PMOS width made it worse (146 at 1.96 mV, 126 at 0.63 mV), since
  the junction load grows with the width.
- Fix: level 2's tap and group switches share an n-well on g2_62, the level's top
  string node, and MK2 and MK5 sit on h1. No node of that tree can rise above its
  well. The ladder alone settles within 0.35 mV in every mid-rail case of tb_ladder,
  with no device added.

Mux settling cases that did not step
------------------------------------

- Failed: tb_calmux's half-vdd settling cases for padp and padn started at the same
  level (padp from rpu, both at 3vdd/4, and padn from padn), so two of the four
  settling figures measured no step. With the faster mux the padn case failed its
  measure, because the node never left the band after the change.
- Cause: a wrong start index in the bench.
- Fix: padp now starts from zq and padn from padp, half vdd away.

Comparator bench off the logic's timing
---------------------------------------

- Failed: tb_cmp changed its input 32 ns before the strobe and ramped its search
  over the whole period, which hid that the hold node lagged at slow and cold.
- Cause: the bench did not follow tx_strobe, which reads at the edge that ends the
  3.2 ns strobe and changes code, swap and cal_sel one ck312 cycle later (57.6 ns
  before the next strobe).
- Fix: the search and the 1 mV toggle land in that cycle, and the bench prints the
  share of the toggle held at the strobe.

Stuck limit tighter than a good comparator's band
-------------------------------------------------

- Failed: with the 3-code and 11-tap limits, an 8 mV comparator was flagged stuck in
  both loops at typ, slow and fast on the logic bench's block tables. It got the level
  no-fit flag and the reset levels.
- Cause: the limits were set from 3 impedance codes, about 13.5 mV, not from the
  comparator's own offset at the smallest step.
- Fix: 6 codes and 15 taps, from 3 sigma (8.1 mV) at 3.06 mV a code and 1.128 mV a tap.
  Once the comparator's hold capacitors were resized, its sigma at vdd/4 rose to 3.6 mV
  (benches/cmp_mismatch.py), and the level trim's limit went to 19 taps (21.4 mV).

ZQ code one step strong on an empty band
----------------------------------------

- Failed: with no offset, targets 15.30 and 16.30 gave codes 16 and 18.
- Cause: `(low + high) >> 1` rounds a half-code crossing up, to the first code past it.
- Fix: `(low + high - 1) >> 1`. A tie now goes to the lower code, which is up to 0.7 of
  a code weak (a target at 15.70 gives 15).

Band-limit fault caught by one reading only
-------------------------------------------

- Failed: with the new limits, the planted band-limit fault was caught only at slow, by
  two 15-tap level readings in offset_8mv.
- Cause: an 8 mV band reaches the limit only at the smallest steps.
- Fix: case band_limit sets the offset from the model so that the longer band is
  exactly 6 and 7 codes. The fault then fails at every corner.

Merged bit long with the drawn NOR wires
----------------------------------------

- Failed: with the drawn segment's wire estimates, tb_mux41 gave duty-cycle errors of
  10.1, 9.7 and 3.7 ps at typical, slow and fast, and padpd put padp's falling edges
  9.8 and 9.6 ps late at typical and slow.
- Cause: each NOR output of tx_merge4 crosses a pulse generator to reach the NAND
  (about 22 fF drawn), and its series pull-up of 2 um devices raised it in 105 ps
  (20 to 80 %) against 68 ps falling at typical. The drawing also put 4.5 to 5.3 fF on
  the stacks' inner nodes, which the schematic did not carry.
- Tried: the NOR output at 8 fF, as if the NOR sat beside the NAND, gave 0.6, -3.5 and
  -1.3 ps, which confirms the wire as the cause, but the one-row 4:1 stage cannot place
  the NOR there without a 26 fF pulse line (46 ps of edge spread at typical). A wider
  pull-up alone moved the NOR's switching point against the generator's slow rising
  edge and gave -7.2, -16.6 and -7.5 ps at 2.3 um. Pull-up and pull-down together at
  1.2 times centred the merge (3.3, -0.5, -0.6 ps) but left the pad bit 6.5 ps short
  at slow.
- Fix: the NOR's pull-up and pull-down both at 1.1 times (2.2 and 1.98 um), the NOR
  redrawn with its inner nodes and outputs on neighbouring columns (outputs 20.6 to
  22.1 fF extracted), and the inner nodes' 5 fF on the schematic. The bit at the pad is
  within -2.3 to +4.6 ps at the three corners (padpd).

Slice-pulse deck rerun on the default solver at fast, 1.14 V, 125 C
-------------------------------------------------------------------

- Failed: the blocks run at fast, 1.14 V and 125 C spent 1,113 of its 1,639 CPU s in
  the pulse stage, because the KLU run reported "singular matrix" at
  n.xtop.xcalmux.xmmnpn.nsg13_lv_nmos#NOI and the whole deck ran again on the default
  solver.
- Cause: the operating point's first Newton pass finds the internal noise node of
  tx_calmux's open padn switch singular, which rshunt does not reach. The lane deck met
  the same at slow on the padp switch.
- Fix: the pulse deck starts its operating point with gmin stepping (noopiter), as the
  lane deck does. At the same corner there was no report and no rerun (404 s for the
  pulses, 680 s for the run), with the same pulses. The default-solver rerun stays for
  any other singular report.

Slice B0's record disturbed by the serialisers' start-up state
--------------------------------------------------------------

- Failed: the blocks bench at tt, 1.2 V and -40 C, and at ss, 1.14 V and -40 C, stopped
  with "near-end pulse does not settle back to its level before launch". B0's record
  ended 0.6 mV (tt) and 2.8 mV (ss) from its level before launch, against peaks of 18.6
  and 15.2 mV.
- Cause: the dynamic latches of tx_ser84 float at the operating point, and what they
  hold reaches the pads before the first word's symbols, here a burst of code 63 until
  about 4.6 ns. Its tail still moved the pads when B0 pulsed at symbol 4 of the first
  word, 0.5 ns later.
- Fix: the pulse deck's first word is all code 0 and B0 pulses at symbol 0 of the
  second word. At tt and -40 C B0's record then ends 0.025 mV from its level, against a
  19.2 mV peak. The pulse run costs 8 to 16 % more.

Blocks run above its CPU aim
----------------------------

- Failed: a blocks run costs 686 to 810 CPU s at the three corners and 680 s at fast,
  1.14 V and 125 C, against an aim of about 300 s. The comparator searches went from
  436 to 469 s down to 191 to 232 s, by a 1 ns step bound and by starting three of the
  four searches at each common mode from the first one's flip, with a full search
  again wherever a short one reaches its end.
- Cause: the slice-pulse deck simulates tx_top (4,602 transistors with the T segments
  extracted) over 22 to 24 ns in about 1,500 to 1,600 time points at about 0.26 s each.
  About 30 % of the points follow the bench clocks' corners and most of the rest the
  circuit's own edges, so the step bound is not the limit. A 40 ps step bound gave
  fewer points but more CPU.
- Fix: none yet that keeps the pulse records. The levers left are fewer transistors in
  tx_top, shorter records, and the model's statistical eye (about 30 s of Python).

Clock edges slow with the drawn clock wire
------------------------------------------

- Failed: with tx_seg_t's extracted clock wire on all seven slices, tb_clkbuf gave
  98.0 ps edges at the slice taps at slow (66.3 ps at typical), against tx_clkbuf's
  54 ps aim.
- Cause: the drawn segment carries 103 to 120 fF a phase, about half of it coupling
  between neighbouring phases that run side by side along each 4:1 row. The binary
  slices had 1.5 fF a stage and the bench model 3 fF a slice, so each buffer had been
  sized for about 0.3 pF but drives about 1.1 pF.
- Fix: tx_mux41 carries half of the segment's extracted wire a phase, and tx_clkbuf's
  last three stages are 1.5, 2.2 and 2.6 times wider, the smallest last stage that
  meets 54 ps in a taper sweep on the bench clock tree. The buffers' supply at typical
  rose from 6.05 to 8.72 mW on the same loads.

Slice-pulse deck without an operating point at slow and cold
-------------------------------------------------------------

- Failed: the blocks bench at ss, 1.14 V and -40 C stopped in the slice-pulse stage.
  KLU reported a singular matrix at the noise node of an open ladder tap switch
  (n.xtop.xladder.xmmt1_8), and the default solver, then run without rshunt, lost the
  operating point (every node NaN, "Timestep too small" at the first point).
- Cause: in mission mode the ladder's group nodes float between open switches, and at
  -40 C their leakage is too small for KLU's pivoting. KLU with a Newton start met the
  same node. Without rshunt the latches' held nodes float too.
- Fix: the default solver keeps rshunt=1e12, and the bench runs the operating point
  alone with KLU first (28 s at slow and cold), so a singular report sends the run to
  the default solver before a long KLU transient is spent. At slow and cold the
  default solver took 8 minutes against KLU's 6.5, and both gave the same pulses to
  2e-6 mV. The ladder has since left the pulse deck, and the separate operating point
  with it (see the KLU note above).

Blocks run over its CPU aim
---------------------------

- Failed: a blocks run cost 717 to 871 CPU s at the corners, the mismatch samples and
  the two crossings (clean-clone CI run of d682165), against an aim of about 300 s, and
  CI runs it ten times besides the three lanes.
- Cause: two stages. The slice-pulse deck simulates tx_top, 4,602 transistors, for
  23.6 ns; at typical it took 1,592 time points and 6,342 Newton iterations, and 90 %
  of its time went to loading the PSP devices. The extracted segment carries 574
  finger devices for 286 distinct ones, and the replica, the ladder, the swap and the
  comparator sat idle in it. The comparator's twenty searches ran nine steps of two
  64 ns strobes each, 350 strobes, at a 1 ns step bound and a relative tolerance of
  1e-4. The model's statistical eye took 24 s in Python loops.
- Fix, in part: parallel fingers are called once with m, the idle calibration cells
  are left out of the pulse deck's tx_top, the pulse deck runs at a relative tolerance
  of 2e-3 with its clocks from 0.4 ns and without a separate operating point, a
  singular-matrix warning at a PSP noise node alone fails no pulse run, the searches
  take seven and four steps (270 strobes) at a 2 ns bound, and the eye's histograms
  keep only their support. In the clean-clone CI run of a146f0c a blocks run cost
  452 to 548 CPU s (812 s for one mismatch sample whose pulses fell back to the default
  solver), with every figure the same as on d682165 but the model's eye (0.1 mV at
  most, its 1e-12 estimate 0.5 mV) and the comparator's decision time (up to 20 ps). The aim is still missed, so
  blocks_cpu stays in signoff/pending.

Level search at one 16-bit add a cycle
--------------------------------------

- Failed: with one 16-bit add or subtract a cycle (eight cycles a search entry),
  tx_ltrim in a pre-layout OpenSTA run of tx_logic (slow Liberty, 3.2 ns, 5 % derate)
  still missed by 1.10 ns into the level error and 0.78 ns into the chosen cost.
- Cause: the path ran from the step counter through an operand mux into a shared
  adder. A bare 16-bit add or subtract between registers left only 0.48 ns in a
  trial of the module alone, too little for the operand and result muxes.
- Fix: one adder a byte a cycle with the carry held, the indices and operands
  registered, and the operand stored complemented for a subtract.

Clock tree stopped on the word clock's port
-------------------------------------------

- Failed: with the clk_word port buffer removed before clock-tree synthesis, the tree
  builder stopped with CTS-0114.
- Cause: the port's generated clock and the gate's generated clock then sat on one
  net.
- Fix: flow/pre_cts.tcl deletes the port's clock with the buffer, and
  flow/post_cts.tcl puts a buffer back after the tree and reads the SDC again before
  the timing repair, which runs there instead of in the stock step.

Detailed routing of the logic too slow
--------------------------------------

- Failed: at 45 % utilisation and a placement density of 0.60, pin access took 164 s,
  and the first detailed-routing pass took 8.4 minutes on three threads with 4,174
  violations (1,414 Metal2 shorts, 1,224 spacing); the second pass was as slow. At
  60 % and 0.72, pin access took 236 s. Both runs were stopped.
- Cause: violations on Metal2 beside the cells' pins, with only about a fifth of the
  routing tracks in use.
- Fix: 40 % utilisation, density 0.45 and one site of padding either side of every
  cell. Pin access then took 19 s and detailed routing ended with no violation in
  16 to 19 minutes.

Setup repair with hundreds of failing endpoints
------------------------------------------------

- Failed: repairing every failing endpoint took about four minutes after the clock
  tree and again after global routing, with 851 and 982 endpoints failing, and the
  worst slack did not move.
- Cause: the RTL's paths missed by up to 2.6 ns, more than sizing and buffering can
  recover.
- Fix: the RTL was pipelined (RS4 in the design review). With a handful of endpoints
  left the flow repairs all of them again.

Register read over the port's budget
------------------------------------

- Failed: a combinational read from reg_address to reg_read_data took about 1.8 ns at
  slow against the 1.2 ns that the register port's input and output budgets leave
  (-0.60 ns routed), and a read registered straight from the address port still
  missed by 0.12 ns after routing.
- Cause: the 12-word read mux behind the port's input buffer, with the output buffer
  and the port's load after it.
- Fix: the address is registered at the port and the read mux after it, so a read
  returns two ck312 edges after its address. The logic bench's read waits for it.

Hold on the slice words at fast
-------------------------------

- Failed: after routing, d changes 0.57 ns after ck312 at the fast Liberty corner,
  against the 0.6 ns from which tb_ser84 shows its captures, by 19 to 38 ps on most
  bits. A hold margin of 0.1 ns in the flow gave -0.018 ns, wire estimates scaled to
  the extraction gave -0.061 ns (with d at 1.623 ns at slow), and a margin of 0.15 ns
  gave -0.019 ns.
- Cause: the routed clock reaches the d registers 0.06 to 0.11 ns sooner than the
  flow's estimate, mostly on the net from the ck312 port to the tree's root. The
  window itself is narrow: the Liberty corners' delays differ by a factor of about
  2.45, while the 0.6 to 1.6 ns window allows 2.67, so the spread of d across its 56
  bits leaves about 50 ps at fast, and the repair stops at the slow bound it
  estimates.
- Fix: none yet. A hold repair on the extracted routing, or d registers on a short
  clock branch of their own, is the next step.
- Now: the 0.6 and 1.6 ns were two fixed launches, not the circuit's edges. tb_ser84's
  edge search decodes every bit from 0.323 to 3.275 ns at every corner and crossing,
  the SDC bounds d at 0.53 and 3.07 ns, and hold slack is +0.047 ns at fast (design
  review RT1; clean-clone CI run of 9c242dc).

Setup slack at slow moving about zero between runs
--------------------------------------------------

- Failed: with the RTL pipelined, successive routed runs missed setup at slow by
  0.115 ns (the register read), 0.053 ns (the sequencer's step select into zpd) and
  0.095 ns (a write's level-order compare at the register port), each on a path that
  the run before had passed.
- Cause: the flow repaired setup to 0.05 ns on its own wire estimates, and the RCX
  extraction moved paths by up to about 0.1 ns from them. Each RTL change also moved
  the synthesis and placement of unrelated paths.
- Fix: the read and the trim codes were registered, and the flow repairs setup to
  0.2 ns. The next run gave +0.054 ns at slow, limited by d's 1.6 ns bound, with
  every path inside the logic above that.

Sequencer time-outs that ended late or too early
------------------------------------------------

- Failed: a time-out written below the count of its running step (TIMEOUT_WAIT
  lowered to 300 at count 600, pads never up) ended the step only when the 20-bit
  count wrapped, 3.35 ms later. TIMEOUT_LUT at 512, the build's length, flagged a
  normal build, since the build was issued a cycle after the step's entry and its
  busy fell at count 514.
- Cause: the step ended on count == limit, with the limit read from its register
  every cycle, and the LUT step spent its first cycle issuing the build.
- Fix: the count is compared as count >= limit, in two registered ten-bit halves, and
  the build is issued on the step's entry like the other loops' starts. A time-out of N
  now ends a step on the edge N + 2 after its entry, which gives the impedance loop,
  the wait for the pads and the build exactly N cycles from their start. On the typ
  tables the time-out cases gave 20 failures in 85 checks with the old sequencer and
  none in 88 with the new one (tb/run.py with only those cases selected).

Pull-up code two steps weak at slow-cold
----------------------------------------

- Failed: on the slow_cold tables with no comparator offset the impedance loop
  returned zpu / zpd 20 / 20, where the pull-down's crossing sits at 20.81 and the
  pull-up's crossing of the precision resistor at 21.72. On the fast_hot_low tables
  it returned 7 / 10 against 8.64 and 10.66.
- Cause: with no offset both bands are empty, so each crossing lies on a half code
  and each loop kept the lower code. The pull-down lost 0.81 of a code. The pull-up,
  trimmed against the weaker pull-down at code 20, met it at 20.88 and lost another
  0.88 in its own rounding, 1.72 codes in all.
- Fix: the pull-down's lost half code is added to the pull-up's crossing before it is
  rounded, so the pull-up aims at the precision resistor (21 / 20 at slow_cold, 8 / 10
  at fast_hot_low). The half code itself cannot be split with the ladder's taps, so
  its error is a stated bound, which case zcal_crossings checks.

Level trim flagging a good comparator as stuck
----------------------------------------------

- Failed: on the fast, hot, low-supply tables a constant comparator offset of 10.9 mV
  raised ltrim_stuck and ltrim_unfit in the RTL, on a part with nothing wrong.
- Cause: the level trim's limit of 19 taps was set from exactly three sigma (10.7 mV)
  of a sigma taken over five seeds, which bounds a sigma only within a factor of about
  two. 10.9 mV makes a band of 21.8 mV, which is 20 taps of 1.13 mV.
- Fix: the comparator's own offset was taken over 30 seeds at each common mode, and
  the limits pass the offset that a good part exceeds in 0.1 % of cases at the upper
  95 % bound of that sigma: 7 codes in the impedance loop (9.4 mV at vdd/2) and 26
  taps in the level trim (14.6 mV at vdd/4). Logic-bench cases at those offsets of
  each sign, at each limit and one code over it, and with a stuck comparator run on
  every corner's and crossing's tables.
- Now: the 26 taps came from the typical sigma alone. The sigma at slow and fast is
  larger, and fast's 15.82 mV at vdd/4, taken at 1.14 V, makes a band of 31.64 mV that
  the ladder's slightly short steps let cover 29 taps. The level trim's limit is 29
  taps (logic notes, Calibration), and the logic bench passes with the cases moved to
  15.82 mV and 29 and 30 taps (commit f3d6402).

Reset port without a clock in check_setup
-----------------------------------------

- Failed: once the flow bench read check_setup, it listed rst_n as an input port
  missing set_input_delay at both Liberty corners, beside the forwarded clock
  clk_word (flow/run.sh on commit fb247c1).
- Cause: the SDC bounded rst_n with a max delay alone, which gives the port no clock.
- Fix: rst_n gets an input delay of 0 against ck312, from which the one-cycle bound
  counts. Its removal stays untimed.

Slice words' window taken from two launches
-------------------------------------------

- Failed: the SDC bounded d at 0.6 ns (hold) and 1.6 ns (setup) after the ck312 pin,
  the two launches at which tb_ser84 had been run, so the routed logic's hold at fast
  was judged against a bound that the circuit does not have.
- Cause: tb_ser84 ran d at fixed launches and never looked for an edge. tx_ser84
  captures on ck312 at tap B0, 150 ps (fast) to 276 ps (slow) after the pin, and its
  first latches need d steady for only a few tens of ps around that edge.
- Fix: benches/ser84_window.py (make ser84-window) bisects the earliest and latest
  launch from the pin to 10 ps at the three corners and at slow_cold and
  fast_hot_low. At the last launches that still decode, a held node sits near
  mid-rail 20 ps before its latch reopens (droop up to 0.6 V), so the bounds come
  from the settled edges, where every held node is also within a tenth of the supply
  of its rail. Over the five corners d must change no earlier than 323 ps (slow) and
  settle by 3275 ps (fast) after the pin edge.

Sweep's first strobe before the tap settles
-------------------------------------------

- Failed: tb_ladder's mid-rail check read the tap 62.72 ns after each tap_sel edge,
  and the steps across groups on the ladder alone. Read on the comparator's hold node
  at the logic's own time (commit 8973dd5, its mid-rail section alone, schematic),
  every step that starts a sweep missed half a step. At ss, 1.14 V and -40 C the worst
  pad change (tap_sel 64 to 128) was -16.6 mV off 54.4 ns after the last edge, the
  worst restart after a hold (190 to 128) 4.16 mV, and the vdd/2 tap -22.8 mV 57.6 ns
  after cal_en rose (half a step is 0.565 mV). At typical the worst were 2.81 mV (190
  to 126 to 64), 1.07 mV and -21.1 mV. The one-tap sweep steps passed.
- Cause: tx_strobe gave a sweep's first strobe the 17 cycles of a one-tap step, but
  that strobe follows a jump of up to half the supply (a new pad's group, the restart
  from tap 0) or the ladder just enabled. The tap drives the swap and the comparator's
  hold capacitors through 16 to 21 kohm, most of it the string's own Thevenin
  resistance, so a jump needs up to 77 ns at typical and 128 ns at ss, 1.14 V, -40 C
  to come within half a step, and the string needs 113 and 190.5 ns to bring vdd/2
  there after cal_en. These times come from the same cases followed to 300 ns in a
  copy of the deck. A wider mux switch cannot remove the string's share.
- Fix: tx_strobe runs a lead of whole strobe periods with cmp_clk low before the first
  strobe after a restart: two in the level trim's sweeps (182.4 ns) and three in the
  impedance loop's passes and the wait for the pads (about 250 ns after cal_en). Every
  case of the check is now within half a step at typ, slow, fast and ss, 1.14 V,
  -40 C, where the worst is 0.50 mV on the one-tap step 119 to 120. The impedance
  loop's longest run grows from 2564 to 2684 cycles, and the level trim's bound from
  67,326 to 68,206.

Serialiser outputs lost with the clocks stopped
-----------------------------------------------

- Failed: with every clock stopped low after five ck312 cycles (tb_ser84_hold,
  schematic), all 16 outputs crossed vdd/2 at ff and 125 C, the first 0.44 us after
  the last clock edge at 1.14 V and 0.46 us at 1.26 V, and the last by 1.0 us. tt at
  125 C lost them after 2.9 us. typ, slow and fast held for the 20 us watched.
- Cause: tx_latch and tx_retime are dynamic, so each held node floats while its latch
  is closed, and at ff and 125 C leakage takes it past the next inverter's threshold
  within a microsecond. tb_ser84 looks at the held nodes only while the clocks run,
  when each is rewritten every 3.2 ns.
- Attempts, each left out: a change that costs a blocks run more than a tenth of its
  CPU is not taken while blocks_cpu stands open. The CPU figures are the pulse deck of
  the blocks bench alone, the unchanged serialiser and the attempts side by side,
  twice at each corner, against the 199, 185 and 207 s of a blocks run at typ, slow
  and fast in the clean-clone CI run of 8a93a2f.

  1. A feedback inverter and a transmission gate in every tx_latch (0.15 um, on while
     ck is low), transmission gates from q and qb back into tx_retime, and one more
     clock dummy, 96 transistors more a slice. Every output held at the five
     conditions, and tb_ser84's capture margin was 435, 457 and 424 ps. The pulse deck
     cost 18 to 28 % more, 13 to 15 % of a blocks run, and whole blocks runs at tt
     (25 C, and -40 C and 125 C), run in pairs, 11.5 to 14.9 % more.
  2. One feedback inverter a latch (0.15 um) fed from a pair of keeper rails, which a
     switch pair connects to vdd and vss while the latches on it are closed, one pair
     for each clock pair and sense (six a slice), 68 transistors more. tb_ser84 lost
     12 bits at typ, slow and fast: a latch written high through tx_mux2's stacked
     pull-up lost to another latch's feedback pull-down through the shared rail.
     Feedback devices 0.3 um long still lost 2 to 6 bits, and 0.5 um long none.
  3. As 2 with feedback devices 1 um long, and the ck90 and ck270 switch pairs
     doubled in place of the two clock dummies, 64 transistors more a slice. tb_ser84
     decoded every bit at typ, slow and fast, and, with the dummies still in, at both
     crossings and six skewed corners. The hold bench held every output at typ, slow
     and ff, 125 C, but at fast saw q3 and qb3 change 4 ns after the last clock edge,
     late through the contention of the half-open latches. The pulse deck cost 7 to
     10 % more at typ, 14 % at slow and 23 to 25 % at fast, 5, 9 and 15 % of a blocks
     run.
- Fix: none taken. The latches stay dynamic, the clocks must keep running while the
  lane is in use, and ser84_hold_hot stands open in signoff/pending.
