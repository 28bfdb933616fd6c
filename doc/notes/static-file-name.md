# Static sweep file names

The static bench first wrote a file named `static_p` for every pattern. ngspice
read `$pattern.txt` as the variable pattern with a modifier, not as the variable
followed by text.

Fix: the name was written as `static_p{$pattern}.txt`. The CI bench now writes a
single `static.txt`.
