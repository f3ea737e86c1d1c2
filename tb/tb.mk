NGSPICE  ?= ngspice

SKEWRING_RTL    := rtl/skewring_ctrl.sv
SKEWRING_COSIM  := tb/skewring_cosim.sv
SKEWRING_HEADER := rtl/skewring_thresholds.svh
COSIM_DIR       := build/cosim

.PHONY: logic cosim

# the logic bench outside signoff, in build/logic; signoff runs the same command
logic:
	$(PYTHON) benches/logic.py

cosim: $(COSIM_DIR)/skewring_cosim.so

# vlnggen names its output after the first .v source, so with .sv sources it writes `.so`,
# renamed here; --timing because the wrapper waits on an event. ngspice exits 0 when the
# build fails, so the library's presence is checked.
$(COSIM_DIR)/skewring_cosim.so: $(SKEWRING_RTL) $(SKEWRING_COSIM) $(SKEWRING_HEADER)
	@mkdir -p $(@D)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --timing -I$(abspath $(dir $(SKEWRING_HEADER))) \
	  --top-module skewring_cosim $(abspath $(SKEWRING_COSIM)) $(abspath $(SKEWRING_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "error: vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
