/* Register-mock tests of the bring-up driver */
#include <stdio.h>
#include <string.h>

#include "omega_driver.h"

#define MAX_WRITES 16
#define MAX_WORDS 16

struct mock {
    uint32_t ctrl;
    uint32_t count;
    uint32_t words[MAX_WORDS]; /* STATUS reads in order, the last one repeats */
    unsigned word_total;
    unsigned status_reads;
    uint32_t after_drift; /* STATUS once drift_en is written, if nonzero */
    uint32_t written_offsets[MAX_WRITES];
    uint32_t written_values[MAX_WRITES];
    unsigned write_total;
    unsigned long clocks;
};

static uint32_t mock_read(void *context, uint32_t offset)
{
    struct mock *mock = context;
    unsigned index;

    switch (offset) {
    case OMEGA_CTRL:
        return mock->ctrl;
    case OMEGA_COUNT:
        return mock->count;
    case OMEGA_STATUS:
        if (mock->after_drift != 0 && (mock->ctrl & OMEGA_CTRL_DRIFT_EN) != 0)
            return mock->after_drift;
        index = mock->status_reads < mock->word_total ? mock->status_reads : mock->word_total - 1;
        mock->status_reads++;
        return mock->words[index];
    default:
        return 0;
    }
}

static void mock_write(void *context, uint32_t offset, uint32_t value)
{
    struct mock *mock = context;

    if (mock->write_total < MAX_WRITES) {
        mock->written_offsets[mock->write_total] = offset;
        mock->written_values[mock->write_total] = value;
    }
    mock->write_total++;
    if (offset == OMEGA_CTRL)
        mock->ctrl = value;
}

static void mock_wait(void *context, uint32_t clocks)
{
    struct mock *mock = context;

    mock->clocks += clocks;
}

static const struct omega_settings settings = {50, 16, 0};

static uint32_t word(unsigned state, uint32_t flags, unsigned band)
{
    return state | flags | ((uint32_t)band << OMEGA_STATUS_BAND_SHIFT);
}

static void load(struct mock *mock, const uint32_t *words, unsigned total)
{
    memset(mock, 0, sizeof *mock);
    memcpy(mock->words, words, total * sizeof *words);
    mock->word_total = total;
    mock->count = 64;
}

static enum omega_result run(struct mock *mock, struct omega_report *report)
{
    struct omega_bus bus;

    bus.read32 = mock_read;
    bus.write32 = mock_write;
    bus.wait = mock_wait;
    bus.context = mock;
    return omega_bring_up(&bus, &settings, report);
}

static int failures;

static void expect(int condition, const char *name, const char *what)
{
    if (!condition) {
        printf("FAIL %s: %s\n", name, what);
        failures++;
    }
}

static void expect_result(enum omega_result found, enum omega_result wanted, const char *name)
{
    if (found != wanted) {
        printf("FAIL %s: returned %s, expected %s\n", name, omega_result_name(found), omega_result_name(wanted));
        failures++;
    }
}

static int only_start_written(const struct mock *mock)
{
    return mock->write_total == 1 && mock->written_offsets[0] == OMEGA_CTRL
        && mock->written_values[0] == OMEGA_CTRL_START;
}

/* Cases */
static void start_to_lock(const char *name)
{
    /* the first word is an earlier run's failure, still in IDLE */
    const uint32_t words[] = {word(OMEGA_IDLE, OMEGA_STATUS_CAL_FAIL, 7), word(OMEGA_BIAS, 0, 0),
                              word(OMEGA_SEARCH, 0, 4), word(OMEGA_TRACK, 0, 5), word(OMEGA_INJECT, 0, 5),
                              word(OMEGA_LOCKED, OMEGA_STATUS_LOCKED, 5)};
    struct mock mock;
    struct omega_report report;
    enum omega_result result;

    load(&mock, words, 6);
    result = run(&mock, &report);
    expect_result(result, OMEGA_OK, name);
    expect(mock.write_total == 2, name, "two writes expected");
    expect(mock.written_offsets[0] == OMEGA_CTRL && mock.written_values[0] == OMEGA_CTRL_START, name,
           "first write is not CTRL.start alone");
    expect(mock.written_offsets[1] == OMEGA_CTRL
           && mock.written_values[1] == (OMEGA_CTRL_START | OMEGA_CTRL_DRIFT_EN), name,
           "second write is not CTRL.start with drift_en");
    expect(report.band == 5, name, "band 5 expected");
    expect(report.count == 64, name, "count 64 expected");
    expect(report.polls == 6, name, "six polls expected");
    expect(mock.clocks == 6 * settings.poll_clocks, name, "a wait before every poll expected");
}

static void calibration_failure(const char *name)
{
    const uint32_t words[] = {word(OMEGA_BIAS, 0, 0), word(OMEGA_SEARCH, 0, 4), word(OMEGA_TRACK, 0, 7),
                              word(OMEGA_FAIL, OMEGA_STATUS_CAL_FAIL, 7)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 4);
    expect_result(run(&mock, &report), OMEGA_CALIBRATION_FAILED, name);
    expect(report.polls == 4, name, "four polls expected");
    expect(only_start_written(&mock), name, "drift_en written after a failure");
}

