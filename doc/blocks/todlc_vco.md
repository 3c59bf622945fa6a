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

Four varactor groups (cap_var_lvt) are AC-coupled to the tank through MIM capacitors of 12.5 fF a
finger and biased through 5 kOhm res_high_po feeds. Groups A1 and A2 take CPO on their wells, and
their gates are biased at VCM - 0.15 V and VCM + 0.15 V. Groups B1 and B2 take CPOB on their gates,
and their wells are biased at VCM - 0.45 V and VCM - 0.7 V. With CPO = CPOB = VCM the four groups
therefore sit at about -0.15, +0.15, +0.45 and +0.7 V gate to well. Every group loses capacitance as
Vd = V(CPO) - V(CPOB) rises, so the frequency rises with Vd. The tank swing spreads the slope of
each group over about 0.8 V of bias, and the kit moves the C-V knee by +0.112 V at ss and -0.112 V
at ff. The staggered sum stays flat over the lock window at tt, ss and ff. Group B1, which sits near
the knee at tt, has 16 fingers against 38 to 46 in the others, so that the sum does not peak there.
The bias taps come from one res_high_po string from VDD to VSS that is tapped at VCM and draws no
net current from VCM. Each tap carries 5 pF, which holds it within about 10 mV while the varactors
rectify part of the swing after start-up.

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
| Fixed capacitor     | MIM 11.18 um square, 0.25 pF across   | places band 15                                          |
| Bank unit           | MIM 3.8 um square, 31 fF per side     | covers 4.90 to 5.10 GHz at the passive crossings        |
| Bank switch unit    | nfet_01v8, 15/0.15 um, 4 fingers      | about 30 ohm against the 31 fF unit                     |
| Bank node feeds     | res_high_po 0.35/49.2 um, 50 kOhm     | 16 uA from the tail through each closed switch          |
| Varactor groups     | cap_var_lvt, 2/0.25 um, vm = 38, 42, 16, 46 | flat slope over the lock window at tt, ss and ff  |
| Varactor coupling   | MIM, 12.5 fF a finger, 200 to 575 fF  | passes most of the tank swing to the varactor           |
| Varactor bias feeds | res_high_po 0.35/4.76 um, 5 kOhm      | rectified charge settles in about 3 ns                  |
| Bias tap capacitors | MIM 50 um square, 5 pF                | holds the taps against the rectified charge             |
| Buffer pair         | nfet_01v8_lvt, 10/0.15 um, 4 fingers  | switched fully by the tank swing                        |
| Buffer loads        | res_high_po 2.85/1.4 um, 300 ohm      | 0.45 V swing at 1.5 mA before the output pole           |

## 4 Measured performance

The figures below are from the schematic, with estimated wire loads and junction areas, printed by
the testbench vco (benches/vco.py). Each corner was run once with
`signoff sim signoff/todlc.toml vco --corner <corner>`.

| Figure                          | tt    | ss    | ff    | Unit  |
|---------------------------------|-------|-------|-------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.549 | 4.432 | 4.671 | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.455 | 5.385 | 5.517 | GHz   |
| vco.overlap_min                 | 0.72  | 0.67  | 0.74  | band  |
| vco.half_width_min_mhz          | 68.5  | 62.2  | 75.8  | MHz   |
| vco.kvco_lock_min_mhz_v         | 204   | 199   | 210   | MHz/V |
| vco.kvco_lock_max_mhz_v         | 232   | 222   | 238   | MHz/V |
| vco.kvco_lock_dev_pct           | 15.8  | 11.2  | 19.0  | %     |
| vco.lock_band_low, high         | 7, 10 | 9, 11 | 5, 8  |       |
| vco.kvco_min_mhz_v              | 170   | 150   | 183   | MHz/V |
| vco.kvco_max_mhz_v              | 283   | 253   | 287   | MHz/V |
| vco.step_max_mhz                | 57.8  | 66.9  | 51.8  | MHz   |
| vco.width_min_mhz               | 141   | 126   | 156   | MHz   |
| vco.swing_min_v                 | 0.86  | 0.58  | 1.04  | V     |
| vco.vmax_v                      | 1.83  | 1.76  | 1.91  | V     |
| vco.power_mw                    | 9.22  | 8.50  | 9.93  | mW    |
| vco.cpu_min                     | 2.79  | 2.58  | 2.75  | min   |

The half width is the lesser of f(+0.4) - f(0) and f(0) - f(-0.4), the least over every band. It
is smallest in band 0 at every corner, because the gain of a fixed varactor scales with the cube
of the frequency. The swing is the single-ended peak-to-peak voltage of each tank node, the least
over every band, control voltage and side. The power includes the buffer, the bias string and the
100 uA reference. vco.kvco_min_mhz_v and vco.kvco_max_mhz_v are local slopes near Vd = -0.35, 0
and +0.35 V over the whole grid of bands, and they include bands far from 5.0 GHz that the loop
never uses. The loop is set by the gain at the lock points, given in section 5.

