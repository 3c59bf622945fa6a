# Range error in the operating point with the band-switched groups

The drift testbench at ss stopped on its log check once groups L and M were in the netlist. In its
deck at -40 C and 1.89 V, ngspice printed `Error: 819.618 out of range for cosh` for the kit's
varactor source in group M (`b.xvco.xvmn.bcg`) five times, each followed by dynamic gmin stepping
that converged, and every transient of the deck ran. The feed node of a switched group is held only
through its two switches, which is taken to be why the first Newton steps of the operating-point
search, before the decode has settled, throw the group's gates far outside the rails.

The vco testbench now runs its decks with the shared check that passes over such an error when the
end of a stepping or an initial solution follows it, and judges each run's starting point on its
own: every saved node at time zero must lie within 0.1 V of the rails. A scratch run of band 10 at
the same temperature and supply, which met the same error before, then gave 4.878 to 5.019 GHz over
Vd = -0.4 to +0.4 V, and the drift testbench at ss ran to its end.
