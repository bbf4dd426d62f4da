/* Host tests of the training code */
#include <stdio.h>
#include <string.h>

#include "phy_fw.h"

#define BUSY 0x1u
#define PASSED 0x2u
#define FAILED 0x4u
#define CORE 0x100u
#define CLOCK 0x200u
#define SORT_DONE 0x400u
#define PICK_WAIT (1u << 24)
#define NO_MAP (16u << 12)
#define REPAIRED(lane) ((1u << 11) | ((uint32_t)(lane) << 12) | (1u << 17))
#define REASON(code) ((uint32_t)(code) << 4)
#define SCRIPT_LENGTH 16

static int checks, failures;

static void check(int ok, const char *what)
{
    checks++;
    if (!ok) {
        failures++;
        printf("  FAIL %s\n", what);
    }
}

/* Register file of one die that plays a STATUS script once a command is written */
struct fake {
    uint32_t id, idle_status;
    uint32_t script[SCRIPT_LENGTH];
    unsigned script_length, script_index;
    bool started;
    uint32_t map[PHY_LANES], transitions, lane_fail, code[PHY_LANES], count[PHY_LANES], locked;
    uint32_t pick[PHY_LANES], pick_register;
    unsigned continues, picks_written, commands, status_reads, accesses;
    uint32_t last_ctrl, drift, train_timeout, wait_timeout, sort_words;
    uint8_t fail_address;
    unsigned fail_after;

    /* Fetch, valid on the fetch_delay-th FETCH read and never with a dead core */
    uint32_t request, echo, data, echo_error, store_error;
    bool valid, core_dead;
    unsigned fetch_delay, fetch_wait, fetch_writes, fetch_reads, stores;
    uint32_t lanes_fetched;
};

/* The word that a finished fetch or store returns */
static uint32_t lane_word(struct fake *die, unsigned lane, unsigned word, bool store)
{
    if (lane >= PHY_LANES)
        return 0;
    if (store) {
        die->pick[lane] = die->pick_register;
        die->stores++;
        return die->pick[lane] ^ die->store_error;
    }
    switch (word) {
    case PHY_WORD_MAP:
        return die->map[lane];
    case PHY_WORD_CODE:
        return die->code[lane] | (((die->transitions >> lane) & 1u) << 8);
    case PHY_WORD_PICK:
        return die->pick[lane];
    case PHY_WORD_COUNT:
        return die->count[lane] | (((die->locked >> lane) & 1u) << 8);
    default:
        return 0;
    }
}

static uint32_t fake_fetch_status(struct fake *die)
{
    if (!die->valid && !die->core_dead && --die->fetch_wait == 0) {
        die->valid = true;
        die->echo = die->request ^ die->echo_error;
        die->data = lane_word(die, die->request & PHY_FETCH_LANE,
                              (die->request & PHY_FETCH_WORD) >> PHY_FETCH_WORD_SHIFT,
                              (die->request & PHY_FETCH_STORE) != 0);
    }
    return die->valid ? PHY_FETCH_VALID | die->echo : die->echo;
}

static int fake_read(void *context, uint8_t address, uint32_t *value)
{
    struct fake *die = context;

    die->accesses++;
    if (die->fail_address == address && die->fail_after-- == 0)
        return -1;
    switch (address) {
    case PHY_ID:
        *value = die->id;
        break;
    case PHY_STATUS:
        die->status_reads++;
        if (!die->started) {
            *value = die->idle_status;
        } else {
            *value = die->script[die->script_index];
            if (die->script_index + 1 < die->script_length)
                die->script_index++;
        }
        break;
    case PHY_LANE_FAIL:
        *value = die->lane_fail;
        break;
    case PHY_FETCH:
        die->fetch_reads++;
        *value = fake_fetch_status(die);
        break;
    case PHY_FETCH_DATA:
        *value = die->valid ? die->data : 0xFFFFFFFFu;
        break;
    case PHY_PICK:
        *value = die->pick_register;
        break;
    default:
        *value = 0;
    }
    return 0;
}

