Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Each fault below was shown with a failing case, and the
plan was changed to remove it. No limit was eased. The last column says which test
or run covers the fault, and its last sentence gives the case's present state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR1
     - The 8:4 muxes switch on ck312 at 0 and 4 UI, while lanes retimed by their own
       phase capture at 0, 1, 2 and 3 UI. One lane samples as its mux switches, and
       depending on the corner it slips by 4 UI.
     - PRBS rows
     - All four mux outputs are captured together on ck180 rising, 2 UI from every
       select edge, and lane k is then retimed by phase k.
     - The lane decodes PRBS7 with no error at typical, slow and fast on the
       schematic (prbs_typical, prbs_corners). The serialiser's block testbench
       prints the capture margins at all three corners.
       Mended, with 0 errors in 130 PRBS7 symbols at typical, slow and fast in the
       clean-clone CI run of 9c242dc (T segments from the extracted layout, the rest
       schematic) and tb_ser84 capture margins of 433, 455 and 423 ps with d launched
       1 ns after the ck312 pin (schematic, typ and slow on commit fb247c1, fast on
       fa3f51a).
   * - DR2
     - Level trim that reads one pad only. A pull-up 1 % stronger than the pull-down
       moves padp's inner levels by 0.28 LSB while the differential levels stay
       exact, and at 3 % the trim moves both inner codes and RLM falls to about 0.91
       with no flag.
     - RLM rows
     - The comparator reads padp and padn, and the trim works on padp - padn.
     - RTL bench case imbalance_3pct on the block tables of typ, slow and fast
       (pull-up units 3 % strong, the trim keeps 0, 21, 42 and 63 and raises no
       flag). rlm_trimmed and rlm_trimmed_mismatch
       from the blocks bench at every corner and over five mismatch samples.
       Mended, with the logic bench at 0 failures in 3202 checks, rlm_trimmed at 0.998
       or more at the three corners and 0.9976 or more over the five mismatch samples
       (clean-clone CI run of 9c242dc, limit 0.95).
   * - DR3
     - With half-LSB ladder taps, code 21 sitting at +0.17 LSB reads nearer code 20.
       The trim then picks a level 0.83 LSB off, RLM falls from 0.984 to 0.920 and a
       1 LSB flag stays quiet.
     - RLM rows
     - Quarter-LSB taps, the top code chosen from 61 to 63 with the inner codes, a
       code moved only on a gain beyond the reading error, and untrimmed linearity
       of 0.3 LSB carrying the row. Tightened further by R2 below.
     - RTL bench cases levels_off_grid (code 21 at 21.60 LSB, the trim takes top
       code 61 with inner codes 20 and 41, 0.34 LSB, no flag) and the three
       ltrim_unfit cases, on the block tables of typ, slow and fast. The blocks bench prints rlm_untrimmed beside rlm_trimmed.
       Mended with R2, and in the clean-clone CI run of 9c242dc the logic bench passes
       every case (0 failures in 3202 checks) while rlm_untrimmed and rlm_trimmed are
       both 0.9995, 0.998 and 1.000 at typical, slow and fast.
   * - DR4
     - Level 0 sits at vdd/4, about 150 mV below an NMOS pair's threshold at fast and
       -40 C, so an NMOS-only comparator decides two to three decades slower and a
       stale decision sets wrong targets. A PMOS pair fails the same way at level 3.
     - RLM rows
     - StrongARM with complementary input pairs, strobe period stated against the
       worst decision time.
     - tx_cmp has an NMOS and a PMOS input stage, each with its own tail, on one
       latch, with MOS hold capacitors on the sampled inputs. tb_cmp, at the logic's
       64 ns strobe, prints the offset in both swap orders and the decision time at
       0.25, 0.5 and 0.75 vdd. The worst decision at 1 mV is 2.57 ns (slow, vdd/4),
       with 1.36 ns at fast and -40 C and 1.85 ns at typical, within the 3.2 ns that
       cmp_clk is high (one ck312 cycle in tx_sweep). The logic first read cmp_out at the
       edge that ends the strobe and now reads it one edge later (RL2).
       The blocks bench's searches give 1.86, 2.56 and 1.38 ns at typical, slow and
       fast, and every search follows its input (comparator_lost 0 at all three).
       These are schematic figures from `signoff sim signoff/lane.toml blocks
       --samples 0` and `benches/spice.py benches/tb_cmp.sp` on this cell. The logic
       strobes every 20 ck312 cycles (64 ns) against that and against 43.4 ns of
       ladder settling. With mismatch (benches/cmp_mismatch.py, five samples at
       typical) it decides at every common mode and every swapped mean is within
       0.37 mV, but the own offset's sigma is 2.5 to 2.6, 1.7 and 2.7 mV at the three
       common modes, against the 2.4 mV that DR5's spare codes assume, which stays
       open (cmp_mismatch). Slow and cold it decides one strobe late at vdd/2
       (Crossed corners below).
       Since RS1 and RL2 the blocks bench of the clean-clone CI run of 9c242dc gives
       worst decisions of 1.92, 2.66 and 1.43 ns at typical, slow and fast and 2.38 ns
       at ss, 1.14 V, -40 C, with comparator_lost 0. The decision time is mended, and
       the offset was open in signoff/pending (cmp_mismatch), because over 30 seeds
       (RT6) the sigma at vdd/2 is 2.24 mV but its upper 95 % bound of 2.87 mV exceeds
       the 2.4 mV. Since RT6's runs at slow and fast, tb_leg takes the offset that the
       impedance loop's stuck limit passes at slow (10.57 mV, plus the orders' 0.35 mV
       mean) at each corner's own smallest step in place of the 1.5 codes, and the
       row has left signoff/pending (see DR5).
   * - DR5
     - rppd is +12.3 % at slow and -10.8 % at fast. With switches at 1.5 times their
       share the slow leg needs +21 to +24 % of a +25 % trim, so a small offset keeps
       one swapped pass from flipping by code 31. The output-voltage term is
       one-sided, about +5 % at slow.
     - Zdiff rows
     - Poly at least 75 % of each leg at slow, trim step at most 1.6 %, three codes to
       spare at each end, offset cancelled in the middle of the disagreement band,
       end codes flagged, Zdiff measured at all four levels.
     - tb_leg prints the poly share (0.888 or more), the step (1.57 % at most) and
       the calibrated codes (25 at slow, 6 at fast, so 4.5 codes spare after a
       1.5-code offset). RTL bench cases offset_at_code_31, zcal_unfit and
       zcal_unfit_low on the block tables of typ, slow and fast. zdiff and
       zdiff_mismatch from the blocks bench, worst of the four levels.
       The trim range is mended, with zdiff at 100.4, 101.0 and 100.1 ohm at typical,
       slow and fast, 100.4 to 101.3 ohm over the five mismatch samples, 101.5 ohm at
       ss, 1.14 V, -40 C and 100.7 ohm at ff, 1.14 V, 125 C (blocks bench, clean-clone
       CI run of 9c242dc, limit 90 to 110 ohm), and the offset that the spare codes
       assume stays open with DR4 (cmp_mismatch).
       Since the comparator's offset was measured at slow and fast (RT6), tb_leg takes
       10.92 mV off the range at each corner's smallest step (commit 13671d1): 11.2,
       2.76 and 3.19 codes spare at typical, slow and fast, 5.69, 6.31, 9.25 and 9.14
       at the four crossings. At slow the near end keeps 6 codes before the offset,
       against the three planned, and 2.76 after it. The range covers the offset: `benches/zcal_error.py` to 10.8 mV on the
       five tables (commit 394d642, 206 CPU s) keeps zpd within -0.97 to +0.59 codes,
       zpu within -1.03 to +1.08 and Zdiff within -1.24 to +1.51 ohm, and no pass ran
       off the range. Mended.
   * - DR6
     - d leaves routed flops 0.6 ns after ck312 at fast and up to 1.6 ns at slow.
       Capturing on the falling edge fails setup at slow, on the launch edge it races
       hold at fast, and neither the flow nor ideal sources would show it.
     - PRBS rows
     - tx_ser84 captures d on the next ck312 rising edge, the flow's constraints bound
       d with the 8:4 setup and hold, and the lane drives d from the kit's flops
       through a clock buffer chain.
     - The lane bench measures a sg13g2_dfrbp_1 on the delay gate and buffer path at
       its corner and drives d with PWL edges at that flop's own launch delay and
       edge time (738 ps from the ck312 pin at typical). tb_ser84 launches d at
       0.6 ns at fast and 1.6 ns at slow (capture margin 434 ps or more). The flow
       is pending.
       The fixed launches gave way to tb_ser84's searched window (RT1), and the lane's
       earlier launch of d is RL5. The flow is no longer pending. Mended by RT1 and the
       routed flow, whose d leaves 1.271 to 1.628 ns after ck312 at slow and 0.577 to
       0.721 ns at fast, inside the SDC's bounds of 0.53 and 3.07 ns, with hold slack of
       +0.348 ns (slow) and +0.047 ns (fast) (flow bench, clean-clone CI run of 9c242dc).
   * - DR7
     - About 4,500 PSP devices at 1 to 3 ps steps cost 1 to 5 CPU seconds a bit, up to
       27 minutes a corner, and a model-row fault on the lane rows would add a whole
       lane run to the faults stage.
     - CI time
     - Plan 2 and allow 5 CPU seconds a bit, give the lane bench 60 minutes, aim the
       model-row fault at the block bench at slow.
     - The lane prints cpu_s_per_bit at every corner. See RV1 below for the
       figures.
       Mended, with cpu_s_per_bit at 1.48, 1.29 and 1.77 at typical, slow and fast in
       the clean-clone CI run of 9c242dc (at most 5) and the model-row fault
       trunk_section_kohm caught on the blocks bench at slow (model_eye_height
       -219.1 mV in the faults stage of the clean-clone CI run of 8a93a2f).
   * - R1
     - clk_word never leaves tx_logic, so a host that divides ck312 itself can sit
       0, 3.2, 6.4 or 9.6 ns from the capturing edge. With its word settling 5 ns
       after its own edge and captured 3.2 ns after it, every word is a mix of old
       and new bits, while every PRBS row still passes.
     - Host data
     - tx_logic gets a clk_word output (the divided clock after a gate, so it can
       carry a generated clock). word_in is constrained against that port, and the
       RTL bench drives word_in only from it.
     - RTL bench case word_strobe drives word_in from the clk_word port only.
       clk_word leaves through an AND gate after the divider register. The flow's
       input delay is pending with the flow.
       The flow is no longer pending. Mended, since flow/tx_logic.sdc gives word_in an
       input delay against the clk_word port (at most 6.4 ns, at least 1.0 ns) and the
       routed logic meets setup and hold on every constrained path at both corners, with
       worst slacks of +0.226 ns (setup, slow) and +0.047 ns (hold, fast) and
       check_setup listing only clk_word (flow bench, clean-clone CI run of 9c242dc).
   * - R2
     - Mismatch puts code 21 at 21.60 LSB with the other codes exact, so the true RLM
       is 0.943. Reading error can make the loop see 0.45 LSB, under the half-LSB
       flag, and the better choice (top code 61 or 62, about 0.32 LSB) gains less than
       the 0.25 LSB reading error, so the nominal code stays and no flag is raised.
     - RLM rows
     - Eighth-LSB ladder taps with tap_sel widened to keep the range. The best
       measured choice is taken whenever the nominal error plus the reading error
       exceeds 0.52 LSB, and the flag is raised when the chosen codes still exceed
       it.
     - tx_ladder has eighth-LSB taps on an 8-bit tap_sel (tb_ladder: every step
       within 0.0003 LSB of an eighth LSB). RTL bench cases levels_off_grid,
       ltrim_unfit_choice, ltrim_unfit_levels and ltrim_unfit_range.
       Mended, and the cases pass in the logic bench of the clean-clone CI run of
       9c242dc (0 failures in 3202 checks).

