/* The bring-up driver as a coroutine behind a DPI import, resumed on every PCLK edge */
#define _XOPEN_SOURCE 600

#include <stdint.h>
#include <ucontext.h>

#include "omega_driver.h"
#include "omega_dpi.h"

/* 1 us between polls at a 10 MHz PCLK, and 300 polls, more than three band searches that time out at 55 MHz */
#define POLL_CLOCKS 10u
#define POLL_LIMIT 300u
#define STACK_BYTES 65536

static ucontext_t simulator;
static ucontext_t driver;
static unsigned char stack[STACK_BYTES];

static int request;
static uint32_t request_offset;
static uint32_t request_value;
static uint32_t clocks_left;
static uint32_t read_value;
static int started;
static int finished;
static enum omega_result result;
static struct omega_report report;

static void yield(void)
{
    swapcontext(&driver, &simulator);
}

static uint32_t dpi_read(void *context, uint32_t offset)
{
    (void)context;
    request = OMEGA_DPI_READ;
    request_offset = offset;
    yield();
    return read_value;
}

static void dpi_write(void *context, uint32_t offset, uint32_t value)
{
    (void)context;
    request = OMEGA_DPI_WRITE;
    request_offset = offset;
    request_value = value;
    yield();
}

static void dpi_wait(void *context, uint32_t clocks)
{
    (void)context;
    if (clocks == 0)
        return;
    request = OMEGA_DPI_IDLE;
    clocks_left = clocks;
    yield();
}

static void driver_main(void)
{
    struct omega_bus bus;
    struct omega_settings settings;

    bus.read32 = dpi_read;
    bus.write32 = dpi_write;
    bus.wait = dpi_wait;
    bus.context = 0;
    settings.poll_limit = POLL_LIMIT;
    settings.poll_clocks = POLL_CLOCKS;
    settings.config = 0;
    result = omega_bring_up(&bus, &settings, &report);
    finished = 1;
    request = OMEGA_DPI_IDLE;
}

static int outcome(void)
{
    if (!finished)
        return 0;
    return OMEGA_DPI_DONE | ((int)result << OMEGA_DPI_RESULT_SHIFT) | (int)(report.band & 0x7u);
}

int omega_dpi_clock(int read_data, int *offset, int *write_data, int *done)
{
    *offset = 0;
    *write_data = 0;

    if (!finished && !started) {
        getcontext(&driver);
        driver.uc_stack.ss_sp = stack;
        driver.uc_stack.ss_size = sizeof stack;
        driver.uc_link = &simulator;
        makecontext(&driver, driver_main, 0);
        started = 1;
        swapcontext(&simulator, &driver);
    } else if (!finished) {
        if (request == OMEGA_DPI_READ)
            read_value = (uint32_t)read_data;
        if (request != OMEGA_DPI_IDLE || --clocks_left == 0)
            swapcontext(&simulator, &driver);
    }

    *done = outcome();
    if (finished || request == OMEGA_DPI_IDLE)
        return OMEGA_DPI_IDLE;
    *offset = (int)request_offset;
    *write_data = (int)request_value;
    return request;
}
