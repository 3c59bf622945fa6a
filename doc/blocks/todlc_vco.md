# todlc_vco  LC oscillator

## 1 Design

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil. A PMOS tail feeds the coil's
centre tap from VDD, so the tank sits near 0.8 V and its peaks stay well below the 1.98 V device
limit. The tail mirrors the 100 uA reference (IBVCO) that the bias block sinks from the
diode-connected PMOS, with a ratio of 37.5 for 3.75 mA. EN low pulls the mirror gate to VDD and
stops the tail and the buffer.

The coil is the pi model todlc_coil (1.6 nH end to end, Q of 11.0 at 5.0 GHz), kept outside any
drawn cell. A fixed MIM capacitor across the tank sets the top band. A 4-bit binary MIM bank of
unit 31 fF per side adds capacitance from each tank node to ground through NMOS switches. A band
bit high opens its switches and leaves its capacitors floating, so band code B3..B0 = 0 is the
lowest frequency and 15 the highest. Each bank node has a 50 kOhm feed from the centre tap, which
holds an open node near 0.8 V so that its drain junction never conducts on the tank's negative
peaks.

Four varactor groups (cap_var_lvt) are AC-coupled to the tank through MIM capacitors of 6 fF a
finger and biased through 5 kOhm res_high_po feeds. Groups A1 and A2 take CPO on their wells, and
their gates are biased at VCM - 0.15 V and VCM + 0.15 V. Groups B1 and B2 take CPOB on their gates,
and their wells are biased at VCM - 0.45 V and VCM - 0.7 V. With CPO = CPOB = VCM the four groups
therefore sit at about -0.15, +0.15, +0.45 and +0.7 V gate to well. Every group loses capacitance as
Vd = V(CPO) - V(CPOB) rises, so the frequency rises with Vd. The tank swing spreads the slope of
each group over about 0.8 V of bias, and the kit moves the C-V knee by +0.112 V at ss and -0.112 V
at ff. The staggered sum stays flat over the lock window at tt, ss and ff. Group B1, which sits near
the knee at tt, has 20 fingers against 42 to 57 in the others, so that the sum does not peak there.
The bias taps come from one res_high_po string from VDD to VSS that is tapped at VCM and draws no
net current from VCM. Each tap carries 5 pF, which holds it within about 10 mV while the varactors
rectify part of the swing after start-up.

The coupling capacitor is under twice the varactor's mean capacitance. The MIM corner then moves
the gain about as much as the varactor's own process corner does, and the two offset each other
where they run apart. The kit's varactor changes by 3.97 fF a finger at ff and 2.94 fF at ss, while
ffhot has the low MIM corner and ss the high one.

Two more groups tune in some bands only, and both take CPO on their wells like group A. Group L
(14 fingers, +0.45 V gate to well) tunes in bands 0 to 3. These bands lie lowest, and the gain of a
fixed varactor falls with the cube of the frequency. Group M (12 fingers, +0.15 V) tunes in bands 0
to 11 and is parked in bands 12 to 15, which hold 5.0 GHz only where fast transistors meet the
high MIM corner (ffrhigh) and the coupling is largest. The gate feeds of a tuning group come from its tap (VCM + 0.45 V for L, the tap
of A2 for M) through a PMOS switch. In a parked group an NMOS switch pulls the feeds to VSS, which
holds the gates about 0.9 V below the wells, on the flat part of the C-V curve over the whole swing.
Static gates decode the switch controls from the bank's inverted bits, lowoff as B2 or B3 and
midoff as B2 and B3. Each switch output carries 5 pF, as the taps do. A parked group still adds its
least capacitance, so the steps from band 3 to 4 and from band 11 to 12 are larger than the others.

A CML buffer with a low-threshold NMOS pair, 300 ohm res_high_po loads and a 1.5 mA tail drives
OUTP and OUTN. Its gates are DC-coupled to the tank, whose swing switches the pair fully. OUTP is
in phase with the tank's positive node.

## 2 Ports

The ports are listed below in netlist order.