static int fake_write(void *context, uint8_t address, uint32_t value)
{
    struct fake *die = context;

    die->accesses++;
    if (die->fail_address == address && die->fail_after-- == 0)
        return -1;
    if (address == PHY_CTRL) {
        die->last_ctrl = value;
        if (value & 0x1Fu) {
            die->commands++;
            die->started = true;
        }
        if (value & PHY_CTRL_CONTINUE)
            die->continues++;
    } else if (address == PHY_DRIFT) {
        die->drift = value;
    } else if (address == PHY_TRAIN_TIMEOUT) {
        die->train_timeout = value;
    } else if (address == PHY_WAIT_TIMEOUT) {
        die->wait_timeout = value;
    } else if (address == PHY_SORT_WORDS) {
        die->sort_words = value;
    } else if (address == PHY_PICK) {
        die->pick_register = value;
        die->picks_written++;
    } else if (address == PHY_FETCH) {
        die->request = value & (PHY_FETCH_STORE | PHY_FETCH_WORD | PHY_FETCH_LANE);
        die->valid = false;
        die->fetch_wait = die->fetch_delay;
        die->fetch_writes++;
        die->lanes_fetched |= 1u << (value & PHY_FETCH_LANE);
    }
    return 0;
}

/* A die whose lanes all pass steps 5 to 9 and 17 to 21, lane 5 dead, trained and repaired */
static void good_die(struct fake *die, struct phy_port *port)
{
    unsigned lane;

    memset(die, 0, sizeof *die);
    die->id = PHY_ID_VALUE;
    die->idle_status = CORE | NO_MAP;
    for (lane = 0; lane < PHY_LANES; lane++) {
        die->map[lane] = (0x1Fu << 5) | (0x1Fu << 17);
        die->code[lane] = 28;
    }
    die->map[5] = 0;
    die->code[5] = 0;
    die->transitions = 0x1FFFFu & ~(1u << 5);
    die->lane_fail = 1u << 5;
    die->script[0] = BUSY | CORE | NO_MAP;
    die->script[1] = BUSY | CORE | CLOCK | NO_MAP | PICK_WAIT;
    die->script[2] = BUSY | CORE | CLOCK | NO_MAP;
    die->script[3] = PASSED | CORE | CLOCK | REPAIRED(5);
    die->script_length = 4;
    die->fail_address = 0xFF;
    die->fetch_delay = 2;
    port->context = die;
    port->read = fake_read;
    port->write = fake_write;
}

static void test_pick_known_answer(void)
{
    struct phy_pick pick = phy_pick_lane((0x1Fu << 5) | (0x1Fu << 17), true, 16);

    printf("pick: known answer\n");
    check(!pick.failed && pick.first == 5 && pick.last == 9, "run 5 to 9 picked");
    check(pick.next_found && pick.next == 17, "next run at 17");
    check(phy_encode_pick(&pick) == 0x00310905u, "pick encodes as 0x00310905");
    pick = phy_pick_lane(0x1Fu << 5, true, 16);
    check(!pick.failed && !pick.next_found && phy_encode_pick(&pick) == 0x00000905u, "no next run leaves bit 21 clear");
}

static void test_pick_order(void)
{
    struct phy_pick pick;

    printf("pick: unequal runs in both orders\n");
    pick = phy_pick_lane((0x3u << 5) | (0x3FFFu << 12), true, 16);
    check(!pick.failed && pick.first == 5 && pick.last == 6, "short low run beats a long high one");
    check(pick.next_found && pick.next == 12, "the long run is the next run");
    pick = phy_pick_lane((0xFFFu << 3) | (0x3u << 20), true, 16);
    check(!pick.failed && pick.first == 3 && pick.last == 14, "long low run beats a short high one");
    check(pick.next_found && pick.next == 20, "the short run is the next run");
    pick = phy_pick_lane((0x7u << 1) | (0x7u << 10), true, 16);
    check(!pick.failed && pick.first == 10 && pick.last == 12, "a first run inside the allowance is skipped");
    check(!pick.next_found, "no run after the pick");
}

static void test_pick_cut_runs(void)
{
    struct phy_pick pick;

    printf("pick: runs cut at code 0 or 124\n");
    pick = phy_pick_lane(0x1Fu | (0x7u << 10), true, 16);
    check(!pick.failed && pick.first == 10 && pick.last == 12, "run from step 0 skipped");
    pick = phy_pick_lane(0x3Fu | (0x3Fu << 26), true, 16);
    check(pick.failed, "only cut runs: lane fails");
    pick = phy_pick_lane((0x7u << 8) | (0xFu << 28), true, 16);
    check(!pick.failed && pick.first == 8 && pick.last == 10, "run below a cut top run picked");
    check(pick.next_found && pick.next == 28, "a cut run still counts as the next run");
    pick = phy_pick_lane(0xFu << 28, true, 0);
    check(pick.failed, "run to step 31 is cut even without allowance");
}