Review of the first lane
------------------------

The first lane was read again with its netlists, benches and waveforms, and short
benches and lane decks were run. Each case below was shown by a run or a netlist line.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and its state
   * - RV1
     - The lane cost 5.6 to 7.5 CPU seconds a bit. The 56 stimulus flops were 30 %
       and the serialisers 39 % of its 6,258 transistors, and 81 % of the CPU went
       to device evaluation.
     - KLU with rshunt=1e12 (the far end within 0.000 mV of the default solver on a
       24-symbol deck). PWL slice words at the launch flop's own delays and edge,
       measured at the corner in the same script (far end within 1.03 mV of the
       flops). tx_ser84 rebuilt from dynamic pass-gate latches, 150 transistors a
       slice instead of 346.
     - cpu_s_per_bit at every corner in the lane bench: 2.33, 2.08 and 2.69 at
       typical, slow and fast in a clean-clone CI run (at most 5), which took
       24 minutes on 8 cores. Met.
       Still met, at 1.48, 1.29 and 1.77 CPU seconds a bit in the clean-clone CI run of
       9c242dc (one ngspice thread).
   * - RV2
     - The alignment accepted any arrival, so the whole stream sent one symbol early
       or late decoded with no error.
     - The far end is expected at a time fixed by the pipeline (13 UI), the slice's
       clock-to-pad delay measured in a short deck, and the channel model's delay.
       Only half a UI either way is searched, and the bench fails otherwise.
     - tests/test_lane_judge.py, tests/test_lane_behavioural.py and
       tests/test_measure.py shift the stream by one symbol and by one UI, which must
       fail. On a transistor far end at typical every such shift fails (correlation
       0.60 to 0.63 against 0.9 asked).
       Mended, and the tests run under make test in every CI run.
   * - RV3
     - One wrong symbol counted as 69 errors, because the lone error closed the
       measured eye and decoding moved to the closed eye's phase.
     - Symbols are sliced at the eye phase of the model's far end for the same codes,
       with thresholds between the median levels there.
     - tests/test_lane_judge.py and tests/test_lane_behavioural.py: one wrong symbol
       counts exactly 1 and two count exactly 2.
       Mended, and the tests run under make test in every CI run.
   * - RV4
     - ck0 and ck180 carried 29.6 um of gate a slice against 20.0 um on ck90 and
       ck270, so the windows came out 401 and 386 ps at slow.
     - The new serialiser puts 3.0 um of gate on every phase, with two tx_clkdummy
       cells a slice on ck90 and ck270. tb_clkbuf loads the buffers with seven real
       slices through the trunks.
     - tb_clkbuf at three corners: window error 0.13, 2.41 and 1.54 ps at typical,
       slow and fast (plan 10 ps).
       Mended, and with the drawn clock wire on every slice (RS6) the window error is
       1.90, 5.81 and 3.53 ps (tb_clkbuf on commit 0d8ce77, schematic, plan 10 ps).
   * - RV5
     - Trim switches gated through transmission gates switched 26 to 66 ps after the
       base at slow and code 27, and the bit-4 leg conducted from vdd to vss on a
       rising edge.
     - The pre-driver's last stage (tx_gates_l, tx_gates_s) is a NAND for each
       pull-up and a NOR for each pull-down, base and trim alike, fed from one node.
       The legs carry no enable device.
     - tb_driver at three corners: base-to-trim gate skew at code 31 at most 10.4 ps
       (T0, slow, rising). At code 0 no trim gate moves, and the base delay moves by
       1.4 to 3.0 ps in T0 and B0 alike.
       tb_driver has not been run again since RS5 and RS6. Mended, with a skew at code
       31 of 10.3 ps at most (T0, slow, rising) after tx_predrv_s was sized for 11 units
       (tb_driver on the schematic, PAM4 transmitter lane, Results).
   * - RV6
     - Slow calibrated at code 27 of 31, 4 codes spare, and code 15 at slow was
       115.7 ohm differential.
     - Trim step 1.37 % at typical, switches 1.4 times wider (poly about 90 % of each
       leg), low nmos trim switches longer.
     - tb_leg: codes 15/14, 25/25 and 6/6 (pull-up/pull-down) at typical, slow and
       fast, 4.5 codes spare at slow and fast. The blocks bench finds its codes with
       the RTL on the replica's tables and prints zdiff at them (98.4 to 99.1 ohm),
       and the lane runs at those codes (16/15, 26/25 and 6/8 in the CI run).
       Mended, and since RS3 and RT7 the RTL finds 15 / 14, 25 / 24 and 6 / 6 at
       typical, slow and fast, where zdiff is 100.4, 101.0 and 100.1 ohm and the lane
       runs (clean-clone CI run of 9c242dc).
   * - RV7
     - Lumped 60 fF trunks with no resistance, slices in order B0 to T2, 6 to 16 ps
       from the first slice to the last by an Elmore estimate.
     - Five RC ladder trunks (31 ohm and 60 fF over 300 um), fed at T1, taps in the
       order B0 B1 T0 T1 T2 B2 B3. At the pad B0 still came 10.8 ps (typical) and
       15.0 ps (slow) after B3, because a dummy gate-load unit draws more charge than
       a leg unit while the switches turn on and B0's trim nodes lag under their long
       poly. B0 now carries seven dummy units instead of eight.
     - tb_clkbuf: B-to-T arrival spread at most 0.92 ps at three corners (plan
       10 ps). tb_driver on the schematic, each slice toggling alone at tb_leg's
       codes: worst spread over B0 to B3 and T0 at the pad 6.4, 9.1 and 4.1 ps
       rising and 3.0, 4.0 and 2.0 ps falling at typical, slow and fast (plan
       10 ps), with the drawn segment's wire estimates. With those estimates
       tx_predrv_s's last stage is sized for 11 units at 2.5 times: sized for its own
       9 units it put T0 27 ps ahead at slow, and for 16 units 19 ps behind.
       tb_driver has not been run again since RS5 and RS6. Mended, with a B-to-T clock
       spread of 3.72, 4.05 and 3.43 ps once the drawn clock wire was on every slice
       (RS6, tb_clkbuf on commit 0d8ce77, schematic) and the pad spread above, all
       within 10 ps.
   * - RV8
     - Block benches loaded by fixed capacitors and fed ideal quadrature clocks. No
       wire load on q and qb or on the serialiser's clock branches.
     - tb_ser84, tb_mux41, tb_pgen and tb_clkbuf are clocked through tx_clkbuf and
       the trunks and loaded by their next stage (the 4:1 stages, the pre-driver with
       its last-stage gates and 16 leg gate loads, seven slices). Wire loads added.
     - The four block benches at three corners: tb_ser84 0 wrong bits with a capture
       margin of 434 ps or more, tb_mux41 0 wrong bits at typical and fast. At slow
       tb_mux41 fails, because its last bit is sampled after the deck's stop once
       the delay reaches 630 ps.
       tb_mux41 now runs to 21 ns. Mended, with 0 wrong bits in tb_mux41 at typical,
       slow and fast (commit fa94dc8) and tb_ser84 capture margins of 433, 455 and
       423 ps (typ and slow on fb247c1, fast on fa3f51a), both on the schematic.
   * - RV9
     - 160 leg enable devices, tx_pgen's M8 and tx_latch's keepers had no size
       reason.
     - The enable devices are gone with RV5, and the keepers with the new latch.
       Every device of the cells touched carries its reason, and M8 has one.
     - Reading.
       Mended by reading when the case was closed, and tx_pgen's M8 still carries its
       reason.
   * - RV10
     - The discharge pull-down emptied node a (4 mV against 563 mV 50 ps after the
       window closed, at slow) but the tail never reached the pad, because the pulse
       feeds a regenerating merge and three pre-driver stages. Its only pad effect was
       to end every pulse about 4 ps early (390.8 against 394.4 ps at slow), which
       widened the hand-over gap between adjacent pulses.
     - The merge stays at the internal node (RP1). Mdis and M3 keep 1 and 1.5 um, and
       M10 goes to 3 um so the window opens 3 to 4 ps sooner. A weaker M3 was tried
       first and failed at the pad (Design failures, "Pulse re-centred where the merge
       does not look"). With the drawn segment's wires on node a (9.5 fF), x and ckn
       (12 fF) and the pulse lines (12 fF), an M3 of 2.5 um closed the pulse 3 to
       20 ps early, and 1.5 um keeps it at 397 to 400 ps.
     - tb_pgen, with and without the pull-down: 399.6 / 406.9, 396.9 / 408.7 and
       397.1 / 402.4 ps at typical, slow and fast, hand-over gaps -1.3 / -8.9,
       2.8 / -9.3 and 1.6 / -3.9 ps. benches/padpd.py at three corners on the
       schematic: two T segment sides with and two without the pull-down (the same
       cell with Mdis's gate on vss), each through tx_predrv_l, tx_gates_l and two
       tx_leg8 into 200 fF and 50 ohm, on the T0 bit of 64 PRBS7 PAM4 symbols and
       its complement, with the drawn segment's wire estimates. Pad edge spread with
       and without: 11.09 / 20.73 ps (typical), 13.32 / 29.94 ps (slow),
       2.25 / 9.28 ps (fast). Data-dependent jitter 2.05 / 2.00, 5.93 / 6.36 and
       1.42 / 1.39 ps. Eye width 388.9 / 379.3, 386.7 / 370.1 and 397.7 / 390.7 ps.
       With drawn wires on node a, the pull-down now removes a tail that reaches the
       pad, and it costs about 50 uW a 4:1 stage. Open at typical and slow for
       another cause: the falling edges at the pad still sit 9.8 and 9.6 ps late
       (19.5 and 26.2 ps without the pull-down), about the 10 ps duty-cycle error
       that tb_mux41 shows at the merge's output with its 22 fF NOR outputs.
       Mended by RS5, which puts padp's falling edges 4.1, 0.0 and -2.3 ps late at
       typical, slow and fast with the pull-down (padpd on commit fa94dc8, schematic),
       and the differential bit at the pad stays within -0.19 to +1.11 ps with the
       pull-down (RT9, make pad-duty on commit 02b24f2).
   * - RV11
     - With every clock stopped low, tx_ser84's dynamic latches lose all 16 outputs at
       ff and 125 C, the first after 0.44 us.
     - None. Three static designs failed on CPU, decoding or holding (Design failures).
     - ser84_hold, ser84_hold_hot (tb_ser84_hold). Open in signoff/pending.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and its state
   * - RP1
     - The four pulse stacks merged on the leg-gate node: a closed generator's data
       device ties that node to node a, which the pull-down holds at ground, so in
       runs of ones the node sags to 0.82 V at slow (pad current -14 %), and each side
       draws 3.7 mW.
     - The merge stays at tx_merge4's internal node, and the pull-down is sized to
       cost nothing at the pad (RV10).
     - The schematic keeps tx_mux41 with tx_merge4; the drawn segment merges the same
       way (layout/tx_seg_t.tcl, LVS against the schematic in signoff/tx_seg_t.toml).
       The pad figures are under RV10.
       Mended, with the pad figures under RV10 and RS5.
   * - RP2
     - A NAND after the base path switched the bit-4 gates 52 to 63 ps late at slow,
       which is RV5 again.
     - Every NAND and NOR of a segment side hangs from the same node, the base pair
       with its enable tied on.
     - tb_driver, as RV5.
       Mended, as RV5 (10.3 ps at most at code 31, tb_driver on the schematic).
   * - RP3
     - A pre-driver at a quarter width delays the T slices about 150 ps, an estimated
       59 to 86 mV at slow, so it would not be caught, and a patch to a leaf of the
       drawn segment would no longer reach the T slices.
     - Circuit faults are planted in tx_slice, tx_ser84 or tx_top, and each is shown
       failing its row before it is adopted. The blocks bench takes the slice pulses
       through tx_top from its pins, so these levels reach the model.
     - Fault trunk_section_kohm first wrote tx_top's trunk section from T1 to T2 as
       4.1k instead of 4.1 ohm, and the clean-clone CI run of commit 8af024a caught
       it. Once the lane simulated the drawn segment, whose clock wires add about
       110 fF a phase to each T segment, the faults stage of a clean-clone CI run
       found that fault no catch: the clocks behind 4.1k no longer switched, the slice
       pulses never settled in their records, and the blocks bench stopped with an
       error. The section is now written 1k. Blocks bench at slow with the T segments
       extracted (signoff sim, no mismatch): model_eye_height -7.0 mV and
       model_eye_width 0 UI with the patch, 97.3 mV and 0.543 UI without it (the
       row judged with every slice off before the stream; see RT8). At 410
       ohm it gave 89.8 mV and 0.367 UI, not caught. The second circuit fault is
       pending.
       The second circuit fault is no longer pending. Mended, with replica_zq_half
       (tx_replica's zq leg placed once) caught by zdiff_hot at 78.3 ohm at ff, 1.14 V,
       125 C, and trunk_section_kohm caught by model_eye_height at -219.1 mV at slow
       since RT8, both in the faults stage of the clean-clone CI run of 8a93a2f.
   * - RP4
     - The segment's own trim search absorbs 18.5 % (typical), 29.6 % (slow) and 8 %
       (fast) of a pad's conductance, so one short trim rppd is never caught and one
       short base rppd only at fast.
     - The layout fault draws the base rppd at half its length in the leg layout that
       every instance uses.
     - Fault base_rppd_half in signoff/tx_seg_t.toml (tests/faults/base_rppd_half.patch,
       rebuilt with `make layout`): segment_zdiff falls to 239.3 to 318.8 ohm, outside
       354.4 to 433.1 at all three corners, on the extracted segment (signoff run
       signoff/tx_seg_t.toml). LVS passes with the fault, as resistor bodies are not
       compared. Without it the row gives 390.3 to 399.9 ohm.
       Mended, with these figures from signoff/tx_seg_t.toml in the clean-clone CI run
       of d682165.
   * - RP5
     - A stuck comparator, DR5's offset and a no-fit part all end a pass at code 31
       after 64 decisions, so a time-out cannot tell them apart.
     - A stuck comparator is flagged from its decisions, when straight and swapped
       disagree over more than 7 codes (29 ladder taps, RT6; 6 and 19, then 26, before). The plan's second test,
       disagreement at the first code, was dropped (see below). The time-out is
       tested on the wait for the pads, which can really stall.
     - RTL bench cases stuck_high, stuck_low and pads_dead_timeout on the block
       tables of typ, slow and fast. The first-code test flagged a good comparator
       whose node sat inside its offset band at code 0: on the block tables,
       zcal_unfit_low at typ and slow, where the pull-up pass starts 1.4 and 0.7 mV
       from vdd/2 after the pull-down pass ends at code 0. A stuck comparator
       disagrees at every code, so the band test alone flags it at the eighth code.
       Mended, and the cases passed at the limits of RT6 (7 codes, then 26 taps) in the logic
       bench of the clean-clone CI run of 9c242dc (0 failures in 3202 checks).

Review of the drawn segment
---------------------------

The lane with the drawn MSB segment was read again with its block benches, at the
crossed corners too. The cases below were shown, and those that concern calibration
and the pulse path were mended, and the level trim was pipelined for the flow (RS4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and its state
   * - RS1
     - At ss, 1.14 V and -40 C tx_cmp decided at vdd/2 one strobe late: its samplers
       were 30 kohm into 441 fF, 356 fF of it the 4 by 4 um hold capacitors, and every
       ZQ decision is at vdd/2. The mux switches were 64 to 89 kohm at vdd/2 there.
       tb_cmp changed its input 32 ns before the strobe, not at the logic's timing.
       The blocks bench stopped at slow and -40 C because tap_sel 146 sat 0.593 mV from
       its string node after 62.7 ns, over half a step.
     - Hold capacitors 2 by 2 um, samplers 4 um, swap NMOS 6 um, mux NMOS 3 um (first
       level) and 6 um (second level). Level 2's PMOS tap and group switches sit in an
       n-well on the level's top string node, so no node of that tree rises above its
       well. No device was added.
     - tb_cmp at the logic's timing decides at 1 mV in 1.91, 2.65, 1.40 and 2.35 ns
       (typ, slow, fast, slow and cold) and holds at least 0.9996 of a toggle.
       tb_calmux: on-resistance at vdd/2 slow and cold 17.5 kohm (zq) and 18.1 kohm
       (pads), a 4 mV step onto vdd/2 leaves 19 to 38 uV of held difference there. At
       typ, slow and fast the same figure is 117 to 149 uV, equal in every step
       direction, so it is a static difference, not yet separated from settling.
       tb_ladder: every mid-rail step within 0.35 mV of its node (half a step is
       0.565 mV) when read 62.72 ns after the edge, later than the logic reads (RT5). The offset sigma rose (cmp_mismatch, open). Locked rows on the
       blocks bench in the CI run of d682165: zdiff_cold 102.2 ohm and rlm_cold 0.9988
       (codes 20/20), zdiff_hot 101.4 ohm and rlm_hot 0.9993 (codes 8/10).
       tb_ladder reads at the logic's times since RT5 (worst +0.50 mV at ss, 1.14 V,
       -40 C on commit ebe50b8), and the impedance codes moved with RT7. The strobe at
       slow and cold is mended, with a worst decision of 2.38 ns there, zdiff_cold
       101.5 ohm and rlm_cold 0.9988 at codes 21 / 20, and zdiff_hot 100.7 ohm and
       rlm_hot 0.9993 at codes 9 / 10 (blocks bench, clean-clone CI run of 9c242dc),
       while the held difference is still not separated from settling. The offset
       sigma, open then, was measured at slow and fast and its limits set from it
       (RT6).
   * - RS2
     - The stuck limits (3 codes in tx_zcal, 11 taps in tx_ltrim) flagged a good
       comparator with 6 mV of offset at slow, and at 6.5 mV the level trim stopped at
       its reset levels, about 1.6 % of good parts.
     - Limits from a good comparator at 3 sigma of its own offset: 6 codes of the
       smallest zq or rpu step (3.06 mV at slow) for 8.1 mV at vdd/2, and 19 taps of
       vdd/1008 for 10.7 mV at vdd/4, where the resized comparator's sigma is 3.6 mV.
     - Logic-bench cases offset_8mv (no flag, levels 0 21 42 63) and band_limit (6
       codes no flag, 7 codes stuck) on the typ, slow and fast tables; stuck_high and
       stuck_low still flag. Fault logic_band_limit is caught at every corner.
       RT6 has since raised the limits to 7 codes and 29 taps. Mended, with offset_8mv
       and band_limit passing in the logic bench of the clean-clone CI run of 9c242dc (0
       failures in 3202 checks) and logic_band_limit caught with 27 failed checks in the
       faults stage of the clean-clone CI run of 8a93a2f.
   * - RS3
     - tx_zcal's (low + high) >> 1 returned the first code past the crossing on an empty
       or even band, so the code was one step strong at every corner and Zdiff always
       under 100 ohm (98.3 to 99.1).
     - The crossing is taken at (low + high - 1)/2 and the nearest code is returned. A
       half-code tie, which one decision a code cannot split, goes to the lower code.
     - Logic-bench case zcal_fraction: targets at x.30 and x.70 with +-2 mV of offset,
       and x.30 with none, are found within half a code; x.70 with no offset gives the
       lower code, 0.7 of a code weak, a stated limit. Codes on the block tables are now
       14/14, 24/24 and 5/6 (typ, slow, fast), and Zdiff 101.1, 101.6 and 100.9 ohm
       (blocks bench, CI run of d682165).
       Mended, and since RT7 the codes are 15 / 14, 25 / 24 and 6 / 6 with zdiff at
       100.4, 101.0 and 100.1 ohm (blocks bench, clean-clone CI run of 9c242dc).
   * - RS4
     - tx_ltrim's path from the entry register through the candidate decode
       (entry_level, entry % 7), the mux of measured levels and 3 M(candidate) - 2 M(0)
       into partial arrived at 6.41 ns against 3.90 ns after clock-tree synthesis at slow
       with a 5 % derate (-2.51 ns; -2.79 ns and 719 endpoints after global routing).
     - Every sum and compare of the level search, the top-code close and the level store
       goes through one 16-bit adder whose inputs are registers, a byte a ck312 cycle with
       the carry held between. The candidate and top indices are registered before the
       mux of measured levels, and the operand is stored complemented for a subtract. An
       entry takes 17 cycles (3 before), a close 9 and a store 5, 468 cycles (1.5 us) more
       over a trim of all eleven codes. No multicycle exception is used.
     - Logic bench at typ on fc177bc: failures 0, checks 1681, no-fit flags 18, reset
       unknown bits 0, as before. Pre-layout OpenSTA on a Yosys netlist (slow Liberty,
       ck312 3.2 ns, ideal clock, 5 % late derate, no wire load): tx_ltrim's worst register
       path in tx_logic went from -2.23 to -0.28 ns, and tx_ltrim synthesised alone from
       -2.35 to +0.64 ns. The routed flow (rows setup_slack_slow and
       setup_slack_fast) found the rest of tx_logic short too, and it was pipelined the
       same way (see Review of the routed logic). On commit 7899bb3 the routed logic
       has +0.054 ns of setup slack at slow, on d[2], and +0.681 ns at fast.
       Mended with RL1, and after RT1 and RT5 the routed logic has +0.226 ns of setup
       slack at slow and +1.410 ns at fast (flow bench, clean-clone CI run of 9c242dc).
   * - RS5
     - The pad's 10 ps duty-cycle error was made in tx_merge4, whose NOR output rose
       through 22 fF in 153 ps against 101 ps falling.
     - The NOR's pull-up and pull-down both at 1.1 times (2.2 and 1.98 um), which keeps
       its switching point, and the NOR redrawn with its inner nodes and outputs on
       neighbouring columns. Moving it beside the NAND would lengthen a pulse line in
       the one-row 4:1 stage (46 ps of edge spread at typical in a trial).
     - tb_mux41: 0 wrong bits, duty-cycle error 6.5, 3.6 and 1.4 ps (typ, slow, fast),
       -0.8 to 6.9 ps over five mismatch seeds at slow. padpd: the bit at the pad
       within -2.3 to +4.6 ps at the three corners. tx_seg_t's own configuration passes
       with the redrawn NOR.
       Mended, and RT9 has since measured the differential bit at the pad within -0.25
       to +1.12 ps at fifteen corners (make pad-duty on commit 02b24f2, schematic).
   * - RS6
     - The bench clock model carried schematic loads only, so tb_pgen, tb_mux41 and
       padpd.py ran on 36 ps clock edges. The drawn segment carries 103 to 120 fF of
       clock wire a phase, and with that on all seven slices the old tx_clkbuf gave 98
       ps edges at slow.
     - tx_mux41 carries half of the segment's extracted clock wire a phase, for the
       binary slices too, and the bench clock model carries a whole segment's at every
       tap. tx_clkbuf's last three stages are 1.5, 2.2 and 2.6 times wider.
     - tb_clkbuf: edges 37.6, 53.2 and 27.2 ps (aim 54 ps at slow), windows 1.9, 5.8 and
       3.5 ps, B-to-T 3.7, 4.0 and 3.4 ps; windows 3.8 and 7.4 ps at slow and cold and at
       fast, hot and low supply. tb_pgen moved by at most 0.9 ps. The buffers' supply at
       typical rose from 6.05 to 8.72 mW on the same loads, and the lane's power at
       typical from 30.5 to 34.6 mW (CI run of d682165).
       Mended, and the lane's power at typical is 34.8 mW in the clean-clone CI run of
       9c242dc (limit 60 mW).
   * - RS7
     - Power at typical split as legs 11.8 mW, pre-drivers and last stages 9.1 mW,
       pulse generators and merges 5.1 mW (budget 3 mW), clocks 3.2 mW and serialisers
       0.5 mW. Node a of every generator toggles each cycle whatever the data, and the
       binary slices carry 20 dummy gate units a side.
     - Not a row failure (34.8 mW against 60 mW). The split goes into the porting
       report, and the savings are later work.
     - `make power-split` (benches/power_split.py) on commit f0e2fcd at typical, the
       lane's own deck with a supply for each block class, T segments extracted:
       legs 12.72 mW (SST floor 11.87 mW), pre-drivers 4.49 mW, last-stage gates
       3.50 mW, pulse generators 3.37 mW and merges 1.65 mW (5.02 mW against the
       3 mW budget), clock buffers 8.68 mW, serialisers 0.51 mW, total 34.93 mW
       (6.99 pJ/b). With every d pin low the pulse generators still draw 3.30 mW.
       tests/test_power.py and tests/test_power_split.py. Reported in the porting
       report's Energy section. Open as later work: the pulse generators and merges
       stay over their 3 mW budget and the clocks over their 5 mW, and nothing was
       changed to save power.
   * - RS8
     - PRBS15 from its all-ones seed, judged over the lane's 130 symbols, sends the
       four levels 74, 3, 26 and 27 times and never sends three of the sixteen level
       pairs, so a run with no error hardly tests the eyes beside level 1. The judge
       did not look.
     - The judge fails unless every level is judged at least 24 times and every level
       pair at least 4 times. LANE_PRBS and LANE_JUDGED, which sign-off never sets,
       send PRBS15 from 0x7FFF and judge the fewest symbols that meet the counts (329).
     - tests/test_lane_judge.py and tests/test_lane_stream.py: PRBS7 over 130 symbols
       passes (levels 32 to 34, every pair 7 times or more), PRBS15 over 130 and over
       328 fails, over 329 passes, and hand-made streams one pair or one level short
       fail. `make lane-prbs15` on commit 230c116 at typical (T segments extracted,
       the rest schematic): 0 errors in 329 judged symbols (738.6 bits simulated),
       smallest eye 108.8 mV and 0.534 UI against 120.2 mV and 0.533 UI on PRBS7, the
       model 1.4 % high on the same stream (doc/prbs15.rst). Mended at typical. A run
       this short proves no error rate, and PRBS15 was not run at slow or fast.

Review of the routed logic
--------------------------

The first routed run of tx_logic (flow bench, slow Liberty corner, RCX extraction,
5 % derate) missed setup by 2.64 ns on 437 endpoints, with the RS4 path worst. The
cases below were found there, in pre-layout OpenSTA runs of a Yosys netlist, and by
reading the SDC against the block benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and its state
   * - RL1
     - Besides the level search, the routed run missed setup at slow in the FFE table
       builder (the level and levels_used muxes, the negate and the 7 x 6 multiply in
       one cycle, -2.61 ns), the PRBS next state and the 32:8 words behind the mode
       decode (-2.13 and -2.10 ns), the register writes (-1.76 ns), the FFE sum
       (-1.29 ns), the sequencer's count (-0.50 ns) and the LUT read (-0.30 ns).
     - The table builder registers its operands and multiplies in two registered
       7 x 3 halves, an entry in eight cycles (512 for the table). tx_prbs runs its 64
       steps as fixed parity masks with registered mode decodes. A register write is
       sampled at the port and checked and stored on the next edge, with a one-hot
       enable for each register. The sequencer's count advances in two ten-bit halves.
       The trim codes leave from flops. No multicycle or false-path exception was added.
     - Logic bench at typ on commit 17ada42: failures 0, checks 1681, no-fit flags 18,
       reset unknown bits 0, with the data path's 3 ck312 cycles from capture to d.
       Routed figures in RS4's row and the README.
       Mended, with the logic bench at 0 failures in 3202 checks and the routed logic at
       +0.226 ns of setup slack at slow and +1.410 ns at fast (clean-clone CI run of
       9c242dc).
   * - RL2
     - tx_strobe read cmp_out at the edge that ends the one-cycle strobe, 3.2 ns after
       the flop that raises cmp_clk. tb_cmp gives a decision at 1 mV in 2.65 ns at slow
       from the comparator's own clock pin, and the routed cmp_clk reaches the port 1.81
       ns after ck312 at the slow Liberty corner, so a decision near the flip point came after the read and
       tx_cmp's SR latch still held the strobe before.
     - cmp_out is read one edge later, 6.4 ns after the strobe rises, and code, swap
       and cal_sel change one edge after that. The taps and samplers settle for 17
       cycles (54.4 ns) before the next strobe, 18 before.
     - tb_calmux with cal_sel changed 9.6 ns after the strobe: settling 49.9, 16.9 and
       35.4 ns (typ, slow, fast) and 19.2 ns slow and cold, of 54.4 ns. tb_cmp: decision
       times unchanged, at least 0.9994 of a 1 mV toggle held (0.9996 before). The
       blocks bench still updates its search input 5 ns after the strobe and reads
       before the logic does, which is the harder case for the comparator.
       Mended, and the routed cmp_clk leaves 1.743 ns (slow) and 0.777 ns (fast) after
       ck312, within the 2.2 ns bound of RT4 (flow bench, clean-clone CI run of
       9c242dc).
   * - RL3
     - A combinational read from reg_address to reg_read_data took about 1.8 ns at
       slow against the 1.2 ns that the register port's budgets leave.
     - The address is registered at the port and the read mux after it, so a read
       returns two ck312 edges after its address (doc/logic.rst). The logic bench's
       read waits for it, and keeps the phase to clk_word at which bring-up returns.
     - Routed setup slack of the register port in the flow run of RS4's row.
       Mended, and the routed logic's worst setup slack over every path, the register
       port's included, is +0.226 ns at slow (flow bench, clean-clone CI run of
       9c242dc).
   * - RL4
     - d had to change between 0.6 and 1.6 ns after the ck312 port edge, a delay ratio
       of 2.67, while the Liberty corners' delays differ by about 2.45, and the routed
       clock reaches the d registers 0.06 to 0.11 ns sooner than the flow's estimate.
     - Three attempts in the flow (hold margins of 0.1 and 0.15 ns, wire estimates
       scaled to the extraction) left -0.018 to -0.061 ns. The 0.6 and 1.6 ns bounds
       were two fixed launches of tb_ser84, not the circuit's edges (RT1).
     - Mended by RT1: with the searched window (0.53 and 3.07 ns) hold slack is
       +0.060 ns at fast.
       Now, after RT5's lead, hold slack is +0.047 ns at fast and +0.348 ns at slow
       (flow bench, clean-clone CI run of 9c242dc), so the case stays mended.
   * - RL5
     - The lane drives d at the launch delay of a sg13g2_dfrbp_1 behind a delay gate
       and two buffer levels at its analog corner: 1.01 to 1.04 ns at slow and 0.53 to
       0.54 ns at fast. The routed logic launches d later at both (README).
     - Not changed. The lane decodes every symbol at fast with d launched earlier than
       tb_ser84's 0.6 ns bound.
     - Open. Driving the lane's d at the routed delays needs the flow's figures at the
       analog corners, which the flow does not time.
       Since RT1 the launch can be judged against tb_ser84's searched windows. The
       routed d (1.271 to 1.628 ns at slow, 0.577 to 0.721 ns at fast, flow bench in the
       clean-clone CI run of 9c242dc) and the lane's own launch (1.01 to 1.04 ns at
       slow, 0.53 to 0.54 ns at fast, and 0.72 to 0.74 ns at typical, lane bench in the
       clean-clone CI run of 041677b) lie inside the windows of 323 to 3,331 ps at slow,
       185 to 3,275 ps at fast and 240 to 3,299 ps at typical (make ser84-window,
       schematic), each by more than 0.2 ns on both sides, the margin that the SDC keeps
       for the ck312 skew between the logic and tx_top and for d's routed edges. The
       flow times no typical corner and no crossing, so the routed d has no figure
       there, and the lane has not been run with d at the routed delays. Not a fault
       since RT1, because the 8:4 decodes every bit at the lane's launch and at the
       routed launch at both corners that the flow times.

In one trial run the clk_word tree's root buffer drove 16 loads, against the Liberty
fanout limit of 8. In the run of commit 7899bb3 no clock net drives more than 8, read
from the routed database, but the SDC sets no fanout limit, so no check holds it.

The strobe and trim outputs (cmp_clk, cal_sel, tap_sel, cmp_swap) still pass through
selects on the loops' busy flags. cmp_clk is the OR of the strobe timers' own flops,
and only one timer runs at a time while an idle one holds its strobe low, so it
cannot glitch. The others change one edge after a read, 54.4 ns before the next
strobe.

Review of the routed logic against its benches
----------------------------------------------

The lane with the routed logic was reproduced from a clean clone, and the bounds that
the benches hand the logic and the calibration were read again. The cases below were
shown there. In each, a bench's assumption, not the circuit, had set a bound.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, and its state
   * - RT1
     - tb_ser84 ran d at two fixed launches (0.6 ns at fast, 1.6 ns at slow) and never
       searched for an edge, and the SDC took those two points as d's window. tx_latch
       closes on ck312 at tap B0, 0.15 ns (fast) to 0.28 ns (slow) after the pin, so the
       circuit decodes from far earlier to far later launches. hold_slack_fast's
       -0.026 ns and RL4 were measured against a bound the circuit does not have.
     - benches/ser84_window.py searches the earliest and latest launch from the ck312 pin
       at which every bit decodes with every held node within a tenth of vdd of its
       rail, to 10 ps or better from a bracket checked on both sides. The windows are
       240 to 3,299 ps (typ), 323 to 3,331 ps (slow), 185 to 3,275 ps (fast), 305 to
       3,325 ps (ss, 1.14 V, -40 C) and 228 to 3,299 ps (ff, 1.14 V, 125 C). The SDC's d
       bounds take the latest earliest edge and the earliest latest edge with 0.2 ns
       kept back each side (0.53 and 3.07 ns), for the ck312 skew between the logic and
       tx_top and d's routed edges.
     - `make ser84-window` (schematic; slow, fast and typ in one run, the two crossings
       in another, commit 2987f46). Flow bench on commit 05fef55: hold slack +0.060 ns at
       fast and +0.354 ns at slow, setup slack +0.209 ns at slow (ffe.history to
       ffe.codes, no longer d) and +1.412 ns at fast, d at 0.590 to 0.712 ns (fast) and
       1.286 to 1.592 ns (slow). Mended; hold_slack_fast is met.
       Still mended, and after RT5's lead the flow bench in the clean-clone CI run of
       9c242dc gives hold slack of +0.047 ns at fast and +0.348 ns at slow, setup slack
       of +0.226 ns at slow and +1.410 ns at fast, and d at 0.577 to 0.721 ns (fast) and
       1.271 to 1.628 ns (slow).
   * - RT2
     - tx_seq ended a step on count == limit and read the limit from its register every
       cycle, so a time-out written below the running count (pads never up,
       TIMEOUT_WAIT lowered to 300 at count 600) ended the step only when the 20-bit
       count wrapped, 3.35 ms later.
     - The count is compared as count >= limit, in two registered ten-bit halves. A
       lowered time-out ends its step with its flag on the fourth edge after the edge
       that samples the write (12.8 ns).
     - Logic-bench cases timeout_lowered_zcal, _wait, _ltrim and _lut, and
       timeout_edges, on the typ tables. The old sequencer failed 20 of 85 checks in
       them, the new one none (tb/run.py on commit 988803c). Mended. The routed timing
       is in RT1's flow run.
       Still mended, and the cases pass in the logic bench of the clean-clone CI run of
       9c242dc (0 failures in 3202 checks).
   * - RT3
     - TIMEOUT_LUT at 512, the build length, flagged a normal build as timed out:
       lut_build was issued at count 1, busy rose at 2 and fell at 514.
     - The build is issued on the step's entry, like the other loops' starts. A
       time-out of N now ends its step on edge N + 2 after the entry, so the impedance
       loop, the pads wait and the build get exactly N cycles. The smallest values
       that never end a good run were 2564 (impedance), 512 (LUT) and a counted bound
       of 67,326 (level trim), in doc/logic.rst; the strobe timer's lead (RT5) has since
       made them 2684 and 68,206.
     - Logic-bench cases lut_timeout_minimum (512 no flag and the model's slice words,
       511 flagged) and zcal_timeout_minimum (2564 no flag with a stuck comparator,
       2563 flagged; 2684 and 2683 since RT5). Mended.
       Still mended, and the cases pass at 2684 and 2683 in the logic bench of the
       clean-clone CI run of 9c242dc (0 failures in 3202 checks).
   * - RT4
     - The flow bench read neither cmp_clk.rpt nor check_setup.rpt, so no unconstrained
       endpoint or unclocked register could fail it. cmp_clk's output delay of 0 admitted
       a strobe up to 3.2 ns after ck312, while cmp_out's 2.4 ns input delay rested on
       the strobe leaving by about 1.8 ns. The SDC's register-port comment said a read
       returns at the next edge.
     - The bench fails on every check_setup finding but the forwarded clock clk_word,
       whose port has no data check, and prints ck312 to cmp_clk at both corners.
       cmp_clk must leave by 2.2 ns. tx_cmp decides within 2.65 ns of its clock pin at 1
       mV (tb_cmp at slow), so cmp_out's input delay is 1.65 ns against the edge before
       the read. check_setup also listed rst_n without an input delay, which it now has.
       The register-port comment says a read returns two edges after its address.
     - Parser tests on passing, failing and garbled check_setup reports and on a
       cmp_clk report (tests/test_flow_reports.py). Flow bench on commit 05fef55:
       cmp_clk at 1.767 ns (slow) and 0.788 ns (fast), check_setup lists only clk_word.
       Mended.
       Still mended, and in the clean-clone CI run of 9c242dc cmp_clk leaves at 1.743 ns
       (slow) and 0.777 ns (fast) and check_setup lists only clk_word (flow bench).
   * - RT5
     - tb_ladder reads its mid-rail check 62.72 ns after the tap_sel edge, but the logic
       changes tap_sel 9.6 ns after the strobe rises, so the tap has 54.4 ns. At ss,
       1.14 V, -40 C the 223 to 64 step sits 0.59 mV from its node at 54.4 ns, over
       half a step (0.565 mV).
     - tb_ladder now reads the comparator's hold node, on the loaded ladder, at each
       step's own time before the strobe that reads it, counted from the RTL: a one-tap
       sweep step has 17 cycles (54.4 ns); a pad change and the restart from tap 0 after
       a hold had 17 or 18; cal_en rising had 18 or 19 before the first strobe of the
       impedance loop or of the pads-up wait. The hold wait covers only the change of
       group, because the sweep's restart to tap 0 comes 17 cycles before its first
       strobe. At those times the jumps missed half a step at typical and slow and cold
       (64 to 128 at a pad change 16.6 mV off at ss, 1.14 V, -40 C, and vdd/2 after
       cal_en 22.8 mV off). The tap's 16 to 21 kohm is mostly the string's own Thevenin
       resistance, so a wider switch cannot help. The strobe timer gained a lead of whole
       periods with no strobe after a restart: two for the level trim's sweeps (182.4
       ns) and three after cal_en (249.6 ns). The impedance loop's longest run grew from
       2564 to 2684 cycles and the level trim's counted bound from 67,326 to 68,206;
       the smallest TIMEOUT_WAIT is 80 cycles plus the pads' rise.
     - tb_ladder at typ, slow, fast and ss, 1.14 V, -40 C on commit ebe50b8: every step
       within half a step, worst -0.15, -0.25, -0.10 and +0.50 mV (sweep step 119 to
       120 at slow and cold, against 0.565 mV); the commit before it (8973dd5) shows
       nine misses at typical and at slow and cold. The blocks bench's decode check
       reads at 54.4 ns (-0.23 to +0.43 mV over five corners). Logic bench on 818d09c:
       failures 0, checks 3202, zcal_timeout_minimum at 2684 (no flag) and 2683
       (flagged). Flow in the clean-clone CI run of 9c242dc: setup +0.226 / +1.410 ns,
       hold +0.348 / +0.047 ns (slow / fast), 11,056 cells. Mended. The swapped read
       was not run; the deck holds the swap straight.
       tb_ladder has not been run at the new read times at ss_bcs, ff_wcs and
       fast_hot_low. Still mended, with tb_ladder within half a step at typ, slow, fast
       and ss, 1.14 V, -40 C on commit ebe50b8 and the blocks bench's decode check at
       -0.23, +0.43 and +0.29 mV in the clean-clone CI run of 9c242dc.
   * - RT6
     - The level trim's stuck limit of 19 taps was set from exactly three sigma of a
       sigma taken over five seeds (3.6 mV at vdd/4). On the fast, hot, low-supply
       tables a constant 10.9 mV offset raised ltrim_stuck and ltrim_unfit on a good
       part.
     - The comparator's own offset was taken over 30 seeds at each common mode (3.10,
       2.24 and 2.69 mV at vdd/4, vdd/2 and 3vdd/4, upper 95 % chi-squared bounds
       3.97, 2.87 and 3.45 mV). Each limit passes the offset that a good part exceeds
       in 0.1 % of cases at the upper bound: 7 codes in the impedance loop (9.43 mV at
       vdd/2, 3.05 mV steps) and 26 taps in the level trim (14.55 mV, the 0.025 % point
       at each of the four group common modes).
     - `make cmp-mismatch` over seeds 1 to 30 (schematic at typical, about 9,150 CPU
       s). Logic-bench cases flag_offset and trim_flag_offset of each sign, band_limit
       (7 codes, 8), trim_band_limit (26 taps, 27; now 29, 30), stuck_high, stuck_low,
       trim_stuck_high and trim_stuck_low on every corner's and crossing's tables, 0
       failures (logic bench on commit 0dfe614). Mended at typical. The sigma at the
       other corners is not measured.
       Mended at typical, with every case passing in the logic bench of the clean-clone
       CI run of 9c242dc (0 failures in 3202 checks). Then `make cmp-mismatch` ran
       seeds 1 to 30 at slow and fast (commit eb8b74c, schematic, 3,307 and 3,521 CPU
       s): upper 95 % bounds 4.06, 3.21 and 3.89 mV at slow and 4.32, 2.78 and 3.36 mV
       at fast, every seed deciding within 2.675 ns of the 3.2 ns strobe. The
       impedance loop's 7 codes still pass slow's 10.57 mV (10.66 mV at slow's
       smallest step). The level trim's 26 taps did not: fast's 15.82 mV gives a
       31.64 mV band, which covers 29 taps on the ladder's real steps at 1.14 V, so
       26 taps would flag about 0.1 % of good parts or more. The limit is now 29 taps
       (commit f3d6402), and a 30th tap needs 16.38 mV or more at every corner.
       trim_flag_offset runs at +-15.82 mV and trim_band_limit at 29 and 30 taps, 0
       failures in 3202 checks (logic bench on f3d6402), and the planted
       logic_band_limit is still caught (15 failed checks). Mended at typical, slow
       and fast. The sigma at the two crossings is not measured, and slow's bound is
       taken there.
   * - RT7
     - On the slow-cold tables with no offset the impedance loop returned zpu / zpd 20 /
       20, against crossings of 21.72 (pull-up against the precision resistor) and
       20.81, and 7 / 10 against 8.64 and 10.66 at fast, hot and low supply. Both bands
       were empty, so each loop kept the lower code, and the pull-up, trimmed against
       the weaker pull-down code, lost its own half code on top.
     - The ladder has no tap within 60 mV of vdd/2, so decisions at whole codes cannot
       split a half code. The pull-down keeps the lower code, and its lost half code is
       carried into the pull-up's crossing before it is rounded, so the pull-up aims at
       the precision resistor. The error is a stated bound, over offsets up to 9.6 mV
       (past the 9.43 mV that the stuck limit lets through) on all five tables: zpd
       -0.97 to +0.59 of its crossing, zpu -1.03 to +1.08 of its crossing of the
       resistor, Zdiff -1.24 to +1.51 ohm in the model.
     - `make zcal-error` (offsets to 8.1 mV on commit 1ab33ab, to 9.6 mV with the
       figures above) and logic-bench cases zcal_crossings and
       zcal_fraction on every corner's and crossing's tables; the old loop failed 9
       checks on each crossing. Zero-offset codes from blocks_rtl: 21 / 20 and 8 / 10
       at the crossings (20 / 20 and 7 / 10 before). The blocks bench on its measured
       offsets, in the clean-clone CI run of cb46b44, found 21 / 20 (Zdiff 101.5 ohm)
       and 9 / 10 (100.7 ohm), against 20 / 20 (102.2 ohm) and 8 / 10 (101.4 ohm)
       before. Mended as a stated bound.
       Still mended as a stated bound, and the clean-clone CI run of 9c242dc gives the
       same 21 / 20 (zdiff_cold 101.5 ohm) and 9 / 10 (zdiff_hot 100.7 ohm).
   * - RT8
     - The blocks bench's model eye starts its stream with every slice off and judges
       from symbol 8, before the channel's tail has settled: 94.6 mV at slow, where
       the lane's own start-up gives 108.4 mV.
     - The row is now judged on the lane's start-up: model/eye.py's start_up_eye sends
       the lane's 152-symbol stream after the lane's own 12 codes of 0, from a held
       level, and judges the lane's 130 symbols. The lane bench calls the same function
       with the same arguments, so the row and the lane's model figure are one
       computation, and the row's source says so. The channel's loss can be set for a
       run outside sign-off (LANE_CHANNEL_LOSS_DB), with the taps retrained.
     - Blocks bench, T segments extracted: 117.9, 108.8 and 125.0 mV (typ, slow, fast;
       commits 5948311, 6f85ea8, 534fb80), against 102.8, 95.0 and 108.8 mV before.
       `make model-vs-lane` at slow on 5948311: on 8 dB the model gives 108.8 mV and
       0.562 UI, the lane 112.4 mV and 0.502 UI; on 12 dB (taps 0, 44, -20) 68.5 mV
       and 0.460 UI against 64.1 mV and 0.412 UI with 0 errors in 130 symbols, where
       the old row gives 37.8 mV. At 12 dB the model is 4.3 mV optimistic. The 12 dB
       channel here is the stripline with its skin coefficient refitted; the lane's
       figure differs from the 68.0 mV of the shared review, whose channel was not
       read. Test of a known tail that changes the eye by a computed amount
       (tests/test_eye.py). Mended. trunk_section_kohm still moves the row, to
       -219.1 mV at slow (blocks on 534fb80 in a patched copy).
       Still mended, with the row at 117.9, 108.8 and 125.0 mV in the clean-clone CI run
       of 9c242dc and trunk_section_kohm caught by it at -219.1 mV at slow in the
       faults stage of the clean-clone CI run of 8a93a2f.
   * - RT9
     - At the kit's skewed process corners the single-ended bit at the pad runs from
       -18.1 ps (sf, 1.14 V, 125 C) to +17.3 ps (fs, 1.14 V, -40 C), and the 4:1
       stage's duty-cycle error reaches +15.1 ps.
     - The differential bit, padp less padn at its zero crossings, which is what the
       link carries, was measured before any circuit change. The two sides err alike,
       so the difference stays within -0.25 to +1.12 ps at all fifteen corners, with
       and without the pull-down, against the 10 ps the plan allows a window. No
       circuit was changed. The single-ended error remains as a common-mode spike at
       each edge, 14.7 to 41.3 mV peak to peak a side against a swing of 230 to 256 mV,
       which no row of the specification limits, and the 4:1 stage's own error (+15.1
       ps at fs, 1.14 V, -40 C) reaches the pads only as that common mode.
     - `make pad-duty` (benches/pad_duty.py; padpd and tb_mux41 at the three corners,
       the four crossings and the eight skewed corners, schematic, commit 02b24f2,
       2,673 CPU s, 0 wrong bits). Tests of the differential measurement on known edges,
       swapped sides and garbled records (tests/test_padpd.py). Closed by measurement.
       pad_duty_cycle_crossings has left signoff/pending.
       Closed as no fault, because the differential bit that the link carries stays
       within -0.25 to +1.12 ps at all fifteen corners and no row of the specification
       limits the common-mode spike.

