# todlc_vco  LC oscillator

## 1 Design

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil. A PMOS tail feeds the coil's
centre tap from VDD, so the tank sits near 0.8 V and its peaks stay well below the 1.98 V device
limit. The tail mirrors the reference (IBVCO) that the bias block sinks from the diode-connected
PMOS, 100 uA at tt, with a ratio of 37.5 for 3.75 mA. The reference comes from the bias block's
constant-gm core, so it rises with temperature. EN low pulls the mirror gate to VDD and stops the
tail and the buffer.

The coil is the pi model todlc_coil (1.6 nH end to end), kept outside any drawn cell. Its winding
is the kit's top-metal resistor, so its loss follows the resistor corner and the temperature
coefficient of met5 (3.5e-3 /K). Its nominal differential Q at 5.0 GHz near room temperature is
11.4 (tt, 27 C), inside the Q of 10 to 12 that the specification gives for the coil. Over the
corners the loss moves it from 7.6 at ss (high resistor corner, 125 C) to 17.3 at ff (low
resistor corner, -40 C), as section 4.1 gives. The core pair is 20 fingers of 3 um, wide enough
to start the lowest band at Q = 7.6. A fixed MIM capacitor across the tank sets the top band. A
4-bit binary MIM bank of unit 31 fF per side adds capacitance from each tank node to ground through NMOS switches. A band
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

A fifth group, T, holds the band over temperature. Its 27 fingers take no control voltage. Their
gates sit on the emitter of a vertical PNP fed from VDD through 32 um of res_high_po, and their
wells on the B1 tap, so they sit at about +0.33 V gate to well at 27 C. The emitter falls by about
0.25 V from -40 to 125 C, so group T sheds capacitance while the coil's rising loss and the
changing swing pull the tank down, and the middle of a band moves by at most 21 MHz over
temperature and supply (section 6). Because group T is not on CPO or CPOB, the tuning groups keep
their place on the C-V curve and Kvco is not moved. Biasing the tuning groups from the PNP instead
flattened the bands when hot (doc/failures/vco-drift-compensation.md).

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
| IBVCO | input     | node of the diode-connected PMOS, sunk by the bias block (100 uA at tt) |
| OUTP  | output    | CML, in phase with the positive tank node                          |
| OUTN  | output    | CML, complement of OUTP                                            |

## 3 Key sizes

The main devices and the reasons for their sizes are listed below.

| Device              | Size                                  | Reason                                                  |
|---------------------|---------------------------------------|---------------------------------------------------------|
| Core pair           | nfet_01v8, 60/0.15 um, 20 fingers     | starts band 0 at ss and 125 C, where the coil's Q is 7.6 |
| Tail                | pfet_01v8, 750/0.5 um, 150 fingers    | 37.5 times the 4-finger reference, 3.75 mA              |
| Fixed capacitor     | MIM 9.35 um square, 0.175 pF across   | places band 15                                          |
| Bank unit           | MIM 3.8 um square, 31 fF per side     | covers 4.90 to 5.10 GHz at the passive crossings        |
| Bank switch unit    | nfet_01v8, 15/0.15 um, 4 fingers      | about 30 ohm against the 31 fF unit                     |
| Bank node feeds     | res_high_po 0.35/49.2 um, 50 kOhm     | 16 uA from the tail through each closed switch          |
| Varactor groups     | cap_var_lvt, 2/0.25 um, vm = 46, 42, 20, 57 | flat slope over the lock window at tt, ss and ff  |
| Groups L and M      | cap_var_lvt, 2/0.25 um, vm = 14, 12   | gain in bands 0 to 3, none in bands 12 to 15            |
| Varactor coupling   | MIM, 6 fF a finger, 72 to 342 fF      | MIM corner weighs as much as the varactor's             |
| Varactor bias feeds | res_high_po 0.35/4.76 um, 5 kOhm      | rectified charge settles in about 2 ns                  |
| Group switches      | pfet_01v8 and nfet_01v8, 1/0.15 um    | DC only, static decode from the bank's inverted bits    |
| Bias tap capacitors | MIM 50 um square, 5 pF                | holds the taps against the rectified charge             |
| Group T             | cap_var_lvt, 2/0.25 um, vm = 27       | lifts the tank by the 33 MHz that it falls at ss from -40 to 125 C |
| Group T reference   | pnp_05v5 3.4 um square, 32 um res_high_po | emitter falls 0.25 V from -40 to 125 C at about 30 uA |
| Buffer pair         | nfet_01v8_lvt, 10/0.15 um, 4 fingers  | switched fully by the tank swing                        |
| Buffer loads        | res_high_po 2.85/1.4 um, 300 ohm      | 0.45 V swing at 1.5 mA before the output pole           |

## 4 Measured performance

