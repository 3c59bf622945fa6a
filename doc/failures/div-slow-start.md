# Divider chain counted before it had started

The transient starts from the balanced DC point of every latch, and at 6.2 GHz the chain needs
several nanoseconds to leave it (about 23 ns for the second divider at ssrlow). Counting from 5 ns
gave one DIV cycle of 31 input cycles at tt, and swing judged from 20 ns caught the second divider
before it divided. The counts now start at 20 ns and the swing at the first counted DIV edge.
