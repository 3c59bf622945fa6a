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

Two varactor groups (cap_var_lvt) are AC-coupled to the tank through 400 fF MIM capacitors and
biased through 10 kOhm res_high_po resistors. Group A takes CPO on its well and its gate is
biased at VCM + 0.2 V. Group B takes CPOB on its gate and its well is biased at VCM - 0.45 V. Both
groups lose capacitance as Vd = V(CPO) - V(CPOB) rises, so the frequency rises with Vd. The two
bias voltages come from one res_high_po string from VDD to VSS that is tapped at VCM, and the
string draws no net current from VCM. The two offsets lie either side of the steepest point of
the large-signal C-V curve at tt, which is near +0.35 V gate to well because the tank swing
spreads the small-signal knee (+0.28 V).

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
| Fixed capacitor     | MIM 13.15 um square, 0.35 pF across   | places band 15                                          |
| Bank unit           | MIM 3.8 um square, 31 fF per side     | covers 4.90 to 5.10 GHz at the passive crossings        |
| Bank switch unit    | nfet_01v8, 15/0.15 um, 4 fingers      | about 30 ohm against the 31 fF unit                     |
| Bank node feeds     | res_high_po 0.35/49.2 um, 50 kOhm     | 16 uA from the tail through each closed switch          |
| Varactor group      | cap_var_lvt, 2/0.25 um, vm = 32, per side | short fingers keep the Q near 5 at 5 GHz            |
| Varactor coupling   | MIM 14 um square, 400 fF              | passes most of the tank swing to the varactor           |
| Varactor bias feeds | res_high_po 0.35/9 um, 10 kOhm        | far above the tank's parallel resistance                |
| Buffer pair         | nfet_01v8_lvt, 10/0.15 um, 4 fingers  | switched fully by the tank swing                        |
| Buffer loads        | res_high_po 2.85/1.4 um, 300 ohm      | 0.45 V swing at 1.5 mA before the output pole           |

## 4 Measured performance

The figures below were printed by the testbench vco (benches/vco.py) from the schematic, with
estimated wire loads and junction areas. Each corner was run once, with the command
`TODLC_CORNER=<corner> python3 benches/vco.py`.

| Figure                          | tt    | ss    | ff    | Unit  |
|---------------------------------|-------|-------|-------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.562 | 4.374 | 4.770 | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.409 | 5.226 | 5.587 | GHz   |
| vco.overlap_min                 | 0.61  | 0.48  | 0.60  | band  |
| vco.kvco_min_mhz_v              | 113   | 81    | 82    | MHz/V |
| vco.kvco_max_mhz_v              | 192   | 177   | 210   | MHz/V |
| vco.step_max_mhz                | 57.5  | 60.9  | 54.3  | MHz   |
| vco.width_min_mhz               | 114   | 104   | 108   | MHz   |
| vco.swing_min_v                 | 0.98  | 0.69  | 1.17  | V     |
| vco.vmax_v                      | 1.84  | 1.77  | 1.91  | V     |
| vco.power_mw                    | 9.26  | 8.53  | 9.90  | mW    |
| vco.cpu_min                     | 2.1   | 2.1   | 2.2   | min   |

The swing is the single-ended peak-to-peak voltage of each tank node, the least over every band,
control voltage and side. Kvco is the local slope of frequency against Vd near Vd = -0.35, 0 and
+0.35 V (from the points at -0.4 and -0.35, at -0.05 and +0.05, and at +0.35 and +0.4 V), given
as a magnitude. The testbench fails if any slope is negative, so a reversed tuning sense cannot
pass as a magnitude. The power includes the buffer, the bias string and the 100 uA reference.
The buffer's output swings 0.32 to 0.45 V peak-to-peak over every run, from a high level within
11 mV of VDD.

The same testbench was run once at the four crossings, with the results below.