static void test_pick_allowance(void)
{
    printf("pick: drift allowance\n");
    check(phy_pick_lane(0x3u << 3, true, 16).failed, "centre 14 inside an allowance of 16");
    check(!phy_pick_lane(0x3u << 3, true, 14).failed, "centre 14 at an allowance of 14");
    check(phy_pick_lane(0x3u << 3, true, 15).failed, "centre 14 inside an allowance of 15");
    check(!phy_pick_lane(0x3u << 27, true, 16).failed, "centre 110 below 127 - 16");
    check(!phy_pick_lane(0x3u << 27, true, 17).failed, "centre 110 at 127 - 17");
    check(phy_pick_lane(0x3u << 27, true, 18).failed, "centre 110 above 127 - 18");
    check(phy_pick_lane(0x3u << 15, true, 64).failed, "an allowance of 64 leaves no code");
}

static void test_pick_failed_lanes(void)
{
    struct phy_pick pick;

    printf("pick: lanes that fail\n");
    pick = phy_pick_lane(0xFFFFFFFFu, true, 16);
    check(pick.failed && phy_encode_pick(&pick) == PHY_PICK_FAILED, "a lane passing every code fails");
    check(phy_pick_lane(0x1Fu << 5, false, 16).failed, "a lane without transitions fails");
    check(phy_pick_lane(0, true, 16).failed, "an empty map fails");
}

static void test_repair(void)
{
    struct phy_repair repair;

    printf("repair choice\n");
    repair = phy_repair_choice(0, true);
    check(repair.kind == PHY_REPAIR_NONE && repair.lane == PHY_NO_REPAIR, "no failed lane: no repair");
    repair = phy_repair_choice(1u << 7, true);
    check(repair.kind == PHY_REPAIR_LANE && repair.lane == 7, "lane 7 repaired");
    repair = phy_repair_choice(1u << 0, true);
    check(repair.kind == PHY_REPAIR_LANE && repair.lane == 0, "lane 0 repaired");
    repair = phy_repair_choice(1u << 15, true);
    check(repair.kind == PHY_REPAIR_LANE && repair.lane == 15, "lane 15 repaired");
    repair = phy_repair_choice(1u << 16, true);
    check(repair.kind == PHY_REPAIR_NONE && repair.lane == PHY_NO_REPAIR, "a failed spare alone needs no repair");
    check(phy_repair_choice((1u << 3) | (1u << 9), true).kind == PHY_REPAIR_IMPOSSIBLE, "two lanes cannot be repaired");
    check(phy_repair_choice((1u << 3) | (1u << 16), true).kind == PHY_REPAIR_IMPOSSIBLE,
          "a data lane and the spare cannot be repaired");
    check(phy_repair_choice(1u << 3, false).kind == PHY_REPAIR_IMPOSSIBLE, "no repair when it is disabled");
}

static void test_status(void)
{
    static const uint32_t garbled[] = {
        BUSY | PASSED, BUSY | FAILED | REASON(3), PASSED | FAILED | REASON(3), FAILED, FAILED | REASON(11),
        FAILED | REASON(15), PASSED | REASON(3), REASON(6), PICK_WAIT | CORE | NO_MAP, 0xFFFFFFFFu,
        CORE | (20u << 12), CORE | (1u << 11) | NO_MAP, CORE | NO_MAP | 0x8u, CORE | NO_MAP | (1u << 28),
    };
    struct phy_status status;
    unsigned i;

    printf("status decoder\n");
    check(phy_decode_status(PASSED | CORE | CLOCK | REPAIRED(5) | (1u << 20), &status) == PHY_PASS, "passed decodes");
    check(status.passed && !status.busy && status.repaired && status.repair_map == 5 && status.version == 1 &&
              status.attempts == 1 && status.core_running && status.clock_present,
          "passed fields");
    check(phy_decode_status(FAILED | REASON(10) | NO_MAP, &status) == PHY_PASS && status.reason == 10,
          "reason 10 decodes");
    check(phy_decode_status(FAILED | REASON(1) | NO_MAP, &status) == PHY_PASS && status.reason == 1,
          "reason 1 decodes");
    check(phy_decode_status(BUSY | PICK_WAIT | CORE | NO_MAP, &status) == PHY_PASS && status.pick_wait,
          "pick wait decodes");
    for (i = 0; i < sizeof garbled / sizeof garbled[0]; i++) {
        char text[64];

        snprintf(text, sizeof text, "status 0x%08x rejected", (unsigned)garbled[i]);
        check(phy_decode_status(garbled[i], &status) == PHY_BAD_STATUS, text);
    }
}