Crossed corners
---------------

The specification's ranges (supply 1.2 V +-5 %, junction -40 to 125 C) also allow
corners that the locked ones never reach: slow transistors cold, fast transistors hot
at low supply, and passives moving against the transistors. `make crossed-corners`
(benches/crossed.py) runs every block testbench once at four such crossings, outside
CI. It writes each crossing's model header, runs each bench in its own folder under
build/runs, two at a time with one thread each, and prints each bench's key figures.
A run that failed is printed as failed with its first error line. No cell uses an
HBT, so the headers carry no HBT corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Junction
     - rppd and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs

The kit's skewed process corners (sf and fs, each at 1.14 and 1.26 V and at -40 and
125 C, with typical passives) are a second table in benches/crossed.py, run with
`crossed.py --skewed`, so that `make crossed-corners` keeps its four crossings. tb_leg
gave their trim codes (13 to 18 on both loops), and `make pad-duty` runs padpd and tb_mux41
there (RT9).

The figures below come from one run of `make crossed-corners` on the schematic, with
the testbenches and cells of this revision, read back from its logs with
`crossed.py --report`. tb_cmp and tb_driver were run again at the crossings with
the cells of this revision (`crossed.py --bench`). tb_calmux was run there with the
comparator before its hold capacitors, which load the mux's output: at the slow
corner the settling at the sampler went from 20.2 to 51.2 ns of the 57.6 ns
available once they were in, so its crossing figures are not those of this
revision.

