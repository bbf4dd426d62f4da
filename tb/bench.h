// Two-die link bench around the Verilated logic
#pragma once

#include <ucontext.h>

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "lane_file.h"
#include "phy_fw.h"

class Vphy_logic;
class Vphy_logic_lane_slice;
class VerilatedVcdC;

constexpr int DATA_LANES = 16;
constexpr int RX_LANES = 17;
constexpr int TX_LANES = 18;
constexpr int CLOCK_LANE = 17;
constexpr double TICK_PS = 62.5;
constexpr int WORD_TICKS = 8;
constexpr int APB_TICKS = 160;
constexpr int SETTLE_TICKS = 32;
constexpr int HISTORY = 2048;
constexpr int FIFO_DEPTH = 8;
constexpr unsigned STATE_LOCK = 22;         // S_LOCK
constexpr unsigned OP_JUDGE = 3;            // OP_JUDGE of phy_pkg

// Register map of phy_regs
namespace reg {
constexpr uint8_t CTRL = 0x00, STATUS = 0x04, LANE_FAIL = 0x08, TRAIN_TIMEOUT = 0x0C, WAIT_TIMEOUT = 0x10;
constexpr uint8_t SIDEBAND = 0x14, DRIFT = 0x18, SORT_WORDS = 0x1C, ID = 0x74, ZCODE = 0x78;
constexpr uint8_t FETCH = 0x80, FETCH_DATA = 0x84, PICK = 0x88;
}  // namespace reg

// Words of a lane that FETCH returns, and the fields of FETCH
namespace word {
constexpr unsigned MAP = 0, CODE = 1, PICK = 2, COUNT = 3;
constexpr uint32_t TRANSITIONS = 1u << 8, OWN_FAILED = 1u << 9, LOCKED = 1u << 8;
}  // namespace word

namespace fetch {
constexpr uint32_t LANE = 0x1F, WORD = 7u << 8, STORE = 1u << 16, VALID = 1u << 31;
constexpr uint32_t ECHO = STORE | WORD | LANE;
}  // namespace fetch

namespace command {
constexpr uint32_t TRAIN = 1, IDLE = 2, WAKE = 4, RECENTRE = 8, SORT = 16, CONTINUE = 32, REPAIR_ENABLE = 1u << 8,
                   PRBS31 = 1u << 9, FIRMWARE_PICKS = 1u << 10;
}

struct Status {
    uint32_t raw = 0;
    bool busy() const { return raw & 1; }
    bool passed() const { return raw & 2; }
    bool failed() const { return raw & 4; }
    unsigned reason() const { return (raw >> 4) & 15; }
    bool core_running() const { return raw & (1u << 8); }
    bool clock_present() const { return raw & (1u << 9); }
    bool sort_done() const { return raw & (1u << 10); }
    bool repaired() const { return raw & (1u << 11); }
    unsigned repair_map() const { return (raw >> 12) & 31; }
    unsigned version() const { return (raw >> 17) & 7; }
    unsigned attempts() const { return (raw >> 20) & 15; }
};

// Faults a case can put on a lane
struct LaneFault {
    bool closed = false;
    bool stuck = false;
    bool dead_clock = false;
    double drift_ps = 0;
    int word_offset = 0;
};

// Sideband faults, keyed by the message's type and its count of that type
struct SidebandFault {
    int type = 0;
    int count = 0;
    bool drop = false;
    bool ack_of = false;
    int repeat = 0;
    uint64_t delay_ticks = 0;
};

class Bench;
class FirmwareRun;

// APB master of one die, serving its training code one access at a time
struct ApbMaster {
    enum Phase { IDLE, SETUP, ACCESS, COMPLETE, HELD };
    Phase phase = IDLE;
    bool request = false;
    bool write = false;
    uint8_t address = 0;
    uint32_t data = 0;
    uint32_t value = 0;
    long accesses = 0;
    FirmwareRun *owner = nullptr;
};

// Every FETCH_DATA read of a die, checked against the state of the lane that its request selected
struct FetchCheck {
    uint32_t request = 0;
    bool valid = false;
    long checked = 0;
    long wrong = 0;
    long invalid = 0;
    long incomplete = 0;
    std::string first_wrong;
};

struct Die {
    std::unique_ptr<Vphy_logic> top;
    Vphy_logic_lane_slice *slice[RX_LANES] = {};
    bool judged[RX_LANES] = {};
    FetchCheck fetches;
    int held[RX_LANES] = {};
    int index = 0;
    int tx_phase = 0;
    int apb_phase = 0;
    bool ck8_dead = false;
    bool held_in_reset = true;
    int rx_phase[TX_LANES] = {};
    bool rx_running[TX_LANES] = {};
    bool rx_started[TX_LANES] = {};
    bool clock_lane_active = false;
    uint64_t forwarded_since = 0;
    bool forwarded = false;
    unsigned traced_state = 0;
    LaneFault fault[RX_LANES];
    ApbMaster apb;

    // Bits sent on each physical lane, by tick
    uint64_t sent_tick[TX_LANES][HISTORY] = {};
    uint8_t sent_bit[TX_LANES][HISTORY] = {};
};

struct SidebandPath {
    // A message on its way, sent on as soon as its first six bits have decided its faults
    struct Outgoing {
        uint32_t message = 0;
        int available = 0;
        uint64_t due = 0;
    };

