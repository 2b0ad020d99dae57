A write after a change of column also writes the word left behind
=================================================================

A0 and A1 drive the column decoder straight from the pins, and the datasheet lets them settle
0.5 ns before CLK. When a write follows an access to another column of the same row, the old
column stays selected until its CS_B has risen through its NAND's pull-up. In the decoder as
first sized, that pull-up was one hvt pmos of 0.84 um, sized for about 15 fF, but each CS_B had
since come to drive eight low-vt mux pmos of 3.36/0.35 um, about 100 fF. A change of one address
bit turns on one pull-up, so at ss_cold the old column's select fell 1.4 ns after CLK at full
rate and 3.3 ns after it in economy, while WDEN rose 0.41 to 0.43 and 0.88 ns after CLK (the
runs of the first table below). For that
time the write driver reached both columns of the selected row, and the word left behind took
the new data. A change of both bits turns on both pull-ups, and its select fell 0.5 ns after CLK at full rate,
about 0.1 ns after WDEN, without upsetting the word left behind.

The checkerboard benches did not show it. They take A through its inverse from each falling
edge, so the column left behind at a write is not the one accessed before, and in the
checkerboard a change of A1 alone leaves behind a word that already holds the data being
written. The address check, whose distinct words would show it, runs at tt alone, where the
full-rate deselect was 0.45 ns late and harmless.

The column-change benches
-------------------------

Rows ``column_change_write`` and ``column_change_write_economy`` hold A at the address before
until the setup time. In each of four rows one word is read and the other three are written in
turn, each with the inverse of the word left behind, so that the twelve ordered pairs of
columns change column once each; the words left behind are read from the cells' storage nodes
at the end. On the decoder as first sized (commit a45e349, ``signoff sim`` of each bench at each
corner, ten runs at a time):

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate: bits wrong, deselect lead on WDEN (ns)
     - Economy: bits wrong, deselect lead on WDEN (ns)
   * - tt
     - 0, -0.45
     - 32, -1.19
   * - ss_cold
     - 32, -1.02
     - 32, -2.49
   * - ff_hot
     - 0, -0.06
     - 8, -0.72
   * - fs_hot
     - 0, -0.52
     - 0, -1.13
   * - sf_cold
     - 32, -0.84
     - 32, -2.21

A negative lead is a deselect after WDEN's rise. At ss_cold and sf_cold at full rate the words
that failed are exactly those left behind by the eight changes of one address bit, 4 bits each.

Fix
---

The four NANDs' pull-ups are six times wider (hvt, 5.04 um), and the address inverters are
doubled in pmos and quadrupled in nmos (1.68 um each) for the sixfold gate load that they now
drive. Hvt keeps the leakage small: an hvt pmos of 1 um leaks 0.38 nA off at ff, 85 C and 1.98 V,
so the selected column's two wider pull-ups were expected to add about 3 nA; the standby bench
moved by 0.3 nA. The pull-up was tried at 3.36, 4.2, 5.04 and 6.72 um, in runs of the economy
bench at ss_cold (the first with the address inverters' nmos at 0.84 um): the deselect led WDEN
by 0.06, 0.18, 0.27 and 0.34 ns, and the new column's select
came later by the pull-ups' drain load, 1.43, 1.50 and 1.62 ns after CLK for the last three.
5.04 um was taken. The sign-off run of commit d463466:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate: bits wrong, deselect lead on WDEN (ns)
     - Economy: bits wrong, deselect lead on WDEN (ns)
   * - tt
     - 0, 0.42
     - 0, 0.38
   * - ss_cold
     - 0, 0.38
     - 0, 0.27
   * - ff_hot
     - 0, 0.35
     - 0, 0.23
   * - fs_hot
     - 0, 0.41
     - 0, 0.43
   * - sf_cold
     - 0, 0.38
     - 0, 0.28

Against the sign-off run of commit 3d9425c, power at tt went from 0.4705 to 0.4738 mW, standby at
ff_hot from 0.2939 to 0.2942 uA and economy access at ss_cold from 4.471 to 4.549 ns, since the
new column's select now comes later by the pull-ups' drain load. make model-params on commit
72cab60 moved the model's delays by at most 0.01 ns.
