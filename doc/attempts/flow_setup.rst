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

Best figure
-----------

-2.129 ns at slow (attempt 1). The product needs a pipeline stage inside it, for example two registered 16 x 8 partial products. That costs one fb edge of latency unless the residue is taken two edges ahead, which the accumulator does not give exactly in the first period after a reload, and the LMS pairs each sign with its residue by the same latency. It is not built yet.
