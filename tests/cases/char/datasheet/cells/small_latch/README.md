# small_latch

Datasheet stub, written by hand. The generated datasheet replaces it.

## Circuit

A data pair and a cross-coupled hold pair, steered by a clock pair.
