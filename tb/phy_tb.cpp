// Self-checking bench of the PHY logic
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vphy_logic.h"
#include "Vphy_logic___024root.h"
#include "bench.h"
#include "verilated.h"

namespace {

constexpr double COLD_LIMIT_US = 16.0;
constexpr double WAKE_LIMIT_US = 1.0;
constexpr unsigned REASON_NO_CORE_CLOCK = 2, REASON_NO_CLOCK = 3, REASON_TOO_MANY = 5;

struct Tally {
    long checks = 0;
    long failures = 0;
    std::string name;

    bool check(bool ok, const std::string &what) {
        checks++;
        if (!ok) {
            failures++;
            std::printf("  FAIL %s: %s\n", name.c_str(), what.c_str());
        }
        return ok;
    }
};

// Release both dies, the second later, and wait for both core clocks
void start_link(Bench &bench, Tally &tally, double stagger_us, bool second_die = true) {
    bench.run_us(0.1);
    bench.release(0);
    if (second_die) {
        bench.run_us(stagger_us);
        bench.release(1);
    }
    bench.run_us(0.5);
    tally.check(bench.status(0).core_running(), "die 0 core clock running after reset");
    if (second_die && !bench.die[1].ck8_dead)
        tally.check(bench.status(1).core_running(), "die 1 core clock running after reset");
}

// Start cold training on both dies, staggered, and return the time until both finish
double cold_train(Bench &bench, Tally &tally, double stagger_us = 0.3) {
    double start = bench.us();
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(stagger_us);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    double done[2] = {0, 0};
    bool finished = bench.wait_idle({0, 1}, 80.0, done);
    tally.check(finished, "cold training finishes");
    return std::max(done[0], done[1]) - start;
}

// Idle both dies, then wake them, and return the time until both finish
double idle_and_wake(Bench &bench, Tally &tally, double idle_us, const std::function<void()> &while_idle = {}) {
    bench.apb_write(0, reg::CTRL, command::IDLE | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::IDLE | command::REPAIR_ENABLE);
    tally.check(bench.wait_idle({0, 1}, 5.0), "idle finishes");
    bench.run_us(idle_us);
    if (while_idle)
        while_idle();
    double start = bench.us();
    bench.apb_write(0, reg::CTRL, command::WAKE | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::WAKE | command::REPAIR_ENABLE);
    double done[2] = {0, 0};
    tally.check(bench.wait_idle({0, 1}, 20.0, done), "wake finishes");
    return std::max(done[0], done[1]) - start;
}

// Every trained lane samples near an eye centre, in the lowest eye that the rules allow
void check_codes(Bench &bench, Tally &tally, int die, bool rule_of_lowest_eye) {
    const LaneFile &lanes = bench.lanes;
    uint32_t failed = bench.apb_read(die, reg::LANE_FAIL);
    int allowance = static_cast<int>(bench.apb_read(die, reg::DRIFT) & 127);
    for (int lane = 0; lane < RX_LANES; lane++) {
        if (failed & (1u << lane))
            continue;
        const LaneRecord &record = lanes.lane[lane];
        double step = (record.phase.back() - record.phase.front()) / (lanes.codes - 1);
        double phase = bench.sampling_phase(die, lane);
        double drift_ps = bench.die[die].fault[lane].drift_ps;

        // Middle of the codes around the trained one whose error rate is under 1e-5
        int low = bench.code(die, lane), high = low;
        while (low > 0 && lanes.log10_rate(lane, false, record.phase[low - 1] + drift_ps) < -5)
            low--;
        while (high < lanes.codes - 1 && lanes.log10_rate(lane, false, record.phase[high + 1] + drift_ps) < -5)
            high++;
        double offset = phase - drift_ps - (record.phase[low] + record.phase[high]) / 2;
        char text[160];
        std::snprintf(text, sizeof text, "die %d lane %d code %d samples %.1f ps from the middle of its eye", die, lane,
                      bench.code(die, lane), offset);
        tally.check(lanes.log10_rate(lane, false, phase) < -5 && std::fabs(offset) <= 2.5 * step + 1.5 && low > 0 &&
                        high < lanes.codes - 1,
                    text);

        if (!rule_of_lowest_eye)
            continue;

        // Lowest eye that clearly has its centre inside the allowance and its run inside the range
        double drift = bench.die[die].fault[lane].drift_ps;
        int chosen = static_cast<int>(std::lround(phase / lanes.ui_ps));
        int clear_lowest = 1000;
        for (int eye = -2; eye < 6; eye++) {
            double centre_phase = eye * lanes.ui_ps - drift;
            if (centre_phase < record.phase.front() || centre_phase > record.phase.back())
                continue;
            int centre = 0;
            while (centre < lanes.codes - 1 && record.phase[centre] < centre_phase)
                centre++;
            int low = centre, high = centre;
            while (low > 0 && lanes.log10_rate(lane, false, record.phase[low - 1] + drift) < -3)
                low--;
            while (high < lanes.codes - 1 && lanes.log10_rate(lane, false, record.phase[high + 1] + drift) < -3)
                high++;
            if (low >= 5 && high <= lanes.codes - 6 && centre >= allowance + 4 && centre <= lanes.codes - 1 - allowance - 4) {
                clear_lowest = eye;
                break;
            }
        }
        std::snprintf(text, sizeof text, "die %d lane %d trained on eye %d, lowest usable eye %d", die, lane, chosen,
                      clear_lowest);
        tally.check(chosen <= clear_lowest, text);
        int code = bench.code(die, lane);
        std::snprintf(text, sizeof text, "die %d lane %d code %d leaves the drift allowance %d", die, lane, code,
                      allowance);
        tally.check(code >= allowance - 4 && code <= lanes.codes - 1 - allowance + 4, text);
    }
}

// Check whole 512-bit words, every logical lane in one core cycle, against markers and each lane's own PRBS
void check_words(Bench &bench, Tally &tally, int die, int cycles, bool prbs31 = false) {
    unsigned version = bench.status(die).version();
    unsigned last = bench.logical_index(die);
    bool seen_marker = false;
    unsigned position = 0;
    uint32_t history[DATA_LANES] = {};
    int bad_words = 0, words = 0;
    for (int cycle = 0; cycle < cycles + 40; cycle++) {
        int waited = 0;
        while (bench.logical_index(die) == last && waited++ < 64)
            bench.step();
        if (waited >= 64) {
            tally.check(false, "die " + std::to_string(die) + " core clock stopped during the word check");
            return;
        }
        last = bench.logical_index(die);

        bool marker = bench.logical_valid(die, 0) && is_marker(bench.logical_word(die, 0));
        bool good = true;
        if (marker) {
            unsigned index = bench.logical_word(die, 0) >> 28;
            for (int lane = 0; lane < DATA_LANES; lane++) {
                good = good && bench.logical_valid(die, lane) &&
                       bench.logical_word(die, lane) == marker_word(lane, version, index);
                history[lane] = lane_seed(lane);
            }
            seen_marker = true;
            position = 0;
        } else if (seen_marker) {
            position++;
            for (int lane = 0; lane < DATA_LANES; lane++) {
                uint32_t expected = prbs_word(history[lane], prbs31);
                good = good && bench.logical_valid(die, lane) && bench.logical_word(die, lane) == expected;
            }
            good = good && position < 16;
        } else {
            continue;
        }
        if (words == cycles)
            break;
        words++;
        tally.checks++;
        if (!good)
            bad_words++;
    }
    tally.checks--;
    tally.check(bad_words == 0 && words == cycles,
                "die " + std::to_string(die) + " whole words: " + std::to_string(bad_words) + " of " +
                    std::to_string(words) + " wrong");
}

void check_registers(Bench &bench, Tally &tally, int die) {
    for (int lane = 0; lane < RX_LANES; lane++) {
        uint32_t value = 0;
        bool valid = bench.fetch(die, lane, word::CODE, &value);
        tally.check(valid && static_cast<int>(value & 127) == bench.code(die, lane),
                    "die " + std::to_string(die) + " fetched code of lane " + std::to_string(lane));
    }
    uint32_t beyond = 1;
    tally.check(bench.fetch(die, RX_LANES, word::CODE, &beyond) && beyond == 0, "a fetch past lane 16 reads 0");
    tally.check(bench.fetch(die, 3, 4, &beyond) && beyond == 0, "a fetch of word 4 reads 0");
    tally.check(bench.apb_read(die, reg::ID) == 0x50480117, "ID register");
}

// Every word that the die's fetches returned was the state of the lane they selected
void check_fetches(Bench &bench, Tally &tally, int die, bool some) {
    const FetchCheck &fetches = bench.die[die].fetches;
    std::printf("  die %d fetches: %ld words checked against their lanes, %ld wrong, %ld reads before valid, "
                "%ld accesses without pready\n",
                die, fetches.checked, fetches.wrong, fetches.invalid, fetches.incomplete);
    tally.check(fetches.wrong == 0, "die " + std::to_string(die) + " every fetched word is its lane's: " +
                                        fetches.first_wrong);
    tally.check(fetches.incomplete == 0, "die " + std::to_string(die) + " every access completes");
    if (some)
        tally.check(fetches.checked > 0, "die " + std::to_string(die) + " fetched words");
}

void expect_pass(Bench &bench, Tally &tally, int die, int repaired_lane) {
    Status status = bench.status(die);
    char text[160];
    std::snprintf(text, sizeof text, "die %d passed (status 0x%08x, reason %u)", die, status.raw, status.reason());
    tally.check(status.passed() && !status.failed(), text);
    if (repaired_lane >= 0) {
        std::snprintf(text, sizeof text, "die %d repaired lane %d (map %u, version %u)", die, repaired_lane,
                      status.repair_map(), status.version());
        tally.check(status.repaired() && static_cast<int>(status.repair_map()) == repaired_lane && status.version() == 1,
                    text);
        uint32_t failed = bench.apb_read(die, reg::LANE_FAIL);
        tally.check(failed == (1u << repaired_lane), "die " + std::to_string(die) + " LANE_FAIL names only lane " +
                                                         std::to_string(repaired_lane));
    } else {
        tally.check(!status.repaired(), "die " + std::to_string(die) + " has no repair");
    }
}

// Cases

void case_cold(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    bench.die[0].fault[12].closed = true;
    start_link(bench, tally, 0.4);
    double cold = cold_train(bench, tally);
    std::printf("  cold training %.2f us\n", cold);
    tally.check(cold <= COLD_LIMIT_US, "cold training within 16 us");
    expect_pass(bench, tally, 0, 12);
    expect_pass(bench, tally, 1, 5);
    for (int die = 0; die < 2; die++) {
        check_codes(bench, tally, die, true);
        check_words(bench, tally, die, 64);
        check_registers(bench, tally, die);
        check_fetches(bench, tally, die, true);
    }
}

// Die 0 starts training while die 1 is still held in reset
void case_staggered(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    bench.die[0].fault[12].closed = true;
    bench.run_us(0.1);
    bench.release(0);
    bench.run_us(0.5);
    double start = bench.us();
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(1.5);
    bench.release(1);
    bench.run_us(0.5);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    double done[2] = {0, 0};
    tally.check(bench.wait_idle({0, 1}, 80.0, done), "training finishes");
    std::printf("  die 0 done %.2f us, die 1 done %.2f us after die 0's command\n", done[0] - start, done[1] - start);
    expect_pass(bench, tally, 0, 12);
    expect_pass(bench, tally, 1, 5);
    for (int die = 0; die < 2; die++) {
        check_codes(bench, tally, die, true);
        check_words(bench, tally, die, 64);
    }
}

void case_sideband(const LaneFile &lanes, Tally &tally, const SidebandFault &fault, int path, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    bench.sideband[path].faults.push_back(fault);
    start_link(bench, tally, 0.4);
    double cold = cold_train(bench, tally);
    std::printf("  cold training %.2f us\n", cold);
    Status status = bench.status(1);
    if (status.passed()) {
        expect_pass(bench, tally, 1, 5);
        check_words(bench, tally, 1, 64);
        bench.run_us(6.0);
        check_words(bench, tally, 1, 64);
    } else {
        std::printf("  die 1 ended in fail status, reason %u\n", status.reason());
        tally.check(status.failed(), "die 1 ends in a pass or a fail status");
    }
    expect_pass(bench, tally, 0, -1);
    check_words(bench, tally, 0, 32);
}

void case_word_slip(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    start_link(bench, tally, 0.4);
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(0.3);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);

