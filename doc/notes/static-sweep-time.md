# Run time of the static sweep

The static bench steps the code by one at a time. About one step in four falls
back to gmin stepping, because the high level of a reduced-swing gate is set only
by leakage at DC. Raising itl2 or gmin did not help, and neither did ramping the
stand-in drive over part of a code. KLU saves about a third. One pattern takes 7
min at tt (`signoff sim` of static, schematic) and about twice that at ff.

Status: CI sweeps pattern 0 only, and `make static-patterns` sweeps all four. On
the schematic, without mismatch or gradient, the four patterns only permute
identical units.
