# ----------------------------------------------------------------------
# cosim.mk               Control model for d_cosim, and its logic bench
# ----------------------------------------------------------------------

COSIM_DIR := build/cosim
COSIM_SRC := rtl/cicar_ddr.sv rtl/cicar_ctrl.sv rtl/cicar_cosim.v

.PHONY: cosim logic

cosim: $(COSIM_DIR)/cicar_cosim.so

# vlnggen builds in the current folder and names the library after its
# first .v argument, so it runs inside build/cosim on relative paths.
# It exits 0 even when Verilator fails, hence the test for the library.
$(COSIM_DIR)/cicar_cosim.so: $(COSIM_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cicar_cosim \
	    $(addprefix ../../,$(COSIM_SRC)) > vlnggen.log 2>&1 || true
	test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }

logic:
	tests/logic/run.sh