    // Move lane 9's FIFO by a word just before the first locked check
    bool moved = false;
    for (int i = 0; i < 400000 && !moved; i++) {
        bench.step();
        if (bench.die[1].top->rootp->phy_logic__DOT__core__DOT__sequencer__DOT__state_code == STATE_LOCK) {
            bench.die[1].fault[9].word_offset = 1;
            moved = true;
        }
    }
    tally.check(moved, "die 1 reached its locked check");
    std::printf("  lane 9 moved by a word at %.2f us\n", bench.us());
    tally.check(bench.wait_idle({0, 1}, 80.0), "training finishes");
    Status status = bench.status(1);
    std::printf("  die 1 attempts %u\n", status.attempts());
    tally.check(status.attempts() >= 2, "the locked check caught the moved word and training started again");
    expect_pass(bench, tally, 1, 5);
    check_words(bench, tally, 1, 64);
}

void case_bad_lanes(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[3].closed = true;
    bench.die[1].fault[9].closed = true;
    start_link(bench, tally, 0.4);
    uint32_t timeout = bench.apb_read(1, reg::TRAIN_TIMEOUT);
    double limit = timeout * APB_TICKS * TICK_PS * 1e-6;
    double start = bench.us();
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    double done[2] = {0, 0};
    tally.check(bench.wait_idle({0, 1}, limit + 5, done), "training finishes");
    Status status = bench.status(1);
    std::printf("  die 1 status 0x%08x after %.2f us\n", status.raw, done[1] - start);
    tally.check(status.failed() && status.reason() == REASON_TOO_MANY, "two bad lanes end in a fail status");
    tally.check(done[1] - start < limit, "fail status within the training time-out");
    tally.check(bench.apb_read(1, reg::LANE_FAIL) == ((1u << 3) | (1u << 9)), "LANE_FAIL names lanes 3 and 9");
    expect_pass(bench, tally, 0, -1);
}

void case_single_lane(const LaneFile &lanes, Tally &tally, int lane, bool stuck, uint64_t seed) {
    Bench bench(lanes, seed);
    if (stuck)
        bench.die[1].fault[lane].stuck = true;
    else
        bench.die[1].fault[lane].closed = true;
    start_link(bench, tally, 0.4);
    double cold = cold_train(bench, tally);
    std::printf("  cold training %.2f us\n", cold);
    expect_pass(bench, tally, 1, lane);
    check_codes(bench, tally, 1, true);
    check_words(bench, tally, 1, 64);
    check_registers(bench, tally, 1);
    check_fetches(bench, tally, 1, true);
}

void case_no_ck8(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].ck8_dead = true;
    start_link(bench, tally, 0.4);

    // Register access completes without the core clock
    bool completed = false;
    for (int i = 0; i < 4; i++) {
        bench.apb_read(1, reg::ID, &completed);
        tally.check(completed, "APB read completes without ck8");
    }
    bench.apb_write(1, reg::TRAIN_TIMEOUT, 1500, &completed);
    tally.check(completed, "APB write completes without ck8");
    Status status = bench.status(1);
    tally.check(!status.core_running(), "core clock running bit clear without ck8");

    // A fetch completes every access but never becomes valid
    uint32_t value = 0;
    tally.check(!bench.fetch(1, 3, word::CODE, &value), "a fetch never becomes valid without ck8");
    tally.check(value == 0xFFFFFFFFu, "FETCH_DATA reads all ones while the fetch is not valid");
    tally.check(bench.apb_read(1, reg::FETCH) == 0, "FETCH reads neither valid nor an echo without ck8");

    double start = bench.us();
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    double done[2] = {0, 0};
    tally.check(bench.wait_idle({0, 1}, 40.0, done), "both dies leave busy");
    status = bench.status(1);
    std::printf("  die 1 status 0x%08x after %.2f us\n", status.raw, done[1] - start);
    tally.check(status.failed() && status.reason() == REASON_NO_CORE_CLOCK, "die 1 fails for want of a core clock");
    tally.check(done[1] - start <= 1500 * APB_TICKS * TICK_PS * 1e-6 + 0.5, "die 1 fails within its time-out");
    status = bench.status(0);
    std::printf("  die 0 status 0x%08x after %.2f us\n", status.raw, done[0] - start);
    tally.check(status.failed() && status.reason() == REASON_NO_CLOCK, "die 0 fails for want of a forwarded clock");
    tally.check(!bench.fetch(1, 3, word::CODE, &value), "a fetch after the fail status never becomes valid");
    check_fetches(bench, tally, 1, false);
    check_registers(bench, tally, 0);
    check_fetches(bench, tally, 0, true);
}

