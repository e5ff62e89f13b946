flow_setup
==========

The row asks for no negative setup slack at the slow and the fast Liberty corner, with a 5% derate, after the kit's stock OpenROAD flow (``scripts/flow.py``, configured in ``flow/``). clk_fb is constrained at 7.5 ns and clk_ref at 10 ns, as the architecture gives them. Every figure comes from ``signoff sim signoff/veera.toml flow`` or from the same flow on a scratch copy of the logic.

Attempt 1
---------

Change: none. The flow places 11.6k cells (939 flip-flops, 2203 repair buffers) at 35% utilisation on a 680 um square die, repairs timing after clock tree synthesis with both corners loaded, and routes clean.

Result: setup -2.129 ns at slow and +2.391 ns at fast, hold +0.149 ns and +0.052 ns, no routing, antenna or GDS violation. The worst path starts at ``fb_core.started``, runs through the fraction multiplexer, the accumulator sum, the 16 x 16 product of residue and gain, its rounding and its clamp, and ends at ``fb_core.dtc_code.code``. It arrives 10.12 ns after clk_fb against 7.99 ns required, and eight endpoints fail. Before placement the path already misses by 1.54 ns, so placement and routing are not the cause. The repair after global routing ran more than 600 iterations without moving it, and is switched off (``SKIP_INCREMENTAL_REPAIR = 1``).

Attempt 2
---------

Change, in a scratch copy of the logic: the accumulator's next-period sum is registered one edge ahead, so that the multiplexer and the adder leave the path.

Result: setup -1.07 ns at slow. The product, rounding and clamp alone take about 6.5 ns at slow. Not kept.

Attempt 3
---------

Change: the flow's wrapped operators (Booth multiplier) for the product.

Result: setup 0.5 ns worse than attempt 1. Not kept.

A fourth run with one site of cell padding in global and detailed placement cut the flow's CPU time by 24%, and gave -2.466 ns at slow with hold at +0.051 ns. It is not applied.

Attempt 4
---------

Change: the code is computed over two fb periods. The accumulator keeps a copy of acc + frac, stepped by the fraction of the coming period, so that the residue of the period after next is known one period early. The first stage registers that residue times the gain in four 16 x 4 products. The gain it takes is the LMS gain without the step of the coming edge, and the LMS registers the direction of that step, so the second stage adds or subtracts the residue once as it sums the products, rounds and clamps. The first stage and the copy leave reset one fb edge before the rest of the core.

Run: ``python3 scripts/flow.py --cores 2`` on a copy of the logic. A copy of the logic bench that prints the code, modulus, band, trim and gain after every fb edge, built once with the logic of attempt 1 and once with this one, gave the same values at all 115,969 fb edges on the tt, slow and fast fits.

Result: setup -0.218 ns at slow (two endpoints) and +2.456 ns at fast, hold +0.167 ns and +0.038 ns, no routing, antenna or GDS violation. The second stage has 0.47 ns to spare at slow. The first stage misses: its path runs from the request synchroniser through the load select, the fraction multiplexer, the 16-bit adder of the copy and one 16 x 4 product with its carry-propagate adder. Not kept.

Attempt 5
---------

Change: as attempt 4, with both sums of the copy (with the held and with the staged fraction) formed ahead of the load select.

Run: ``python3 scripts/flow.py --cores 2`` on a copy of the logic.

Result: -0.05 ns at slow after clock tree synthesis, as in attempt 4, but -0.992 ns at slow after routing, with ten endpoints failing, +2.526 ns at fast, hold +0.176 ns and +0.054 ns. The repair after clock tree synthesis had put a chain of 35 single buffers on a net of the first stage, which routing made about 4 ns long. Synthesis also merges the select back into the adder, so the change gains nothing. Not kept.

Attempt 6
---------

Change: as attempt 5, but the first stage multiplies the residue by each byte of the gain and keeps each product in carry-save form, a sum row and a carry row reduced through four full-adder levels, with no carry-propagate adder. The second stage sums the four rows with the step correction in one carry-save tree.

