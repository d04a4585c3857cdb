#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>

namespace paceq {

double Waveform::at(double time_ps) const
{
    if (volts.empty() || time_ps < start_ps || time_ps > end_ps()) return 0;
    double position = (time_ps - start_ps) / step_ps;
    size_t n = static_cast<size_t>(position);
    if (n + 1 >= volts.size()) return volts.back();
    double fraction = position - n;
    return volts[n] + fraction * (volts[n + 1] - volts[n]);
}

double Waveform::slope(double time_ps) const
{
    return (at(time_ps + 0.5 * step_ps) - at(time_ps - 0.5 * step_ps)) / step_ps;
}

double Parameters::tap_step(int summer, int tap, int code) const
{
    if (code < -tap_full_scale || code > tap_full_scale) throw std::out_of_range("tap code");
    return tap_table[summer][tap - 1][code + tap_full_scale];
}

double Parameters::threshold(int slicer, int code) const
{
    if (code < -threshold_full_scale || code > threshold_full_scale) throw std::out_of_range("threshold code");
    return threshold_table[slicer][code + threshold_full_scale];
}

constexpr double pulse_end_fraction = 0.1;  // of the peak, at the end of a pulse record

// An error slicer switches where its staircase found it: linear in code between measured codes,
// and beyond them the threshold table's change from the nearest measured code.
double Parameters::switching_level(int slicer, int code) const
{
    const auto& measured = error_switching[slicer];
    if (measured.empty()) return threshold(slicer, code) - offset[slicer];

    auto above = measured.lower_bound(code);
    if (above != measured.end() && above->first == code) return above->second;
    if (above == measured.begin()) return above->second + threshold(slicer, code) - threshold(slicer, above->first);
    auto below = std::prev(above);
    if (above == measured.end()) return below->second + threshold(slicer, code) - threshold(slicer, below->first);
    double fraction = double(code - below->first) / (above->first - below->first);
    return below->second + fraction * (above->second - below->second);
}

void check_cover(const Waveform& record, double unit_interval_ps, const std::string& name)
{
    if (record.volts.size() < 2) throw ParameterError(name + " holds fewer than two points");
    size_t peak = 0;
    for (size_t n = 1; n < record.volts.size(); ++n)
        if (std::abs(record.volts[n]) > std::abs(record.volts[peak])) peak = n;
    double needed_ps = record.start_ps + peak * record.step_ps + covered_postcursors * unit_interval_ps;
    if (record.end_ps() < needed_ps) {
        std::ostringstream text;
        text << name << " ends at " << record.end_ps() << " ps, short of " << needed_ps << " ps, "
             << covered_postcursors << " UI past its peak (" << record.volts.size() << " points)";
        throw ParameterError(text.str());
    }
    if (std::abs(record.volts.back()) > pulse_end_fraction * std::abs(record.volts[peak]))
        throw ParameterError(name + " stays away from zero at its end, so it is a step, not a pulse");
}

int decode_sign_magnitude(unsigned value, int magnitude_bits)
{
    int magnitude = value & ((1u << magnitude_bits) - 1);
    return (value >> magnitude_bits) & 1 ? -magnitude : magnitude;
}

// PARSING
namespace {

double number(const std::string& word, int line)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value))
        throw ParameterError("line " + std::to_string(line) + ": not a number: " + word);
    return value;
}

std::vector<std::string> split(const std::string& text)
{
    static const char* blanks = " \t\r\v\f";
    std::vector<std::string> words;
    size_t start = text.find_first_not_of(blanks);
    while (start != std::string::npos) {
        size_t end = text.find_first_of(blanks, start);
        words.push_back(text.substr(start, end - start));
        start = end == std::string::npos ? end : text.find_first_not_of(blanks, end);
    }
    return words;
}

int summer_index(const std::string& word, int line)
{
    if (word == "even") return even;
    if (word == "odd") return odd;
    throw ParameterError("line " + std::to_string(line) + ": no summer " + word);
}

int slicer_index(const std::string& word, int line)
{
    static const std::map<std::string, int> names{
        {"data_even", data_even}, {"data_odd", data_odd}, {"error_even", error_even}, {"error_odd", error_odd}};
    auto found = names.find(word);
    if (found == names.end()) throw ParameterError("line " + std::to_string(line) + ": no slicer " + word);
    return found->second;
}

