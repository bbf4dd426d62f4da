// Lane file reader
#include "lane_file.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace {

[[noreturn]] void garbled(const std::string &path, int line, const std::string &what) {
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

double parse_number(const std::string &path, int line, const std::string &text) {
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        garbled(path, line, "not a number: '" + text + "'");
    return value;
}

int parse_count(const std::string &path, int line, const std::string &text) {
    double value = parse_number(path, line, text);
    if (value < 0 || value != std::floor(value) || value > 100000)
        garbled(path, line, "not a count: '" + text + "'");
    return static_cast<int>(value);
}

}  // namespace

LaneFile read_lane_file(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open the lane file");

    LaneFile file;
    std::set<std::string> headers;
    std::map<int, std::set<std::string>> seen;
    std::map<int, LaneRecord> records;
    std::string text;
    int line = 0;

    // Read one record a line
    while (std::getline(in, text)) {
        line++;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        std::istringstream fields(text);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#')
            continue;

        const std::string &key = words[0];
        if (key == "corner" || key == "ui_ps" || key == "codes" || key == "lanes") {
            if (words.size() != 2)
                garbled(path, line, key + " takes one value");
            if (!headers.insert(key).second)
                garbled(path, line, "repeated record " + key);
            if (key == "corner") file.corner = words[1];
            if (key == "ui_ps") file.ui_ps = parse_number(path, line, words[1]);
            if (key == "codes") file.codes = parse_count(path, line, words[1]);
            if (key == "lanes") file.lanes = parse_count(path, line, words[1]);
            continue;
        }

        if (key != "lane" && key != "phase" && key != "mission" && key != "loopback")
            garbled(path, line, "unknown record '" + key + "'");
        if (words.size() < 2)
            garbled(path, line, key + " without a lane index");
        if (!headers.count("codes") || !headers.count("lanes"))
            garbled(path, line, "lane records before codes and lanes");
        int index = parse_count(path, line, words[1]);
        if (index >= file.lanes)
            garbled(path, line, "lane index out of range");
        if (!seen[index].insert(key).second)
            garbled(path, line, "repeated " + key + " record for lane " + words[1]);
        LaneRecord &record = records[index];

        if (key == "lane") {
            if (words.size() != 10 || words[2] != "skew_ps" || words[4] != "tap_ps" ||
                words[6] != "drift_ps_per_degc" || words[8] != "drift_ps_per_mv")
                garbled(path, line, "lane record needs skew_ps, tap_ps, drift_ps_per_degc, drift_ps_per_mv");
            record.skew_ps = parse_number(path, line, words[3]);
            record.tap_ps = parse_number(path, line, words[5]);
            record.drift_ps_per_degc = parse_number(path, line, words[7]);
            record.drift_ps_per_mv = parse_number(path, line, words[9]);
            continue;
        }

        if (static_cast<int>(words.size()) != file.codes + 2)
            garbled(path, line, key + " needs " + std::to_string(file.codes) + " values, has " +
                                    std::to_string(words.size() - 2));
        std::vector<double> values;
        for (size_t i = 2; i < words.size(); i++)
            values.push_back(parse_number(path, line, words[i]));
        if (key == "phase") record.phase = values;
        if (key == "mission") record.mission = values;
        if (key == "loopback") record.loopback = values;
    }

    // Check that the file is whole
    for (const char *key : {"corner", "ui_ps", "codes", "lanes"})
        if (!headers.count(key))
            throw std::runtime_error(path + ": missing record " + key);
    if (file.codes < 2 || file.lanes < 1 || file.ui_ps <= 0)
        throw std::runtime_error(path + ": codes, lanes or ui_ps out of range");
    for (int index = 0; index < file.lanes; index++) {
        for (const char *key : {"lane", "phase", "mission", "loopback"})
            if (!seen[index].count(key))
                throw std::runtime_error(path + ": lane " + std::to_string(index) + " has no " + key + " record");
        const LaneRecord &record = records[index];
        for (int code = 1; code < file.codes; code++)
            if (record.phase[code] <= record.phase[code - 1])
                throw std::runtime_error(path + ": phase of lane " + std::to_string(index) + " does not rise at code " +
                                         std::to_string(code));
        file.lane.push_back(record);
    }
    return file;
}

double LaneFile::log10_rate(int lane_index, bool use_loopback, double phase_ps) const {
    const LaneRecord &record = lane.at(lane_index);
    const std::vector<double> &rate = use_loopback ? record.loopback : record.mission;
    double first = record.phase.front();
    double last = record.phase.back();

    // Fold a phase beyond the table by whole unit intervals, since the eyes repeat
    while (phase_ps > last && phase_ps - ui_ps >= first)
        phase_ps -= ui_ps;
    while (phase_ps < first && phase_ps + ui_ps <= last)
        phase_ps += ui_ps;
    if (phase_ps <= first)
        return rate.front();
    if (phase_ps >= last)
        return rate.back();

    // Interpolate between the codes either side
    auto upper = std::upper_bound(record.phase.begin(), record.phase.end(), phase_ps);
    size_t high = static_cast<size_t>(upper - record.phase.begin());
    size_t low = high - 1;
    double fraction = (phase_ps - record.phase[low]) / (record.phase[high] - record.phase[low]);
    return rate[low] + fraction * (rate[high] - rate[low]);
}