Run: ``python3 scripts/flow.py --cores 2`` on a copy of the logic, and again on the logic as it now stands, which differs from that copy only in comments and port alignment. Both runs gave the figures below. The traced copy of the logic bench gave the same values as with the logic of attempt 1 at all 115,969 fb edges. The model of ``benches/veera_model.py`` with its loop logic gave the same per-cycle records with both logics over 3000 reference cycles on 797.3, 450.0 and 437.0 MHz, each from a gain 30% low and 30% high with the LMS running.

Result: setup +0.139 ns at slow and +2.622 ns at fast, hold +0.149 ns and +0.047 ns, no failing endpoint, and no routing, antenna or GDS violation (13 global density and fill-coverage markers, counted apart as before). Synthesis gave 10,752 cells with 1057 flip-flops (attempt 1 had 939). At slow the first stage has 0.14 ns to spare (through the load select and the adder of the copy), the LMS gain register 0.15 ns and the second stage 0.74 ns. The row is met by these runs (657 s wall and 1171 s of CPU for the second).

Attempt 7
---------

The coarse-tap table of doc/registers.rst was added to the fb core, with its offset added between the code register and the code port. Before it, ``signoff sim signoff/veera.toml flow`` on commit b79587c (run as ``python3 scripts/flow.py --cores 1``) gave setup +0.2274 ns at slow and +2.5527 ns at fast, hold +0.1817 ns and +0.0511 ns, 10,752 cells with 1057 flip-flops, and a design area of 160,324 um2 in a core of 430,031 um2.

Change, first form: the register holds the clamped code in eighths, and a 13-bit adder and a clamp behind it add the tap's offset.

Result (``signoff sim signoff/veera.toml flow``): setup -0.0812 ns at slow and +2.5173 ns at fast, hold +0.1416 ns and +0.0494 ns, no routing, antenna or GDS violation. The failing path runs from the code register through the table's multiplexer and the adder to code[0], and the repair after clock tree synthesis put a chain of about twenty single buffers on it. After clock tree synthesis the second stage of the product also missed by 0.11 ns into the register's new low bits. Not kept.

Change, second form: the product's clamp moved behind the register as well. After clock tree synthesis the code path missed by 0.55 ns, through the clamp, the table's multiplexer and a ripple adder, and the run was stopped there. Not kept.

Change, third form: the register holds the unclamped product in eighths. The offset is added as whole codes plus the carry of the eighths, the high nibble is chosen from its three possible values by the low nibble's carry, and a product past 255 forces 255 at the last gate, so that the overflow test no longer feeds the table's multiplexer. An exhaustive comparison over every register value and offset gave the same code as the first form, apart from the forced 255.

Result (``signoff sim signoff/veera.toml flow``, 1181 s wall and 2026 s CPU on 2 threads): setup +0.110 ns at slow and +2.4698 ns at fast, hold +0.1796 ns and +0.0485 ns, no routing, antenna or GDS violation (13 density markers, counted apart). After clock tree synthesis the code path had +0.05 ns, the repair's margin. Synthesis gave 12,908 cells with 1251 flip-flops, and the design area grew by 21% to 194,437 um2 in a core of 523,291 um2. Kept.

Attempt 8
---------

The fine-span gain of "Fine-span gain of the DTC code" scales the fine bits of the code behind the coarse-tap offset. Every run below is ``signoff sim signoff/veera.toml flow`` on 2 threads, in a working copy; none of these forms is in the project.

Change, first form: the fine bits are the product of the position after the offset and the 9-bit gain, rounded down, behind the offset adder.

Result (1188 s wall and 1999.8 s CPU): setup -1.9904 ns at slow and +2.5666 ns at fast, hold +0.1234 ns and +0.0448 ns, no routing, antenna or GDS violation (13 density markers, counted apart). The code path runs from the register through the table's multiplexer, the offset adder and the product, which alone took about 3.7 ns at slow, and arrived 8.24 ns after clk_fb against 5.90 ns required after clock tree synthesis. Synthesis gave 13,313 cells with 1285 flip-flops, and the design area was 200,963 um2 in a core of 534,724 um2. Not kept.

Change, second form: the fine bits are looked up in a 16-entry table, rebuilt from the gain one entry per fb cycle, which holds for each whole code of the position its fine bits and the eighth at which they step. The low nibble out of the offset adder picks the entry.