.. list-table::
   :header-rows: 1

   * - Testbench and figures
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - tb_leg, codes for 50 ohm (up / down), spare after the offset
     - 22 / 21, 7.5 (5.69 after a 10.92 mV offset)
     - 9 / 11, 7.5 (6.31)
     - 12 / 12, 10.5 (9.25)
     - 19 / 19, 10.5 (9.14)
   * - tb_replica, zq and rpu codes
     - 21, 22
     - 11, 9
     - 12, 13
     - 20, 20
   * - tb_driver at the crossing's tb_leg codes, swing, untrimmed RLM, worst
       slice-to-slice spread rising / falling
     - 1.143 Vppd, 0.997, 7.6 / 5.4 ps
     - 1.144 Vppd, 0.998, 4.4 / 4.5 ps
     - 1.145 Vppd, 0.996, 8.1 / 5.8 ps
     - 1.261 Vppd, 1.000, 4.1 / 3.0 ps
   * - tb_pgen, window, fall time with / without the pull-down
     - 391.3 ps, 38.1 / 39.0 ps
     - 391.0 ps, 30.9 / 35.3 ps
     - 391.7 ps, 41.6 / 45.0 ps
     - 394.0 ps, 23.6 / 25.6 ps
   * - tb_mux41, wrong bits, edge spread
     - 0, 3.4 ps
     - 0, 7.5 ps
     - 0, 5.3 ps
     - 0, 4.0 ps
   * - tb_ser84, wrong bits, capture margin, held-node droop
     - 0, 474 ps, 17 mV
     - 0, 446 ps, 25 mV
     - 0, 472 ps, 25 mV
     - 0, 438 ps, 11 mV
   * - tb_clkbuf, window error, trunk skew
     - 1.5 ps, 0.90 ps
     - 4.0 ps, 0.89 ps
     - 2.4 ps, 0.84 ps
     - 1.5 ps, 0.98 ps
   * - tb_ladder, worst tap error, decode misses, settling
     - -0.044 LSB, 0, 43.4 ns
     - +0.018 LSB, 0, 38.1 ns
     - -0.034 LSB, 0, 39.2 ns
     - -0.030 LSB, 0, 42.2 ns
   * - tb_calmux, worst on-resistance, settling at the sampler to a tenth of a tap,
       open-switch error, kickback at the pad
     - 88.6 kohm, 15.0 ns, 0.00001 tap, 0.05 mV
     - 7.9 kohm, 17.2 ns, 0.18 tap, 0.16 mV
     - 25.7 kohm, 20.2 ns, 0.014 tap, 0.07 mV
     - 8.7 kohm, 8.6 ns, 0.0002 tap, 0.22 mV
   * - tb_cmp, worst decision at 1 mV, worst offset (either order)
     - 65.7 ns at vdd/2 (one strobe late), 0.31 mV
     - 1917 ps, 0.34 mV
     - 2559 ps, 0.39 mV
     - 1360 ps, 0.37 mV

