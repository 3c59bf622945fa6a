# Logic outputs low at the whole loop's operating point

A trial of d_cosim with a two-bit Icarus module, forced to a known state at time zero, showed its
outputs low at the operating point and at their forced levels from about 17 ps on. d_cosim gives
its outputs only from the first transient step. In the whole-loop deck the operating point would
then have had the bias and the oscillator off and the filter not preset, which is not the state
that the run starts from. The deck now sets each control line, and the middle node of its driver,
to the preset-state level by an initial condition. The logic's own outputs take over within 20 ps
at the same levels. The operating point check of the first whole-loop trial at tt found all 621
nodes within the rails.
