Sequencer misses its input window at the slow corner
====================================================

The sequencer's registers all take the falling edge of CLK, and SLEEP may change at any time
except within 0.5 ns of that edge. The flow bench times SLEEP against that window at the slow
corner (the kit's ss view at -40 C and 1.60 V) and the fast corner (ff at -40 C and 1.95 V), with
a 5% derate on every delay.

With the stock flow's settings the slow corner missed the window from both sides. Each input
port got a buffer of its own, which cost the SLEEP path about 0.25 ns, and the setup slack to
the count registers was -0.14 ns. RST_N, timed in the same window, failed its removal check by
0.34 ns, because the slow view's reset flop needs about 1.05 ns of removal time. Once the port
buffers were left out, setup was -0.008 ns and the hold check from SLEEP into the CLAMP
register was -0.0005 ns. The stock hold repair reported the hold miss and inserted nothing,
because SLEEP also drives the setup-critical count registers and that port's setup slack was
near zero.

Fix
---

- No port buffers (DONT_BUFFER_PORTS). The ports are nets inside the macro.
- After the clock tree, a hold repair that may touch setup-critical nets runs once more. It put
  one buffer between SLEEP and the CLAMP register, which also feeds three of the other gates,
  and left the slowest path into the count registers on the port itself.
- RST_N is released no nearer than 2 ns to a falling edge, and its recovery and removal are
  timed against that window. The architecture's port table gives RST_N no window yet.
- WAKE is not timed. It is tied for each mode, and MODE changes only while the macro is asleep.
  Timed in SLEEP's 0.5 ns window, it misses by 0.007 ns at the slow corner.

The flow bench then gave a worst setup slack of 0.135 ns and a worst hold slack of 0.199 ns,
both at the slow corner, with no routing violation.

Open at the economy supply
--------------------------

The flow bench times the 100 MHz clock at full-rate supplies only. A one-off analysis of the
same routed database with the kit's ss view at -40 C and 1.35 V and a 40 ns clock, outside CI,
found SLEEP's setup slack at -0.49 ns and its hold slack at -0.22 ns. RST_N's removal slack
was -1.36 ns in its 2 ns window. The 0.5 ns window of SLEEP is therefore not met in economy
by this netlist.
