# Ring phase spacing error over 3 ps under mismatch (first sizing)

What failed: the first ring sizing (fixed inverters one lvt stack per side, buffers of single rvt
devices nfin 2 then 4) gave a worst spacing error of 3.75 ps in 6 mismatch samples at tt, band 5
(about 4.4 GHz), against 3 ps allowed; delvtrand of sigma 15 mV on every device.

Cause: every device draws its own 15 mV offset, whatever its size, so one large device is as bad as a
small one. Applied to device groups alone, the spacing error was 1.57 ps rms from the phase buffers
(their first stage's threshold offset over the ring node's slope, about 17 mV/ps) and 1.03 ps rms from
the fixed inverters; the replica, the cross-coupled pair and the head and foot 0.2 to 0.3 ps each.

Fix: split each device into parallel units (each draws its own offset: the average falls as the
square root of the count, as a larger area would), stack two in series where flicker asks for it too,
and use slvt (the largest overdrive at 0.665 V): fixed inverters 4 units of 2 in series, head and foot
2 units of 2 in series, replica 4 units, cross pair 3 units, buffer first stage 7 unit inverters and
second stage 3. Result with the final cells, mismatch on ring_stage and phase_buf: see the report of
the mismatch runs in the ring's header (spice/ring.spice). At ss the error stays larger than at tt
(rms 0.82 ps in 12 samples with the final cells), so the spacing row's margin is smallest there.
