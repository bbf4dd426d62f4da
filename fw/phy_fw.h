/* PHY training code */
#ifndef PHY_FW_H
#define PHY_FW_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

#define PHY_LANES 17
#define PHY_DATA_LANES 16
#define PHY_SPARE 16
#define PHY_NO_REPAIR 16
#define PHY_STEPS 32
#define PHY_CODES 128
#define PHY_ID_VALUE 0x50480117u

/* Registers */
enum phy_register {
    PHY_CTRL = 0x00,
    PHY_STATUS = 0x04,
    PHY_LANE_FAIL = 0x08,
    PHY_TRAIN_TIMEOUT = 0x0C,
    PHY_WAIT_TIMEOUT = 0x10,
    PHY_SIDEBAND = 0x14,
    PHY_DRIFT = 0x18,
    PHY_SORT_WORDS = 0x1C,
    PHY_ID = 0x74,
    PHY_ZCODE = 0x78,
    PHY_FETCH = 0x80,
    PHY_FETCH_DATA = 0x84,
    PHY_PICK = 0x88
};

/* Words of a lane that FETCH returns */
enum phy_word {
    PHY_WORD_MAP = 0,
    PHY_WORD_CODE = 1,
    PHY_WORD_PICK = 2,
    PHY_WORD_COUNT = 3
};

/* CTRL bits */
#define PHY_CTRL_TRAIN (1u << 0)
#define PHY_CTRL_IDLE (1u << 1)
#define PHY_CTRL_WAKE (1u << 2)
#define PHY_CTRL_RECENTRE (1u << 3)
#define PHY_CTRL_SORT (1u << 4)
#define PHY_CTRL_CONTINUE (1u << 5)
#define PHY_CTRL_REPAIR (1u << 8)
#define PHY_CTRL_PRBS31 (1u << 9)
#define PHY_CTRL_FIRMWARE_PICKS (1u << 10)

/* FETCH fields */
#define PHY_FETCH_LANE 0x1Fu
#define PHY_FETCH_WORD_SHIFT 8
#define PHY_FETCH_WORD (7u << PHY_FETCH_WORD_SHIFT)
#define PHY_FETCH_STORE (1u << 16)
#define PHY_FETCH_VALID (1u << 31)

/* Fields of words 1 and 3 */
#define PHY_CODE_MASK 0x7Fu
#define PHY_CODE_TRANSITIONS (1u << 8)
#define PHY_CODE_OWN_FAILED (1u << 9)
#define PHY_COUNT_MASK 0x3Fu
#define PHY_COUNT_LOCKED (1u << 8)

/* PICK fields */
#define PHY_PICK_NEXT_FOUND (1u << 21)
#define PHY_PICK_FAILED (1u << 31)

/* Fail reasons of STATUS bits 7:4 */
enum phy_reason {
    PHY_REASON_WATCHDOG = 1,
    PHY_REASON_NO_CORE_CLOCK = 2,
    PHY_REASON_NO_CLOCK = 3,
    PHY_REASON_SIDEBAND = 4,
    PHY_REASON_TOO_MANY = 5,
    PHY_REASON_LOCKED = 6,
    PHY_REASON_MARKER = 7,
    PHY_REASON_COMMIT = 8,
    PHY_REASON_RECENTRE = 9,
    PHY_REASON_NO_CONTINUE = 10
};

/* Outcome of every call; only PHY_PASS is a pass */
enum phy_outcome {
    PHY_PASS = 0,
    PHY_FAIL,          /* the sequence ended in a fail status */
    PHY_TIMEOUT,       /* the poll, fetch-poll or pick-round limit ran out */
    PHY_BUS_ERROR,     /* the port reported an error */
    PHY_BAD_STATUS,    /* STATUS held an impossible combination */
    PHY_NOT_STARTED,   /* the command was not taken */
    PHY_BUSY,          /* a sequence was already running */
    PHY_BAD_ID,        /* ID did not read 0x50480117 */
    PHY_INCONSISTENT,  /* the results disagree with the picks, the repair rule or the fetch request */
    PHY_BAD_COUNT,     /* an error counter read outside 0 to 63 */
    PHY_BAD_ARGUMENT
};

/* One die's register port; each call returns 0 on success */
struct phy_port {
    void *context;
    int (*read)(void *context, uint8_t address, uint32_t *value);
    int (*write)(void *context, uint8_t address, uint32_t value);
};

struct phy_settings {
    uint16_t train_timeout;   /* register clocks */
    uint16_t wait_timeout;    /* core clocks */
    uint8_t drift_allowance;  /* codes */
    uint8_t hop_margin;       /* codes */
    uint8_t recentre_window;  /* codes */
    uint16_t sort_words;
    bool prbs31;
    unsigned poll_limit;      /* STATUS reads in one sequence, 0 for train_timeout / 2 + 64 */
    unsigned pick_rounds;     /* coarse sweeps served in one sequence */
    unsigned fetch_polls;     /* FETCH reads after each fetch or store, at least 1 */
};

struct phy_status {
    uint32_t raw;
    bool busy, passed, failed, core_running, clock_present, sort_done, repaired, pick_wait;
    unsigned reason, repair_map, version, attempts;
};

struct phy_pick {
    uint8_t first, last, next;
    bool next_found, failed;
};

enum phy_repair_kind { PHY_REPAIR_NONE, PHY_REPAIR_LANE, PHY_REPAIR_IMPOSSIBLE };

struct phy_repair {
    enum phy_repair_kind kind;
    unsigned lane; /* PHY_NO_REPAIR unless kind is PHY_REPAIR_LANE */
};

/* Result of a training, wake, recentre or idle sequence */
struct phy_result {
    int outcome;
    struct phy_status status;
    uint32_t lane_fail;
    uint8_t code[PHY_LANES];
    bool codes_read;           /* clear after a fail without a core clock */
    struct phy_repair repair;  /* from LANE_FAIL, checked against STATUS */
    unsigned polls, rounds;
    uint32_t transitions;      /* last coarse sweep served */
    uint32_t map[PHY_LANES];
    struct phy_pick pick[PHY_LANES];
};

struct phy_sort_result {
    struct phy_result run;
    uint8_t count[PHY_DATA_LANES];
    uint16_t locked;           /* bit n set when data lane n's sort checker locked */
    uint16_t pass;             /* bit n set when data lane n counted 0 */
};

/* Decisions */
void phy_default_settings(struct phy_settings *settings);
int phy_decode_status(uint32_t raw, struct phy_status *status);
struct phy_pick phy_pick_lane(uint32_t map, bool transitions, unsigned allowance);
uint32_t phy_encode_pick(const struct phy_pick *pick);
struct phy_repair phy_repair_choice(uint32_t lane_fail, bool repair_enabled);
unsigned phy_physical_lane(unsigned logical, unsigned repair_map);
const char *phy_outcome_name(int outcome);

/* Sequences */
int phy_cold_train(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result);
int phy_idle(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result);
int phy_wake(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result);
int phy_recentre(const struct phy_port *port, const struct phy_settings *settings, struct phy_result *result);
int phy_sort(const struct phy_port *port, const struct phy_settings *settings, struct phy_sort_result *result);
int phy_read_counters(const struct phy_port *port, const struct phy_settings *settings,
                      uint8_t count[PHY_DATA_LANES], uint16_t *locked);

#ifdef __cplusplus
}
#endif

#endif
