# Mirror ratios set by finger count

The first output mirrors used one device of 20 fingers against a core device of 2 fingers with the
same finger width, and IBVCO came out 21 % above its ratio. The kit's models do not scale the drain
current exactly with nf, so every mirror in todlc_bias is now one unit device (nf = 1) repeated with
m, and the ratios hold to within 1 % at tt.