| Port  | Direction | Description                                                        |
|-------|-----------|--------------------------------------------------------------------|
| VDD   | supply    | 1.8 V                                                              |
| VSS   | supply    | ground, also the coil's substrate                                  |
| EN    | input     | CMOS, high runs the oscillator and the buffer                      |
| B0-B3 | input     | CMOS band code, B3 is the most significant bit                     |
| CPO   | input     | control, wells of group A                                          |
| CPOB  | input     | control, gates of group B                                          |
| VCM   | input     | VDD/2 from the bias block, tap of the varactor bias string         |
| IBVCO | input     | node of the diode-connected PMOS, 100 uA sunk by the bias block    |
| OUTP  | output    | CML, in phase with the positive tank node                          |
| OUTN  | output    | CML, complement of OUTP                                            |

## 3 Key sizes

The main devices and the reasons for their sizes are listed below.

| Device              | Size                                  | Reason                                                  |
|---------------------|---------------------------------------|---------------------------------------------------------|
| Core pair           | nfet_01v8, 30/0.15 um, 10 fingers     | tank common mode near 0.8 V at 1.9 mA a side            |
| Tail                | pfet_01v8, 750/0.5 um, 150 fingers    | 37.5 times the 4-finger reference, 3.75 mA              |
| Fixed capacitor     | MIM 10.92 um square, 0.24 pF across   | places band 15                                          |
| Bank unit           | MIM 3.8 um square, 31 fF per side     | covers 4.90 to 5.10 GHz at the passive crossings        |
| Bank switch unit    | nfet_01v8, 15/0.15 um, 4 fingers      | about 30 ohm against the 31 fF unit                     |
| Bank node feeds     | res_high_po 0.35/49.2 um, 50 kOhm     | 16 uA from the tail through each closed switch          |
| Varactor groups     | cap_var_lvt, 2/0.25 um, vm = 46, 42, 20, 57 | flat slope over the lock window at tt, ss and ff  |
| Groups L and M      | cap_var_lvt, 2/0.25 um, vm = 14, 12   | gain in bands 0 to 3, none in bands 12 to 15            |
| Varactor coupling   | MIM, 6 fF a finger, 72 to 342 fF      | MIM corner weighs as much as the varactor's             |
| Varactor bias feeds | res_high_po 0.35/4.76 um, 5 kOhm      | rectified charge settles in about 2 ns                  |
| Group switches      | pfet_01v8 and nfet_01v8, 1/0.15 um    | DC only, static decode from the bank's inverted bits    |
| Bias tap capacitors | MIM 50 um square, 5 pF                | holds the taps against the rectified charge             |
| Buffer pair         | nfet_01v8_lvt, 10/0.15 um, 4 fingers  | switched fully by the tank swing                        |
| Buffer loads        | res_high_po 2.85/1.4 um, 300 ohm      | 0.45 V swing at 1.5 mA before the output pole           |

## 4 Measured performance

The figures below are from the schematic, with estimated wire loads and junction areas, printed by
the testbench vco (benches/vco.py), run at each corner with
`signoff sim signoff/todlc.toml vco --corner <corner>`. A second run after the testbench's
operating-point check (doc/failures/vco-switch-op-range.md) gave the same figures, and the CPU
minutes below are from the first.

| Figure                          | tt    | ss    | ff    | Unit  |
|---------------------------------|-------|-------|-------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.524 | 4.395 | 4.676 | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.442 | 5.354 | 5.548 | GHz   |
| vco.overlap_min                 | 0.54  | 0.58  | 0.51  | band  |
| vco.half_width_min_mhz          | 66.6  | 63.8  | 70.3  | MHz   |
| vco.kvco_lock_min_mhz_v         | 185   | 189   | 172   | MHz/V |
| vco.kvco_lock_max_mhz_v         | 215   | 210   | 203   | MHz/V |
| vco.kvco_lock_dev_pct           | 7.5   | 5.6   | 13.8  | %     |
| vco.lock_band_low, high         | 8, 10 | 10, 11 | 4, 7 |       |
| vco.kvco_min_mhz_v              | 169   | 154   | 165   | MHz/V |
| vco.kvco_max_mhz_v              | 232   | 218   | 219   | MHz/V |
| vco.step_max_mhz                | 72.5  | 65.8  | 77.4  | MHz   |
| vco.width_min_mhz               | 139   | 129   | 141   | MHz   |
| vco.swing_min_v                 | 0.88  | 0.57  | 1.08  | V     |
| vco.vmax_v                      | 1.83  | 1.75  | 1.91  | V     |
| vco.power_mw                    | 9.23  | 8.50  | 9.93  | mW    |
| vco.cpu_min                     | 4.74  | 4.95  | 4.88  | min   |