After the calibration front end was resized (RS1), the merge NOR widened (RS5) and the
clock loads put on the block benches (RS6), every testbench ran again at the
crossings on the schematic, three at a time (`crossed.py --bench`), and the rows below
come from those runs (`crossed.py --report`). tb_leg gave the same codes as above, and tb_replica the
same zq and rpu codes.

.. list-table::
   :header-rows: 1

   * - Testbench and figures, resized cells
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - tb_cmp at the logic's timing, worst decision at 1 mV, least share of a
       toggle held
     - 2349 ps, 0.9996
     - 1989 ps, 0.9999
     - 2639 ps, 0.9997
     - 1405 ps, 0.9998
   * - tb_calmux, worst on-resistance, settling at the sampler, held difference after
       a 4 mV step onto vdd/2, open-switch error, kickback at the pad
     - 18.1 kohm, 19.1 ns, 38 uV, 0.000002 tap, 0.16 mV
     - 4.3 kohm, 38.5 ns, 113 uV, 0.24 tap, 0.60 mV
     - 7.3 kohm, 16.6 ns, 148 uV, 0.014 tap, 0.24 mV
     - 3.5 kohm, 33.9 ns, 119 uV, 0.0002 tap, 0.59 mV
   * - tb_clkbuf with the drawn clock wire, window error, trunk skew
     - 3.8 ps, 4.0 ps
     - 7.4 ps, 3.5 ps
     - 5.5 ps, 3.4 ps
     - 3.7 ps, 4.1 ps
   * - tb_ladder, worst tap error, decode misses, worst mid-rail step, settling
     - -0.044 LSB, 0, -0.34 mV, 54.4 ns
     - +0.004 / -0.029 LSB, 0, -0.10 mV, 50.4 ns
     - -0.048 LSB, 0, -0.09 mV, 52.0 ns
     - -0.029 LSB, 0, -0.24 mV, 52.9 ns
   * - tb_driver at the crossing's tb_leg codes, swing, untrimmed RLM, worst
       slice-to-slice spread rising / falling, Zdiff over the four levels
     - 1.143 Vppd, 0.997, 7.7 / 2.9 ps, 99.7 to 100.2 ohm
     - 1.144 Vppd, 0.998, 4.4 / 2.5 ps, 99.4 to 99.9 ohm
     - 1.145 Vppd, 0.996, 8.1 / 3.5 ps, 99.5 to 100.7 ohm
     - 1.261 Vppd, 1.000, 4.1 / 2.4 ps, 99.9 to 100.1 ohm
   * - tb_pgen with the drawn clock load, window, fall time with / without the
       pull-down
     - 395.6 ps, 63.7 / 70.7 ps
     - 391.8 ps, 48.2 / 58.0 ps
     - 395.3 ps, 66.4 / 76.2 ps
     - 395.7 ps, 38.4 / 44.9 ps
   * - tb_mux41 with the widened NOR and the drawn clock load, wrong bits, edge
       spread, duty-cycle error
     - 0, 17.2 ps, 11.2 ps
     - 0, 7.8 ps, -3.4 ps
     - 0, 9.3 ps, 4.1 ps
     - 0, 4.3 ps, 1.7 ps
   * - tb_ser84, wrong bits, capture margin, held-node droop
     - 0, 452 ps, 11 mV
     - 0, 430 ps, 22 mV
     - 0, 452 ps, 22 mV
     - 0, 424 ps, 7.5 mV
   * - padpd at the crossing's tb_leg codes, the bit at the pad (padp / padn), edge
       spread, eye width of a segment side
     - +7.4 / +7.0 ps, 16.8 ps, 383.2 ps
     - -10.1 / -9.6 ps, 14.0 ps, 386.0 ps
     - +0.0 / -0.6 ps, 9.8 ps, 390.2 ps
     - -2.0 / -1.5 ps, 5.5 ps, 394.5 ps

