# Trim points found as strings

The first `make records` run (on the tree of commit 19bfd10) stopped at the trim of every
corner with "trim point 0 C is not in the record exactly once". The model's record writer prints temperatures
with six decimals (0.000000), and `cistemp::post::trim_error` looked the trim points up with `lsearch -real`,
which without `-exact` matches in glob style and so compared "0" with "0.000000" as strings. The channel's
records print temperatures as integers, which is why no transistor run had met it.

Fix: the lookup is `lsearch -exact -real`, so points match by value. The case
tests/cases/wide_worst_hot_decimal.rec (written by tests/cases/make_cases.tcl) is the worst-hot record with
decimal temperatures; test trim-worst-decimal fails on the old lookup and passes on the new one. The records
bench also names its figures from the temperature's value (wide_raw_110_c, not wide_raw_110.000000_c).
`make records` was then run again on commit 64357f9 (doc/records.md).
