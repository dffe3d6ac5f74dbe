# vlnggen names the library after a .v file

`ngspice vlnggen` takes the base name of its output from the first argument that ends in `.v`. Our sources end in `.sv`, so the first build wrote a library called `.so` and a Verilator folder called `_obj_dir` in the working directory, with no error.

The rule in `mk/seq.mk` runs vlnggen in an empty `build/cosim/`, checks that `.so` exists, and renames it to `cistemp_seq.so` (and the folder to `cistemp_seq_obj_dir`). vlnggen also exits with status 0 when Verilator fails, so the existence check is what makes a failed build stop `make cosim`.
