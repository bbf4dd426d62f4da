# Logic bench
RTL_DIR := ../rtl
RTL := $(addprefix $(RTL_DIR)/,phy_pkg.sv reset_sync.sv bit_sync.sv async_fifo.sv tx_gearbox.sv rx_gearbox.sv \
       prbs_gen.sv prbs_check.sv err_count.sv sideband.sv phy_regs.sv train_seq.sv lane_train.sv lane_slice.sv phy_core.sv \
       phy_logic.sv)
BUILD ?= build
SOURCES := phy_tb.cpp bench.cpp lane_file.cpp
HEADERS := bench.h lane_file.h
JOBS ?= 2

# Training code, built with gcc into this build's own folder
FW_DIR := $(abspath ../fw)
FW_BUILD := $(abspath $(BUILD))/fw
FW_LIB := $(FW_BUILD)/libphy_fw.a
FW_FILES := $(FW_DIR)/phy_fw.h $(FW_DIR)/phy_fw.c $(FW_DIR)/phy_decide.c $(FW_DIR)/Makefile
VERILATOR_FLAGS := --cc --exe --build -j $(JOBS) -O2 --top-module phy_logic -Wno-fatal \
    -CFLAGS "-O2 -std=c++17 -I$(FW_DIR)" -LDFLAGS "$(FW_LIB)"

.PHONY: all bench reset trace clean

all: bench reset

bench: $(BUILD)/phy_tb

reset: $(BUILD)/reset_test.vvp

$(FW_LIB): $(FW_FILES)
	$(MAKE) -C $(FW_DIR) BUILD=$(FW_BUILD) lib

$(BUILD)/phy_tb: $(RTL) $(SOURCES) $(HEADERS) $(FW_LIB)
	mkdir -p $(BUILD)/obj
	verilator $(VERILATOR_FLAGS) -Mdir $(BUILD)/obj -o ../phy_tb $(RTL) $(SOURCES)

# Same bench with die 1's signals dumped to VCD on request
trace: $(BUILD)/trace/phy_tb

$(BUILD)/trace/phy_tb: $(RTL) $(SOURCES) $(HEADERS) $(FW_LIB)
	mkdir -p $(BUILD)/trace/obj
	verilator $(VERILATOR_FLAGS) --trace -Mdir $(BUILD)/trace/obj -o ../phy_tb $(RTL) $(SOURCES)

$(BUILD)/reset_test.vvp: $(RTL) reset_test.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $(RTL) reset_test.sv

clean:
	rm -rf $(BUILD)