void case_eye_ends(const LaneFile &original, Tally &tally, uint64_t seed) {
    // Put lane 2's eye astride code 0 and lane 13's astride code 127, moving the data against the codes
    LaneFile lanes = original;
    for (int lane : {2, 13}) {
        LaneRecord &record = lanes.lane[lane];
        int target = lane == 2 ? 2 : lanes.codes - 3;
        double shift = std::remainder(-record.phase[target], lanes.ui_ps);
        for (int code = 0; code < lanes.codes; code++) {
            record.phase[code] += shift;
            record.mission[code] = original.log10_rate(lane, false, record.phase[code]);
            record.loopback[code] = original.log10_rate(lane, true, record.phase[code]);
        }
        std::printf("  lane %d: eye centre at code %d\n", lane, target);
    }
    Bench bench(lanes, seed);
    start_link(bench, tally, 0.4);
    double cold = cold_train(bench, tally);
    std::printf("  cold training %.2f us, lane 2 code %d, lane 13 code %d\n", cold, bench.code(1, 2), bench.code(1, 13));
    expect_pass(bench, tally, 1, -1);
    check_codes(bench, tally, 1, true);
    tally.check(bench.code(1, 2) > 8, "lane 2 skips the eye cut by code 0");
    tally.check(bench.code(1, 13) < lanes.codes - 9, "lane 13 skips the eye cut by code 127");
    check_words(bench, tally, 1, 64);
}

void case_wake(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    start_link(bench, tally, 0.4);
    cold_train(bench, tally);
    expect_pass(bench, tally, 1, 5);
    for (int wake = 0; wake < 5; wake++) {
        double time = idle_and_wake(bench, tally, 0.5);
        std::printf("  wake %d: %.3f us, die 1 divider phases", wake, time);
        for (int lane = 0; lane < RX_LANES; lane++)
            std::printf(" %d", bench.die[1].rx_phase[lane]);
        std::printf("\n");
        tally.check(time <= WAKE_LIMIT_US, "wake within 1 us");
        expect_pass(bench, tally, 0, -1);
        expect_pass(bench, tally, 1, 5);
        check_words(bench, tally, 0, 48);
        check_words(bench, tally, 1, 48);
    }

    // Train again from the parked state
    bench.apb_write(0, reg::CTRL, command::IDLE | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::IDLE | command::REPAIR_ENABLE);
    tally.check(bench.wait_idle({0, 1}, 5.0), "idle finishes");
    double cold = cold_train(bench, tally);
    std::printf("  cold training from idle %.2f us\n", cold);
    expect_pass(bench, tally, 0, -1);
    expect_pass(bench, tally, 1, 5);
    check_words(bench, tally, 1, 48);
}

void case_prbs31(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    start_link(bench, tally, 0.4);
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE | command::PRBS31);
    tally.check(bench.wait_idle({0, 1}, 80.0), "training finishes");
    expect_pass(bench, tally, 1, 5);
    check_words(bench, tally, 1, 64, true);
    check_words(bench, tally, 0, 32, false);
    double time = idle_and_wake(bench, tally, 0.5);
    std::printf("  wake on PRBS31 %.3f us\n", time);
    expect_pass(bench, tally, 1, 5);
    check_words(bench, tally, 1, 64, true);

    // Recentre on PRBS31
    bench.apb_write(1, reg::CTRL, command::RECENTRE | command::REPAIR_ENABLE | command::PRBS31);
    tally.check(bench.wait_idle({1}, 20.0), "recentre finishes");
    expect_pass(bench, tally, 1, 5);
    check_codes(bench, tally, 1, false);
    check_words(bench, tally, 1, 64, true);
}

// Drift lane 4 of die 1 step by step, recentring each time, until the code hops one UI
bool drift_until_hop(Bench &bench, Tally &tally, double step_ps, int steps) {
    const int lane = 4;
    for (int i = 0; i < steps; i++) {
        int before = bench.code(1, lane);
        bench.die[1].fault[lane].drift_ps += step_ps;
        bench.apb_write(1, reg::CTRL, command::RECENTRE | command::REPAIR_ENABLE);
        tally.check(bench.wait_idle({1}, 20.0), "recentre finishes");
        int after = bench.code(1, lane);
        std::printf("  drift %+.0f ps: code %d -> %d\n", bench.die[1].fault[lane].drift_ps, before, after);
        expect_pass(bench, tally, 1, -1);
        check_codes(bench, tally, 1, false);
        if (std::abs(after - before) > 25) {
            check_words(bench, tally, 1, 48);
            return true;
        }
    }
    return false;
}

void case_drift(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    start_link(bench, tally, 0.4);
    cold_train(bench, tally);
    expect_pass(bench, tally, 1, -1);
    tally.check(drift_until_hop(bench, tally, 10.0, 12), "a later sampling instant ends in a hop up by one UI");
    tally.check(drift_until_hop(bench, tally, -10.0, 20), "an earlier sampling instant ends in a hop down by one UI");

    // Drift lane 4 while idle by less than its margin at its code, wake, then keep drifting with a
    // recentre after each step until it hops
    const int lane = 4;
    const LaneRecord &record = lanes.lane[lane];
    auto edge = [&](int code, double limit, int direction) {
        double drift = bench.die[1].fault[lane].drift_ps;
        while (code + direction >= 0 && code + direction < lanes.codes &&
               lanes.log10_rate(lane, false, record.phase[code + direction] + drift) < limit)
            code += direction;
        return code;
    };
    int code = bench.code(1, lane);
    double margin = std::min(record.phase[code] - record.phase[edge(code, -9, -1)],
                             record.phase[edge(code, -9, 1)] - record.phase[code]);
    double across = std::max(1.0, 0.7 * margin);
    double time = idle_and_wake(bench, tally, 0.5, [&] { bench.die[1].fault[lane].drift_ps += across; });
    std::printf("  wake across a drift of %.1f ps (margin %.1f ps): %.3f us, code %d -> %d\n", across, margin, time, code,
                bench.code(1, lane));
    expect_pass(bench, tally, 1, -1);
    tally.check(time <= WAKE_LIMIT_US, "wake across a drift within 1 us");
    check_words(bench, tally, 1, 48);
    tally.check(drift_until_hop(bench, tally, 3.0, 60), "recentres after the wake end in a hop of one UI");
    check_words(bench, tally, 1, 64);
}

void case_sort(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.sort_alone = true;
    bench.die[0].fault[5].dead_clock = true;
    start_link(bench, tally, 0.0, false);
    bench.apb_write(0, reg::CTRL, command::SORT);
    tally.check(bench.wait_idle({0}, 60.0), "sort run finishes");
    Status status = bench.status(0);
    std::printf("  sort status 0x%08x at %.2f us\n", status.raw, bench.us());
    tally.check(status.passed() && status.sort_done(), "sort-done status");
    tally.check(!status.repaired(), "no repair in sort");

    // Sort never repairs, so data lane n is physical lane n
    uint32_t locked = 0;
    auto read_counts = [&](uint32_t counts[DATA_LANES]) {
        locked = 0;
        for (int lane = 0; lane < DATA_LANES; lane++) {
            uint32_t value = 0;
            tally.check(bench.fetch(0, lane, word::COUNT, &value), "counter of lane " + std::to_string(lane) +
                                                                    " fetched");
            counts[lane] = value & 63;
            if (value & word::LOCKED)
                locked |= 1u << lane;
        }
    };
    uint32_t counts[DATA_LANES], later[DATA_LANES];
    read_counts(counts);
    std::printf("  counters");
    for (uint32_t count : counts)
        std::printf(" %u", count);
    std::printf("\n");
    for (int lane = 0; lane < DATA_LANES; lane++)
        tally.check(counts[lane] == (lane == 5 ? 63u : 0u), "counter of lane " + std::to_string(lane));
    tally.check(locked == (0xFFFFu & ~(1u << 5)), "sort checkers locked but lane 5's");
    check_fetches(bench, tally, 0, true);

    // Read again once the lanes are parked
    tally.check(!bench.die[0].top->lb_en && !bench.die[0].top->rx_clk_en, "loopback and clock receiver parked");
    bench.run_us(3.0);
    read_counts(later);
    for (int lane = 0; lane < DATA_LANES; lane++)
        tally.check(later[lane] == counts[lane], "counter of lane " + std::to_string(lane) + " frozen at sort-done");
}

