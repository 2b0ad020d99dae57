The parameter generator read signoff's summary
==============================================

The first run of ``make model-params`` looked for the bench's ``name = number`` lines in what
``signoff sim`` prints. signoff prints a one-line summary of the figures instead
(``model tt: clk_to_wordline_full_ns=0.5076, ...``), so the five runs completed and the
generator found no figure.

Fix: the generator reads the bench's own output, ``spec/model/CORNER/command.log`` in each
run's folder, which holds every figure once as the bench printed it. The summary is kept as
``CORNER.log`` beside the run.
