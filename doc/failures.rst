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
---------------------------------------------------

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

Lane power taken as a plain mean of samples
-------------------------------------------

- Failed: the first lane runs gave 22.6 mW at typical and 19.8 mW at slow.
- Cause: the bench averaged the supply current over the simulator's time points,
  which crowd at the edges, where the current differs from its mean.
- Fix: measure.time_average weights each point by its time step. The same saved
  waveforms give 24.0 mW at typical and 20.0 mW at slow.