## 5 Kvco at the lock points

At 5.0 GHz the tank capacitance is fixed, so the gain that sets the loop is the slope of the bands
that hold 5.0 GHz where they reach it. The band search keeps the band whose middle (its frequency
at Vd = 0) is nearest the target. On any part the target can therefore lie half a band step plus
one final count (9.8 MHz) from that middle, and the band must then hold about 18 MHz of drift over
temperature and supply. For every band whose range over Vd = -0.4 to +0.4 V holds 5.0 GHz, the
testbench takes the window from its middle less half the step to the band beneath, one count and
the drift, to its middle plus half the step to the band above, one count and the drift. Kvco is
the slope of each chord of the band's tuning points whose frequency span meets that window. These
bands get the extra points Vd = -0.25, -0.15, +0.15 and +0.25 V, so the chords are 0.05 to 0.1 V
long. The windows reach Vd = -0.28 to +0.27 V.

The loop is centred at 200 MHz/V, and the figure vco.kvco_lock_dev_pct is the largest deviation
of any lock-point slope from that centre. The centre was 150 MHz/V in the plan, but with that
centre no band at ss can tune 60 MHz either side of its middle (doc/failures/vco-gain-centre.md).
The pump's ICP code 2 (150 uA) in place of code 3 (200 uA) keeps Icp x Kvco at 30 mA MHz/V, so
the loop bandwidth and phase margin stay where the plan puts them. The lock-point slopes are
listed below.

| Corner | Bands holding 5.0 GHz | Kvco at the lock points | Deviation from 200 MHz/V |
|--------|-----------------------|-------------------------|--------------------------|
| tt     | 7 to 10               | 204 to 232 MHz/V        | 15.8 %                   |
| ss     | 9 to 11               | 199 to 222 MHz/V        | 11.2 %                   |
| ff     | 5 to 8                | 210 to 238 MHz/V        | 19.0 %                   |

### 5.1 Crossings

The same testbench was run once at each crossing with `TODLC_CORNER=<corner> python3
benches/vco.py`, with the results below.

| Figure                          | sscold | ffhot | ssrlow | ffrhigh | Unit  |
|---------------------------------|--------|-------|--------|---------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.437  | 4.661 | 4.872  | 4.259   | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.387  | 5.537 | 5.794  | 5.149   | GHz   |
| vco.overlap_min                 | 0.66   | 0.77  | 0.72   | 0.71    | band  |
| vco.half_width_min_mhz          | 60.1   | 84.6  | 76.6   | 62.4    | MHz   |
| vco.kvco_lock_min_mhz_v         | 194    | 234   | 190    | 225     | MHz/V |
| vco.kvco_lock_max_mhz_v         | 216    | 274   | 220    | 259     | MHz/V |
| vco.kvco_lock_dev_pct           | 8.2    | 36.9  | 10.2   | 29.6    | %     |
| vco.lock_band_low, high         | 9, 11  | 5, 8  | 0, 3   | 13, 15  |       |
| vco.swing_min_v                 | 0.88   | 0.81  | 0.84   | 0.84    | V     |
| vco.vmax_v                      | 1.74   | 1.74  | 1.75   | 1.91    | V     |
| vco.power_mw                    | 8.61   | 8.80  | 8.61   | 9.84    | mW    |
| vco.cpu_min                     | 2.73   | 2.82  | 2.79   | 2.78    | min   |

The range holds at every crossing, closest at ssrlow (4.872 GHz) and ffrhigh (5.149 GHz). The
lock-point slope does not. At ffhot it reaches 274 MHz/V and at ffrhigh 259 MHz/V, 36.9 % and 29.6 %
above the centre. ffhot differs from ff in its temperature and supply, which lower the swing, and
the slope of a group rises as less swing spreads its C-V knee. At ffrhigh the high MIM corner
enlarges the coupling capacitors, which pass more of the varactor's change to the tank
(doc/failures/vco-crossing-gain.md).

## 6 Drift over temperature and supply

The testbench drift (benches/drift.py) picks the band by the search at -40 C and at 125 C, at the
corner's supply. The target is then swept over the band step in nine points, from half the step to
the band beneath plus one count below the band's middle to half the step to the band above plus
one count above it. For each placement the Vd that holds it is found from a cubic through five
tuning points at each end of the range (-40 and 125 C, 1.71 and 1.89 V). Each corner was run once
with `signoff sim signoff/todlc.toml drift --corner <corner>`, with the results below.