The figures below are from the schematic, with estimated wire loads and junction areas, printed by
the testbench vco (benches/vco.py) of commit d8e5aa1, run at each corner with
`TODLC_CORNER=<corner> python3 benches/vco.py`. The CPU minutes were taken with eight runs sharing
the machine's eight cores.

| Figure                          | tt    | ss    | ff    | Unit  |
|---------------------------------|-------|-------|-------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.538 | 4.430 | 4.620 | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.443 | 5.433 | 5.430 | GHz   |
| vco.overlap_min                 | 0.54  | 0.58  | 0.51  | band  |
| vco.half_width_min_mhz          | 65.7  | 66.9  | 64.4  | MHz   |
| vco.kvco_lock_min_mhz_v         | 183   | 186   | 179   | MHz/V |
| vco.kvco_lock_max_mhz_v         | 211   | 216   | 195   | MHz/V |
| vco.kvco_lock_dev_pct           | 8.6   | 7.9   | 10.7  | %     |
| vco.lock_band_low, high         | 8, 10 | 9, 11 | 6, 9  |       |
| vco.kvco_min_mhz_v              | 164   | 167   | 161   | MHz/V |
| vco.kvco_max_mhz_v              | 212   | 226   | 207   | MHz/V |
| vco.step_max_mhz                | 71.5  | 69.0  | 72.9  | MHz   |
| vco.search_margin_mhz           | 13.1  | 14.3  | 12.4  | MHz   |
| vco.width_min_mhz               | 137   | 135   | 134   | MHz   |
| vco.swing_min_v                 | 0.96  | 0.55  | 1.32  | V     |
| vco.vmax_v                      | 1.83  | 1.75  | 1.91  | V     |
| vco.power_mw                    | 9.00  | 8.26  | 10.23 | mW    |
| vco.cpu_min                     | 2.37  | 2.07  | 2.68  | min   |

The search margin is the band search's tolerance of five counts (48.8 MHz) less half the widest
band step. It must stay at 5 MHz or more, so that no band step gives a false cal_fail.

The half width is the lesser of f(+0.4) - f(0) and f(0) - f(-0.4), the least over every band. It
is smallest in band 4 at tt and ss and in band 0 at ff. The gain of a fixed varactor scales with the
cube of the frequency, and band 4 is the lowest band without group L. The largest step is from band
3 to 4 at tt and ff, where group L is parked, and from band 14 to 15 at ss. The swing is the
single-ended peak-to-peak voltage of each tank node, the least over every band, control voltage and
side. The power includes the buffer, the bias string, group T's reference and the tail's
reference current, and leaves out the bias block. The swing and the power follow the bias block's
current, which is lowest cold. vco.kvco_min_mhz_v and vco.kvco_max_mhz_v are the slopes of the
chords from Vd = -0.4 to 0 V and from 0 to +0.4 V over every band, and they include bands far from
5.0 GHz that the loop never uses. The loop is set by the gain at the lock points, given in
section 5.

### 4.1 Coil Q

The coil's differential Q is the ratio of the imaginary to the real part of the impedance between
its ends, with the ends driven by a floating AC source as the core pair drives them and the tap
left open as at the tail's drain. `make coil-q` (tools/coil_q.py) runs the coil's model alone in
ngspice at each corner. The table below gives its figures at commit c31e436, from the model of
spice/todlc_coil.spice with the kit's met5 resistor, in 0.02 CPU minutes for the three corners.

| Corner | Temperature | Resistor corner | Q at 4.6 GHz | Q at 5.0 GHz | Q at 5.4 GHz |
|--------|-------------|-----------------|--------------|--------------|--------------|
| tt     | 27 C        | typical         | 10.9         | 11.4         | 11.7         |
| ss     | 125 C       | high            | 7.2          | 7.6          | 7.9          |
| ff     | -40 C       | low             | 17.0         | 17.3         | 17.4         |

The 4.6 and 5.4 GHz columns come from `make coil-q FREQUENCY_GHZ=4.6` and `FREQUENCY_GHZ=5.4` of
the same commit. The specification's Q of 10 to 12 is the coil's nominal at 5.0 GHz near room
temperature, which is the tt figure. At ss and ff the winding's loss follows the kit's resistor
corner and its temperature coefficient, so Q lies outside that range there, and the oscillator's
figures in this section are measured with the coil at each corner's own Q.

## 5 Kvco at the lock points

