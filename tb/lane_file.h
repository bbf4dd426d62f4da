// Lane file reader
#pragma once

#include <string>
#include <vector>

struct LaneRecord {
    double skew_ps = 0;
    double tap_ps = 0;
    double drift_ps_per_degc = 0;
    double drift_ps_per_mv = 0;
    std::vector<double> phase;
    std::vector<double> mission;
    std::vector<double> loopback;
};

struct LaneFile {
    std::string corner;
    double ui_ps = 0;
    int codes = 0;
    int lanes = 0;
    std::vector<LaneRecord> lane;

    // log10 of the error probability of a lane sampled at phase_ps
    double log10_rate(int lane_index, bool use_loopback, double phase_ps) const;
};

// Read a lane file, throwing std::runtime_error when it is missing, incomplete or garbled
LaneFile read_lane_file(const std::string &path);