static void test_cold_training(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;
    unsigned lane, good_picks = 0;

    printf("cold training on a fake die\n");
    phy_default_settings(&settings);
    good_die(&die, &port);
    check(phy_cold_train(&port, &settings, &result) == PHY_PASS, "training passes");
    check(result.outcome == PHY_PASS && result.rounds == 1 && die.continues == 1, "one pick round");
    check(die.picks_written == PHY_LANES && die.stores == PHY_LANES, "a pick written and stored for every lane");
    check(die.fetch_writes == 4 * PHY_LANES && die.fetch_reads == 2 * die.fetch_writes,
          "three fetches a lane in the round and one after, each valid on its second poll");
    printf("  cold training: %u accesses, %u fetches, %u FETCH reads, %u STATUS polls\n", die.accesses,
           die.fetch_writes, die.fetch_reads, result.polls);
    check(die.pick[5] == PHY_PICK_FAILED, "lane 5 picked as failed");
    for (lane = 0; lane < PHY_LANES; lane++)
        good_picks += lane != 5 && die.pick[lane] == 0x00310905u;
    check(good_picks == PHY_LANES - 1, "every other lane picks run 5 to 9");
    check(die.last_ctrl == (PHY_CTRL_CONTINUE | PHY_CTRL_REPAIR | PHY_CTRL_FIRMWARE_PICKS),
          "continue keeps repair and picks on, with no command");
    check(result.repair.kind == PHY_REPAIR_LANE && result.repair.lane == 5, "repair of lane 5 reported");
    check(result.code[3] == 28 && result.lane_fail == (1u << 5) && result.codes_read, "codes and failed lanes read back");
    check(result.transitions == (0x1FFFFu & ~(1u << 5)) && result.map[4] == die.map[4], "maps and transitions fetched");
    check(die.drift == 0x000C0610u && die.train_timeout == 4000 && die.wait_timeout == 4096 && die.sort_words == 0,
          "settings written, DRIFT packed as 12, 6, 16");

    good_die(&die, &port);
    settings.drift_allowance = 20;
    settings.hop_margin = 5;
    settings.recentre_window = 9;
    settings.prbs31 = true;
    check(phy_cold_train(&port, &settings, &result) == PHY_PASS && die.drift == 0x00090514u, "DRIFT 9, 5, 20");
    check(die.last_ctrl == (PHY_CTRL_CONTINUE | PHY_CTRL_REPAIR | PHY_CTRL_PRBS31 | PHY_CTRL_FIRMWARE_PICKS),
          "continue keeps the PRBS31 check");
    settings.drift_allowance = 128;
    check(phy_cold_train(&port, &settings, &result) == PHY_BAD_ARGUMENT, "an allowance of 128 is refused");
    phy_default_settings(&settings);
    check(phy_cold_train(NULL, &settings, &result) == PHY_BAD_ARGUMENT, "no port is refused");
    check(phy_cold_train(&port, NULL, &result) == PHY_BAD_ARGUMENT, "no settings are refused");
    check(phy_cold_train(&port, &settings, NULL) == PHY_BAD_ARGUMENT, "no result is refused");
}