int integer_in(const std::string& word, int low, int high, int line)
{
    double value = number(word, line);
    if (value != std::floor(value) || value < low || value > high)
        throw ParameterError("line " + std::to_string(line) + ": out of range: " + word);
    return static_cast<int>(value);
}

}  // namespace

Parameters parse_parameters(const std::string& text, Reading reading)
{
    Parameters parameters;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string raw;
    int line = 0;

    auto once = [&](const std::string& key) {
        if (!seen.insert(key).second) throw ParameterError("line " + std::to_string(line) + ": repeated " + key);
    };
    auto values_from = [&](const std::vector<std::string>& words, size_t first) {
        std::vector<double> values;
        for (size_t i = first; i < words.size(); ++i) values.push_back(number(words[i], line));
        return values;
    };

    while (std::getline(stream, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::vector<std::string> words = split(raw);
        if (words.empty()) continue;
        const std::string& key = words[0];

        auto scalar = [&](double& target) {
            if (words.size() != 2) throw ParameterError("line " + std::to_string(line) + ": " + key + " takes one value");
            once(key);
            target = number(words[1], line);
        };

        if (key == "corner") {
            if (words.size() != 2) throw ParameterError("line " + std::to_string(line) + ": corner takes one name");
            once(key);
            parameters.corner = words[1];
        } else if (key == "unit_interval_ps") {
            scalar(parameters.unit_interval_ps);
        } else if (key == "step_ps") {
            scalar(parameters.step_ps);
        } else if (key == "pulse_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.pulse)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "frontend_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.frontend)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "padfront_start_ps") {
            double start;
            scalar(start);
            for (auto& summer : parameters.padfront)
                for (auto& waveform : summer) waveform.start_ps = start;
        } else if (key == "pulse" || key == "frontend" || key == "padfront") {
            if (words.size() < 5) throw ParameterError("line " + std::to_string(line) + ": short " + key);
            int summer = summer_index(words[1], line);
            int code = integer_in(words[2], 0, code_count - 1, line);
            once(key + " " + words[1] + " " + std::to_string(code));
            auto& records = key == "pulse" ? parameters.pulse : key == "frontend" ? parameters.frontend : parameters.padfront;
            auto& waveform = records[summer][code];
            waveform.volts = values_from(words, 3);
        } else if (key == "tap") {
            if (words.size() != 3 + 2 * tap_full_scale + 1)
                throw ParameterError("line " + std::to_string(line) + ": a tap table holds 63 values");
            int summer = summer_index(words[1], line);
            int tap = integer_in(words[2], 1, tap_count, line);
            once(key + " " + words[1] + " " + words[2]);
            parameters.tap_table[summer][tap - 1] = values_from(words, 3);
        } else if (key == "threshold") {
            if (words.size() != 2 + 2 * threshold_full_scale + 1)
                throw ParameterError("line " + std::to_string(line) + ": a threshold table holds 255 values");
            int slicer = slicer_index(words[1], line);
            once(key + " " + words[1]);
            parameters.threshold_table[slicer] = values_from(words, 2);
        } else if (key == "offset") {
            if (words.size() != 3) throw ParameterError("line " + std::to_string(line) + ": offset takes a slicer and a value");
            int slicer = slicer_index(words[1], line);
            once(key + " " + words[1]);
            parameters.offset[slicer] = number(words[2], line);
        } else if (key == "tap_settle") {
            if (words.size() != 3) throw ParameterError("line " + std::to_string(line) + ": tap_settle takes a tap and a fraction");
            int tap = integer_in(words[1], 1, tap_count, line);
            once(key + " " + words[1]);
            double fraction = number(words[2], line);
            if (fraction < 0 || fraction > 1.5)
                throw ParameterError("line " + std::to_string(line) + ": settled fraction out of range");
            parameters.tap_settle[tap - 1] = fraction;
        } else if (key == "aperture_ps") {
            scalar(parameters.aperture_ps);
        } else if (key == "clock_path_even_ps") {
            scalar(parameters.clock_path_even_ps);
        } else if (key == "clock_path_odd_ps") {
            scalar(parameters.clock_path_odd_ps);
        } else if (key == "pad_delay_ps") {
            scalar(parameters.pad_delay_ps);
        } else if (key == "deserialiser_ps") {
            scalar(parameters.deserialiser_ps);
        } else if (key == "summer_common_mode") {
            scalar(parameters.summer_common_mode);
        } else if (key == "pulse_emf_vppd") {
            scalar(parameters.pulse_emf_vppd);
        } else if (key == "error_switching") {
            if (words.size() != 4)
                throw ParameterError("line " + std::to_string(line) + ": error_switching takes a slicer, a code and a level");
            int slicer = slicer_index(words[1], line);
            if (slicer != error_even && slicer != error_odd)
                throw ParameterError("line " + std::to_string(line) + ": error_switching is for the error slicers");
            int code = integer_in(words[2], -threshold_full_scale, threshold_full_scale, line);
            once(key + " " + words[1] + " " + std::to_string(code));
            parameters.error_switching[slicer][code] = number(words[3], line);
        } else {
            throw ParameterError("line " + std::to_string(line) + ": unknown record " + key);
        }
    }

    // COMPLETENESS
    std::vector<std::string> required{"corner", "unit_interval_ps", "step_ps", "pulse_start_ps", "frontend_start_ps",
                                      "aperture_ps", "clock_path_even_ps", "clock_path_odd_ps", "pad_delay_ps",
                                      "deserialiser_ps", "summer_common_mode"};
    for (const char* summer : {"even", "odd"}) {
        for (int code = 0; code < code_count; ++code) required.push_back(std::string("pulse ") + summer + " " + std::to_string(code));
        required.push_back(std::string("frontend ") + summer + " 0");
        for (int tap = 1; tap <= tap_count; ++tap) required.push_back(std::string("tap ") + summer + " " + std::to_string(tap));
    }
    for (const char* slicer : {"data_even", "data_odd", "error_even", "error_odd"}) {
        required.push_back(std::string("threshold ") + slicer);
        required.push_back(std::string("offset ") + slicer);
    }
    for (int tap = 1; tap <= tap_count; ++tap) required.push_back("tap_settle " + std::to_string(tap));
    if (reading == Reading::link) required.push_back("pulse_emf_vppd");
    for (const auto& key : required)
        if (!seen.count(key)) throw ParameterError("missing record: " + key);

    // The front end above code 0 and the pad front end are optional, but a partial set is an error.
    auto all_or_none = [&](std::vector<std::string> keys) {
        bool any = false;
        for (const auto& key : keys) any = any || seen.count(key);
        if (any)
            for (const auto& key : keys)
                if (!seen.count(key)) throw ParameterError("missing record: " + key);
    };
    std::vector<std::string> frontend_keys, padfront_keys{"padfront_start_ps"};
    for (const char* summer : {"even", "odd"})
        for (int code = 0; code < code_count; ++code) {
            if (code > 0) frontend_keys.push_back(std::string("frontend ") + summer + " " + std::to_string(code));
            padfront_keys.push_back(std::string("padfront ") + summer + " " + std::to_string(code));
        }
    all_or_none(frontend_keys);
    all_or_none(padfront_keys);

    if (parameters.unit_interval_ps <= 0 || parameters.step_ps <= 0)
        throw ParameterError("unit interval and step must be positive");
    if (parameters.aperture_ps < 0) throw ParameterError("aperture must not be negative");
    for (auto* set : {&parameters.pulse, &parameters.frontend, &parameters.padfront})
        for (auto& summer : *set)
            for (auto& waveform : summer) waveform.step_ps = parameters.step_ps;
    if (reading == Reading::responses) return parameters;

    // LINK MODEL RECORDS
    if (!(parameters.pulse_emf_vppd > 0)) throw ParameterError("pulse_emf_vppd must be positive");
    for (int slicer : {error_even, error_odd}) {
        const auto& measured = parameters.error_switching[slicer];
        const char* name = slicer == error_even ? "error_even" : "error_odd";
        int positive = 0;
        for (const auto& entry : measured) positive += entry.first > 0;
        if (!measured.count(0) || positive < 2)
            throw ParameterError(std::string("error_switching ") + name + " needs code 0 and at least two positive codes");
    }
    const char* summers[] = {"even", "odd"};
    for (int summer = 0; summer < 2; ++summer)
        for (int code = 0; code < code_count; ++code) {
            std::string suffix = std::string(" ") + summers[summer] + " " + std::to_string(code);
            check_cover(parameters.pulse[summer][code], parameters.unit_interval_ps, "pulse" + suffix);
            if (code == 0 || parameters.has_frontend_codes())
                check_cover(parameters.frontend[summer][code], parameters.unit_interval_ps, "frontend" + suffix);
        }
    return parameters;
}

Parameters read_parameters(const std::string& path, Reading reading)
{
    std::ifstream file(path);
    if (!file) throw ParameterError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), reading);
}

}  // namespace paceq
