# Analyses run twice in batch mode

ngspice in batch mode runs a deck's analysis once more after its `.control` block,
even when the block has already run it. Every bench with a control block
therefore simulated twice: the whole-circuit run printed its levels, then started
the same transient again, and the static sweep ran its last pattern twice.

Fix: every control block ends with `quit`.
