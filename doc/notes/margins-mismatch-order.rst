Margins bench mismatch draws follow the instance list
=====================================================

After two input buffers of the margins bench were removed (the column address was tied to the
static-high net), the same seeds gave amplifier offsets of -48.3 and +17.0 mV where the bench
had given -15.3 and -32.4 mV. The kit's mismatch parameters are drawn in the order in which the
devices are instantiated, so removing any device changes the draw of every device after it and
a seed no longer names the same sample. With the buffers restored the offsets were -17.7 and
-32.5 mV. A bench whose figures are compared seed by seed must keep its instance list, and a
change that adds or removes devices has to be compared on statistics instead.
