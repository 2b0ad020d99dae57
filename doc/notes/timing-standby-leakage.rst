Timing block over the standby budget
====================================

With standard-threshold pfet_01v8 devices, an operating point of the timing block at ff_hot
with CLAMP high and CLK low drew 1.10 uA, more than the 0.7 uA planned for the whole
periphery. A pfet_01v8 at ff_hot leaks about 37 nA at W = 0.84 um and 0.36 uA at 8 um.

Fix: the 10 PMOS that are off in sleep became pfet_01v8_hvt, and the drivers were widened to
win the speed back. The block now draws 4.7 nA there.

The repaired clock gate added clk_d, a delayed copy of CLK that is low in sleep. With a
standard pfet_01v8 as its pull-up, a transient of the block alone in sleep (CLAMP and CEN
high, READY and CLK low, 200 ns, current averaged over the last 50 ns) drew 41 nA at ff_hot.
That pull-up is now a pfet_01v8_hvt, and the same run gives 4.7 nA at ff_hot with CEN high or
low, as before the repair. The latch's pull-up stack has its ok_b device as a
pfet_01v8_hvt for the same reason, since that device is off in sleep whatever CEN is.
