/* The DPI glue driven clock by clock as the APB master in omega_driver_model drives it */
#include <stdio.h>
#include <string.h>

#include "omega_driver.h"
#include "omega_dpi.h"

#define CLOCK_LIMIT 100000L
#define MAX_WRITES 8

struct registers {
    uint32_t ctrl;
    long lock_clock;  /* STATUS reads LOCKED from here, or never if negative */
    long fail_clock;  /* STATUS reads FAIL from here, or never if negative */
    long start_clock; /* when CTRL.start was written */
    long last_read;
    long shortest_gap;
    uint32_t writes[MAX_WRITES];
    unsigned write_total;
};

static uint32_t status(const struct registers *registers, long clock)
{
    long since = clock - registers->start_clock;

    if ((registers->ctrl & OMEGA_CTRL_START) == 0)
        return OMEGA_IDLE;
    if (registers->fail_clock >= 0 && since >= registers->fail_clock)
        return OMEGA_FAIL | OMEGA_STATUS_CAL_FAIL | (7u << OMEGA_STATUS_BAND_SHIFT);
    if (registers->lock_clock >= 0 && since >= registers->lock_clock)
        return OMEGA_LOCKED | OMEGA_STATUS_LOCKED | (3u << OMEGA_STATUS_BAND_SHIFT);
    return since < 50 ? OMEGA_BIAS : OMEGA_TRACK | (3u << OMEGA_STATUS_BAND_SHIFT);
}

/* One APB transfer as the slave sees it at the end of its access cycle */
static uint32_t transfer(struct registers *registers, long clock, int kind, uint32_t offset, uint32_t value)
{
    if (kind == OMEGA_DPI_WRITE) {
        if (offset == OMEGA_CTRL) {
            if ((value & OMEGA_CTRL_START) != 0 && (registers->ctrl & OMEGA_CTRL_START) == 0)
                registers->start_clock = clock;
            registers->ctrl = value;
        }
        if (registers->write_total < MAX_WRITES)
            registers->writes[registers->write_total] = value;
        registers->write_total++;
        return 0;
    }
    if (offset == OMEGA_STATUS) {
        /* the read that follows drift_en comes without a wait */
        if ((registers->ctrl & OMEGA_CTRL_DRIFT_EN) == 0 && registers->last_read >= 0
            && clock - registers->last_read < registers->shortest_gap)
            registers->shortest_gap = clock - registers->last_read;
        registers->last_read = clock;
        return status(registers, clock);
    }
    if (offset == OMEGA_COUNT)
        return 64;
    return offset == OMEGA_CTRL ? registers->ctrl : 0;
}

/* Returns the done word, or 0 if the driver never finished */
static int run(struct registers *registers)
{
    long clock;
    int setup = 0;
    int access = 0;
    int kind = OMEGA_DPI_IDLE;
    int offset = 0;
    int value = 0;
    int done = 0;
    uint32_t read_data = 0;

    for (clock = 0; clock < CLOCK_LIMIT; clock++) {
        if (setup) {
            setup = 0;
            access = 1;
            continue;
        }
        if (access)
            read_data = transfer(registers, clock, kind, (uint32_t)offset, (uint32_t)value);
        access = 0;
        kind = omega_dpi_clock((int)read_data, &offset, &value, &done);
        setup = kind != OMEGA_DPI_IDLE;
        if ((done & OMEGA_DPI_DONE) != 0 && kind == OMEGA_DPI_IDLE)
            return done;
    }
    return 0;
}

static int failures;

static void expect(int condition, const char *name, const char *what)
{
    if (!condition) {
        printf("FAIL %s: %s\n", name, what);
        failures++;
    }
}

static void prepare(struct registers *registers, long lock_clock, long fail_clock)
{
    memset(registers, 0, sizeof *registers);
    registers->lock_clock = lock_clock;
    registers->fail_clock = fail_clock;
    registers->last_read = -1;
    registers->shortest_gap = CLOCK_LIMIT;
}

static void lock_through_glue(const char *name)
{
    struct registers registers;
    int done;

    prepare(&registers, 400, -1);
    done = run(&registers);
    expect((done & OMEGA_DPI_DONE) != 0, name, "the driver never finished");
    expect((done >> OMEGA_DPI_RESULT_SHIFT & 0xF) == OMEGA_OK, name, "result is not ok");
    expect((done & 0x7) == 3, name, "band 3 expected");
    expect(registers.write_total == 2 && registers.writes[0] == OMEGA_CTRL_START
           && registers.writes[1] == (OMEGA_CTRL_START | OMEGA_CTRL_DRIFT_EN), name,
           "CTRL.start then drift_en expected");
    /* a poll waits ten clocks and its read takes two more */
    expect(registers.shortest_gap >= 10, name, "STATUS polled faster than every ten clocks");
}

static void failure_through_glue(const char *name)
{
    struct registers registers;
    int done;

    prepare(&registers, -1, 200);
    done = run(&registers);
    expect((done & OMEGA_DPI_DONE) != 0, name, "the driver never finished");
    expect((done >> OMEGA_DPI_RESULT_SHIFT & 0xF) == OMEGA_CALIBRATION_FAILED, name,
           "result is not calibration failed");
    expect(registers.write_total == 1, name, "drift_en written after a failure");
}

int main(int argc, char **argv)
{
    /* The glue holds one driver run a process, so each case runs alone */
    if (argc != 2) {
        printf("name one case: lock_through_glue or failure_through_glue\n");
        return 2;
    }
    if (strcmp(argv[1], "lock_through_glue") == 0)
        lock_through_glue(argv[1]);
    else if (strcmp(argv[1], "failure_through_glue") == 0)
        failure_through_glue(argv[1]);
    else {
        printf("no case named %s\n", argv[1]);
        return 2;
    }
    if (failures == 0)
        printf("pass %s\n", argv[1]);
    return failures != 0;
}
