Economy read-back wrong at sf_cold
==================================

In the sign-off run of commit 8e2caf1 the economy bench read back 96 bits wrong at sf_cold
(1.33 V, 0 C), and none at the other four corners. The first eight reads (rows 0 and 1) were
right, and every read from word 8 (row 2) on returned the value of the read before it: at
1680 ns SAE fired but Q stayed at the previous word's value.

A copy of the run to 480 ns, with the wordlines, the write enable, the bit lines of column 0
and two cells saved, showed the write of word 8 into row 2 landing (the cell went from 0 to
1.33 V between 401 and 403 ns, with WLEN 1.25 ns and the row 2 wordline 1.73 ns after the clock
edge), and the cell holding its value to 480 ns. During the write of word 9, which is column 1,
the bit line pair of column 0 was driven again, so the column select that follows the true
address 0.5 ns before the edge is suspected of settling late at this corner, where the PMOS
that raise it are slow and cold. The read of word 8 itself was not probed.

Not mended yet. The row stands in the pending list with this reason. The case did not occur in
the first landing's sign-off run, before the timing block's enable path was shortened and the
sense amplifier was changed.
