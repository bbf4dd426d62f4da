/* PHY training sequences */
#include <stddef.h>

#include "phy_fw.h"

#define TRY(call)                          \
    do {                                   \
        int outcome_ = (call);             \
        if (outcome_ != PHY_PASS)          \
            return outcome_;               \
    } while (0)

static int read_register(const struct phy_port *port, uint8_t address, uint32_t *value)
{
    return port->read(port->context, address, value) == 0 ? PHY_PASS : PHY_BUS_ERROR;
}

static int write_register(const struct phy_port *port, uint8_t address, uint32_t value)
{
    return port->write(port->context, address, value) == 0 ? PHY_PASS : PHY_BUS_ERROR;
}

static void clear_result(struct phy_result *result)
{
    unsigned lane;

    result->outcome = PHY_NOT_STARTED;
    result->status = (struct phy_status){0};
    result->lane_fail = 0;
    result->repair = (struct phy_repair){PHY_REPAIR_NONE, PHY_NO_REPAIR};
    result->polls = 0;
    result->rounds = 0;
    result->transitions = 0;
    for (lane = 0; lane < PHY_LANES; lane++) {
        result->code[lane] = 0;
        result->map[lane] = 0;
        result->pick[lane] = (struct phy_pick){0, 0, 0, false, true};
    }
}

static unsigned poll_limit(const struct phy_settings *settings)
{
    /* A STATUS read takes at least two register clocks, so this many polls outlast the watchdog */
    if (settings->poll_limit != 0)
        return settings->poll_limit;
    return settings->train_timeout / 2u + 64u;
}

static uint32_t mode_bits(const struct phy_settings *settings, bool repair)
{
    uint32_t bits = PHY_CTRL_FIRMWARE_PICKS;

    if (repair)
        bits |= PHY_CTRL_REPAIR;
    if (settings->prbs31)
        bits |= PHY_CTRL_PRBS31;
    return bits;
}

/* Check the die and write the settings */
static int prepare(const struct phy_port *port, const struct phy_settings *settings, bool sort)
{
    struct phy_status status;
    uint32_t value;

    if (port == NULL || port->read == NULL || port->write == NULL || settings == NULL)
        return PHY_BAD_ARGUMENT;
    if (settings->drift_allowance > 127 || settings->hop_margin > 127 || settings->recentre_window > 127)
        return PHY_BAD_ARGUMENT;

    TRY(read_register(port, PHY_ID, &value));
    if (value != PHY_ID_VALUE)
        return PHY_BAD_ID;
    TRY(read_register(port, PHY_STATUS, &value));
    TRY(phy_decode_status(value, &status));
    if (status.busy)
        return PHY_BUSY;

    TRY(write_register(port, PHY_TRAIN_TIMEOUT, settings->train_timeout));
    TRY(write_register(port, PHY_WAIT_TIMEOUT, settings->wait_timeout));
    TRY(write_register(port, PHY_DRIFT,
                       (uint32_t)settings->drift_allowance | ((uint32_t)settings->hop_margin << 8) |
                           ((uint32_t)settings->recentre_window << 16)));
    if (sort)
        TRY(write_register(port, PHY_SORT_WORDS, settings->sort_words));
    return PHY_PASS;
}

/* Read every lane's pass map, write its pick, and let the sequence go on */
static int serve_picks(const struct phy_port *port, const struct phy_settings *settings, uint32_t mode,
                       struct phy_result *result)
{
    uint32_t transitions;
    unsigned lane;

    TRY(read_register(port, PHY_TRANSITIONS, &transitions));
    result->transitions = transitions & 0x1FFFFu;
    for (lane = 0; lane < PHY_LANES; lane++) {
        bool toggled = (transitions >> lane) & 1u;

        TRY(write_register(port, PHY_SELECT, lane));
        TRY(read_register(port, PHY_MAP, &result->map[lane]));
        result->pick[lane] = phy_pick_lane(result->map[lane], toggled, settings->drift_allowance);
        TRY(write_register(port, PHY_PICK, phy_encode_pick(&result->pick[lane])));
    }
    result->rounds++;
    return write_register(port, PHY_CTRL, mode | PHY_CTRL_CONTINUE);
}

/* Poll STATUS to the end of the sequence, serving every pick wait */
static int wait_for_end(const struct phy_port *port, const struct phy_settings *settings, uint32_t mode,
                        struct phy_result *result)
{
    unsigned limit = poll_limit(settings);
    uint32_t value;

    while (result->polls < limit) {
        result->polls++;
        TRY(read_register(port, PHY_STATUS, &value));
        TRY(phy_decode_status(value, &result->status));

        if (result->status.pick_wait) {
            if (result->rounds >= settings->pick_rounds)
                return PHY_TIMEOUT;
            TRY(serve_picks(port, settings, mode, result));
            continue;
        }
        if (result->status.busy)
            continue;
        if (!result->status.passed && !result->status.failed)
            return PHY_NOT_STARTED;
        return result->status.passed ? PHY_PASS : PHY_FAIL;
    }
    return PHY_TIMEOUT;
}

