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

#define FETCH_ECHO (PHY_FETCH_STORE | PHY_FETCH_WORD | PHY_FETCH_LANE)
#define CODE_RESERVED (~(PHY_CODE_MASK | PHY_CODE_TRANSITIONS | PHY_CODE_OWN_FAILED))
#define COUNT_RESERVED (~(PHY_COUNT_MASK | PHY_COUNT_LOCKED))

/* Start a fetch or store, poll FETCH until it completes, and read the word */
static int fetch_word(const struct phy_port *port, const struct phy_settings *settings, unsigned lane,
                      unsigned word, bool store, uint32_t *data)
{
    uint32_t request = (lane & PHY_FETCH_LANE) | ((word << PHY_FETCH_WORD_SHIFT) & PHY_FETCH_WORD);
    uint32_t value;
    unsigned poll;

    if (store)
        request |= PHY_FETCH_STORE;
    TRY(write_register(port, PHY_FETCH, request));

    for (poll = 0; poll < settings->fetch_polls; poll++) {
        TRY(read_register(port, PHY_FETCH, &value));
        if (value & ~(PHY_FETCH_VALID | FETCH_ECHO))
            return PHY_INCONSISTENT;
        if (!(value & PHY_FETCH_VALID))
            continue;

        /* Valid must come with the request's own echo, never another lane's word */
        if ((value & FETCH_ECHO) != request)
            return PHY_INCONSISTENT;
        return read_register(port, PHY_FETCH_DATA, data);
    }
    return PHY_TIMEOUT;
}

static int fetch(const struct phy_port *port, const struct phy_settings *settings, unsigned lane, unsigned word,
                 uint32_t *data)
{
    return fetch_word(port, settings, lane, word, false, data);
}

/* Write a lane's pick and check the word that the lane then holds */
static int store_pick(const struct phy_port *port, const struct phy_settings *settings, unsigned lane,
                      uint32_t pick)
{
    uint32_t held;

    TRY(write_register(port, PHY_PICK, pick));
    TRY(fetch_word(port, settings, lane, PHY_WORD_PICK, true, &held));
    return held == pick ? PHY_PASS : PHY_INCONSISTENT;
}

static void clear_result(struct phy_result *result)
{
    unsigned lane;

    result->outcome = PHY_NOT_STARTED;
    result->status = (struct phy_status){0};
    result->lane_fail = 0;
    result->codes_read = false;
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
    if (settings->fetch_polls == 0)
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

/* Fetch every lane's pass map and transitions, store its pick, and let the sequence go on */
static int serve_picks(const struct phy_port *port, const struct phy_settings *settings, uint32_t mode,
                       struct phy_result *result)
{
    uint32_t word;
    unsigned lane;

    result->transitions = 0;
    for (lane = 0; lane < PHY_LANES; lane++) {
        bool toggled;

        TRY(fetch(port, settings, lane, PHY_WORD_MAP, &result->map[lane]));
        TRY(fetch(port, settings, lane, PHY_WORD_CODE, &word));
        if (word & CODE_RESERVED)
            return PHY_INCONSISTENT;
        toggled = (word & PHY_CODE_TRANSITIONS) != 0;
        if (toggled)
            result->transitions |= 1u << lane;

        result->pick[lane] = phy_pick_lane(result->map[lane], toggled, settings->drift_allowance);
        TRY(store_pick(port, settings, lane, phy_encode_pick(&result->pick[lane])));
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

static int read_lanes(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result)
{
    uint32_t value;
    unsigned lane;

    TRY(read_register(port, PHY_LANE_FAIL, &value));
    if (value & ~0x1FFFFu)
        return PHY_INCONSISTENT;
    result->lane_fail = value;

    /* Skip the codes when the core clock is dead, because no fetch can complete without it */
    if (result->status.failed && !result->status.core_running)
        return PHY_PASS;

    for (lane = 0; lane < PHY_LANES; lane++) {
        TRY(fetch(port, settings, lane, PHY_WORD_CODE, &value));
        if (value & CODE_RESERVED)
            return PHY_INCONSISTENT;
        result->code[lane] = (uint8_t)(value & PHY_CODE_MASK);
    }
    result->codes_read = true;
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

static int finish(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result,
                  int outcome, bool sort)
{
    int checked;

    if (outcome != PHY_PASS && outcome != PHY_FAIL)
        return outcome;
    checked = read_lanes(port, settings, result);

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
    return finish(port, settings, result, outcome, sort);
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

/* Fetch the counters of the physical lanes that carry data lanes 0 to 15 */
static int read_counts(const struct phy_port *port, const struct phy_settings *settings, unsigned repair_map,
                       uint8_t count[PHY_DATA_LANES], uint16_t *locked)
{
    unsigned lane;
    uint32_t value;

    *locked = 0;
    for (lane = 0; lane < PHY_DATA_LANES; lane++) {
        TRY(fetch(port, settings, phy_physical_lane(lane, repair_map), PHY_WORD_COUNT, &value));
        if (value & COUNT_RESERVED)
            return PHY_BAD_COUNT;
        count[lane] = (uint8_t)(value & PHY_COUNT_MASK);
        if (value & PHY_COUNT_LOCKED)
            *locked |= (uint16_t)(1u << lane);
    }
    return PHY_PASS;
}

int phy_read_counters(const struct phy_port *port, const struct phy_settings *settings,
                      uint8_t count[PHY_DATA_LANES], uint16_t *locked)
{
    struct phy_status status;
    uint32_t value;

    if (port == NULL || port->read == NULL || port->write == NULL || settings == NULL || count == NULL ||
        locked == NULL || settings->fetch_polls == 0)
        return PHY_BAD_ARGUMENT;

    /* Take the repair map from STATUS, and never read counters that a sequence still moves */
    TRY(read_register(port, PHY_STATUS, &value));
    TRY(phy_decode_status(value, &status));
    if (status.busy)
        return PHY_BUSY;
    return read_counts(port, settings, status.repair_map, count, locked);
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
    result->locked = 0;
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
        outcome = read_counts(port, settings, run->status.repair_map, result->count, &result->locked);

    /* A lane passes at a count of 0 only, and never when training failed it */
    if (outcome == PHY_PASS)
        for (lane = 0; lane < PHY_DATA_LANES; lane++)
            if (result->count[lane] == 0 &&
                !((run->lane_fail >> phy_physical_lane(lane, run->status.repair_map)) & 1u))
                result->pass |= (uint16_t)(1u << lane);
    if (outcome != PHY_PASS) {
        result->pass = 0;
        result->locked = 0;
        for (lane = 0; lane < PHY_DATA_LANES; lane++)
            result->count[lane] = 63;
    }
    run->outcome = outcome;
    return outcome;
}