At 5.0 GHz the tank capacitance is fixed, so the gain that sets the loop is the slope of the bands
that hold 5.0 GHz where they reach it. The band search keeps the band whose middle (its frequency
at Vd = 0) is nearest the target. On any part the target can therefore lie half a band step plus
one final count (9.8 MHz) from that middle, and the band must then hold up to 25 MHz of drift over
temperature and supply (section 6). For every band whose range over Vd = -0.4 to +0.4 V holds 5.0 GHz, the
testbench takes the window from its middle less half the step to the band beneath, one count and
the drift, to its middle plus half the step to the band above, one count and the drift. Kvco is
the slope of each chord of the band's tuning points whose frequency span meets that window. These
bands get the extra points Vd = -0.35, -0.25, -0.15, -0.05, +0.05, +0.15, +0.25 and +0.35 V, so
the chords are 0.05 to 0.1 V long.

The loop is centred at 200 MHz/V, and the figure vco.kvco_lock_dev_pct is the largest deviation
of any lock-point slope from that centre. The centre was 150 MHz/V in the plan, but with that
centre no band at ss can tune 60 MHz either side of its middle (doc/failures/vco-gain-centre.md).
The loop filter is scaled to the 200 MHz/V centre at the pump's ICP code 3 (200 uA). The
lock-point slopes are listed below.

| Corner | Bands holding 5.0 GHz | Kvco at the lock points | Deviation from 200 MHz/V |
|--------|-----------------------|-------------------------|--------------------------|
| tt     | 8 to 10               | 183 to 211 MHz/V        | 8.6 %                    |
| ss     | 9 to 11               | 186 to 216 MHz/V        | 7.9 %                    |
| ff     | 6 to 9                | 179 to 195 MHz/V        | 10.7 %                   |

### 5.1 Crossings

The same testbench was run at each crossing with `TODLC_CORNER=<corner> python3 benches/vco.py`
(commit d8e5aa1), with the results below.

| Figure                          | sscold | ffhot | ssrlow | ffrhigh | sfhot | sfcold | fshot | fscold | Unit  |
|---------------------------------|--------|-------|--------|---------|-------|--------|-------|--------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.436  | 4.630 | 4.829  | 4.242   | 4.438 | 4.818  | 4.219 | 4.623  | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.418  | 5.464 | 5.703  | 5.161   | 5.482 | 5.720  | 5.144 | 5.401  | GHz   |
| vco.overlap_min                 | 0.56   | 0.56  | 0.60   | 0.51    | 0.56  | 0.54   | 0.58  | 0.51   | band  |
| vco.half_width_min_mhz          | 63.2   | 70.9  | 73.4   | 64.8    | 66.2  | 67.0   | 75.2  | 63.4   | MHz   |
| vco.kvco_lock_min_mhz_v         | 178    | 195   | 184    | 172     | 178   | 175    | 202   | 177    | MHz/V |
| vco.kvco_lock_max_mhz_v         | 206    | 216   | 210    | 232     | 209   | 194    | 256   | 192    | MHz/V |
| vco.kvco_lock_dev_pct           | 11.0   | 7.8   | 8.0    | 15.8    | 10.8  | 12.6   | 27.9  | 11.6   | %     |
| vco.lock_band_low, high         | 9, 11  | 6, 9  | 1, 3   | 13, 15  | 8, 10 | 2, 3   | 13, 15 | 7, 9  |       |
| vco.search_margin_mhz           | 14.8   | 12.9  | 16.2   | 12.0    | 12.3  | 14.1   | 12.1  | 13.3   | MHz   |
| vco.swing_min_v                 | 0.67   | 1.25  | 1.38   | 0.65    | 0.57  | 1.35   | 0.45  | 1.38   | V     |
| vco.vmax_v                      | 1.74   | 1.75  | 1.77   | 1.91    | 1.74  | 1.92   | 1.74  | 1.92   | V     |
| vco.power_mw                    | 5.57   | 13.12 | 14.00  | 6.53    | 8.19  | 10.45  | 8.01  | 10.44  | mW    |
| vco.cpu_min                     | 2.47   | 2.89  | 2.79   | 2.43    | 2.38  | 2.38   | 2.34  | 2.60   | min   |

Every row holds at every crossing except the lock-point gain at fshot, 256 MHz/V in band 15 near
Vd = -0.2 V, which is 27.9 % from the centre against the 25 % of kvco_lock_spread. There the fast
varactor, the high MIM corner and 125 C all raise the slope, and 5.0 GHz falls in the top bands,
where the gain of a fixed varactor is largest. A larger fixed capacitor would lower the gain by
lowering every band, but the highest frequency at the same crossing (5.144 GHz) leaves 44 MHz to
the range row. The miss is listed in signoff/pending. The range is closest at fshot and ffrhigh
(5.144 and 5.161 GHz) and at ssrlow and sfcold (4.829 and 4.818 GHz). At ssrlow and sfcold
5.0 GHz falls in bands 1 to 3, so group L tunes at the lock points, and at ffrhigh and fshot it
falls in bands 13 to 15, where group M is parked. The least swing, 0.45 V at fshot, is in band 0,
far from the bands that hold 5.0 GHz there.

