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

Economy supply
--------------

In economy the macro runs at 1.33 to 1.47 V and 25 MHz. A one-off analysis of the same routed
database with the kit's ss view at -40 C and 1.35 V and a 40 ns clock, outside CI, found that
the full-rate windows do not hold there. SLEEP's setup slack was -0.49 ns and its hold slack
-0.22 ns, and RST_N's removal slack was -1.36 ns in its 2 ns window.

The cells are far slower at this supply (the reset flop's removal time grows from about 1.05 ns
to 3.6 ns), so the windows are widened in economy rather than the sequencer changed. At 25 MHz
they cost the user nothing.

- SLEEP may change at any time except within 2 ns of a falling edge of CLK.
- RST_N is released no nearer than 5 ns to a falling edge.

The flow bench times the routed sequencer in economy with its own constraints, a 40 ns clock
and the same 5% derate, using the kit's ss view at -40 C and 1.28 V
(sky130_fd_sc_hd__ss_n40C_1v28). It is the slowest view near the lowest economy supply, and the
view at 1.35 V would be optimistic at 1.33 V. A window of 1.5 ns for SLEEP left 0.001 ns of setup
slack with this view, so 2 ns was chosen.

The flow bench (configuration akimbo_ram, bench flow, routed database with its extraction) gave
these slacks in economy:

=========================  ===================  =========
Check                      Path                 Slack
=========================  ===================  =========
Setup                      SLEEP to remaining   0.501 ns
Hold                       SLEEP to CLAMP       0.957 ns
Recovery                   RST_N to CLAMP       6.713 ns
Removal                    RST_N to remaining   0.210 ns
=========================  ===================  =========

The worst setup slack is 0.501 ns and the worst hold slack is 0.210 ns (the removal of RST_N).
The full-rate figures are unchanged, at 0.135 ns of setup and 0.199 ns of hold.
