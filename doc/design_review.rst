sevnblram: second review of the plan
=====================================

Four cases found by reading the plan and the specification (nothing was simulated
in that review). Each entry says, in the project's words, what held for the plan,
what was done, and how it is shown now. The first review (R1..R9) is in
doc/design_review.rst.

Case 1: one address selecting two rows is invisible to the pattern
-------------------------------------------------------------------

Held for the plan. In a checkerboard all even words agree, so a predecode slip that
opens rows 0 and 2 together (line lo0 ignoring A1) writes identical data into the
second row, and a comparison of the storage nodes only at the end cannot see it.

Fixed in the bench. benches/macro_post.py compares all 256 storage nodes and all 16 Q
pins at the end of every cycle, so the first write to word 0 also changing row 2
(still the checkerboard) shows at the very next sample. The count is tested on
sample files with known answers (tests/test_macro_post.py): the aliasing fault above,
written into the expected contents, is caught at the sample after word 0's write.
That test exercises the measurement only; a transistor run with a patched predecoder
has not been made.

Case 2: a reset during an access can open another row
------------------------------------------------------

Held for the plan: it said "no new word line" but gave no order.

Fixed in the logic and shown by a transistor bench. RST_N clears RD and WR at once,
so WLEN falls at once, and only the WLEN-gated low predecode group can raise a word
line; the address and data registers are cleared through three kit delay cells, about
1.7 ns at typ, so the address changes only after the row is shut. benches/reset_access.sp
(control logic, header and row decoder with every word line's pass-gate load) asserts
RST_N 4 ns into a read of word 5 and into a write of word 6, and two rows of the
project's configuration judge it at every corner: reset_access_other_wl (no other word
line above 100 mV) and reset_access_order (the address changes after the selected word
line is below 10 % of VDD). Over the five corners: 3.8 to 6.8 mV and 0.82 to 1.15 ns (signoff sim, schematic).

Case 3: the decks simulate logic without the flow's clock tree
---------------------------------------------------------------

Held for the plan. Not built yet: the OpenROAD flow of the control logic comes in a
later issue. The rule goes with it, and the case stands on signoff/pending under the
key ``flow``: the decks' control netlist must come from the routed netlist (clock,
hold and port buffers, estimated wire loads), the flow must constrain the skew from
CLKG to A_q, D_q, RD and WR, and the standby budget must include the clock buffer
ahead of the sequencer's clock gate.

Case 4: every read after a write expected the data just written
----------------------------------------------------------------

Held for the plan. Fixed in the pattern (benches/macro_pattern.py): after writing word
w the bench reads word w - 1 (word 2 after word 0), which holds the opposite data, so
the write's residue on the bit-lines works against the read in every pair, and every
read still changes Q. tests/test_macro_post.py checks both properties of the pattern.
Precharge recovery still has no row of its own; it is exercised by every read that
follows a write in the function rows.