padpd ran at the crossings on the schematic with `python3 benches/padpd.py CROSSING`,
once each, on commit a146f0c's cells.

The resized comparator decides within its strobe at every crossing. The wider mux
switches leak more at fast, hot and low supply: 0.24 of a tap on the selected input,
within the half tap that the level trim allows for each reading. The blocks bench
calibrates at slow and cold (zpu 20, zpd 20, Zdiff 102.2 ohm, RLM 0.9988) and at fast,
hot and low supply (8 / 10, 101.4 ohm, 0.9993), in the clean-clone CI run of a146f0c.

With the resized cells every block works at every crossing, within the margins that
the locked corners are held to, but for the duty cycle at the 4:1 stage and the pad:

- tb_ser84 decodes every bit at each launch time it runs there, with at least 424 ps
  between each capture edge and the edge that changes its data (1 UI planned).
- The buffer windows are within 7.4 ps of 1 UI and the trunks within 4.1 ps (10 ps
  planned for each).
- The ladder selects every code, its taps are within 0.048 LSB, every mid-rail step
  is within 0.34 mV of its node (half a step is 0.565 mV), and it settles in 54.4 ns
  at most, within the 64 ns strobe.
- The comparator decides within 2.64 ns of its 3.2 ns strobe at every crossing.
  Before RS1 it decided slow and cold at vdd/2 on the input of the strobe before,
  because at 0.57 V both its input samplers were near threshold and its hold
  capacitors did not follow the input.
