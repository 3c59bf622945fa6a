# CPU time of the bias block in the oscillator's tuning runs

With the bias block placed in every tuning run, the clean-clone sign-off of commit 893b6bb took
128.7 CPU minutes against 95.6 for commit 1e5c513. The oscillator bench went from 5.7 to 10.4 CPU
minutes over its three corners, the model bench from 10.1 to 16.5, the lock bench from 21.2 to
25.1 and the drift bench from 4.2 to 6.4, every one of them through the tuning runs. Two tuning
runs at tt took 5.9 CPU s with the bias block, 4.1 s with a fixed 100 uA and an ideal VCM, and
6.0 s without group T, so the bias block, not the new varactor group, was the cost.

The tuning runs now take IBVCO and VCM from an operating point of the bias block with the
oscillator on IBVCO through a 0 V source, made once for each temperature and supply. The
oscillator bench then took 2.4, 2.1 and 2.7 CPU minutes at tt, ss and ff on a loaded machine, the
frequencies moved by at most 2 MHz, and the lock-point gain deviation moved from 10.1, 10.4 and
11.8 % to 8.6, 7.9 and 10.7 %, because the control's common mode is now the bias block's VCM, as
in the loop, instead of VDD/2.