constexpr uint32_t STATUS_PICK_WAIT = 1u << 24;
// The bench's own pick round fetches, stores and reads back every lane's words, about 8 us, so the
// cases that serve it allow 16 us for the continue
constexpr uint32_t PICK_ROUND_TIMEOUT = 8000;
constexpr unsigned REASON_NO_PICKS = 10;
constexpr uint32_t ALL_LANES = (1u << RX_LANES) - 1;

// Poll STATUS until the die waits for picks; false if it leaves busy first or the limit passes
bool wait_pick(Bench &bench, int die, double limit_us, bool *every_access_completed = nullptr) {
    double start = bench.us();
    while (bench.us() - start < limit_us) {
        bool completed = false;
        Status status{bench.apb_read(die, reg::STATUS, &completed)};
        if (every_access_completed)
            *every_access_completed = *every_access_completed && completed;
        if (status.raw & STATUS_PICK_WAIT)
            return true;
        if (!status.busy())
            return false;
    }
    return false;
}

// One word of a lane through the fetch, counted as a failure if it never becomes valid
uint32_t fetched(Bench &bench, Tally &tally, int die, int lane, unsigned number, bool *completed = nullptr) {
    uint32_t value = 0;
    bool valid = bench.fetch(die, lane, number, &value);
    tally.check(valid, "die " + std::to_string(die) + " fetch of lane " + std::to_string(lane) + " word " +
                           std::to_string(number) + " becomes valid");
    if (completed)
        *completed = *completed && bench.die[die].fetches.incomplete == 0;
    return value;
}

// Lanes whose checker saw transitions in the last coarse sweep
uint32_t fetched_transitions(Bench &bench, Tally &tally, int die, bool *completed = nullptr) {
    uint32_t transitions = 0;
    for (int lane = 0; lane < RX_LANES; lane++)
        if (fetched(bench, tally, die, lane, word::CODE, completed) & word::TRANSITIONS)
            transitions |= 1u << lane;
    return transitions;
}

struct CoarseRun {
    int first, last;
};

std::vector<CoarseRun> coarse_runs(uint32_t map) {
    std::vector<CoarseRun> runs;
    for (int step = 0; step < 32; step++) {
        if (!((map >> step) & 1))
            continue;
        if (!runs.empty() && runs.back().last == step - 1)
            runs.back().last = step;
        else
            runs.push_back({step, step});
    }
    return runs;
}

std::vector<CoarseRun> usable_runs(uint32_t map, int allowance) {
    std::vector<CoarseRun> usable;
    for (const CoarseRun &run : coarse_runs(map)) {
        int centre = (4 * run.first + 4 * run.last) / 2;
        if (run.first != 0 && run.last != 31 && centre >= allowance && centre <= 127 - allowance)
            usable.push_back(run);
    }
    return usable;
}

// PICK word for the given usable run of a lane (0 for the lowest), with the lane failed when there is none
uint32_t pick_word(uint32_t map, bool toggled, int allowance, size_t choice) {
    std::vector<CoarseRun> usable = usable_runs(map, allowance);
    if (map == 0xFFFFFFFFu || !toggled || choice >= usable.size())
        return 1u << 31;
    const CoarseRun &pick = usable[choice];
    uint32_t word = static_cast<uint32_t>(pick.first) | static_cast<uint32_t>(pick.last) << 8;
    for (const CoarseRun &run : coarse_runs(map))
        if (run.first > pick.last) {
            word |= static_cast<uint32_t>(run.first) << 16 | 1u << 21;
            break;
        }
    return word;
}

// Die 1 trains on picks written over APB: one lane on its second usable run, lane 11 failed on purpose
void case_pick_hold(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    const int forced_fail = 11;
    const uint32_t settings = command::REPAIR_ENABLE | command::FIRMWARE_PICKS;
    Bench bench(lanes, seed);
    bench.record_sweep = true;
    start_link(bench, tally, 0.4);
    bench.apb_write(1, reg::WAIT_TIMEOUT, PICK_ROUND_TIMEOUT);
    bench.sweep.clear();
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(0.3);
    bench.apb_write(1, reg::CTRL, command::TRAIN | settings);
    tally.check(bench.apb_read(1, reg::CTRL) == settings, "CTRL reads back repair enable and firmware picks");
    if (!tally.check(wait_pick(bench, 1, 20.0), "die 1 waits for picks after its coarse sweep"))
        return;
    std::printf("  pick wait at %.2f us\n", bench.us());

    // Maps against the coarse codes that the bench saw die 1 visit
    uint32_t expected[RX_LANES] = {}, maps[RX_LANES] = {};
    int visited = 0;
    for (const Bench::SweepPoint &point : bench.sweep)
        if (point.code % 4 == 0) {
            expected[point.lane] |= static_cast<uint32_t>(point.pass) << (point.code / 4);
            visited++;
        }
    tally.check(visited == 32 * RX_LANES, "bench saw 32 coarse codes of every lane, " + std::to_string(visited) +
                                              " in all");
    uint32_t transitions = fetched_transitions(bench, tally, 1);
    tally.check(transitions == ALL_LANES, "every lane saw transitions");
    for (int lane = 0; lane < RX_LANES; lane++) {
        maps[lane] = fetched(bench, tally, 1, lane, word::MAP);
        uint32_t echo = bench.apb_read(1, reg::FETCH);
        tally.check(echo == (fetch::VALID | static_cast<uint32_t>(lane)), "FETCH echoes lane " + std::to_string(lane));
        char text[160];
        std::snprintf(text, sizeof text, "lane %d pass map 0x%08x, bench saw 0x%08x", lane, maps[lane], expected[lane]);
        tally.check(maps[lane] == expected[lane], text);
    }

    // Each lane's own pick is the rule's: the lowest usable run and the next run after it
    int allowance = static_cast<int>(bench.apb_read(1, reg::DRIFT) & 127);
    for (int lane = 0; lane < RX_LANES; lane++) {
        bool usable = !usable_runs(maps[lane], allowance).empty();
        uint32_t own = fetched(bench, tally, 1, lane, word::PICK);
        uint32_t rule = pick_word(maps[lane], true, allowance, 0);
        bool own_failed = fetched(bench, tally, 1, lane, word::CODE) & word::OWN_FAILED;
        char text[160];
        std::snprintf(text, sizeof text, "lane %d own pick 0x%08x, the rule's 0x%08x, no usable run %d", lane, own,
                      rule, own_failed);
        tally.check(own_failed == !usable && (!usable || (own & 0x3F1F1F) == (rule & 0x3F1F1F)), text);
    }

    // Move the first lane that has a second usable run onto it
    int moved = -1;
    for (int lane = 0; lane < RX_LANES && moved < 0; lane++)
        if (lane != forced_fail && usable_runs(maps[lane], allowance).size() >= 2)
            moved = lane;
    if (!tally.check(moved >= 0, "a lane has a second usable run"))
        return;
    CoarseRun own = usable_runs(maps[moved], allowance)[0], second = usable_runs(maps[moved], allowance)[1];
    std::printf("  lane %d: usable runs at steps %d to %d and %d to %d, picking the second\n", moved, own.first,
                own.last, second.first, second.last);

    // Write every lane's pick and read it back
    for (int lane = 0; lane < RX_LANES; lane++) {
        uint32_t pick = pick_word(maps[lane], (transitions >> lane) & 1, allowance, lane == moved ? 1 : 0);
        if (lane == forced_fail)
            pick |= 1u << 31;
        bench.apb_write(1, reg::PICK, pick);
        tally.check(bench.apb_read(1, reg::PICK) == pick, "lane " + std::to_string(lane) + " PICK reads back");
        uint32_t held = 0;
        bool stored = bench.fetch(1, lane, word::PICK, &held, true);
        tally.check(stored && held == pick, "lane " + std::to_string(lane) + " holds the stored pick");
    }
    Status before = bench.status(1);
    tally.check(before.busy() && (before.raw & STATUS_PICK_WAIT), "die 1 still waits before continue");
    std::printf("  continue at %.2f us\n", bench.us());
    bench.apb_write(1, reg::CTRL, command::CONTINUE | settings);
    tally.check(!(bench.status(1).raw & STATUS_PICK_WAIT), "pick wait clears on continue");

    tally.check(bench.wait_idle({0, 1}, 40.0), "training finishes");
    expect_pass(bench, tally, 0, -1);
    expect_pass(bench, tally, 1, forced_fail);
    tally.check(bench.status(1).attempts() == 1, "die 1 passes on its first attempt");

    // The moved lane's code lies within its picked run's fine edges
    int code = bench.code(1, moved);
    char text[160];
    std::snprintf(text, sizeof text, "lane %d code %d within codes %d to %d of the picked run", moved, code,
                  4 * second.first - 3, 4 * second.last + 3);
    tally.check(code >= 4 * second.first - 3 && code <= 4 * second.last + 3, text);
    std::snprintf(text, sizeof text, "lane %d code %d outside codes %d to %d of the hardware's own run", moved, code,
                  4 * own.first - 3, 4 * own.last + 3);
    tally.check(code < 4 * own.first - 3 || code > 4 * own.last + 3, text);
    check_codes(bench, tally, 1, false);
    check_words(bench, tally, 1, 64);
    check_words(bench, tally, 0, 32);
}

