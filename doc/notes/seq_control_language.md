# Two control-language traps in the deck

- `echo ... $&check_ns[k]` fails with "no such variable", because `$&` takes a vector name and no index. The deck copies the element to a plain vector first (`let at_ns = check_ns[k]`) and echoes `$&at_ns`.
- ngspice substitutes `$` in a `shell` command even inside quotes, so an awk program with `$14` fails. The control language also has no vector for CPU time. The deck reads utime and stime of the ngspice process from `/proc` with a Python one-liner that uses no `$`. The shell that ngspice starts may or may not exec Python, so the one-liner takes the parent's parent when the parent is not ngspice.