Result: -0.74 ns at slow after clock tree synthesis, on code[3], through the offset adder into the selects of the table's multiplexer. The run was stopped there. Not kept.

Change, third form: as the second, with the entry picked for both values of the eighths' carry. Result: -0.52 ns at slow after clock tree synthesis, and the run was stopped there. Synthesis merged the two selects back into one adder. Not kept.

Change, fourth form: the table is rotated by the register's whole codes, and the offset's whole codes pick the entry, with no adder in the select. Result: -0.90 ns at slow after clock tree synthesis, and the run was stopped there. The eighths, their comparison with each entry's step and the increment still sat ahead of the multiplexer. Not kept.

Change, fifth form: as the fourth, with each rotated entry spelt out as its fine bits, the same plus one, and a mask of the eighths at which it steps. The offset's whole codes pick two neighbouring entries, the eighths' carry picks one, and the eighths pick within it last.

Result (1153 s wall and 1937.3 s CPU): setup -0.5968 ns at slow and +2.415 ns at fast, hold +0.1278 ns and +0.0555 ns, no routing, antenna or GDS violation (28 density markers, counted apart). After clock tree synthesis the slow path missed by 0.93 ns, starting at the register's whole codes, which drive 128 multiplexers of the rotation through a buffer tree, and running through the rotation, the pick by the offset and the clamp. Synthesis gave 15,421 cells with 1438 flip-flops, and the design area grew by 21% over attempt 7 to 234,471 um2 in a core of 613,323 um2. It is the only table form with a routed figure. Not applied, so the row keeps attempt 7's figure.

Attempt 9
---------

The fine-span gain in a pipeline stage of its own, the form named at the end of attempt 8. Every run is ``signoff sim signoff/veera.toml flow`` on 2 threads in the working tree.

Change, first form: a third stage registers the code after the offset (its tap, fine position and clamp) one period before it applies, with the residue taken one period further ahead; the product of the fine position and the gain, and the clamp, lie between that register and the code port.

Result (836 s wall, 1333.8 s CPU): setup -0.7283 ns at slow (four endpoints) and +2.466 ns at fast, hold +0.1316 ns and +0.0503 ns, no routing, antenna or GDS violation. The failing path ran from the fine gain's loaded flag through its preset multiplexer and the 7 x 9 product to ``code[3]``, about 6.2 ns at slow against the 5.9 ns that the code port's output delay leaves after the clock tree. Not kept.

Change, second form: a fourth stage registers the scaled and clamped code, so the code port leaves a flop and the product has a whole period into a register; the residue is taken two periods further ahead than in attempt 7, and the core's reset reaches its stages through one more flop.

Result: setup +0.2034 ns at slow and +2.5059 ns at fast, hold +0.1747 ns and +0.0425 ns, no routing, antenna or GDS violation (13 density markers, counted apart). Met; but the extra reset flop let the divider run one more period on the rounded modulus before the first code, and the loop bench's agreement row at slow read 20.15% against its 20% (``doc/failures.rst``).

Change, third form: as the second, with the code's first stage and the accumulator's copy taking the core's reset as it is (the sequencer releases it while the divider is held), so that the pipeline fills in three fb periods.

Result (1082.2 s wall, 1359 s CPU): setup +0.2231 ns at slow and +2.4763 ns at fast, hold +0.1699 ns and +0.0482 ns, no routing, antenna or GDS violation (13 density markers, counted apart). Synthesis gave 1368 flip-flops and a cell area of 193,067 um2. Kept.

Best figure
-----------

+0.139 ns at slow and +2.622 ns at fast, with hold at +0.149 ns and +0.047 ns (attempt 6). With the coarse-tap table the row reads +0.110 ns at slow and +2.4698 ns at fast (attempt 7). The first stage still carries the 16-bit adder of the accumulator's copy, so it, the LMS's gain update and the code path behind the register are the paths to watch when the fb core grows. A fine-span gain behind the offset misses at slow in every form tried (best routed -0.5968 ns, attempt 8). With the code formed over four periods the row reads +0.2231 ns at slow and +2.4763 ns at fast, hold +0.1699 ns and +0.0482 ns (attempt 9).