// Die 1 on the rule's picks: a word slip at its first locked check makes it sweep and wait for picks again
void case_pick_retry(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    const uint32_t settings = command::REPAIR_ENABLE | command::FIRMWARE_PICKS;
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    start_link(bench, tally, 0.4);
    bench.apb_write(1, reg::WAIT_TIMEOUT, PICK_ROUND_TIMEOUT);
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(0.3);
    bench.apb_write(1, reg::CTRL, command::TRAIN | settings);
    for (int round = 1; round <= 2; round++) {
        if (!tally.check(wait_pick(bench, 1, 30.0), "die 1 waits for picks in round " + std::to_string(round)))
            return;
        std::printf("  pick wait %d at %.2f us\n", round, bench.us());

        // Pick the lowest usable run of every lane
        uint32_t transitions = fetched_transitions(bench, tally, 1);
        int allowance = static_cast<int>(bench.apb_read(1, reg::DRIFT) & 127);
        uint32_t failed = 0;
        for (int lane = 0; lane < RX_LANES; lane++) {
            uint32_t pick = pick_word(fetched(bench, tally, 1, lane, word::MAP), (transitions >> lane) & 1, allowance, 0);
            bench.apb_write(1, reg::PICK, pick);
            uint32_t held = 0;
            tally.check(bench.fetch(1, lane, word::PICK, &held, true) && held == pick,
                        "lane " + std::to_string(lane) + " holds the stored pick");
            failed |= (pick >> 31) << lane;
        }
        tally.check(failed == 1u << 5, "the rule fails only the closed lane 5 in round " + std::to_string(round));
        bench.apb_write(1, reg::CTRL, command::CONTINUE | settings);
        if (round == 2)
            break;

        // Move lane 9's FIFO by a word at the first locked check
        bool moved = false;
        for (int i = 0; i < 400000 && !moved; i++) {
            bench.step();
            if (bench.die[1].top->rootp->phy_logic__DOT__core__DOT__sequencer__DOT__state_code == STATE_LOCK) {
                bench.die[1].fault[9].word_offset = 1;
                moved = true;
            }
        }
        if (!tally.check(moved, "die 1 reached its locked check"))
            return;
    }
    tally.check(bench.wait_idle({0, 1}, 40.0), "training finishes");
    Status status = bench.status(1);
    std::printf("  die 1 attempts %u\n", status.attempts());
    tally.check(status.attempts() == 2, "die 1 passes on its second attempt");
    expect_pass(bench, tally, 1, 5);
    expect_pass(bench, tally, 0, -1);
    check_codes(bench, tally, 1, true);
    check_words(bench, tally, 1, 64);
}

