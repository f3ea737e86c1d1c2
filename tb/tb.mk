# Logic benches, included by the top Makefile (paths from the project root).
#   make rtl-check   directed test of rtl/skewring_ctrl.sv in Icarus Verilog (reads model/grid.csv);
#                    fails on a failure
#   make cosim       build/cosim/skewring_cosim.so: the d_cosim library of the logic for ngspice,
#                    compiled by Verilator through `ngspice vlnggen`

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

SKEWRING_RTL    := rtl/skewring_ctrl.sv
SKEWRING_TB     := tb/skewring_ctrl_tb.sv
SKEWRING_COSIM  := tb/skewring_cosim.sv
SKEWRING_HEADER := rtl/skewring_thresholds.svh
COSIM_DIR       := build/cosim

.PHONY: rtl-check cosim

rtl-check: build/rtl/skewring_ctrl_tb.vvp
	$(VVP) -n $<

build/rtl/skewring_ctrl_tb.vvp: $(SKEWRING_RTL) $(SKEWRING_TB) $(SKEWRING_HEADER)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I $(dir $(SKEWRING_HEADER)) -o $@ $(SKEWRING_RTL) $(SKEWRING_TB)

cosim: $(COSIM_DIR)/skewring_cosim.so

# vlnggen names its output after the first source ending in .v; with .sv sources it writes
# `.so` (objects in `_obj_dir`), renamed here. --timing: the wrapper waits on an event and
# prints $realtime, which follows ngspice's time only with the timing scheduler. ngspice exits
# 0 when the build fails, so the library's presence is checked.
$(COSIM_DIR)/skewring_cosim.so: $(SKEWRING_RTL) $(SKEWRING_COSIM) $(SKEWRING_HEADER)
	@mkdir -p $(@D)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --timing -I$(abspath $(dir $(SKEWRING_HEADER))) \
	  --top-module skewring_cosim $(abspath $(SKEWRING_COSIM)) $(abspath $(SKEWRING_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "error: vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