The half width is the lesser of f(+0.4) - f(0) and f(0) - f(-0.4), the least over every band. It
is smallest in band 4 at tt and ss and in band 0 at ff. The gain of a fixed varactor scales with the
cube of the frequency, and band 4 is the lowest band without group L. The largest step is from band
3 to 4 at tt and ff, where group L is parked, and from band 14 to 15 at ss. The swing is the
single-ended peak-to-peak voltage of each tank node, the least over every band, control voltage and
side. The power includes the buffer, the bias string and the 100 uA reference.
vco.kvco_min_mhz_v and vco.kvco_max_mhz_v are the slopes of the chords from Vd = -0.4 to 0 V and
from 0 to +0.4 V over every band, and they include bands far from 5.0 GHz that the loop never uses.
The table above gives the earlier local slopes near Vd = -0.35, 0 and +0.35 V, from the grid of
seven points a band that the testbench used before it was cut to three. The loop is
set by the gain at the lock points, given in section 5.

## 5 Kvco at the lock points

At 5.0 GHz the tank capacitance is fixed, so the gain that sets the loop is the slope of the bands
that hold 5.0 GHz where they reach it. The band search keeps the band whose middle (its frequency
at Vd = 0) is nearest the target. On any part the target can therefore lie half a band step plus
one final count (9.8 MHz) from that middle, and the band must then hold about 18 MHz of drift over
temperature and supply. For every band whose range over Vd = -0.4 to +0.4 V holds 5.0 GHz, the
testbench takes the window from its middle less half the step to the band beneath, one count and
the drift, to its middle plus half the step to the band above, one count and the drift. Kvco is
the slope of each chord of the band's tuning points whose frequency span meets that window. These
bands get the extra points Vd = -0.35, -0.25, -0.15, -0.05, +0.05, +0.15, +0.25 and +0.35 V, so
the chords are 0.05 to 0.1 V long. The windows reach Vd = -0.35 to +0.31 V, the lower end in band 4 at ff, whose step from
band 3 is the largest.

The loop is centred at 200 MHz/V, and the figure vco.kvco_lock_dev_pct is the largest deviation
of any lock-point slope from that centre. The centre was 150 MHz/V in the plan, but with that
centre no band at ss can tune 60 MHz either side of its middle (doc/failures/vco-gain-centre.md).
The loop filter is scaled to the 200 MHz/V centre at the pump's ICP code 3 (200 uA). The
lock-point slopes are listed below.

| Corner | Bands holding 5.0 GHz | Kvco at the lock points | Deviation from 200 MHz/V |
|--------|-----------------------|-------------------------|--------------------------|
| tt     | 8 to 10               | 185 to 215 MHz/V        | 7.5 %                    |
| ss     | 10 to 11              | 189 to 210 MHz/V        | 5.6 %                    |
| ff     | 4 to 7                | 172 to 203 MHz/V        | 13.8 %                   |

### 5.1 Crossings

The same testbench was run at each crossing with `TODLC_CORNER=<corner> python3
benches/vco.py`, twice as at tt, ss and ff and with the same figures, with the results below.

| Figure                          | sscold | ffhot | ssrlow | ffrhigh | Unit  |
|---------------------------------|--------|-------|--------|---------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.399  | 4.667 | 4.847  | 4.237   | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.361  | 5.557 | 5.772  | 5.148   | GHz   |
| vco.overlap_min                 | 0.56   | 0.57  | 0.60   | 0.50    | band  |
| vco.half_width_min_mhz          | 63.6   | 77.7  | 73.4   | 63.6    | MHz   |
| vco.kvco_lock_min_mhz_v         | 189    | 193   | 187    | 178     | MHz/V |
| vco.kvco_lock_max_mhz_v         | 209    | 228   | 220    | 212     | MHz/V |
| vco.kvco_lock_dev_pct           | 5.6    | 14.1  | 9.9    | 10.8    | %     |
| vco.lock_band_low, high         | 10, 11 | 4, 7  | 0, 3   | 13, 15  |       |
| vco.swing_min_v                 | 0.86   | 0.87  | 0.85   | 0.86    | V     |
| vco.vmax_v                      | 1.74   | 1.74  | 1.75   | 1.91    | V     |
| vco.power_mw                    | 8.60   | 8.82  | 8.60   | 9.86    | mW    |
| vco.cpu_min                     | 4.47   | 4.94  | 4.69   | 5.19    | min   |