static void test_cold_training_faults(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("cold training: garbled, missing and inconsistent answers\n");
    phy_default_settings(&settings);

    good_die(&die, &port);
    die.script[2] = BUSY | PASSED | CORE | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_BAD_STATUS, "busy with passed is a bad status");

    good_die(&die, &port);
    die.script[3] = PASSED | FAILED | REASON(5) | CORE | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_BAD_STATUS, "passed with failed is a bad status");

    good_die(&die, &port);
    die.fail_address = PHY_STATUS;
    die.fail_after = 2;
    check(phy_cold_train(&port, &settings, &result) == PHY_BUS_ERROR, "a failed STATUS read is an error");

    good_die(&die, &port);
    die.fail_address = PHY_FETCH_DATA;
    die.fail_after = 9;
    check(phy_cold_train(&port, &settings, &result) == PHY_BUS_ERROR, "a failed FETCH_DATA read is an error");

    good_die(&die, &port);
    die.fail_address = PHY_FETCH;
    die.fail_after = 20;
    check(phy_cold_train(&port, &settings, &result) == PHY_BUS_ERROR, "a failed FETCH write or read is an error");

    good_die(&die, &port);
    die.fail_address = PHY_PICK;
    check(phy_cold_train(&port, &settings, &result) == PHY_BUS_ERROR, "a failed PICK write is an error");

    good_die(&die, &port);
    die.id = 0x50480116u;
    check(phy_cold_train(&port, &settings, &result) == PHY_BAD_ID && die.commands == 0, "a wrong ID starts nothing");

    good_die(&die, &port);
    die.idle_status = BUSY | CORE | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_BUSY && die.commands == 0, "a busy die starts nothing");

    good_die(&die, &port);
    die.script[0] = CORE | NO_MAP;
    die.script_length = 1;
    check(phy_cold_train(&port, &settings, &result) == PHY_NOT_STARTED, "a command not taken");

    good_die(&die, &port);
    die.script[3] = PASSED | CORE | CLOCK | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a pass without the repair of lane 5");

    good_die(&die, &port);
    die.script[3] = PASSED | CORE | CLOCK | REPAIRED(6);
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a pass with the wrong lane repaired");

    good_die(&die, &port);
    die.lane_fail = 0;
    die.script[3] = PASSED | CORE | CLOCK | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "lane 5 passed although its pick failed");

    good_die(&die, &port);
    die.code[9] = 60;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a code outside its picked run");

    good_die(&die, &port);
    die.lane_fail = (1u << 3) | (1u << 9);
    die.script[3] = FAILED | REASON(5) | CORE | CLOCK | NO_MAP;
    check(phy_cold_train(&port, &settings, &result) == PHY_FAIL, "two bad lanes end in a fail");
    check(result.status.reason == PHY_REASON_TOO_MANY && result.repair.kind == PHY_REPAIR_IMPOSSIBLE,
          "reason 5 and no repair possible");
}

static void test_time_outs(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("time-outs\n");
    phy_default_settings(&settings);

    good_die(&die, &port);
    die.script[0] = BUSY | CORE | NO_MAP;
    die.script_length = 1;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT, "busy forever ends in a time-out");
    check(result.polls == settings.train_timeout / 2u + 64u, "default poll limit of train_timeout / 2 + 64");

    good_die(&die, &port);
    die.script[0] = BUSY | CORE | NO_MAP;
    die.script_length = 1;
    settings.poll_limit = 100;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT && result.polls == 100 &&
              die.status_reads == 101,
          "busy forever stops at a poll limit of 100");

    good_die(&die, &port);
    die.script[0] = BUSY | CORE | NO_MAP | PICK_WAIT;
    die.script_length = 1;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT, "pick wait forever ends in a time-out");
    check(result.rounds == settings.pick_rounds && result.polls <= 100, "within the pick rounds and the poll limit");

    good_die(&die, &port);
    die.script[0] = BUSY | CORE | NO_MAP | PICK_WAIT;
    die.script_length = 1;
    settings.pick_rounds = 1000;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT && result.polls == 100,
          "pick wait forever with many rounds stops at the poll limit");
}

static void test_wake(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("idle, wake and recentre\n");
    phy_default_settings(&settings);
    good_die(&die, &port);
    die.script[0] = BUSY | CORE | REPAIRED(5);
    die.script[1] = PASSED | CORE | CLOCK | REPAIRED(5);
    die.script_length = 2;
    check(phy_wake(&port, &settings, &result) == PHY_PASS && result.rounds == 0, "wake passes without picks");
    check(die.last_ctrl == (PHY_CTRL_WAKE | PHY_CTRL_REPAIR | PHY_CTRL_FIRMWARE_PICKS), "wake command");
    die.script_index = 0;
    die.started = false;
    check(phy_recentre(&port, &settings, &result) == PHY_PASS, "recentre passes");
    check(die.last_ctrl == (PHY_CTRL_RECENTRE | PHY_CTRL_REPAIR | PHY_CTRL_FIRMWARE_PICKS), "recentre command");
    die.script_index = 0;
    die.started = false;
    check(phy_idle(&port, &settings, &result) == PHY_PASS, "idle passes");

    good_die(&die, &port);
    die.script[0] = BUSY | CORE | REPAIRED(5);
    die.script[1] = FAILED | REASON(7) | CORE | REPAIRED(5);
    die.script_length = 2;
    check(phy_wake(&port, &settings, &result) == PHY_FAIL && result.status.reason == PHY_REASON_MARKER,
          "a wake that loses a marker fails");
}

