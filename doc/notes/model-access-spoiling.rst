Model completed accesses that the macro cannot
==============================================

The first cut of the real-number model judged an access only at its rising edge. It checked
the setup of CEN, WEN, A and D there, then scheduled the read or write for the end of the
access time and never looked again. Four checks of the logic bench failed on it:

- A changed 1 ns after the rising edge of a read, and Q still took the value of the first word.
- D changed 1 ns after the rising edge of a write, and the word still took the first data.
- RST_N fell 1 ns into a write, and the word was written in full.
- RST_N fell 1 ns into a read, and Q took the word's value 0.95 ns after reset had made it x.

In the macro the ports must hold until the falling edge of CLK, and an asynchronous reset
raises CLAMP, which blocks WLEN and cuts the wordline pulse short.

Fix: the model keeps the access open from its rising edge to the falling edge. A change of
CEN, WEN, A or D while it is open makes Q x (if the access can be a read) and the words at the
old and new address x (if it can be a write), from the end of the access time or at once if
that has passed. A reset before the end of the access time does the same for the access in
flight. The logic bench then gave 0 failures.
