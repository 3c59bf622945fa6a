# Saturated pump and the in-lock correction sign at ff

The pump was resized and rebiased so that every source and sink stays saturated at ss (least
VDS - VDsat 78 mV at ss, 90 mV at tt, 100 mV at ff in `cp.sat_margin_mv`), with shorter pulse
ends (on-time in lock 322 to 196 ps at tt). Its static phase error at the ends of the lock
window was 7.0 to 7.2 ps at tt and 9.6 to 10.3 ps at ss, against 7.1 to 7.3 and 11.4 to 11.8 ps
for the pump in the design, and every pump row held (`doc/failures/pump-output-charge.md`,
`cp-cascode-charge.md`, `cp-stretch-range.md`).

In the clean-clone sign-off of commit de5a75b (`CI=true bash .ci/run`, schematic) the in-lock
bench at ff gave `inlock.sign_ok` = 0 (least step -80.8 uV in the first judged cycle), so the
row correction_sign, met before, was missed. The phase error grew from 100 ps to 147 ps over the
ten judged cycles while the mean of Vd rose in every cycle. The oscillator had been within 16 ppm
before the enable and was 676 to 792 ppm slow after it, because the outputs' common mode fell by
16 mV and the two varactor groups tune with unequal gains on it.

Two causes were found. The bench's wide hold switches on C1's plates (200 um) put about 0.11 V of
common mode on the plates when they opened, and this reached the outputs in the judged cycles. A
copy of the in-lock bench that opens them 15 ns earlier, while CPO and CPOB are still held, was
run with the saturated pump at ff (`TODLC_CORNER=ff python3 benches/inlock.py`): sign_ok stayed 0
(least step -361.7 uV, error 100 to 124 ps), while ss passed. The common mode then stayed within
3 mV of VCM at the enable but fell by 10 mV over the next 30 ns, which moved the oscillator by
-480 ppm. This is the saturated pump's slower common-mode loop, whose departure after the enable
in the cp bench was 10 to 13 mV against 2 to 7 mV for the earlier pump. The same copy with the
earlier pump gave sign_ok 1 at tt and ff (least steps +306 and +35 uV) and stopped at ss on its
own start check (53.5 ppm before the enable, limit 50), because the earlier release falls inside
the stretch over which that check reads the frequency. That copy was not kept, and the bench
still opens every hold switch together.

The design therefore keeps the earlier pump, and review finding S3 stays open. The saturated
netlist and its datasheet stand in the history at commit ba482e4 (spice/todlc_cp.spice and
doc/blocks/todlc_cp.md there) for the next attempt, which must make the common-mode loop settle
within a few reference cycles of the enable as well as hold the sources in saturation.

The next attempt narrowed the NMOS cascodes, which held most of the charge behind the departure,
and gave the common-mode sense more gain, as set out in cp-enable-idle-charge.md. That netlist
keeps the sources saturated and met the correction sign at tt, ss and ff with the bench's hold
switches unchanged, so it replaced the earlier pump.