| Figure                              | tt    | ss    | ff    | Unit |
|-------------------------------------|-------|-------|-------|------|
| drift.band_cold, drift.band_hot     | 9, 9  | 10, 10 | 6, 7 |      |
| drift.placement_cold_mhz            | 69.0  | 76.5  | 60.2  | MHz  |
| drift.placement_hot_mhz             | 69.2  | 76.5  | 64.8  | MHz  |
| drift.vd_max_v                      | 0.215 | 0.309 | 0.167 | V    |
| drift.cpu_min                       | 1.28  | 1.23  | 1.17  | min  |

The placement span is the sweep of the target, one band step plus two counts. The largest Vd at
ss (0.309 V) is needed by the band kept at -40 C when it is held at 125 C and 1.89 V.

## 7 Testbench

Each band and control voltage is a separate transient of 8 ns with a 4 ps step (about 50 steps a
cycle). The tank is started by a 1 mA, 50 ps current pulse between its nodes, so every node starts
from the circuit's own operating point. The frequency is measured from the rising zero crossings
of the tank's differential voltage between 6 and 8 ns. CPO and CPOB are driven at VCM +- Vd/2
through 10 kOhm, with the loop filter's C2 (2.5 pF across) and its 5 pF common-mode capacitors on
the control nodes. VCM is VDD/2 from a source. IBVCO is a bench current of 100 uA through 1 kOhm.
Each output carries 80 fF (one todlc_cmldiv input, the IN5 pair of todlc_outbuf and 20 fF of
wiring). The grid is Vd = -0.4, -0.35, -0.05, 0, +0.05, +0.35 and +0.4 V for every band, with the
extra points of section 5 on the bands that hold 5.0 GHz. The table of frequencies is written to
tuning.csv in the run folder.

Other testbenches obtain the same transistor tuning curves through `tuning_curve(bands, vds, wd)`
in benches/vco.py, which returns the frequency in Hz of each (band, vd) pair.

## 8 Limitations

The varactors rectify part of the swing after start-up, and their nodes settle through the 5 kOhm
feeds with a time constant of about 4 ns (5 kOhm against about 0.8 pF), so the testbench reads each
band before it has fully settled. Runs of 30 ns of one lock band at each corner (band 9 at tt, 10 at
ss and 6 at ff, at Vd = -0.27, 0 and +0.27 V, scratch runs of the testbench's deck) give the slopes
below.

| Corner | Slope over +-0.27 V, 6 to 8 ns | Slope over +-0.27 V, 28 to 30 ns | Change |
|--------|--------------------------------|----------------------------------|--------|
| tt     | 221 MHz/V                      | 234 MHz/V                        | +6.3 % |
| ss     | 210 MHz/V                      | 223 MHz/V                        | +6.1 % |
| ff     | 223 MHz/V                      | 230 MHz/V                        | +3.3 % |

The testbench therefore reads Kvco about 3 to 6 % low. The half width and the lock-point figures
were taken again from settled runs, with each run 30 ns long and the frequency read between 28 and
30 ns, on every band at Vd = -0.4, 0 and +0.4 V and on the bands that hold 5.0 GHz at all the points
of section 5 (scratch runs with the testbench's own functions, 5.6 to 6.4 CPU minutes a corner). The
results are listed below.

| Figure                   | tt         | ss         | ff         | Unit  |
|--------------------------|------------|------------|------------|-------|
| half width, least        | 72.2       | 64.2       | 78.6       | MHz   |
| Kvco at the lock points  | 215 to 240 | 208 to 232 | 220 to 241 | MHz/V |
| deviation from 200 MHz/V | 20.1       | 16.1       | 20.3       | %     |

The settled figures meet both rows at every corner. The testbench keeps the 8 ns runs to stay
within 3 CPU minutes. Feeds of 2.5 kOhm settle mostly within the run but cost about 10 % of the
swing at ss, where the swing has 0.08 V of margin. Every frequency of a band also drifts by 1 to
9 MHz over the first 30 ns, which moves the band but hardly its slope. The cause of that drift was
not traced. Larger tap capacitors (10 pF) did not change the error, which comes from the feeds.

The kit's varactor model has no n-well junction. The well of group B2 swings down to -0.27 V, so
the n-well diode is forward-biased by that much on each negative peak, which the runs do not show.
An open bank node goes no lower than -0.04 V. The largest device voltage (1.91 V at ff) is across
a closed bank switch, from its gate at VDD to its drain.

The band half width has 2.2 MHz of margin at ss and 0.1 MHz at sscold, in band 0, and the lock-point
deviation is 6 % under its limit at ff. Adding varactor to widen band 0 at ss raises the lock-point
slope at ss and ff by more than it gains, in a trial with group B2 at 54 fingers (half width 64.3
MHz and deviation 24.0 % at ss). EN low, mismatch, phase noise, start-up from rest and layout were
not run on this netlist.