# model: the C++ loop model around the Verilated controller, and the logic bench

MODEL_BUILD = build/model
MODEL_RTL ?= rtl
MODEL_CXX ?= g++
MODEL_CXXFLAGS = -O2 -std=c++17 -Wall
MODEL_EXTRA_SOURCES ?=
MODEL_EXTRA_INCLUDES ?=

MODEL_VDIR = $(MODEL_BUILD)/verilated
MODEL_RTL_FILES = $(wildcard $(MODEL_RTL)/*.sv)
MODEL_LIB_SOURCES = $(filter-out model/main.cpp,$(wildcard model/*.cpp)) $(MODEL_EXTRA_SOURCES)
MODEL_LIB_OBJECTS = $(addprefix $(MODEL_BUILD)/obj/,$(notdir $(MODEL_LIB_SOURCES:.cpp=.o)))
MODEL_VLIBS = $(MODEL_VDIR)/libVcopwcl_ctrl.a $(MODEL_VDIR)/libverilated.a
MODEL_INCLUDES = -Imodel $(MODEL_EXTRA_INCLUDES) -I$(MODEL_VDIR) \
	-isystem $(shell verilator --getenv VERILATOR_ROOT)/include \
	-isystem $(shell verilator --getenv VERILATOR_ROOT)/include/vltstd

vpath %.cpp model $(sort $(dir $(MODEL_EXTRA_SOURCES)))

.PHONY: model cases

model: $(MODEL_BUILD)/copwcl_model $(MODEL_BUILD)/logic_bench $(MODEL_BUILD)/model_checks $(MODEL_BUILD)/fw_bench

# The controller is Verilated with its own makefile; its objects use the same compiler and -O2.
$(MODEL_VDIR)/Vcopwcl_ctrl.mk: $(MODEL_RTL_FILES)
	@test -n "$(MODEL_RTL_FILES)" || { echo "model: no SystemVerilog in $(MODEL_RTL)/" >&2; exit 1; }
	rm -rf $(MODEL_VDIR)
	mkdir -p $(MODEL_VDIR)
	verilator --cc --top-module copwcl_ctrl --Mdir $(MODEL_VDIR) -Wno-fatal $(MODEL_RTL_FILES)

$(MODEL_VLIBS) &: $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	$(MAKE) -C $(MODEL_VDIR) -f Vcopwcl_ctrl.mk CXX=$(MODEL_CXX) CFG_CXXFLAGS_STD=-std=c++17 \
		OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
		libVcopwcl_ctrl.a libverilated.a

$(MODEL_BUILD)/obj/%.o: %.cpp $(wildcard model/*.h) $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BUILD)/obj/copwcl_model.o: model/main.cpp $(wildcard model/*.h) $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BUILD)/obj/logic_bench.o: tb/logic_bench.cpp $(wildcard model/*.h) $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -Itb -Ifw -c $< -o $@

$(MODEL_BUILD)/obj/model_checks.o: tests/model_checks.cpp $(wildcard model/*.h) $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -c $< -o $@

$(MODEL_BUILD)/copwcl_model $(MODEL_BUILD)/logic_bench $(MODEL_BUILD)/model_checks $(MODEL_BUILD)/fw_bench: \
		$(MODEL_BUILD)/%: $(MODEL_BUILD)/obj/%.o $(MODEL_LIB_OBJECTS) $(MODEL_VLIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^ -lpthread

# BRING-UP CODE
# The C in fw/ is built as it would be for the host, and linked into the logic bench and fw_bench
# through the harness in tb/.
MODEL_CC ?= gcc
MODEL_CFLAGS = -O2 -std=c11 -Wall -Wextra
FW_OBJECTS = $(MODEL_BUILD)/obj/copwcl_fw.o $(MODEL_BUILD)/obj/fw_harness.o

$(MODEL_BUILD)/obj/copwcl_fw.o: fw/copwcl_fw.c fw/copwcl_fw.h
	@mkdir -p $(dir $@)
	$(MODEL_CC) $(MODEL_CFLAGS) -c $< -o $@

$(MODEL_BUILD)/obj/fw_harness.o $(MODEL_BUILD)/obj/fw_bench.o: $(MODEL_BUILD)/obj/%.o: tb/%.cpp tb/fw_harness.h fw/copwcl_fw.h \
		$(wildcard model/*.h) $(MODEL_VDIR)/Vcopwcl_ctrl.mk
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -Itb -Ifw -c $< -o $@

$(MODEL_BUILD)/obj/logic_bench.o: tb/fw_harness.h
$(MODEL_BUILD)/logic_bench $(MODEL_BUILD)/fw_bench: $(FW_OBJECTS)

# CORNER CASES
# Plant parameters of the logic bench's cases, copied from the fits of a model bench run
# (FIT_RUN holds params_CORNER.txt or CORNER/params.txt for the three corners).
cases: $(MODEL_BUILD)/model_checks
	@test -n "$(FIT_RUN)" || { echo "cases: set FIT_RUN to the fit run's folder" >&2; exit 1; }
	$(PYTHON) scripts/cases.py --run $(FIT_RUN) --out tests/cases
