# SEQUENCER CO-SIMULATION
SEQ_RTL := rtl/cistemp_seq_cosim.sv rtl/cistemp_seq.sv

.PHONY: cosim
cosim: build/cosim/cistemp_seq.so

# vlnggen names its output after the first argument ending in .v, so with
# .sv sources it writes ".so" and "_obj_dir". Both are renamed here. It also
# exits 0 when Verilator fails, so the library's presence is checked.
# --x-initial-edge lets a reset that is already low at t = 0 act, as it does
# in an event-driven simulator. Without it the registers start at zero and
# ignore RST_N until its next falling edge.
build/cosim/cistemp_seq.so: $(SEQ_RTL) mk/seq.mk
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --x-initial-edge --top-module cistemp_seq_cosim \
	  $(addprefix ../../,$(SEQ_RTL)) > vlnggen.log 2>&1
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@
	mv build/cosim/_obj_dir build/cosim/cistemp_seq_obj_dir
