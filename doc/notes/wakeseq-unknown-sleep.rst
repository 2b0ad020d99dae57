An unknown SLEEP woke the sequencer
===================================

The sequencer chose its next state with ``if (sleep)``, and Verilog takes an unknown condition
as false. With SLEEP never driven the first falling CLK edge after reset therefore started a
wake, and CLAMP 0, FBB 1 and READY 1 followed as if SLEEP were low. The reset test drove SLEEP
from time zero, so it could not see this.

Fix: the next state is written with conditional operators, which merge both choices bit by bit
when the select is unknown, so CLAMP and FBB become x at the first falling edge with SLEEP
unknown. The operators make the same choices as the if chain did, and Yosys proved the two
versions equivalent flip-flop by flip-flop (equiv_make, equiv_simple -seq 5 and equiv_induct).
A first version that set CLAMP and FBB from SLEEP alone was equivalent only from the states
that reset reaches, and it routed with 0.115 ns less setup slack. READY stays 0 at that first edge, because it is 0 whether the macro stays asleep
or starts a wake with WAKE = 2, and becomes x at the next edge. The model also makes READY and
Q x while SLEEP is unknown, and Q stays x until the next read. A macro with ``sleep`` on an
undriven wire in the reset test covers it.

The adc bridges in front of the co-simulated sequencer have one threshold, so the benches in
ngspice never hand it an unknown SLEEP, and their behaviour is unchanged.
