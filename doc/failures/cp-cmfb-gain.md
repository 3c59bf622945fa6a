# Common-mode loop too weak to settle

The first common-mode sense fed its sense current, plus a fixed leg, into the diode that biases the
starved pull-downs, so the pull-down current moved by only about 9 % per volt of common mode. In the
lock run at tt the common mode fell by about 2 % a cycle from its 50 mV start, and it was heading for
about 65 mV below VCM, because the PMOS pulses were 50 ps shorter than the NMOS ones at VCM. The
mirrored current is now doubled and most of it is taken by a sink on VBN, so the diode carries a few
microamperes that change by a large fraction. The bound on the stretch moved into the starved stage
as a fixed pull-down on VBN.
