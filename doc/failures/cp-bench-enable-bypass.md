# Enable run of the cp bench under device bypass

The enable run of bench cp was solved with KLU, device bypass and a 50 ps step cap from commit
26f621d on. On the pump of commit 7f5d267 it gave 67.8 mV of enable departure at ff
(`TODLC_CORNER=ff python3 benches/cp.py`, schematic), where the datasheet gave 2.4 mV from the
bench before that change. A scratch copy of the run with VSP and the filter plates saved showed
that the departure came before the enable: in the first cycle, with EN low and no pump current
into the outputs, the common mode rose to 0.30 V and VSP to 1.08 V, and both were still settling
when EN rose. The same deck without device bypass held the common mode within 0.01 mV of VCM
before the enable and gave 2.29 mV after it, and 2.44 mV with a 20 ps step cap.
The netlist with narrow NMOS cascodes gave 54.8 mV with bypass and 4.1 mV without it at ff. The
saturated pump of commit ba482e4 gave 11.9 mV with bypass and 11.5 mV without it (20 ps step
cap), so the fault does not show on every netlist.

The enable run is now solved without device bypass, and the bench fails when the common mode
leaves VCM by more than 1 mV before the enable, so that a start that runs away is not read as the
enable's departure. Bench cp then took 1.24 to 1.88 CPU minutes at tt, ss and ff on the netlist of
commit 5b9c04d.