static void sort_die(struct fake *die, struct phy_port *port)
{
    good_die(die, port);
    die->script[3] = PASSED | CORE | CLOCK | SORT_DONE | NO_MAP;
    die->count[5] = 63;
    die->locked = 0x1FFFFu & ~(1u << 5);
}

static void test_sort(void)
{
    struct phy_settings settings;
    struct phy_sort_result result;
    struct phy_port port;
    struct fake die;

    printf("sort\n");
    phy_default_settings(&settings);

    sort_die(&die, &port);
    check(phy_sort(&port, &settings, &result) == PHY_PASS, "sort runs");
    check(die.last_ctrl == (PHY_CTRL_CONTINUE | PHY_CTRL_FIRMWARE_PICKS), "sort continues without repair");
    check(result.count[5] == 63 && result.count[4] == 0 && result.count[6] == 0, "counter of lane 5 reads 63");
    check(result.pass == (0xFFFFu & ~(1u << 5)), "every lane passes but lane 5");
    check(result.locked == (0xFFFFu & ~(1u << 5)), "every checker locked but lane 5's");
    check(die.fetch_writes == 4 * PHY_LANES + PHY_DATA_LANES, "a counter fetch for each data lane");
    printf("  sort: %u accesses, %u fetches, %u FETCH reads, %u STATUS polls\n", die.accesses, die.fetch_writes,
           die.fetch_reads, result.run.polls);

    sort_die(&die, &port);
    die.count[14] = 1;
    die.count[5] = 0;
    die.locked = 0x1FFFFu;
    die.lane_fail = 0;
    die.map[5] = die.map[4];
    die.transitions = 0x1FFFFu;
    die.code[5] = 28;
    check(phy_sort(&port, &settings, &result) == PHY_PASS && result.pass == (0xFFFFu & ~(1u << 14)),
          "a count of 1 fails lane 14");
    check(result.run.rounds == 1, "sort picks served");
    check(die.sort_words == 1024, "SORT_WORDS written");

    sort_die(&die, &port);
    die.count[9] = 0x40u;
    check(phy_sort(&port, &settings, &result) == PHY_BAD_COUNT && result.pass == 0, "a counter over 63 is garbled");
    check(result.count[0] == 63 && result.locked == 0, "a garbled counter reports no counts");

    sort_die(&die, &port);
    die.count[12] = 1u << 12;
    check(phy_sort(&port, &settings, &result) == PHY_BAD_COUNT && result.pass == 0, "a reserved bit of word 3 is garbled");

    sort_die(&die, &port);
    die.script[3] = PASSED | CORE | CLOCK | NO_MAP;
    check(phy_sort(&port, &settings, &result) == PHY_INCONSISTENT && result.pass == 0, "a pass without sort-done");

    sort_die(&die, &port);
    die.script[3] = PASSED | CORE | CLOCK | SORT_DONE | REPAIRED(5);
    check(phy_sort(&port, &settings, &result) == PHY_INCONSISTENT && result.pass == 0, "a repair in sort");

    sort_die(&die, &port);
    die.script[3] = FAILED | REASON(6) | CORE | NO_MAP;
    check(phy_sort(&port, &settings, &result) == PHY_FAIL && result.pass == 0, "a failed sort passes no lane");
    check(result.count[0] == 63, "a failed sort reports no counts");

    sort_die(&die, &port);
    die.fail_address = PHY_FETCH_DATA;
    die.fail_after = 3 * PHY_LANES + PHY_LANES + 2;
    check(phy_sort(&port, &settings, &result) == PHY_BUS_ERROR && result.pass == 0 && result.run.codes_read,
          "a failed counter read");
}

