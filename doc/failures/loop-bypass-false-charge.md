# False charge at the pump outputs under device bypass

The whole loop on the blocks of commit fd14bd0 (`make loop CORNER=tt`, schematic, 155.6 CPU
minutes) settled and held with a final error of 35.6 ps at Vd = +135 mV in band 8, where the pump
bench gives 6.4 ps at the ends of the lock window. The earlier runs on the oscillator before its
temperature group gave 20.6, 11.6 and 26.0 ps at tt, ss and ff.

Short copies of the whole-loop deck at tt, started in band 8 at Vd = +135 mV (design review,
finding T1), split the gap by solver settings. With device bypass on, as the whole-loop and
in-lock decks ran, the pump outputs received about -8.6 fC of differential charge a reference
cycle that the circuit does not make, a zero-charge offset of about +43 ps. The same deck with
bypass off gave -0.52 fC and +2.6 ps, and with reltol 1e-4 as well the same. A 1 ps step cap moved
the offset by +8.6 ps and Gear integration by +33 ps, so both stay as they were (trap, no cap
below the deck's own). The oscillator's drift after its start accounts for at most about 1 ps. About 8 ps of the slow
rise of the error after the loop first settled is not yet explained.
The cause is bypass itself: a device whose terminal voltages move less than the tolerances keeps
its last currents and charges, and the tank's small ripple on CPO and CPOB through the varactors
is exactly such a move on the pump's output devices, so their charge is summed wrong every cycle.
Candidates ruled out in the same copies: the drivers and loads at the detector pins (REF and DIV
both rise in about 213 ps in the loop, and the pump bench with the loop's drivers and loads moved
by 0.6 ps).

ngspice 45 on this machine runs without bypass unless a deck asks for it. A 60 ns run of the
reference ring at tt gave the same period to seven digits and the same 45,194 iterations with no
option and with `bypass=0`, and 45,197 iterations and another period with `bypass=1`. The loop's
operating-point searches, whose options carried no bypass word, were therefore already unbypassed.

The fix (commit c55b7ac) sets `bypass=0` in the whole-loop deck (`benches/loop.py`) and in the
in-lock deck (`benches/fullloop.py`), with tests that fail if bypass comes back. It costs no CPU
time there: the first 250 ns of the whole loop at tt from the preset (smoke run with its stop
moved, one copy each) took 6.04 CPU minutes with bypass and 5.96 without. The in-lock bench without
bypass meets its rows at tt, ss and ff in 4.2 to 7.3 CPU minutes, its least correction step at tt
falling from +293 to +51.5 uV (doc/runs.rst section 5).

The other decks that judge the pump were then compared at tt, each once with and once without
bypass, on the pump with regular-Vt cascodes. The pump bench under the loop's drivers moved its
loop point by 2.2 ps with bypass on (doc/failures/pump-bench-loop-conditions.md), so it runs
without bypass. The pump's own lock deck (`benches/cp.py`, commit de00bd3) gave a common-mode
error of 1.02 mV and a stretch of 148.3 ps without bypass against 0.89 mV and 149.7 ps with it,
in 2.27 and 2.15 CPU minutes, so it too runs without bypass from commit 2d6e619. Its held runs,
which give the pump offset, never used bypass. The settling bench (`benches/lock.py`, fitted
oscillator with no tank on the pump outputs, commit de00bd3) settled in 0.903 us with a model
gap of 1.64 % and a final error of 0.05 ps without bypass, against 0.896 us, 2.50 % and 0.04 ps with
it, in 10.9 and 9.8 CPU minutes. Its rows did not move beyond their resolution at tt, so it kept
bypass.

That choice failed at ff. The clean-clone sign-off of commit 6380a9e missed model_agreement at ff
with 45.1 % of the step (2.50 % at tt, 2.73 % at ss): the settling run fell from 190 to 8 ps in its
first six chop pairs, where the model fell to 94 ps. Read from that run's waveforms, the first
detector pulse at 7.0 ns raised CPO by 100 mV and CPOB by 35 mV within 0.75 ns, where a 200 ps
pulse of the measured 247.5 uA moves each output by about 19 mV in opposite directions. The
common mode rose from 0.95 to 1.02 V, stayed there for about 100 ns and came back to the bias
block's 0.94 V by 200 ns, while at tt and ss it moved by less than 10 mV. The same deck with
`bypass=0` (TODLC_CORNER=ff python3 benches/lock.py on commit 9554e53, the settling deck's option
changed alone) gave 0.89 % and settled in 0.819 us against 0.723, in 10.6 CPU minutes against 7.4,
so the jump was bypass's false charge at the first pulse and not the pump. The settling deck now
runs without bypass (commit 5dbcfff, with a test that fails if it comes back). On that commit the
direct runs at tt and ss gave 0.903 and 0.883 us, 1.64 and 2.06 %, and final errors of 0.05 and
3.42 ps, in 7.9 and 7.2 CPU minutes on a machine shared with three whole-loop runs.
