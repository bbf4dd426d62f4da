/* PHY training decisions */
#include "phy_fw.h"

#define STATUS_RESERVED 0xFE000008u

void phy_default_settings(struct phy_settings *settings)
{
    settings->train_timeout = 4000;
    /* Double the logic's reset value, because a pick round through the fetch outlasts 2048 core clocks */
    settings->wait_timeout = 4096;
    settings->drift_allowance = 16;
    settings->hop_margin = 6;
    settings->recentre_window = 12;
    settings->sort_words = 1024;
    settings->prbs31 = false;
    settings->poll_limit = 0;
    settings->pick_rounds = 8;
    settings->fetch_polls = 16;
}

int phy_decode_status(uint32_t raw, struct phy_status *status)
{
    status->raw = raw;
    status->busy = raw & 1u;
    status->passed = (raw >> 1) & 1u;
    status->failed = (raw >> 2) & 1u;
    status->reason = (raw >> 4) & 15u;
    status->core_running = (raw >> 8) & 1u;
    status->clock_present = (raw >> 9) & 1u;
    status->sort_done = (raw >> 10) & 1u;
    status->repaired = (raw >> 11) & 1u;
    status->repair_map = (raw >> 12) & 31u;
    status->version = (raw >> 17) & 7u;
    status->attempts = (raw >> 20) & 15u;
    status->pick_wait = (raw >> 24) & 1u;

    /* Reject what the register block never shows */
    if (raw & STATUS_RESERVED)
        return PHY_BAD_STATUS;
    if (status->busy && (status->passed || status->failed))
        return PHY_BAD_STATUS;
    if (status->passed && status->failed)
        return PHY_BAD_STATUS;
    if (status->failed && (status->reason < PHY_REASON_WATCHDOG || status->reason > PHY_REASON_NO_CONTINUE))
        return PHY_BAD_STATUS;
    if (!status->failed && status->reason != 0)
        return PHY_BAD_STATUS;
    if (status->pick_wait && !status->busy)
        return PHY_BAD_STATUS;
    if (status->repair_map > PHY_NO_REPAIR || status->repaired != (status->repair_map != PHY_NO_REPAIR))
        return PHY_BAD_STATUS;
    return PHY_PASS;
}

static bool usable_run(unsigned first, unsigned last, unsigned allowance)
{
    unsigned centre = (4 * first + 4 * last) / 2;

    if (first == 0 || last == PHY_STEPS - 1)
        return false;
    return centre >= allowance && centre + allowance <= PHY_CODES - 1;
}

struct phy_pick phy_pick_lane(uint32_t map, bool transitions, unsigned allowance)
{
    struct phy_pick pick = {0, 0, 0, false, true};
    bool found = false;
    unsigned step = 0;

    allowance &= 127u;
    if (map == 0xFFFFFFFFu || !transitions)
        return pick;

    while (step < PHY_STEPS) {
        unsigned first, last;

        /* Find the next run */
        if (!((map >> step) & 1u)) {
            step++;
            continue;
        }
        first = step;
        while (step < PHY_STEPS && ((map >> step) & 1u))
            step++;
        last = step - 1;

        /* Keep the lowest usable run and the first run above it */
        if (found) {
            pick.next = (uint8_t)first;
            pick.next_found = true;
            break;
        }
        if (usable_run(first, last, allowance)) {
            pick.first = (uint8_t)first;
            pick.last = (uint8_t)last;
            pick.failed = false;
            found = true;
        }
    }
    return pick;
}

uint32_t phy_encode_pick(const struct phy_pick *pick)
{
    uint32_t value;

    if (pick->failed)
        return PHY_PICK_FAILED;
    value = (uint32_t)(pick->first & 31u) | ((uint32_t)(pick->last & 31u) << 8);
    if (pick->next_found)
        value |= ((uint32_t)(pick->next & 31u) << 16) | PHY_PICK_NEXT_FOUND;
    return value;
}

struct phy_repair phy_repair_choice(uint32_t lane_fail, bool repair_enabled)
{
    struct phy_repair repair = {PHY_REPAIR_NONE, PHY_NO_REPAIR};
    uint32_t data = lane_fail & 0xFFFFu;
    bool spare_failed = (lane_fail >> PHY_SPARE) & 1u;
    unsigned lane;

    if (data == 0)
        return repair;

    /* One failed data lane goes onto a good spare */
    if ((data & (data - 1)) == 0 && repair_enabled && !spare_failed) {
        for (lane = 0; !((data >> lane) & 1u); lane++)
            ;
        repair.kind = PHY_REPAIR_LANE;
        repair.lane = lane;
        return repair;
    }
    repair.kind = PHY_REPAIR_IMPOSSIBLE;
    return repair;
}

unsigned phy_physical_lane(unsigned logical, unsigned repair_map)
{
    /* Lanes from the repaired one on move up by one, onto the spare at the top */
    return logical < repair_map ? logical : logical + 1;
}

const char *phy_outcome_name(int outcome)
{
    static const char *const names[] = {
        "pass", "fail", "time-out", "bus error", "bad status", "not started",
        "busy", "bad id", "inconsistent", "bad count", "bad argument",
    };

    if (outcome < 0 || outcome > PHY_BAD_ARGUMENT)
        return "unknown";
    return names[outcome];
}