static void test_fetch_answers(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("fetch: answers after a few polls\n");
    phy_default_settings(&settings);
    check(settings.fetch_polls == 16, "default of 16 FETCH reads");

    good_die(&die, &port);
    die.fetch_delay = 5;
    check(phy_cold_train(&port, &settings, &result) == PHY_PASS, "valid on the fifth poll passes");
    check(die.fetch_writes == 4 * PHY_LANES && die.fetch_reads == 5 * die.fetch_writes, "five FETCH reads a fetch");

    good_die(&die, &port);
    die.fetch_delay = 16;
    check(phy_cold_train(&port, &settings, &result) == PHY_PASS, "valid on the last allowed poll passes");

    good_die(&die, &port);
    die.fetch_delay = 17;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT, "valid one poll late is a time-out");
    check(die.fetch_writes == 1 && die.fetch_reads == 16 && die.continues == 0, "given up after 16 reads of one fetch");

    good_die(&die, &port);
    die.fetch_delay = 1;
    settings.fetch_polls = 1;
    check(phy_cold_train(&port, &settings, &result) == PHY_PASS && die.fetch_reads == die.fetch_writes,
          "a single poll is enough when the word is there");
    settings.fetch_polls = 0;
    check(phy_cold_train(&port, &settings, &result) == PHY_BAD_ARGUMENT, "no fetch polls are refused");
}

static void test_fetch_dead_core(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("fetch: never answered\n");
    phy_default_settings(&settings);

    good_die(&die, &port);
    die.core_dead = true;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT, "a dead fetch in the pick round is a time-out");
    check(die.fetch_writes == 1 && die.fetch_reads == 16, "one fetch, 16 FETCH reads");
    check(die.accesses == 25, "25 accesses: 5 to prepare, command, 2 polls, 17 for the fetch");
    check(die.picks_written == 0 && die.continues == 0, "no pick and no continue written");

    good_die(&die, &port);
    die.core_dead = true;
    settings.fetch_polls = 3;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT && die.fetch_reads == 3 && die.accesses == 12,
          "a limit of 3 stops after 3 reads and 12 accesses");
    phy_default_settings(&settings);

    good_die(&die, &port);
    die.core_dead = true;
    die.script[0] = BUSY | CORE | REPAIRED(5);
    die.script[1] = PASSED | CORE | CLOCK | REPAIRED(5);
    die.script_length = 2;
    check(phy_wake(&port, &settings, &result) == PHY_TIMEOUT && die.accesses == 26 && !result.codes_read,
          "a wake whose codes never come is a time-out after 26 accesses");

    good_die(&die, &port);
    die.core_dead = true;
    die.lane_fail = 0;
    die.script[0] = BUSY | NO_MAP;
    die.script[1] = FAILED | REASON(2) | NO_MAP;
    die.script_length = 2;
    check(phy_cold_train(&port, &settings, &result) == PHY_FAIL && result.status.reason == PHY_REASON_NO_CORE_CLOCK,
          "no core clock ends in reason 2");
    check(die.fetch_writes == 0 && !result.codes_read, "no fetch without a core clock");

    good_die(&die, &port);
    die.core_dead = true;
    die.lane_fail = 0;
    die.script[0] = BUSY | CORE | NO_MAP;
    die.script[1] = FAILED | REASON(3) | CORE | NO_MAP;
    die.script_length = 2;
    check(phy_cold_train(&port, &settings, &result) == PHY_TIMEOUT && die.fetch_reads == 16,
          "a fail with the core running still needs its codes");
}

static void test_fetch_wrong_answers(void)
{
    struct phy_settings settings;
    struct phy_result result;
    struct phy_port port;
    struct fake die;

    printf("fetch: wrong echo, garbled word, wrong store\n");
    phy_default_settings(&settings);

    good_die(&die, &port);
    die.echo_error = 1;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT && die.fetch_writes == 1,
          "an echo of lane 1 for lane 0 is inconsistent");

    good_die(&die, &port);
    die.echo_error = 1u << PHY_FETCH_WORD_SHIFT;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "an echo of word 1 for word 0 is inconsistent");

    good_die(&die, &port);
    die.echo_error = PHY_FETCH_STORE;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "an echo of a store for a fetch is inconsistent");

    good_die(&die, &port);
    die.echo_error = 1u << 20;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a reserved FETCH bit is inconsistent");

    good_die(&die, &port);
    die.code[2] |= 1u << 7;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a reserved bit of word 1 is inconsistent");

    good_die(&die, &port);
    die.store_error = 1u << 8;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT && die.stores == 1 && die.continues == 0,
          "a store that reads back another pick is inconsistent");

    good_die(&die, &port);
    die.store_error = PHY_PICK_FAILED;
    check(phy_cold_train(&port, &settings, &result) == PHY_INCONSISTENT, "a store that reads back failed");
}