- The trim range keeps at least 7.5 codes spare after a 1.5-code offset, against the
  three planned, and 5.69 after the 10.92 mV that RT6's bound gives (commit 13671d1).
- The mux's open switches leak 0.24 of a tap onto the selected input fast, hot and
  at low supply, the largest reading error of any crossing, within the half tap that
  the level trim allows for each reading.
- The slices' pad edges lie within 8.1 ps of each other (10 ps planned), and Zdiff is
  within 99.4 to 100.7 ohm at the crossing's own codes.
- The 4:1 stage keeps every bit, but slow and cold its output into the pre-driver has
  a duty-cycle error of 11.2 ps and an edge spread of 17.2 ps, against 3.6 and
  10.7 ps at the slow corner in the README.
- The bit at the pad moves from +7.4 ps slow and cold to -10.1 ps fast, hot and at
  low supply, against -2.3 to +4.6 ps at the locked corners after RS5. Without
  tx_pgen's pull-down the same chains give +18.9 and +1.8 ps there, so the pull-down's
  share of the falling edge moves with the crossing. The lane has no duty-cycle
  correction (a specified omission of the port), the eye width of a segment side
  stays at 383 ps or more, and this is not mended (signoff/pending,
  pad_duty_cycle_crossings). RT9 has since measured the differential bit, padp less
  padn, within -0.25 to +0.56 ps at the four crossings and the eight skewed corners
  (`make pad-duty` on commit 02b24f2, schematic), so the error stays in the common
  mode, and pad_duty_cycle_crossings has left signoff/pending.

