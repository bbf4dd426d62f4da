# Training code
BUILD ?= build
CC = gcc
CFLAGS ?= -O2
FW_CFLAGS := -std=c11 -Wall -Wextra -Werror -pedantic
SOURCES := phy_fw.c phy_decide.c
OBJECTS := $(addprefix $(BUILD)/,$(SOURCES:.c=.o))

.PHONY: all lib test clean

all: lib

lib: $(BUILD)/libphy_fw.a

$(BUILD)/%.o: %.c phy_fw.h
	mkdir -p $(BUILD)
	$(CC) $(CFLAGS) $(FW_CFLAGS) -c $< -o $@

$(BUILD)/libphy_fw.a: $(OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/test_fw: test_fw.c phy_fw.h $(BUILD)/libphy_fw.a
	$(CC) $(CFLAGS) $(FW_CFLAGS) test_fw.c $(BUILD)/libphy_fw.a -o $@

test: $(BUILD)/test_fw
	$(BUILD)/test_fw

clean:
	rm -rf $(BUILD)
