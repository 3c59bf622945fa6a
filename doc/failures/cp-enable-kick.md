# Pump enable stepping the bias lines

EN used to switch the unit sources and sinks themselves. At the enable the gates of the enabled
units, about 3 pF of PMOS gate at code 3, went from VDD to the IBCP line and the sink gates from VSS
to VBN. In the whole PLL at ss (`signoff sim signoff/todlc.toml inlock --corner ss`, rerun with the
bias and filter nodes saved) IBCP rose by 166 mV and VBN fell by 183 mV, and VBN was still 12 mV
low 60 ns later. For the first cycles the pump gave almost no current. The first four cycles after
the enable moved Vd by +53, +52, +202 and -74 uV against a DIV edge 100 ps late, and in the last of
them the differential voltage of C1 fell by 2.5 uV, so the charge itself had the wrong sign. The
common mode rose to 48 mV above VCM within ten cycles. The enable run of bench cp at ss
(`TODLC_CORNER=ss python3 benches/cp.py` on the earlier netlist) gives the common mode 45.3 mV from
VCM within ten cycles of the enable.

EN now acts in the steering alone. The gate after each starved node is a NAND with EN, so EN low
keeps both paths on the dump, and the sources and sinks of the enabled units keep running into it.
In the same whole-PLL run at ss, IBCP and VBN move by less than 1 mV over the enable, the common
mode stays within 1.4 mV of VCM, and the first cycle moves Vd by +5.2 mV. The correction sign is
still missed at ss, for the cause given in inlock-sampled-vd.md.