Failures met
~~~~~~~~~~~~

None of the failures was in a circuit. Each was in a testbench's operating point.

- tb_ser84 and tb_clkbuf slow and cold: the operating point failed through gmin and
  source stepping and left every node at NaN. The held nodes of tx_ser84's dynamic
  latches float while the clocks stand still at time zero, and at ss and -40 C the
  leakage that would place them is too small for the solver. Both benches now tie
  every node to ground through 1 Tohm (rshunt), as the lane does. To show that the
  circuit was fine, `crossed.py --ramped` ran both again slow and cold without
  rshunt, with the supplies ramped from zero in 200 ps and no operating point. Every
  timing figure of both benches came out equal to the picosecond, the held-node droop
  within 0.09 mV and the 0 wrong bits the same. The supply power differed by 1.8 %
  (tb_ser84) and 0.3 % (tb_clkbuf), which was not traced further. At the locked
  corners rshunt leaves the benches' figures as they were: tb_clkbuf at typical gave
  a window error of 0.13 ps and a trunk spread of 0.90 ps, and tb_ser84 at slow a
  capture margin of 478 ps, the figures recorded in the README before the change.
- tb_ladder hot: at the decode and output-resistance operating points ngspice warned
  of a singular matrix at mux nodes between two open switches (xladder.c0_13,
  xladder.c1_5) before gmin stepping converged, and the bench treats the warning as a
  failure. The bench now uses rshunt, as the blocks bench does. At fast_hot_low and
  ss_bcs the figures with and without it agree within 0.0006 LSB in every printed tap
  error, 3 ps in settling and 0.2 nA in the disabled current. With slow passives
  (ff_wcs) the earlier run was still going when its table was made. Here it finished
  in about five minutes.
- tb_driver at ff_wcs: the operating point before the impedance's ac analysis warned
  of a singular matrix at the T0 slice's bit-4 pull-up gate (xt0n.u4) and then
  converged by gmin stepping, so the run counted as failed though it printed every
  figure. A copy with rshunt gave all 74 figures within 0.03 % of these, so this was
  numerics too, and tb_driver now uses rshunt.

tb_driver picks its trim code from the supply (25 at 1.14 V, 6 at 1.26 V). At the
crossings `make crossed-corners` now runs it at the codes that tb_leg found at the
same crossing in the same sweep, and it passed at all four with no warning (runs of
`benches/crossed.py --bench tb_leg --bench tb_driver`, schematic, with B0's seven
dummy gate-load units):

.. list-table::
   :header-rows: 1

   * - tb_driver at tb_leg's codes
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - Codes (up / down)
     - 22 / 21
     - 9 / 11
     - 12 / 12
     - 19 / 19
   * - Zdiff, outer and inner levels
     - 99.7, 100.2 ohm
     - 99.4, 99.9 ohm
     - 99.5, 100.7 ohm
     - 99.9, 100.1 ohm
   * - Worst slice-to-slice spread at the pad, rising / falling (plan 10 ps)
     - 7.6 / 5.4 ps
     - 4.4 / 4.5 ps
     - 8.1 / 5.8 ps
     - 4.1 / 3.0 ps