    // Decoder on the sending die's wires
    int last_parity = 0;
    int bits = 0;
    uint32_t shift = 0;
    int quiet = 0;
    int type_count[8] = {};
    int ack_count[8] = {};
    std::shared_ptr<Outgoing> streaming;
    bool drop = false;
    int repeat = 0;
    uint64_t delay = 0;

    // Encoder on the receiving die's wires
    std::deque<std::shared_ptr<Outgoing>> queue;
    std::shared_ptr<Outgoing> sending;
    int out_index = 0;
    int out_half = 0;
    int out_gap = 0;
    int data = 0;
    int strobe = 0;
    std::vector<SidebandFault> faults;
    int delivered = 0;
};

// Highest FIFO fill seen by any write side, over every bench of the run, in words. The base fill
// leaves out the alignment hold loaded since the lane's last FIFO restart.
struct FifoFill {
    int highest = 0;
    int highest_base = 0;
    int largest_hold = 0;
};
extern FifoFill fifo_fill;

class Bench {
public:
    Bench(const LaneFile &lanes, uint64_t seed);
    ~Bench();

    Die die[2];
    SidebandPath sideband[2];  // [sender]
    const LaneFile &lanes;
    uint64_t now = 0;
    bool sort_alone = false;
    bool trace = false;

    // Codes visited by die 1's sweep, and whether each passed
    struct SweepPoint {
        int lane, code, pass;
    };
    bool record_sweep = false;
    std::vector<SweepPoint> sweep;

    double us() const { return now * TICK_PS * 1e-6; }
    void step(uint64_t ticks = 1);
    void run_us(double microseconds);
    void release(int die_index);

    // Dump die 1's signals between two times, in a build with tracing
    void trace_to(const std::string &path, double from_us, double to_us);

    uint32_t apb_read(int die_index, uint8_t address, bool *completed = nullptr);
    void apb_write(int die_index, uint8_t address, uint32_t data, bool *completed = nullptr);
    Status status(int die_index);
    // Fetch one word of a lane by the bench's own accesses, false if it never becomes valid
    bool fetch(int die_index, int lane, unsigned number, uint32_t *value, bool store = false, int polls = 16);
    // Word of a lane as its slice holds it now
    uint32_t lane_word(int die_index, int lane, unsigned number) const;
    // Check an access against the lane that the die's last FETCH write selected
    void note_access(int die_index, bool write, uint8_t address, uint32_t data, uint32_t value);
    // Poll until no die is busy, false past the limit
    bool wait_idle(const std::vector<int> &dice, double limit_us, double *done_us = nullptr);
    // Run training codes side by side, each from its own delay after now, false past the limit
    bool run_firmware(const std::vector<FirmwareRun *> &runs, const std::vector<double> &delay_us, double limit_us);

    int code(int die_index, int lane) const;
    double sampling_phase(int die_index, int lane) const;
    uint64_t bit_errors = 0;

    // Public signals of the logic
    uint32_t logical_word(int die_index, int lane) const;
    bool logical_valid(int die_index, int lane) const;
    unsigned logical_index(int die_index) const;
    int carrier(int die_index, int lane) const;

private:
    VerilatedVcdC *vcd = nullptr;
    double vcd_from_us = 0, vcd_to_us = 0;
    std::mt19937_64 random;
    std::uniform_real_distribution<double> uniform{0.0, 1.0};

    void edge_die(Die &die);
    void count_fill(Die &die);
    void transmit_sample(Die &die);
    uint8_t received_byte(Die &die, int lane, uint64_t falling);
    void sideband_sample(int sender);
    void sideband_drive(int receiver);
    bool forwarded_clock(Die &die) const;
    int apb_level(const Die &die, uint64_t tick) const;
    void to_apb_edge(int die_index, bool rising);
    void drive_apb(Die &die);
    void resume_firmware(Die &die);
};

// Training code of one die, run as a coroutine that yields at every register access and is
// resumed by the bench once that access completes on the die's own APB bus
class FirmwareRun {
public:
    FirmwareRun(Bench &bench, int die_index, std::function<void(const phy_port *)> body);
    ~FirmwareRun();
    FirmwareRun(const FirmwareRun &) = delete;
    FirmwareRun &operator=(const FirmwareRun &) = delete;

    void start();
    void resume();

    int die_index;
    bool started = false;
    bool finished = false;
    double start_us = 0;
    double end_us = 0;
    double command_us = -1;  // first command written to CTRL
    double ended_us = -1;    // last STATUS read with a result after it
    long accesses = 0;
    std::string error;

private:
    Bench &bench;
    std::function<void(const phy_port *)> body;
    phy_port port{};
    ucontext_t context{};
    ucontext_t caller{};
    std::vector<char> stack;

    static void entry();
    static int read(void *self, uint8_t address, uint32_t *value);
    static int write(void *self, uint8_t address, uint32_t value);
    int access(bool write, uint8_t address, uint32_t data, uint32_t *value);
};

// Model of the sender's marker and PRBS7 words, for the whole-word check
uint32_t lane_seed(unsigned lane);
uint32_t prbs_word(uint32_t &history, bool prbs31);
uint32_t marker_word(unsigned lane, unsigned version, unsigned index);
bool is_marker(uint32_t word);
