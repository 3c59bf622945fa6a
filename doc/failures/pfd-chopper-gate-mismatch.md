# Mismatch offset from the detector's input chopper

With the mended pump bench (pump-bench-tolerance), the eight mismatch samples at tt gave 12.5 to 16.4 ps against the limit of 15 ps, three of them over it, and the nominal run 12.8 ps. In samples 4, 7 and 8 the whole curve moved, by 2.4 to 3.5 ps at Vd = 0, so one outer lock point rose by as much as the other fell.

The mismatch of each sample is drawn device by device in netlist order, so a detector with more or fewer devices also changes the pump's draws. The earlier comparison of two detector netlists (pfd-window-mismatch-spe) therefore compared different pumps as well, on the bench that still had the tolerance error. To keep the pump's draws fixed, scratch decks of sample 4 placed the detector after the pump and the filter, and the detector's own draws were moved by inserting 40 unconnected kit nfets at chosen places.

The results at Vd = -0.35, 0 and +0.35 V are listed below.

| Change to sample 4, pump draws fixed | Static phase error (ps) |
|--------------------------------------|-------------------------|
| present detector                     | 11.73, 0.02, 11.71      |
| earlier detector, no near window     | 11.85, 0.07, 11.79      |
| new draws from the TSPC stages on    | 11.57, 0.11, 11.78      |
| new draws from the toggle clock on   | 11.76, 0.10, 11.85      |
| new draws for the whole detector     | 14.16, 2.07, 9.63       |
| the same, chopper gates 4 times wider | 12.93, 0.97, 10.78     |

The toggle window and everything after the input buffers leave the offset unchanged. It comes from the input chopper. Each of its transmission gates carries only REF or only DIV, and near mid-supply both of its devices conduct weakly, so its delay into the buffer follows its threshold voltages. A difference between the REF gates and the DIV gates is not chopped and stays as an offset.

The gates were widened four times, to 3.36 / 0.15 um nfets and 5.04 / 0.15 um pfets, which halved the offset of the scratch case. The change was kept. The detector bench then gave chop delays of 1.63, 2.03, 1.30 and 1.92 ns and chop margins of 1.20, 0.65, 1.64 and 0.76 ns at tt, ss, ff and sscold, with reset pulses of 215 to 354 ps.

The eight samples of `signoff sim signoff/todlc.toml pump --corner tt -j 2` draw the same values before and after the change, because the detector keeps its devices and their order. Their worst static phase error, with the error at Vd = 0 in brackets, is listed below.

| Sample | Before (ps)   | After (ps)    |
|--------|---------------|---------------|
| 1      | 13.30 (0.74)  | 13.27 (0.96)  |
| 2      | 14.21 (0.66)  | 13.82 (0.23)  |
| 3      | 14.41 (0.93)  | 13.64 (0.40)  |
| 4      | 15.88 (2.73)  | 14.35 (1.39)  |
| 5      | 15.09 (0.30)  | 15.29 (0.37)  |
| 6      | 12.54 (0.31)  | 12.40 (0.02)  |
| 7      | 14.02 (2.37)  | 13.95 (2.21)  |
| 8      | 16.44 (3.48)  | 14.80 (1.73)  |

Sample 5 stays over the limit. Its error at Vd = 0 is small and both outer lock points rise, by 2.6 and 1.8 ps over the nominal run, so it is the pump's output-dependent charge and not an offset. No detector change moves both outer points the same way, so no further detector attempt was made. The nominal pump leaves 12.8 ps at the outer points and only about 2 ps for mismatch.

The wider gates cost something at ff. The pump bench at ff gave 0.22 ps at both outer lock points with the narrow gates and 5.36 and 5.33 ps with the wide ones, on the same bench and pump. At tt the figures moved by less than 0.2 ps and at ss they fell by 0.7 ps. The error at ff keeps the sign of the output-dependent error at tt and ss. The wide gates add about 20 fF to CH and CHB. As a second attempt the CH and CHB drivers were doubled to 2 / 4 um, which left ff at 5.38 and 5.18 ps and cut the least chop delay at ff to 1.25 ns, so the slower chop edge is not the cause and the drivers were not changed. The mechanism was not isolated. The change was kept because ff stays well inside the limit of 15 ps.