static void timeout(const char *name)
{
    const uint32_t words[] = {word(OMEGA_BIAS, 0, 0), word(OMEGA_TRACK, 0, 3)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 2);
    expect_result(run(&mock, &report), OMEGA_TIMEOUT, name);
    expect(mock.status_reads == settings.poll_limit, name, "not exactly poll_limit reads of STATUS");
    expect(report.polls == settings.poll_limit, name, "polls not reported as poll_limit");
    expect(mock.clocks == (unsigned long)settings.poll_limit * settings.poll_clocks, name, "wrong wait total");
    expect(only_start_written(&mock), name, "drift_en written without lock");
}

static void bad_state(const char *name)
{
    const uint32_t words[] = {word(OMEGA_BIAS, 0, 0), word(9, 0, 0)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 2);
    expect_result(run(&mock, &report), OMEGA_BAD_STATUS, name);
    expect(report.polls == 2, name, "two polls expected");
}

static void reserved_bits(const char *name)
{
    /* a reserved bit counts even while the state still reads IDLE */
    const uint32_t words[] = {word(OMEGA_IDLE, 1u << 12, 0)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 1);
    expect_result(run(&mock, &report), OMEGA_BAD_STATUS, name);
    expect(report.polls == 1, name, "one poll expected");
}

static void reference_lost(const char *name)
{
    const uint32_t words[] = {word(OMEGA_BIAS, 0, 0), word(OMEGA_TRACK, OMEGA_STATUS_REF_LOST, 3)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 2);
    expect_result(run(&mock, &report), OMEGA_REFERENCE_LOST, name);
    expect(report.polls == 3, name, "ref_lost on two polls in a row expected");
    expect(only_start_written(&mock), name, "drift_en written without lock");
}

static void short_reference_loss(const char *name)
{
    const uint32_t words[] = {word(OMEGA_TRACK, OMEGA_STATUS_REF_LOST, 7), word(OMEGA_SEARCH, 0, 4),
                              word(OMEGA_TRACK, OMEGA_STATUS_REF_LOST, 6), word(OMEGA_TRACK, 0, 6),
                              word(OMEGA_LOCKED, OMEGA_STATUS_LOCKED, 6)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 5);
    expect_result(run(&mock, &report), OMEGA_OK, name);
    expect(report.band == 6 && report.polls == 5, name, "band 6 after five polls expected");
}

static void loss_of_lock(const char *name)
{
    const uint32_t words[] = {word(OMEGA_TRACK, 0, 3), word(OMEGA_INJECT, 0, 3),
                              word(OMEGA_TRACK, OMEGA_STATUS_LOL, 3)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 3);
    expect_result(run(&mock, &report), OMEGA_LOSS_OF_LOCK, name);
    expect(report.polls == 3, name, "three polls expected");
}

static void loss_after_drift(const char *name)
{
    const uint32_t words[] = {word(OMEGA_LOCKED, OMEGA_STATUS_LOCKED, 2)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 1);
    mock.after_drift = word(OMEGA_TRACK, OMEGA_STATUS_LOL, 2);
    expect_result(run(&mock, &report), OMEGA_LOSS_OF_LOCK, name);
    expect(mock.write_total == 2, name, "drift_en not written");
}

static void restart(const char *name)
{
    const uint32_t words[] = {word(OMEGA_LOCKED, OMEGA_STATUS_LOCKED, 1), word(OMEGA_IDLE, 0, 1),
                              word(OMEGA_BIAS, 0, 1), word(OMEGA_LOCKED, OMEGA_STATUS_LOCKED, 6)};
    struct mock mock;
    struct omega_report report;

    load(&mock, words, 4);
    mock.ctrl = OMEGA_CTRL_START | OMEGA_CTRL_DRIFT_EN;
    expect_result(run(&mock, &report), OMEGA_OK, name);
    expect(mock.write_total == 3 && mock.written_values[0] == 0 && mock.written_values[1] == OMEGA_CTRL_START,
           name, "start not cleared and set again");
    expect(report.band == 6 && report.polls == 2, name, "band 6 after two polls expected");
}

static const struct {
    const char *name;
    void (*run)(const char *name);
} cases[] = {
    {"start_to_lock", start_to_lock},
    {"calibration_failure", calibration_failure},
    {"timeout", timeout},
    {"bad_state", bad_state},
    {"reserved_bits", reserved_bits},
    {"reference_lost", reference_lost},
    {"short_reference_loss", short_reference_loss},
    {"loss_of_lock", loss_of_lock},
    {"loss_after_drift", loss_after_drift},
    {"restart", restart},
};

int main(int argc, char **argv)
{
    unsigned index;
    unsigned ran = 0;
    unsigned failed = 0;
    int before;

    for (index = 0; index < sizeof cases / sizeof cases[0]; index++) {
        if (argc > 1 && strcmp(argv[1], cases[index].name) != 0)
            continue;
        before = failures;
        cases[index].run(cases[index].name);
        ran++;
        if (failures != before)
            failed++;
        else
            printf("pass %s\n", cases[index].name);
    }
    if (ran == 0) {
        printf("no case named %s\n", argc > 1 ? argv[1] : "");
        return 2;
    }
    printf("%u passed, %u failed\n", ran - failed, failed);
    return failed != 0;
}
