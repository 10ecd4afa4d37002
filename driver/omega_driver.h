/* omega-inject-clock bring-up driver */
#ifndef OMEGA_DRIVER_H
#define OMEGA_DRIVER_H

#include <stdint.h>

/* Registers */
#define OMEGA_CTRL 0x00u
#define OMEGA_STATUS 0x04u
#define OMEGA_COUNT 0x08u
#define OMEGA_CONFIG 0x0Cu

/* CTRL fields */
#define OMEGA_CTRL_START 0x1u
#define OMEGA_CTRL_DRIFT_EN 0x2u

/* STATUS fields */
#define OMEGA_STATUS_STATE 0xFu
#define OMEGA_STATUS_LOCKED (1u << 4)
#define OMEGA_STATUS_LOL (1u << 5)
#define OMEGA_STATUS_REF_LOST (1u << 6)
#define OMEGA_STATUS_CAL_FAIL (1u << 7)
#define OMEGA_STATUS_BAND_SHIFT 8
#define OMEGA_STATUS_BAND (0x7u << OMEGA_STATUS_BAND_SHIFT)
#define OMEGA_STATUS_DRIFT_LIMIT (1u << 11)
#define OMEGA_STATUS_RESERVED 0xFFFFF000u

#define OMEGA_COUNT_MASK 0xFFFu

/* Sequencer states */
enum omega_state {
    OMEGA_IDLE = 0,
    OMEGA_BIAS = 1,
    OMEGA_REGULATE = 2,
    OMEGA_SEARCH = 3,
    OMEGA_TRACK = 4,
    OMEGA_SETTLE = 5,
    OMEGA_INJECT = 6,
    OMEGA_LOCKED = 7,
    OMEGA_FAIL = 8
};

enum omega_result {
    OMEGA_OK = 0,
    OMEGA_CALIBRATION_FAILED = 1,
    OMEGA_LOSS_OF_LOCK = 2,
    OMEGA_REFERENCE_LOST = 3,
    OMEGA_TIMEOUT = 4,
    OMEGA_BAD_STATUS = 5
};

struct omega_bus {
    uint32_t (*read32)(void *context, uint32_t offset);
    void (*write32)(void *context, uint32_t offset, uint32_t value);
    void (*wait)(void *context, uint32_t clocks);
    void *context;
};

struct omega_settings {
    uint32_t poll_limit;  /* STATUS reads before a timeout */
    uint32_t poll_clocks; /* bus clocks between reads */
    uint32_t config;      /* CONFIG word to write, or 0 to keep the reset value */
};

struct omega_report {
    uint32_t status; /* last STATUS word read */
    uint32_t count;  /* COUNT after lock */
    uint32_t polls;  /* STATUS reads while waiting for lock */
    unsigned band;
};

#ifdef __cplusplus
extern "C" {
#endif

enum omega_result omega_bring_up(const struct omega_bus *bus, const struct omega_settings *settings,
                                 struct omega_report *report);
enum omega_result omega_check_status(uint32_t status);
const char *omega_result_name(enum omega_result result);

#ifdef __cplusplus
}
#endif

#endif