// Die 1 waits for picks that never come and must fail with reason 10 after its wait time-out
void case_pick_timeout(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    const uint32_t settings = command::REPAIR_ENABLE | command::FIRMWARE_PICKS;
    Bench bench(lanes, seed);
    bench.die[1].fault[7].dead_clock = true;
    start_link(bench, tally, 0.4);
    uint32_t wait_timeout = bench.apb_read(1, reg::WAIT_TIMEOUT);
    double limit = wait_timeout * 4 * WORD_TICKS * TICK_PS * 1e-6;
    bench.apb_write(0, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    bench.run_us(0.3);
    bench.apb_write(1, reg::CTRL, command::TRAIN | settings);
    bool completed = true;
    if (!tally.check(wait_pick(bench, 1, 20.0, &completed), "die 1 waits for picks after its coarse sweep"))
        return;
    double start = bench.us();

    // A lane without a word clock shows no transition and no passing code
    bool done = false;
    uint32_t transitions = fetched_transitions(bench, tally, 1, &completed);
    char text[160];
    std::snprintf(text, sizeof text, "transitions 0x%05x name every lane but lane 7, whose word clock is dead",
                  transitions);
    tally.check(transitions == (ALL_LANES & ~(1u << 7)), text);
    tally.check(fetched(bench, tally, 1, 7, word::MAP, &completed) == 0, "lane 7 passes no code");
    tally.check(fetched(bench, tally, 1, 3, word::MAP, &completed) != 0, "lane 3 passes some codes");
    tally.check(fetched(bench, tally, 1, RX_LANES, word::MAP, &completed) == 0,
                "a pass map fetched past the spare reads 0");

    // Never continue, and poll until the sequence ends
    Status status;
    while (bench.us() - start < 2 * limit + 5) {
        status = Status{bench.apb_read(1, reg::STATUS, &done)};
        completed = completed && done;
        if (!status.busy())
            break;
    }
    double waited = bench.us() - start;
    std::printf("  die 1 status 0x%08x %.2f us after pick wait, time-out %.2f us\n", status.raw, waited, limit);
    tally.check(completed, "every APB access completes during the wait");
    tally.check(status.failed() && status.reason() == REASON_NO_PICKS, "die 1 fails with reason 10");
    tally.check(!(status.raw & STATUS_PICK_WAIT), "pick wait clears with the fail status");
    std::snprintf(text, sizeof text, "fail %.2f us after pick wait, within 0.25 us of the %.2f us time-out", waited,
                  limit);
    tally.check(std::fabs(waited - limit) <= 0.25, text);

    // A late continue starts nothing
    bench.apb_write(1, reg::CTRL, command::CONTINUE | settings);
    bench.run_us(1.0);
    Status late = bench.status(1);
    tally.check(late.raw == status.raw, "a late continue leaves STATUS as it was");

    // Train again on the hardware's own picks
    bench.apb_write(1, reg::CTRL, command::TRAIN | command::REPAIR_ENABLE);
    tally.check(bench.wait_idle({1}, 40.0), "training again finishes");
    expect_pass(bench, tally, 1, 7);
    expect_pass(bench, tally, 0, -1);
    check_words(bench, tally, 1, 32);
}

// Training code on the dice

using Sequence = std::function<int(const phy_port *, phy_result *)>;

phy_settings default_settings() {
    phy_settings settings;
    phy_default_settings(&settings);
    return settings;
}

// Run one sequence of the training code on each of the dice side by side, die by die stagger_us
// later, and return the time from the first command until the last code read its end
double run_code(Bench &bench, Tally &tally, const std::vector<int> &dice, const Sequence &sequence,
                phy_result results[2], const std::string &name, double stagger_us = 0.0, double limit_us = 200.0) {
    std::vector<std::unique_ptr<FirmwareRun>> runs;
    std::vector<FirmwareRun *> pointers;
    std::vector<double> delays;
    for (size_t i = 0; i < dice.size(); i++) {
        int die = dice[i];
        results[die] = phy_result{};
        runs.push_back(std::make_unique<FirmwareRun>(
            bench, die, [&sequence, &results, die](const phy_port *port) { sequence(port, &results[die]); }));
        pointers.push_back(runs.back().get());
        delays.push_back(static_cast<double>(i) * stagger_us);
    }
    bool finished = bench.run_firmware(pointers, delays, limit_us);
    tally.check(finished, name + ": the training code returns on every die");

    double first = 1e30, last = 0;
    for (const auto &run : runs) {
        const phy_result &result = results[run->die_index];
        tally.check(run->error.empty(), name + ": die " + std::to_string(run->die_index) + " code " + run->error);
        std::printf("  die %d %s: %s, status 0x%08x, reason %u, %u polls, %u pick rounds, %ld accesses, "
                    "returned after %.3f us\n",
                    run->die_index, name.c_str(), phy_outcome_name(result.outcome),
                    static_cast<unsigned>(result.status.raw), result.status.reason, result.polls, result.rounds,
                    run->accesses, run->end_us - run->start_us);
        if (run->command_us >= 0)
            first = std::min(first, run->command_us);
        last = std::max(last, run->ended_us >= 0 ? run->ended_us : run->end_us);
        if (result.outcome == PHY_PASS || result.outcome == PHY_FAIL)
            tally.check(run->command_us >= 0 && run->ended_us >= run->command_us,
                        name + ": die " + std::to_string(run->die_index) + " command and end seen on its bus");
    }
    double time = first < 1e29 ? last - first : 0.0;

    // The sequence time spans every die's own
    for (const auto &run : runs)
        if (run->command_us >= 0 && run->ended_us >= 0)
            tally.check(time >= run->ended_us - run->command_us,
                        name + ": time spans die " + std::to_string(run->die_index) + "'s own");
    return time;
}

// The code passed, with the repair it should report and every lane failed that it picked as failed
void expect_code_pass(Bench &bench, Tally &tally, const phy_result &result, int die, int repaired_lane,
                      bool picks_served) {
    std::string name = "die " + std::to_string(die);
    tally.check(result.outcome == PHY_PASS, name + " training code passes (" + phy_outcome_name(result.outcome) + ")");
    if (repaired_lane >= 0)
        tally.check(result.repair.kind == PHY_REPAIR_LANE && static_cast<int>(result.repair.lane) == repaired_lane,
                    name + " code reports the repair of lane " + std::to_string(repaired_lane));
    else
        tally.check(result.repair.kind == PHY_REPAIR_NONE, name + " code reports no repair");
    if (picks_served) {
        tally.check(result.rounds >= 1, name + " code served the pick wait");
        for (int lane = 0; lane < RX_LANES; lane++)
            tally.check(result.pick[lane].failed == (lane == repaired_lane),
                        name + " code picked lane " + std::to_string(lane) +
                            (lane == repaired_lane ? " as failed" : " a run"));
    }
    expect_pass(bench, tally, die, repaired_lane);
}

void print_maps(const phy_result &result, int die) {
    for (int lane = 0; lane < RX_LANES; lane++) {
        const phy_pick &pick = result.pick[lane];
        std::printf("  die %d lane %2d map 0x%08x transitions %u pick %s %2u to %2u, next %s %2u\n", die, lane,
                    static_cast<unsigned>(result.map[lane]), static_cast<unsigned>((result.transitions >> lane) & 1),
                    pick.failed ? "failed" : "run", pick.first, pick.last, pick.next_found ? "at" : "none", pick.next);
    }
}

double code_cold_train(Bench &bench, Tally &tally, phy_result results[2], const phy_settings &settings,
                       double stagger_us = 0.3) {
    Sequence cold = [&settings](const phy_port *port, phy_result *result) {
        return phy_cold_train(port, &settings, result);
    };
    return run_code(bench, tally, {0, 1}, cold, results, "cold training", stagger_us);
}

double code_idle_and_wake(Bench &bench, Tally &tally, phy_result results[2], const phy_settings &settings) {
    Sequence idle = [&settings](const phy_port *port, phy_result *result) { return phy_idle(port, &settings, result); };
    Sequence wake = [&settings](const phy_port *port, phy_result *result) { return phy_wake(port, &settings, result); };
    run_code(bench, tally, {0, 1}, idle, results, "idle");
    for (int die = 0; die < 2; die++)
        tally.check(results[die].outcome == PHY_PASS, "die " + std::to_string(die) + " idles");
    bench.run_us(0.5);
    return run_code(bench, tally, {0, 1}, wake, results, "wake");
}

double code_recentre(Bench &bench, Tally &tally, phy_result results[2], const phy_settings &settings) {
    Sequence recentre = [&settings](const phy_port *port, phy_result *result) {
        return phy_recentre(port, &settings, result);
    };
    return run_code(bench, tally, {1}, recentre, results, "recentre");
}

// Sort of die 0 alone with lane 5's word clock dead; counters 0 on every other lane
double code_sort(Bench &bench, Tally &tally, phy_sort_result &sort, const phy_settings &settings) {
    phy_result results[2];
    Sequence run = [&settings, &sort](const phy_port *port, phy_result *result) {
        int outcome = phy_sort(port, &settings, &sort);
        *result = sort.run;
        return outcome;
    };
    double time = run_code(bench, tally, {0}, run, results, "sort");
    tally.check(sort.run.outcome == PHY_PASS, std::string("sort code passes (") + phy_outcome_name(sort.run.outcome) + ")");
    tally.check(sort.run.rounds >= 1, "sort code served the pick wait");
    tally.check(sort.run.pick[5].failed, "sort code picked lane 5 as failed");
    tally.check(sort.run.status.sort_done, "sort-done status");
    for (int lane = 0; lane < DATA_LANES; lane++) {
        bool dead = lane == 5;
        tally.check(sort.count[lane] == (dead ? 63 : 0), "sort counter of lane " + std::to_string(lane));
        tally.check(((sort.pass >> lane) & 1) == (dead ? 0 : 1), "sort result of lane " + std::to_string(lane));
    }
    tally.check(!bench.die[0].top->lb_en && !bench.die[0].top->rx_clk_en, "loopback and clock receiver parked");
    check_fetches(bench, tally, 0, true);
    return time;
}

void case_code_cold(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    bench.die[0].fault[12].closed = true;
    start_link(bench, tally, 0.4);
    phy_settings settings = default_settings();
    phy_result results[2];
    double cold = code_cold_train(bench, tally, results, settings);
    std::printf("  cold training by the code %.2f us\n", cold);
    tally.check(cold <= COLD_LIMIT_US, "cold training within 16 us");
    expect_code_pass(bench, tally, results[0], 0, 12, true);
    expect_code_pass(bench, tally, results[1], 1, 5, true);
    for (int die = 0; die < 2; die++) {
        check_codes(bench, tally, die, true);
        check_words(bench, tally, die, 64);
        check_registers(bench, tally, die);
        check_fetches(bench, tally, die, true);
    }
}

void case_code_bad_lanes(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[3].closed = true;
    bench.die[1].fault[9].closed = true;
    start_link(bench, tally, 0.4);
    phy_settings settings = default_settings();
    phy_result results[2];
    code_cold_train(bench, tally, results, settings, 0.0);
    const phy_result &die1 = results[1];
    tally.check(die1.outcome == PHY_FAIL && die1.status.reason == PHY_REASON_TOO_MANY,
                "die 1 code ends in a fail status, reason 5");
    tally.check(die1.repair.kind == PHY_REPAIR_IMPOSSIBLE, "die 1 code finds the two lanes beyond repair");
    tally.check(die1.pick[3].failed && die1.pick[9].failed, "die 1 code picked lanes 3 and 9 as failed");
    tally.check(die1.lane_fail == ((1u << 3) | (1u << 9)), "LANE_FAIL names lanes 3 and 9");
    tally.check(die1.polls <= settings.train_timeout / 2u + 64u, "within the code's poll limit");
    expect_code_pass(bench, tally, results[0], 0, -1, true);
    check_fetches(bench, tally, 0, true);
    check_fetches(bench, tally, 1, true);
}

void case_code_no_ck8(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].ck8_dead = true;
    start_link(bench, tally, 0.4);
    phy_settings settings = default_settings();
    phy_result results[2];
    code_cold_train(bench, tally, results, settings, 0.0);
    tally.check(results[1].outcome == PHY_FAIL && results[1].status.reason == PHY_REASON_NO_CORE_CLOCK,
                "die 1 code ends in a fail status for want of a core clock");
    tally.check(results[0].outcome == PHY_FAIL && results[0].status.reason == PHY_REASON_NO_CLOCK,
                "die 0 code ends in a fail status for want of a forwarded clock");
    tally.check(results[1].rounds == 0 && results[0].rounds == 0, "no pick wait without a clock");

    // Counters of the die without a core clock: every fetch times out within the code's poll limit
    Sequence counters = [&settings](const phy_port *port, phy_result *result) {
        uint8_t count[DATA_LANES];
        uint16_t locked = 0;
        result->outcome = phy_read_counters(port, &settings, count, &locked);
        return result->outcome;
    };
    long before = bench.die[1].fetches.invalid;
    run_code(bench, tally, {1}, counters, results, "counters");
    tally.check(results[1].outcome == PHY_TIMEOUT, std::string("die 1 counter fetch ends in a time-out (") +
                                                     phy_outcome_name(results[1].outcome) + ")");
    tally.check(bench.die[1].fetches.checked == 0 && bench.die[1].fetches.invalid == before,
                "die 1 never saw a valid fetch");
    Status status = bench.status(1);
    tally.check(status.failed() && status.reason() == REASON_NO_CORE_CLOCK, "die 1 stays in its fail status");
    check_fetches(bench, tally, 1, false);
    check_fetches(bench, tally, 0, true);
}