static void test_counters(void)
{
    static const unsigned repairs[] = {0, 5, 15};
    struct phy_settings settings;
    struct phy_port port;
    struct fake die;
    uint8_t count[PHY_DATA_LANES];
    uint16_t locked;
    unsigned order, i, lane;

    printf("counters through the repair map\n");
    check(phy_physical_lane(4, 5) == 4 && phy_physical_lane(5, 5) == 6 && phy_physical_lane(15, 5) == 16,
          "repair of lane 5: 4, 5 and 15 on 4, 6 and 16");
    check(phy_physical_lane(0, 0) == 1 && phy_physical_lane(15, 15) == 16 && phy_physical_lane(14, 15) == 14,
          "repairs of lanes 0 and 15");
    check(phy_physical_lane(0, PHY_NO_REPAIR) == 0 && phy_physical_lane(15, PHY_NO_REPAIR) == 15, "no repair");
    phy_default_settings(&settings);

    /* Unequal counts rising and falling with the physical lane */
    for (order = 0; order < 2; order++) {
        for (i = 0; i < sizeof repairs / sizeof repairs[0]; i++) {
            unsigned repair = repairs[i], mapped = 0;
            char text[80];

            good_die(&die, &port);
            die.idle_status = CORE | REPAIRED(repair);
            for (lane = 0; lane < PHY_LANES; lane++)
                die.count[lane] = order == 0 ? 10 + lane : 50 - lane;
            die.locked = (1u << repair) | (1u << PHY_SPARE);
            check(phy_read_counters(&port, &settings, count, &locked) == PHY_PASS, "counters read");
            for (lane = 0; lane < PHY_DATA_LANES; lane++) {
                unsigned physical = lane < repair ? lane : lane + 1;

                mapped += count[lane] == (order == 0 ? 10 + physical : 50 - physical);
            }
            snprintf(text, sizeof text, "repair of lane %u, counts %s: every lane mapped", repair,
                     order == 0 ? "rising" : "falling");
            check(mapped == PHY_DATA_LANES, text);
            snprintf(text, sizeof text, "repair of lane %u: the spare's lock on lane 15, none from lane %u", repair,
                     repair);
            check(locked == (1u << 15), text);
            check(!((die.lanes_fetched >> repair) & 1u) && die.fetch_writes == PHY_DATA_LANES,
                  "the repaired lane is never fetched");
        }
    }

    good_die(&die, &port);
    for (lane = 0; lane < PHY_LANES; lane++)
        die.count[lane] = lane;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_PASS && count[15] == 15 &&
              !((die.lanes_fetched >> PHY_SPARE) & 1u),
          "without a repair the spare is never fetched");

    good_die(&die, &port);
    die.count[3] = 0xFFFFFFFFu;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_BAD_COUNT, "a count of all ones is garbled");

    good_die(&die, &port);
    die.count[7] = 64;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_BAD_COUNT, "a count of 64 is garbled");

    good_die(&die, &port);
    die.count[7] = 63 | PHY_COUNT_LOCKED;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_PASS && count[7] == 63 && locked == (1u << 7),
          "a count of 63, locked");

    good_die(&die, &port);
    die.idle_status = BUSY | CORE | NO_MAP;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_BUSY && die.fetch_writes == 0,
          "no counters while a sequence runs");

    good_die(&die, &port);
    die.core_dead = true;
    check(phy_read_counters(&port, &settings, count, &locked) == PHY_TIMEOUT && die.accesses == 18,
          "a dead core ends the counters in a time-out after 18 accesses");
}

int main(void)
{
    test_pick_known_answer();
    test_pick_order();
    test_pick_cut_runs();
    test_pick_allowance();
    test_pick_failed_lanes();
    test_repair();
    test_status();
    test_cold_training();
    test_cold_training_faults();
    test_time_outs();
    test_wake();
    test_sort();
    test_fetch_answers();
    test_fetch_dead_core();
    test_fetch_wrong_answers();
    test_counters();
    printf("training code tests: %d checks, %d failures\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
