# PFD phase range limited to half a cycle

The first TSPC stage precharged its evaluation node while the input was low, so UP and DN ended at the input's falling edge. The detector then saw a phase error beyond half a period with the wrong sign and averaged a frequency difference to nearly zero. The precharge device was removed, the node is now pulled up only by the reset path and held between edges by a weak keeper.
