/* omega-inject-clock bring-up driver */
#include "omega_driver.h"

static uint32_t status_state(uint32_t status)
{
    return status & OMEGA_STATUS_STATE;
}

enum omega_result omega_check_status(uint32_t status)
{
    if ((status & OMEGA_STATUS_RESERVED) != 0 || status_state(status) > OMEGA_FAIL)
        return OMEGA_BAD_STATUS;
    if ((status & OMEGA_STATUS_CAL_FAIL) != 0 || status_state(status) == OMEGA_FAIL)
        return OMEGA_CALIBRATION_FAILED;
    if ((status & OMEGA_STATUS_REF_LOST) != 0)
        return OMEGA_REFERENCE_LOST;
    if ((status & OMEGA_STATUS_LOL) != 0)
        return OMEGA_LOSS_OF_LOCK;
    return OMEGA_OK;
}

const char *omega_result_name(enum omega_result result)
{
    switch (result) {
    case OMEGA_OK:
        return "ok";
    case OMEGA_CALIBRATION_FAILED:
        return "calibration failed";
    case OMEGA_LOSS_OF_LOCK:
        return "loss of lock";
    case OMEGA_REFERENCE_LOST:
        return "reference lost";
    case OMEGA_TIMEOUT:
        return "timeout";
    case OMEGA_BAD_STATUS:
        return "bad status";
    }
    return "unknown";
}

static uint32_t poll_status(const struct omega_bus *bus, const struct omega_settings *settings)
{
    bus->wait(bus->context, settings->poll_clocks);
    return bus->read32(bus->context, OMEGA_STATUS);
}

/* A start written while the sequencer still runs would not restart it, so a running one is stopped first */
static enum omega_result stop_running(const struct omega_bus *bus, const struct omega_settings *settings,
                                      struct omega_report *report)
{
    uint32_t poll;

    if ((bus->read32(bus->context, OMEGA_CTRL) & OMEGA_CTRL_START) == 0)
        return OMEGA_OK;
    bus->write32(bus->context, OMEGA_CTRL, 0);
    for (poll = 0; poll < settings->poll_limit; poll++) {
        report->status = poll_status(bus, settings);
        if (omega_check_status(report->status) == OMEGA_BAD_STATUS)
            return OMEGA_BAD_STATUS;
        if (status_state(report->status) == OMEGA_IDLE)
            return OMEGA_OK;
    }
    return OMEGA_TIMEOUT;
}

enum omega_result omega_bring_up(const struct omega_bus *bus, const struct omega_settings *settings,
                                 struct omega_report *report)
{
    enum omega_result result;
    uint32_t poll;
    int locked = 0;
    int lost_before = 0;
    int lost;

    report->status = 0;
    report->count = 0;
    report->polls = 0;
    report->band = 0;

    result = stop_running(bus, settings, report);
    if (result != OMEGA_OK)
        return result;
    if (settings->config != 0)
        bus->write32(bus->context, OMEGA_CONFIG, settings->config);

    /* Start with drift tracking off */
    bus->write32(bus->context, OMEGA_CTRL, OMEGA_CTRL_START);

    /* Wait for lock */
    for (poll = 0; poll < settings->poll_limit && !locked; poll++) {
        report->status = poll_status(bus, settings);
        report->polls = poll + 1;
        result = omega_check_status(report->status);

        /* STATUS crosses from REF a few cycles late, so until it leaves IDLE its flags may still be those of an
           earlier run. Only a garbled word counts then. */
        if (status_state(report->status) == OMEGA_IDLE && result != OMEGA_BAD_STATUS)
            continue;

        /* ref_lost also rises for a few REF cycles when tracking starts with the ring at twice REF or more, and
           the sequencer then searches again by itself. Only a flag seen on two polls in a row is reported. */
        lost = result == OMEGA_REFERENCE_LOST;
        if (lost && !lost_before) {
            lost_before = 1;
            continue;
        }
        lost_before = lost;
        if (result != OMEGA_OK)
            return result;
        locked = (report->status & OMEGA_STATUS_LOCKED) != 0;
    }
    if (!locked)
        return OMEGA_TIMEOUT;

    /* Drift tracking on */
    bus->write32(bus->context, OMEGA_CTRL, OMEGA_CTRL_START | OMEGA_CTRL_DRIFT_EN);
    report->status = bus->read32(bus->context, OMEGA_STATUS);
    report->count = bus->read32(bus->context, OMEGA_COUNT) & OMEGA_COUNT_MASK;
    report->band = (report->status & OMEGA_STATUS_BAND) >> OMEGA_STATUS_BAND_SHIFT;
    result = omega_check_status(report->status);
    if (result != OMEGA_OK)
        return result;
    if ((report->status & OMEGA_STATUS_LOCKED) == 0)
        return OMEGA_LOSS_OF_LOCK;
    return OMEGA_OK;
}
