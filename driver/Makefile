CC ?= gcc
CFLAGS ?= -std=c99 -O2 -Wall -Wextra -Werror
BUILD ?= ../build/driver

.PHONY: all test clean

all: $(BUILD)/test_omega_driver $(BUILD)/test_omega_dpi

$(BUILD):
	mkdir -p $(BUILD)

$(BUILD)/test_omega_driver: omega_driver.c test_omega_driver.c omega_driver.h | $(BUILD)
	$(CC) $(CFLAGS) omega_driver.c test_omega_driver.c -o $@

$(BUILD)/test_omega_dpi: omega_driver.c omega_dpi.c test_omega_dpi.c omega_driver.h omega_dpi.h | $(BUILD)
	$(CC) $(CFLAGS) omega_driver.c omega_dpi.c test_omega_dpi.c -o $@

# The glue holds one driver run a process, so each of its cases runs alone
test: all
	$(BUILD)/test_omega_driver
	$(BUILD)/test_omega_dpi lock_through_glue
	$(BUILD)/test_omega_dpi failure_through_glue

clean:
	rm -rf $(BUILD)
