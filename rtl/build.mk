# sawreg_shift d_cosim library

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/sawreg_shift_wrap.v rtl/sawreg_shift.sv
RTL_LIBRARY := $(RTL_BUILD)/sawreg_shift_wrap.so

# Keep the including Makefile's default goal.
rtl_default_goal := $(.DEFAULT_GOAL)

.PHONY: rtl
rtl: $(RTL_LIBRARY)

# vlnggen builds in the current folder, names the library after its first .v argument and
# exits with 0 even when Verilator fails, so we start from a clean folder and check the file.
$(RTL_LIBRARY): $(RTL_SOURCES) rtl/build.mk
	rm -rf $(RTL_BUILD)/sawreg_shift_wrap_obj_dir $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice vlnggen $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(RTL_BUILD)/vlnggen.log; exit 1; }

.DEFAULT_GOAL := $(rtl_default_goal)