Every row holds at every crossing. The range is closest at ssrlow (4.847 GHz) and ffrhigh
(5.148 GHz). The lock-point slope is highest at ffhot, 228 MHz/V, where the fast varactor, the
high temperature and the low supply all raise it. At ssrlow 5.0 GHz falls in bands 0 to 3, so
group L tunes at the lock points, and at ffrhigh it falls in bands 13 to 15, where group M is
parked. How the gain was brought within its limit at ffhot and ffrhigh is told in
doc/failures/vco-crossing-gain.md.

## 6 Drift over temperature and supply

The testbench drift (benches/drift.py) picks the band by the search at -40 C and at 125 C, at the
corner's supply. The target is then swept over the band step in nine points, from half the step to
the band beneath plus one count below the band's middle to half the step to the band above plus
one count above it. For each placement the Vd that holds it is found from a cubic through five
tuning points at each end of the range (-40 and 125 C, 1.71 and 1.89 V). Each corner was run once
with `signoff sim signoff/todlc.toml drift --corner <corner>`, with the results below.

| Figure                              | tt    | ss     | ff    | Unit |
|-------------------------------------|-------|--------|-------|------|
| drift.band_cold, drift.band_hot     | 9, 9  | 11, 11 | 6, 6  |      |
| drift.placement_cold_mhz            | 68.8  | 80.7   | 60.8  | MHz  |
| drift.placement_hot_mhz             | 68.9  | 79.7   | 60.9  | MHz  |
| drift.vd_max_v                      | 0.244 | 0.339  | 0.198 | V    |
| drift.cpu_min                       | 1.56  | 1.73   | 1.91  | min  |

The placement span is the sweep of the target, one band step plus two counts. The largest Vd at
ss (0.339 V) is needed by the band kept at -40 C when it is held at 125 C and 1.89 V. It is larger
than with the earlier netlist (0.309 V), because the lock-point gain at ss is lower.

## 7 Testbench

Each band and control voltage is a separate transient of 8 ns with a 4 ps step (about 50 steps a
cycle). The tank is started by a 1 mA, 50 ps current pulse between its nodes, so every node starts
from the circuit's own operating point. The frequency is measured from the rising zero crossings
of the tank's differential voltage between 6 and 8 ns. CPO and CPOB are driven at VCM +- Vd/2
through 10 kOhm, with the loop filter's grounded C2, 4.9 pF from each control node to VSS. VCM is VDD/2 from a source. IBVCO is a bench current of 100 uA through 1 kOhm.
Each output carries 80 fF (one todlc_cmldiv input, the IN5 pair of todlc_outbuf and 20 fF of
wiring). The grid is Vd = -0.4, 0 and +0.4 V for every band, with the extra points of section 5
on the bands that hold 5.0 GHz. The table of frequencies is written to
tuning.csv in the run folder.

Other testbenches obtain the same transistor tuning curves through `tuning_curve(bands, vds, wd)`
in benches/vco.py, which returns the frequency in Hz of each (band, vd) pair.

## 8 Limitations

The varactors rectify part of the swing after start-up, and their nodes settle through the 5 kOhm
feeds. With the earlier coupling of 12.5 fF a finger the time constant was about 4 ns, and runs of
30 ns showed the testbench reading Kvco 3 to 6 % low. With 6 fF a finger it is about 2 ns (5 kOhm
against about 0.44 pF in group A1), so the error should be smaller, but the 30 ns runs were not
repeated on this netlist. The lock-point deviation has its least margin at ffhot (14.1 % against
25 %), which covers an error of that size.

The kit's varactor model has no n-well junction. The well of group B2 swings down to -0.18 V at ss,
so the n-well diode is forward-biased by that much on each negative peak, which the runs do not
show. An open bank node goes no lower than -0.04 V. The largest device voltage (1.91 V at ff and
ffrhigh) is across a closed bank switch, from its gate at VDD to its drain.

The band half width has 3.8 MHz of margin at ss and sscold, in band 4. A parked group still adds
its least capacitance, so the steps into band 4 and band 12 are 63 to 77 MHz against at most 52 to 66 MHz
elsewhere, and the least overlap falls to 0.50 at ffrhigh. The band switching of groups L and M was
simulated only as static band codes. The settling of a group's 5 pF after its switch changes, EN
low, mismatch, phase noise, start-up from rest and layout were not run on this netlist.
