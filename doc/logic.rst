Logic notes
===========

The logic is not built yet. This note holds the rules that its first version must
follow where they go beyond the architecture, so that they are not lost before the
RTL exists. Each rule has its case in the design review and a row in signoff/pending.

Word interface
--------------

tx_logic captures word_in[63:0] on clk_word, which is ck312 divided by 4. A host
that divides ck312 itself cannot know which of the four ck312 edges is the capturing
one, so tx_logic drives its clk_word out.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Meaning
   * - clk_word
     - out
     - 78.125 MHz word clock, taken from a gate after the divider register, rising on
       the ck312 edge that captures word_in
   * - word_in[63:0]
     - in
     - host word, launched by the host on clk_word and captured on the next rising
       edge of clk_word

The flow constrains word_in as an input delay against clk_word, and the RTL bench
drives word_in only from the clk_word port, never from an internal signal.

Level trim
----------

The ladder taps are an eighth of a pad LSB apart, so tap_sel grows from 7 to 8
bits to keep the same range. The reading error is then half a tap on each pad
reading. The loop measures the four differential levels and computes the error of
the nominal codes. Whenever that error plus the reading error exceeds 0.52 LSB, the
best measured choice of top code (61 to 63) and inner codes is taken, and the no-fit
flag is raised when the chosen codes still exceed 0.52 LSB.