// The watchdog set far beyond the code's poll limit, so only the code's own limit ends the wait
void case_code_no_answer(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].ck8_dead = true;
    start_link(bench, tally, 0.4);
    phy_settings settings = default_settings();
    settings.train_timeout = 60000;
    settings.poll_limit = 500;
    phy_result results[2];
    Sequence cold = [&settings](const phy_port *port, phy_result *result) {
        return phy_cold_train(port, &settings, result);
    };
    run_code(bench, tally, {1}, cold, results, "cold training");
    tally.check(results[1].outcome == PHY_TIMEOUT && results[1].polls == 500,
                "die 1 code gives up after exactly 500 polls");
    Status status = bench.status(1);
    tally.check(status.busy(), "die 1's own watchdog has not run out yet");
}

void case_code_sort(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.sort_alone = true;
    bench.die[0].fault[5].dead_clock = true;
    start_link(bench, tally, 0.0, false);
    phy_sort_result sort{};
    double time = code_sort(bench, tally, sort, default_settings());
    std::printf("  sort by the code %.2f us, counters", time);
    for (int lane = 0; lane < DATA_LANES; lane++)
        std::printf(" %u", sort.count[lane]);
    std::printf("\n");
}

void case_code_wake_recentre(const LaneFile &lanes, Tally &tally, uint64_t seed) {
    Bench bench(lanes, seed);
    bench.die[1].fault[5].closed = true;
    start_link(bench, tally, 0.4);
    phy_settings settings = default_settings();
    phy_result results[2];
    code_cold_train(bench, tally, results, settings);
    expect_code_pass(bench, tally, results[1], 1, 5, true);
    for (int wake = 0; wake < 3; wake++) {
        double time = code_idle_and_wake(bench, tally, results, settings);
        std::printf("  wake %d by the code %.3f us\n", wake, time);
        tally.check(time <= WAKE_LIMIT_US, "wake within 1 us");
        expect_code_pass(bench, tally, results[0], 0, -1, false);
        expect_code_pass(bench, tally, results[1], 1, 5, false);
        check_words(bench, tally, 1, 48);
    }
    int before = bench.code(1, 4);
    bench.die[1].fault[4].drift_ps += 10.0;
    double time = code_recentre(bench, tally, results, settings);
    std::printf("  recentre by the code after 10 ps on lane 4: %.3f us, code %d -> %d\n", time, before,
                bench.code(1, 4));
    expect_code_pass(bench, tally, results[1], 1, 5, false);
    check_codes(bench, tally, 1, false);
    check_words(bench, tally, 1, 48);
    check_fetches(bench, tally, 1, true);
}

std::string pick_lane_file(const std::string &folder, const std::string &corner) {
    std::string model = folder + "/lanes_" + corner + ".txt";
    if (std::filesystem::exists(model))
        return model;
    return folder + "/synthetic_lanes_" + corner + ".txt";
}

int run_cases(const std::string &folder, const std::string &only, uint64_t shift) {
    LaneFile corner[3];
    const char *names[3] = {"tt", "ss", "ff"};
    for (int i = 0; i < 3; i++) {
        std::string path = pick_lane_file(folder, names[i]);
        std::printf("reading %s\n", path.c_str());
        corner[i] = read_lane_file(path);
    }
    const LaneFile &tt = corner[0];

    struct Case {
        std::string name;
        std::function<void(Tally &)> run;
    };
    SidebandFault drop_repair{2, 1, true, false, 0, 0};
    SidebandFault drop_ack{2, 1, true, true, 0, 0};
    SidebandFault delay_repair{2, 1, false, false, 0, static_cast<uint64_t>(4.0e6 / TICK_PS)};
    SidebandFault repeat_pattern{1, 1, false, false, 2, 0};
    SidebandFault repeat_repair{2, 1, false, false, 1, 0};
    std::vector<Case> cases = {
        {"S1_cold_tt", [&](Tally &t) { case_cold(corner[0], t, 101 + shift); }},
        {"S1_cold_ss", [&](Tally &t) { case_cold(corner[1], t, 102 + shift); }},
        {"S1_cold_ff", [&](Tally &t) { case_cold(corner[2], t, 103 + shift); }},
        {"S1_staggered", [&](Tally &t) { case_staggered(tt, t, 104 + shift); }},
        {"V3_drop_repair", [&](Tally &t) { case_sideband(tt, t, drop_repair, 1, 201 + shift); }},
        {"V3_drop_ack", [&](Tally &t) { case_sideband(tt, t, drop_ack, 0, 202 + shift); }},
        {"V3_delay_repair", [&](Tally &t) { case_sideband(tt, t, delay_repair, 1, 203 + shift); }},
        {"V3_repeat_pattern", [&](Tally &t) { case_sideband(tt, t, repeat_pattern, 1, 204 + shift); }},
        {"V3_repeat_repair", [&](Tally &t) { case_sideband(tt, t, repeat_repair, 1, 205 + shift); }},
        {"V3_fifo_word", [&](Tally &t) { case_word_slip(tt, t, 206 + shift); }},
        {"two_bad_lanes", [&](Tally &t) { case_bad_lanes(tt, t, 301 + shift); }},
        {"closed_lane", [&](Tally &t) { case_single_lane(tt, t, 0, false, 302 + shift); }},
        {"R6_stuck_lane", [&](Tally &t) { case_single_lane(tt, t, 7, true, 303 + shift); }},
        {"R7_no_ck8", [&](Tally &t) { case_no_ck8(tt, t, 304 + shift); }},
        {"R5_eye_ends_tt", [&](Tally &t) { case_eye_ends(corner[0], t, 401 + shift); }},
        {"R5_eye_ends_ff", [&](Tally &t) { case_eye_ends(corner[2], t, 402 + shift); }},
        {"R2_R3_S3_wake", [&](Tally &t) { case_wake(tt, t, 501 + shift); }},
        {"S4_V2_drift", [&](Tally &t) { case_drift(tt, t, 601 + shift); }},
        {"S2_V4_sort_dead_lane", [&](Tally &t) { case_sort(tt, t, 701 + shift); }},
        {"mission_prbs31", [&](Tally &t) { case_prbs31(tt, t, 801 + shift); }},
        {"firmware_pick_hold", [&](Tally &t) { case_pick_hold(tt, t, 901 + shift); }},
        {"firmware_pick_timeout", [&](Tally &t) { case_pick_timeout(tt, t, 902 + shift); }},
        {"firmware_pick_retry", [&](Tally &t) { case_pick_retry(tt, t, 903 + shift); }},
        {"code_cold_tt", [&](Tally &t) { case_code_cold(corner[0], t, 951 + shift); }},
        {"code_cold_ss", [&](Tally &t) { case_code_cold(corner[1], t, 952 + shift); }},
        {"code_cold_ff", [&](Tally &t) { case_code_cold(corner[2], t, 953 + shift); }},
        {"code_two_bad_lanes", [&](Tally &t) { case_code_bad_lanes(tt, t, 954 + shift); }},
        {"code_no_ck8", [&](Tally &t) { case_code_no_ck8(tt, t, 955 + shift); }},
        {"code_no_answer", [&](Tally &t) { case_code_no_answer(tt, t, 956 + shift); }},
        {"code_wake_recentre", [&](Tally &t) { case_code_wake_recentre(tt, t, 957 + shift); }},
        {"code_sort_dead_lane", [&](Tally &t) { case_code_sort(tt, t, 958 + shift); }},
    };

    long checks = 0, failures = 0;
    int ran = 0;
    for (const Case &c : cases) {
        if (!only.empty() && c.name != only)
            continue;
        ran++;
        Tally tally;
        tally.name = c.name;
        std::printf("case %s\n", c.name.c_str());
        std::fflush(stdout);
        c.run(tally);
        std::printf("case %s: %ld checks, %ld failures\n", c.name.c_str(), tally.checks, tally.failures);
        std::fflush(stdout);
        checks += tally.checks;
        failures += tally.failures;
    }
    if (ran == 0) {
        std::fprintf(stderr, "no case named %s\n", only.c_str());
        return 2;
    }
    // No FIFO may fill up, since a full one drops the next word. A whole run trains, so its count
    // must have seen words.
    checks++;
    if (fifo_fill.highest >= FIFO_DEPTH || (only.empty() && fifo_fill.highest == 0)) {
        failures++;
        std::printf("  FAIL FIFO fill %d of %d words\n", fifo_fill.highest, FIFO_DEPTH);
    }
    std::printf("fifo_highest_fill = %d\nfifo_base_fill = %d\nalignment_hold_largest = %d\n", fifo_fill.highest,
                fifo_fill.highest_base, fifo_fill.largest_hold);
    std::printf("checks = %ld\nfailures = %ld\n", checks, failures);
    return 0;
}