| Figure                          | sscold | ffhot | ssrlow | ffrhigh | Unit  |
|---------------------------------|--------|-------|--------|---------|-------|
| vco.fmin_ghz (band 0, Vd -0.4)  | 4.386  | 4.763 | 4.877  | 4.290   | GHz   |
| vco.fmax_ghz (band 15, Vd +0.4) | 5.231  | 5.599 | 5.711  | 5.126   | GHz   |
| vco.overlap_min                 | 0.45   | 0.64  | 0.57   | 0.57    | band  |
| vco.kvco_min_mhz_v              | 85     | 85    | 106    | 62      | MHz/V |
| vco.kvco_max_mhz_v              | 156    | 234   | 193    | 186     | MHz/V |
| vco.step_max_mhz                | 61.4   | 54.7  | 56.2   | 60.1    | MHz   |
| vco.width_min_mhz               | 92     | 124   | 116    | 94      | MHz   |
| vco.swing_min_v                 | 0.96   | 0.97  | 0.96   | 0.96    | V     |
| vco.vmax_v                      | 1.75   | 1.75  | 1.76   | 1.92    | V     |
| vco.power_mw                    | 8.61   | 8.82  | 8.64   | 9.82    | mW    |
| vco.cpu_min                     | 1.9    | 1.4   | 1.7    | 2.0     | min   |

The crossings set the range. The lowest frequency is closest to 4.90 GHz at ssrlow and the
highest closest to 5.10 GHz at ffrhigh, where the MIM corner runs against the transistors.

## 5 Testbench

Each band and control voltage is a separate transient of 6 ns with a 4 ps step (about 50 steps
a cycle), started from a small imbalance of the tank nodes. The frequency is measured from the
rising zero crossings of the tank's differential voltage between 4 and 6 ns. CPO and CPOB are
driven at VCM +- Vd/2 through 10 kOhm, with the loop filter's C2 (2.5 pF across) and its 5 pF
common-mode capacitors on the control nodes. VCM is VDD/2 from a source. IBVCO is a bench
current of 100 uA through 1 kOhm. Each output carries 80 fF (one todlc_cmldiv input, the IN5 pair
of todlc_outbuf and 20 fF of wiring). The control points are Vd = -0.4, -0.35, -0.05, 0, +0.05,
+0.35 and +0.4 V, and the table of frequencies is written to tuning.csv in the run folder.

Other testbenches obtain the same transistor tuning curves through `tuning_curve(bands, vds, wd)`
in benches/vco.py, which returns the frequency in Hz of each (band, vd) pair.

## 6 Limitations

Kvco does not meet the plan's 150 MHz/V within +-20 % (120 to 180 MHz/V). It spans 113 to
192 MHz/V at tt and 62 to 234 MHz/V over every corner run. Three effects add up. Within one band
Kvco falls by about 15 to 25 % from the middle of the lock window to its ends. It rises by about
1.3 times from band 0 to band 15, because the frequency step per unit of capacitance grows with
the cube of frequency. The kit's varactor knee moves by +0.112 V at ss and -0.112 V at ff, while
the resistor-derived bias does not move, so the curve shifts by about 0.22 V of Vd and the
steepest point leaves the lock window. A bias that follows the knee is not part of this design.

The narrowest band is 104 MHz at ss, 92 MHz at sscold and 94 MHz at ffrhigh, below the plan's
110 MHz. The largest spacing of adjacent band centres is 57.5 MHz at tt and up to 61.4 MHz at
sscold, above the plan's 56 MHz, and it falls between bands 14 and 15. With equal bank units the
step grows with the cube of frequency, and the bank was sized for range at the crossings first.
The overlap of adjacent bands stays at 0.45 band or more at every corner run, against the
specification's limit of a third.

The kit's varactor model has no n-well junction. The well of group B swings down to -0.09 V at
worst (sscold), so no forward bias of consequence is expected. An open bank node goes no lower
than -0.05 V. The largest device voltage (1.92 V at ffrhigh) is across a closed bank switch, from
its gate at VDD to its drain.

EN low was checked once, in a scratch run at tt in band 8 with the reference still sunk. The tank
swing was 31 mV peak-to-peak between 4 and 6 ns, against about 1 V when enabled, the buffer outputs
sat at VDD, and the supply current was 145 uA, mostly the 100 uA reference and the 37.5 uA varactor
bias string. Mismatch, phase noise, start-up from rest and layout were not run.