static int read_lanes(const struct phy_port *port, struct phy_result *result)
{
    uint32_t value;
    unsigned lane;

    TRY(read_register(port, PHY_LANE_FAIL, &value));
    if (value & ~0x1FFFFu)
        return PHY_INCONSISTENT;
    result->lane_fail = value;
    for (lane = 0; lane < PHY_LANES; lane++) {
        TRY(read_register(port, (uint8_t)(PHY_CODE + 4 * lane), &value));
        if (value > PHY_CODES - 1)
            return PHY_INCONSISTENT;
        result->code[lane] = (uint8_t)value;
    }
    return PHY_PASS;
}

/* The repair in STATUS must be the one that the repair rule gives for LANE_FAIL */
static int check_repair(struct phy_result *result)
{
    const struct phy_status *status = &result->status;

    result->repair = phy_repair_choice(result->lane_fail, true);
    if (result->repair.kind == PHY_REPAIR_IMPOSSIBLE)
        return status->passed ? PHY_INCONSISTENT : PHY_PASS;
    if (!status->passed)
        return PHY_PASS;
    if (status->repair_map != result->repair.lane)
        return PHY_INCONSISTENT;
    return PHY_PASS;
}

/* Every lane the code failed must have failed, and every other lane trained inside its pick */
static int check_picks(const struct phy_result *result)
{
    unsigned lane;

    for (lane = 0; lane < PHY_LANES; lane++) {
        const struct phy_pick *pick = &result->pick[lane];
        bool failed = (result->lane_fail >> lane) & 1u;
        int code = result->code[lane];

        if (pick->failed && !failed)
            return PHY_INCONSISTENT;
        if (failed)
            continue;
        if (code < 4 * pick->first - 3 || code > 4 * pick->last + 3)
            return PHY_INCONSISTENT;
    }
    return PHY_PASS;
}

static int finish(const struct phy_port *port, struct phy_result *result, int outcome, bool sort)
{
    int checked;

    if (outcome != PHY_PASS && outcome != PHY_FAIL)
        return outcome;
    checked = read_lanes(port, result);

    /* Sort never repairs, so its failed lanes stay failed */
    if (checked == PHY_PASS && sort)
        checked = result->status.repaired ? PHY_INCONSISTENT : PHY_PASS;
    else if (checked == PHY_PASS)
        checked = check_repair(result);
    if (checked == PHY_PASS && result->status.passed && result->rounds > 0)
        checked = check_picks(result);
    return checked != PHY_PASS ? checked : outcome;
}

static int run_sequence(const struct phy_port *port, const struct phy_settings *settings, uint32_t command,
                        struct phy_result *result)
{
    bool sort = command == PHY_CTRL_SORT;
    uint32_t mode = mode_bits(settings, !sort);
    int outcome;

    TRY(write_register(port, PHY_CTRL, mode | command));
    outcome = wait_for_end(port, settings, mode, result);
    return finish(port, result, outcome, sort);
}

static int mission(const struct phy_port *port, const struct phy_settings *settings, uint32_t command,
                   struct phy_result *result)
{
    if (result == NULL)
        return PHY_BAD_ARGUMENT;
    clear_result(result);
    result->outcome = prepare(port, settings, false);
    if (result->outcome == PHY_PASS)
        result->outcome = run_sequence(port, settings, command, result);
    return result->outcome;
}

int phy_cold_train(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result)
{
    return mission(port, settings, PHY_CTRL_TRAIN, result);
}

int phy_idle(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result)
{
    return mission(port, settings, PHY_CTRL_IDLE, result);
}

int phy_wake(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result)
{
    return mission(port, settings, PHY_CTRL_WAKE, result);
}

int phy_recentre(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result)
{
    return mission(port, settings, PHY_CTRL_RECENTRE, result);
}

static int read_counts(const struct phy_port *port, struct phy_sort_result *result)
{
    unsigned group, lane;
    uint32_t value;

    for (group = 0; group < PHY_DATA_LANES / 4; group++) {
        TRY(read_register(port, (uint8_t)(PHY_COUNT + 4 * group), &value));
        if (value & 0xC0C0C0C0u)
            return PHY_BAD_COUNT;
        for (lane = 0; lane < 4; lane++)
            result->count[4 * group + lane] = (uint8_t)((value >> (8 * lane)) & 63u);
    }
    /* A lane passes at a count of 0 only, and never when training failed it */
    for (lane = 0; lane < PHY_DATA_LANES; lane++)
        if (result->count[lane] == 0 && !((result->run.lane_fail >> lane) & 1u))
            result->pass |= (uint16_t)(1u << lane);
    return PHY_PASS;
}

int phy_sort(const struct phy_port *port, const struct phy_settings *settings, struct phy_sort_result *result)
{
    struct phy_result *run;
    unsigned lane;
    int outcome;

    if (result == NULL)
        return PHY_BAD_ARGUMENT;
    run = &result->run;
    clear_result(run);
    result->pass = 0;
    for (lane = 0; lane < PHY_DATA_LANES; lane++)
        result->count[lane] = 63;

    /* Loop back, train without repair, count the sort words */
    outcome = prepare(port, settings, true);
    if (outcome == PHY_PASS)
        outcome = run_sequence(port, settings, PHY_CTRL_SORT, run);

    /* Counters mean something only after sort-done */
    if (outcome == PHY_PASS && !run->status.sort_done)
        outcome = PHY_INCONSISTENT;
    if (outcome == PHY_PASS)
        outcome = read_counts(port, result);
    if (outcome != PHY_PASS)
        result->pass = 0;
    run->outcome = outcome;
    return outcome;
}