// Run the training code on one lane file: cold training with one repair, a wake, a recentre after a
// drift step, and a sort of die 0 alone; print the figures and die 1's codes
int run_training(const std::string &path, const std::string &sweep_path, const std::string &vcd_path, double vcd_from,
                 double vcd_to) {
    LaneFile lanes = read_lane_file(path);
    std::printf("reading %s (corner %s)\n", path.c_str(), lanes.corner.c_str());
    Tally tally;
    tally.name = "training";
    phy_settings settings = default_settings();
    phy_result results[2];

    // Cold training, lane 5 closed towards die 1
    Bench bench(lanes, 11);
    bench.die[1].fault[5].closed = true;
    bench.record_sweep = !sweep_path.empty();
    if (!vcd_path.empty())
        bench.trace_to(vcd_path, vcd_from, vcd_to);
    start_link(bench, tally, 0.4);
    std::printf("cold training\n");
    double cold = code_cold_train(bench, tally, results, settings);
    phy_result trained = results[1];
    expect_code_pass(bench, tally, results[1], 1, 5, true);
    expect_code_pass(bench, tally, results[0], 0, -1, true);
    check_codes(bench, tally, 1, true);
    check_words(bench, tally, 1, 64);
    print_maps(trained, 1);
    if (!sweep_path.empty()) {
        FILE *out = std::fopen(sweep_path.c_str(), "w");
        if (!out)
            throw std::runtime_error("cannot write " + sweep_path);
        std::fprintf(out, "# die 1 cold training by the training code on %s\n", path.c_str());
        std::fprintf(out, "# step lane code pass; map lane passmap transitions; pick lane first last failed; "
                          "trained lane code failed\n");
        for (const Bench::SweepPoint &point : bench.sweep)
            std::fprintf(out, "step %d %d %d\n", point.lane, point.code, point.pass);
        for (int lane = 0; lane < RX_LANES; lane++) {
            const phy_pick &pick = trained.pick[lane];
            std::fprintf(out, "map %d 0x%08x %u\n", lane, static_cast<unsigned>(trained.map[lane]),
                         static_cast<unsigned>((trained.transitions >> lane) & 1));
            std::fprintf(out, "pick %d %u %u %d\n", lane, pick.first, pick.last, pick.failed ? 1 : 0);
        }
        for (int lane = 0; lane < RX_LANES; lane++)
            std::fprintf(out, "trained %d %d %u\n", lane, trained.code[lane],
                         static_cast<unsigned>((trained.lane_fail >> lane) & 1));
        std::fclose(out);
    }

    // Wake with the codes kept
    std::printf("wake\n");
    double wake = code_idle_and_wake(bench, tally, results, settings);
    expect_code_pass(bench, tally, results[1], 1, 5, false);
    expect_code_pass(bench, tally, results[0], 0, -1, false);
    check_words(bench, tally, 1, 64);

    // Recentre after a drift step on lane 4
    std::printf("recentre\n");
    int before = bench.code(1, 4);
    bench.die[1].fault[4].drift_ps += 10.0;
    double recentre = code_recentre(bench, tally, results, settings);
    std::printf("  lane 4 drifted by 10 ps, code %d -> %d\n", before, bench.code(1, 4));
    expect_code_pass(bench, tally, results[1], 1, 5, false);
    check_codes(bench, tally, 1, false);
    check_words(bench, tally, 1, 64);

    // Sort of die 0 alone, lane 5's word clock dead
    std::printf("sort\n");
    Bench sorting(lanes, 12);
    sorting.sort_alone = true;
    sorting.die[0].fault[5].dead_clock = true;
    start_link(sorting, tally, 0.0, false);
    phy_sort_result sort{};
    double sort_time = code_sort(sorting, tally, sort, settings);

    std::printf("cold_training_us = %.3f\nwake_us = %.3f\nrecentre_us = %.3f\nsort_us = %.3f\n", cold, wake,
                recentre, sort_time);
    for (int lane = 0; lane < RX_LANES; lane++)
        std::printf("trained_code %d %d\n", lane, trained.code[lane]);
    for (int lane = 0; lane < DATA_LANES; lane++)
        std::printf("sort_count %d %u\n", lane, sort.count[lane]);
    for (int lane = 0; lane < DATA_LANES; lane++)
        std::printf("sort_pass %d %u\n", lane, (sort.pass >> lane) & 1u);
    std::printf("training checks %ld, failures %ld\n", tally.checks, tally.failures);
    return tally.failures == 0 ? 0 : 1;
}

void usage() {
    std::fprintf(stderr,
                 "usage: phy_tb --cases FOLDER [--only CASE] [--seed-shift N]\n"
                 "       phy_tb --lanes FILE [--run training] [--sweep OUTPUT] [--vcd FILE --vcd-from US --vcd-to US]\n"
                 "       phy_tb --lanes FILE --run read\n");
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    std::string cases, lanes, run, only, sweep, vcd;
    double vcd_from = 0, vcd_to = 0;
    uint64_t seed_shift = 0;
    for (int i = 1; i < argc; i++) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                usage();
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--cases") cases = value();
        else if (arg == "--lanes") lanes = value();
        else if (arg == "--run") run = value();
        else if (arg == "--only") only = value();
        else if (arg == "--sweep") sweep = value();
        else if (arg == "--seed-shift") seed_shift = std::strtoull(value().c_str(), nullptr, 10);
        else if (arg == "--vcd") vcd = value();
        else if (arg == "--vcd-from") vcd_from = std::atof(value().c_str());
        else if (arg == "--vcd-to") vcd_to = std::atof(value().c_str());
        else if (arg.rfind("+verilator", 0) == 0) continue;
        else {
            usage();
            return 2;
        }
    }
    setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        if (!cases.empty())
            return run_cases(cases, only, seed_shift);
        if (!lanes.empty() && (run.empty() || run == "training"))
            return run_training(lanes, sweep, vcd, vcd_from, vcd_to);
        if (!lanes.empty() && run == "read") {
            LaneFile file = read_lane_file(lanes);
            std::printf("corner %s, %d lanes, %d codes, ui %.2f ps\n", file.corner.c_str(), file.lanes, file.codes,
                        file.ui_ps);
            return 0;
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "phy_tb: %s\n", error.what());
        return 2;
    }
    usage();
    return 2;
}