## 6 Drift over temperature and supply

The testbench drift (benches/drift.py) picks the band by the search at -40 C and at 125 C, at the
corner's supply. The target is then swept over the band step in nine points, from half the step to
the band beneath plus one count below the band's middle to half the step to the band above plus
one count above it. For each placement the Vd that holds it is found from a cubic through five
tuning points at each end of the range (-40 and 125 C, 1.71 and 1.89 V). The coil's loss, the bias
block's current and VCM follow each end, so every temperature term of the tank is in the figure.
The largest Vd must stay inside the lock window of +-0.35 V (row drift_range), over which the
pump's static phase error is judged. The figure drift.shift_max_mhz is the largest move of the held
band's middle from the frequency that the search measured, which the lock-point windows of section
5 and of the model bound by 25 MHz. Each corner was run once with `TODLC_CORNER=<corner> python3
benches/drift.py` on commit d8e5aa1 (schematic), with the results below.

| Figure                          | tt    | ss    | ff    | Unit |
|---------------------------------|-------|-------|-------|------|
| drift.band_cold, drift.band_hot | 9, 8  | 10, 10 | 8, 7 |      |
| drift.placement_cold_mhz        | 68.0  | 77.2  | 63.4  | MHz  |
| drift.placement_hot_mhz         | 68.4  | 78.2  | 62.6  | MHz  |
| drift.vd_max_v                  | 0.274 | 0.319 | 0.265 | V    |
| drift.shift_max_mhz             | 15.6  | 13.8  | 20.3  | MHz  |
| drift.cpu_min                   | 1.90  | 1.70  | 2.04  | min  |

The crossings gave the figures below. At sscold the testbench gives the figures of ss, because
process, resistor corner and supply are the same and both temperature ends are set by the
testbench, so it was not run again.

| Figure                          | ffhot | ssrlow | ffrhigh | sfhot | sfcold | fshot | fscold | Unit |
|---------------------------------|-------|--------|---------|-------|--------|-------|--------|------|
| drift.band_cold, drift.band_hot | 7, 7  | 3, 3   | 14, 13  | 9, 9  | 3, 3   | 14, 14 | 8, 8  |      |
| drift.vd_max_v                  | 0.295 | 0.330  | 0.283   | 0.336 | 0.244  | 0.246 | 0.244  | V    |
| drift.shift_max_mhz             | 20.3  | 20.1   | 14.0    | 14.7  | 21.0   | 7.7   | 16.0   | MHz  |

The worst placement and the drift need at most 0.319 V at the corners and 0.336 V (sfhot) at the
crossings. Without group T the band kept at -40 C needed 0.486 V at ss, past the 0.4 V control
range (doc/failures/vco-drift-compensation.md). What remains is mostly the supply term: with the
bias taps a fixed share of VDD, the tank falls by 5 to 10 MHz from 1.71 to 1.89 V at ss.

## 7 Testbench

Each band and control voltage is a separate transient of 8 ns with a 4 ps step (about 50 steps a
cycle). The tank is started by a 1 mA, 50 ps current pulse between its nodes, so every node starts
from the circuit's own operating point. The frequency is measured from the rising zero crossings
of the tank's differential voltage between 6 and 8 ns. CPO and CPOB are driven at VCM +- Vd/2
through 10 kOhm, with the loop filter's grounded C2, 4.9 pF from each control node to VSS. VCM and
IBVCO are those of the bias block at the run's temperature and supply. An operating point of the
bias block, with the diode loads of the blocks that its other outputs feed and the oscillator on
IBVCO through a 0 V source, gives them first (67 uA at -40 C and 103 uA at 125 C at ss), and the
tuning runs then take VCM from a source and IBVCO from a current through 1 kOhm. The bias block in
every tuning run gave the same frequencies within 2 MHz and took about half again as long.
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
show. An open bank node goes no lower than -0.04 V. The largest device voltage (1.92 V at sfcold
and fscold) is across a closed bank switch, from its gate at VDD to its drain.

The band half width has 3.2 MHz of margin at sscold and fscold. A parked group still adds its
least capacitance, so the steps into band 4 and band 12 are the largest, up to 74 MHz, and the
least overlap falls to 0.50 at ffrhigh. Group T is biased from a PNP's emitter, whose mismatch
and whose spread over a wafer were not simulated; 10 mV on the emitter moves the tank by about
1.5 MHz. The well of group T sits on the B1 tap, so the charge that
group T takes while the swing grows passes through that tap, and after a start the frequency
still moves by up to about 5 ppm/ns for some tens of nanoseconds at ff
(doc/failures/inlock-start-settling.md). The band switching of groups L and M was
simulated only as static band codes. The settling of a group's 5 pF after its switch changes, EN
low, mismatch, phase noise, start-up from rest and layout were not run on this netlist.
