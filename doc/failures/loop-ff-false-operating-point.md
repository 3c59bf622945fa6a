# False operating point of the whole loop at ff

With the saturated pump (commit 20e9289), `make corners` stopped the ff run at its start:
`operating point refused: the operating point draws 1.19 A from VDD`. Every node of that solution
lay within the rails, so the loop bench's earlier check, which looked at the rails alone, would
have passed it and run the transient from it. The run of commit 7f5d267 at ff, with the earlier
pump, had found a sound solution under the same settings.

The cause is device bypass in the operating-point search. The in-lock bench had met the same false
solution at ff (about 1 A, every node near mid-supply) and solves its operating point without
bypass in a short run of its own, then holds every node of the PLL at that solution in the run
itself (`benches/fullloop.py`).

The loop bench now does the same (commit 25dacf7). A 4 ps run of the deck without bypass gives the
solution, which `todlc_sim.check_solution` holds to the rails and the supply current, and the
whole run holds it on every PLL node through `.ic`. The ff run restarted on that commit printed
692 nodes within the rails and the supply current for both solutions, the held one with bypass
included. The tt and ss runs of the same `make corners` were left running on commit 20e9289,
whose solutions had passed the check on the supply current as well.
