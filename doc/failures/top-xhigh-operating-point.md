# False operating point of the whole PLL at ff

At ff (-40 C, 1.89 V) the whole PLL's operating point does not converge by dynamic gmin stepping,
and true gmin stepping ends on a solution that draws about 1 A from VDD, with the kit's
res_xhigh_po model reporting node voltages of hundreds of volts. The model's voltage coefficient
admits such a solution. The blocks alone (divider and output buffer benches, which use this
resistor for self-bias and averaging) find the right point at ff, and the whole PLL does at tt and
ss. This is open. The likely fix is to replace res_xhigh_po in todlc_cmldiv and todlc_outbuf by
res_high_po of the same value, and rerun those benches at every corner.
