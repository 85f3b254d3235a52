Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Each fault below was shown with a failing case, and the
plan was changed to remove it. No limit was eased. The last column says which test
or run covers the fault and whether it exists yet in this tree.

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
   * - DR2
     - Level trim that reads one pad only. A pull-up 1 % stronger than the pull-down
       moves padp's inner levels by 0.28 LSB while the differential levels stay
       exact, and at 3 % the trim moves both inner codes and RLM falls to about 0.91
       with no flag.
     - RLM rows
     - The comparator reads padp and padn, and the trim works on padp - padn.
     - Not built yet: the RTL bench case with a 3 % imbalance and the rlm_trimmed
       rows are pending.
   * - DR3
     - With half-LSB ladder taps, code 21 sitting at +0.17 LSB reads nearer code 20.
       The trim then picks a level 0.83 LSB off, RLM falls from 0.984 to 0.920 and a
       1 LSB flag stays quiet.
     - RLM rows
     - Quarter-LSB taps, the top code chosen from 61 to 63 with the inner codes, a
       code moved only on a gain beyond the reading error, and untrimmed linearity
       of 0.3 LSB carrying the row. Tightened further by R2 below.
     - Not built yet: RTL bench cases just off the tap grid, rlm_untrimmed beside
       rlm_trimmed. The driver testbench prints the untrimmed RLM at each corner.
   * - DR4
     - Level 0 sits at vdd/4, about 150 mV below an NMOS pair's threshold at fast and
       -40 C, so an NMOS-only comparator decides two to three decades slower and a
       stale decision sets wrong targets. A PMOS pair fails the same way at level 3.
     - RLM rows
     - StrongARM with complementary input pairs, strobe period stated against the
       worst decision time.
     - Not built yet (tx_cmp is pending).
   * - DR5
     - rppd is +12.3 % at slow and -10.8 % at fast. With switches at 1.5 times their
       share the slow leg needs +21 to +24 % of a +25 % trim, so a small offset keeps
       one swapped pass from flipping by code 31. The output-voltage term is
       one-sided, about +5 % at slow.
     - Zdiff rows
     - Poly at least 75 % of each leg at slow, trim step at most 1.6 %, three codes to
       spare at each end, offset cancelled in the middle of the disagreement band,
       end codes flagged, Zdiff measured at all four levels.
     - The leg's block testbench prints the poly share, the trim range and the
       impedance at the four levels at each corner. The calibration loop and the
       zdiff rows are pending.
   * - DR6
     - d leaves routed flops 0.6 ns after ck312 at fast and up to 1.6 ns at slow.
       Capturing on the falling edge fails setup at slow, on the launch edge it races
       hold at fast, and neither the flow nor ideal sources would show it.
     - PRBS rows
     - tx_ser84 captures d on the next ck312 rising edge, the flow's constraints bound
       d with the 8:4 setup and hold, and the lane drives d from the kit's flops
       through a clock buffer chain.
     - The lane drives d from sg13g2_dfrbp_1 flops behind a delay gate and buffers,
       and decodes at all three corners. The serialiser testbench launches d at
       0.6 ns at fast and 1.6 ns at slow. The launch delay in the lane itself is not
       measured yet, and the flow is pending.
   * - DR7
     - About 4,500 PSP devices at 1 to 3 ps steps cost 1 to 5 CPU seconds a bit, up to
       27 minutes a corner, and a model-row fault on the lane rows would add a whole
       lane run to the faults stage.
     - CI time
     - Plan 2 and allow 5 CPU seconds a bit, give the lane bench 60 minutes, aim the
       model-row fault at the block bench at slow.
     - The lane prints cpu_s_per_bit: 6.3 to 7.5 s at typical, 6.1 to 7.2 s at slow
       and 8.1 to 9.5 s at fast in two CI runs, over the 5 allowed. The fast corner
       took 48 and 56 of its 60 minutes. This stands open in signoff/pending
       (lane_cpu_time).
   * - R1
     - clk_word never leaves tx_logic, so a host that divides ck312 itself can sit
       0, 3.2, 6.4 or 9.6 ns from the capturing edge. With its word settling 5 ns
       after its own edge and captured 3.2 ns after it, every word is a mix of old
       and new bits, while every PRBS row still passes.
     - Host data
     - tx_logic gets a clk_word output (the divided clock after a gate, so it can
       carry a generated clock). word_in is constrained against that port, and the
       RTL bench drives word_in only from it.
     - Not built yet: the logic is pending, and the rule is in its interface in
       the logic notes.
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
     - Not built yet: the ladder and level trim are pending, and the rule is in
       the logic notes.
